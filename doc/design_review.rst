Design review
=============

The plan was reviewed before any circuit was drawn. Each row below is a fault that was shown on a
concrete case, the fix that the plan now carries, and the test or run that covers it. "Not built
yet" marks a row whose covering test belongs to a part that does not exist yet; such rows also stand
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocking
     - Sampling DIV with a two-flop synchroniser on REF aliases, because both run at 250 MHz in lock.
       A 256-cycle window then counts almost nothing, lock never asserts, and bands 7 % fast and 7 %
       slow read alike in the band search.
     - DIV drives its own 5-bit Gray counter. The Gray word crosses into the REF domain through two
       flops and is differenced per window. The flow declares DIV as a second, asynchronous clock.
     - Logic bench case ``div_rates`` (DIV unrelated to REF at 0.93, 0.995, 1, 1.07 and 2.4 times
       f_ref, band counts within 1). The flow run with both clocks is not built yet.
   * - R2
     - blocking
     - Eight bands 7 % apart cover only about 2:1 at one corner, while an unstarved ring runs about
       twice as fast at ff as at ss, so the low end is lost at ff and M = 10 pins VCTRL.
     - Bands 15 % apart, each at least 13 % either side, and a starving current taken from the
       constant-gm bias so that the ff/ss ratio at equal codes stays within 1.6.
     - ``vco`` bench at three corners and both supplies (rows ``range_low``, ``range_high``,
       ``band_overlap``); the ff/ss ratio is printed in its log.
   * - R3
     - blocking
     - A trim update of TRIM·K_v/K_target squares the bandwidth error, STEP's effect was taken as 1/TRIM
       instead of (1 − τ/T)/(TRIM + 1), and a single toggle of about 3 edges of lag reads with 7 %
       quantisation.
     - TRIM := round(TRIM·K_target/K_v), δ measured from DIV counts over 1024 cycles with STEP on and
       off, 16 toggles summed, target 0.75 MHz, repeated until the code moves by one or less.
     - Logic bench cases ``trim_gain_half``, ``trim_gain_one`` and ``trim_gain_double_high_in_band``
       (0.6 to 0.9 MHz on the plant). A computed code of 7 to 38 is clamped to 8 or 31, because the
       trim's scatter put a sound part at 32. The ``bandwidth`` row comes from the model bench.
       An uncounted gap of 1 to 127 cycles after each on window keeps the count errors from
       adding up, and a new code is taken one step at a time.
   * - R4
     - major
     - The trim moves the hold voltage inversely with K_vco/f. A wide spread of K_vco/f pushes it to
       0.60 V, out of the OTA's input range, where an NMOS switch at 0.665 V has no drive left and the
       hold lags until the trim runs away.
     - K_vco/f held between 0.65 and 1.2 /V so the hold stays between 0.30 and 0.55 V, an OTA input
       stage in saturation over that range, transmission gates with complementary dummies, and TRIM
       bounded to 8 to 31.
     - OTA characterisation at 0.30 and 0.55 V common mode (``benches/ota.py``), converter settling
       per phase (``benches/converter.py``); neither is a signoff bench yet.
   * - R5
     - major
     - The loop settles with a time constant of about 57 REF cycles, so a 48-cycle transistor run
       started 1 % off lock still drifts at its end and a sound design would read as unlocked.
     - Two runs: a settling run of the transistor converter, sequencer, OTA, bias and DAC with a
       fitted Verilog-A oscillator and divider over at least 250 cycles, then a short whole
       transistor run from the settled state.
     - ``loop`` bench (rows ``lock_tt``, ``lock_all``, ``freq_error``). The transistor settling run
       is not built: the converter side alone runs at 5 to 9 CPU-seconds a nanosecond, so 250 cycles
       would take hours. The bench settles the fitted model instead and runs the whole core on
       transistors for a few cycles.
   * - R6
     - major
     - REF clocks the bias's switched-capacitor resistor, so a REF step also moves Ic, and the first
       correction of a transistor run disagrees with a fixed-Ic model by 80 to 165 %.
     - The 2 % step is made on the oscillator's side: VCTRL is preset so that the oscillator runs
       2 % fast, and the model starts the same way.
     - ``loop`` bench, row ``model_agreement`` (needs the 20-cycle whole transistor run of ``make
       loop``; CI's run is shorter).
   * - R7
     - major
     - At the fast corner's top the program counter runs near 3 GHz, and a dropped count reads as a
       slow oscillator, so the loop drives VCTRL further up and stays there.
     - Prescaler and counters divide correctly up to 1.1 times the oscillator's top at each corner.
       A count far below target sends the sequencer back to preset and band search.
     - ``divider`` bench, project row ``divider_speed``, and the logic bench case ``div_dropping``.
   * - R8
     - major
     - Lock asserted at a count error of 1 never asserts on a part with 0.7 % error, and each STEP
       toggle of the trim drops lock.
     - Lock at an error of 3 or less in two windows, loss beyond 5, masked while the trim steps.
     - Logic bench cases ``static_error_fast`` and ``static_error_slow`` (0.7 % off, lock held) and
       the trim cases (lock masked while STEP toggles).
   * - R9
     - minor
     - The converter's gain is V·T/(T − τ), about 1.2·V, not V, so a loop sized from V is 21 % off.
     - Loop sizing and the mismatch figure use 1.2·V.
     - ``loop`` bench fits the converter gain from the converter characterisation.
   * - R10
     - minor
     - A short transistor run that starts in an X phase completes no comparison.
     - The whole transistor run starts in a Y phase.
     - ``loop`` bench finds the Y phase from PHY in the whole transistor run.
   * - R11
     - major
     - An OTA with 0.65 µA a side runs at the off-current of its fins at ss and 125 °C, and loads in
       weak inversion double the offset.
     - Resistor-degenerated PMOS loads with few units, at least 5 µA a side, Cc about 10 pF.
     - OTA characterisation at every corner (gain 53.9 dB at ss misses 60 dB); ``mismatch`` bench,
       row ``freq_error_mismatch`` (16 seeds at tt).
   * - R12
     - major
     - A 48-cycle whole transistor run takes about 42 min a corner, beyond CI's time at three corners.
     - In CI the whole transistor run is short. The longer runs are the make targets ``loop`` (20
       cycles, one whole comparison) and ``loop48``, recorded in the datasheet.
     - ``loop`` bench CPU figures in its log. The core measures about 44 CPU-seconds a nanosecond, so
       CI runs 3 cycles; the ``loop48`` record is not made yet.
   * - R13
     - minor
     - A Y window holds one REF edge and an X window none, so any disturbance of Ic at REF edges gives
       an error that depends on the phase between the clocks.
     - Bias ripple on Ic held below 0.05 %, and the converter's benches sweep the phase.
     - ``bias`` bench, project row ``charge_current_ripple``, and the make target ``phase_sweep``
       (the mismatch bench's converter at the nominal seed, 8 phases of DIV against REF, recorded in
       the datasheet).
   * - R14
     - minor
     - The ring slows about 12 % from −40 to 125 °C, so a lock held through a temperature drift can
       run VCTRL to a rail and the band table goes stale.
     - Loss of lock re-measures the neighbouring bands and re-picks the band.
     - Logic bench cases ``temperature_ramp_window`` and ``temperature_ramp_loss``. The model case
       with a temperature ramp is not built yet.
   * - R15
     - minor
     - The logic's power is missing from the transistor run, the short run holds less than one ripple
       period, and fixed cycle numbers miss phases that take 18 cycles.
     - The flow bench reports the logic's power, the spur comes from the settling run, and the benches
       find phases from PHY.
     - ``loop`` bench (``spur``, phase from PHY); flow power figure not built yet.

Second review
-------------

A later reading of the plan found five more cases. Their status is kept here and in
``signoff/pending`` where a case is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - S1
     - Ic taken from the constant-gm bias rises with absolute temperature, so a trim made cold leaves
       the hold voltage far above the OTA's range when the part heats up while locked.
     - Ic is derived from VDD·f_ref·Cs through a switched-capacitor servo in cgm_bias (VBC), so the
       hold voltage is a capacitor ratio times VDD. The constant-gm current still rises 1.76 times
       from −40 to 125 °C at tt, and the charging unit now moves by 1.3 %.
     - ``bias`` bench, project row ``charge_current_temperature`` (0.95 to 1.05) at every corner.
   * - S2
     - A 5-bit Gray count differenced over windows that are multiples of 32 aliases, so a stopped or
       12.5 % slow divider reads as exact lock.
     - Difference the Gray word on every REF cycle and accumulate it over the window in a 12-bit
       register.
     - Logic bench cases ``div_stopped`` and ``div_slow``.
   * - S3
     - VCTRL can rest at its rail with a 1.5 % error while the lock detector, which tolerates 5 counts,
       still asserts lock.
     - Detect VCTRL leaving a window inside its usable range and re-pick the band then.
     - Logic bench case ``temperature_ramp_window``. No transistor window comparator drives
       vc_high and vc_low yet, and the model case with a temperature drift is not built yet.
   * - S4
     - STEP can push the oscillator past the edge of its band when the target sits high in the band,
       which saturates VCTRL and corrupts the gain measurement of the trim.
     - Apply STEP's unit in the phase that moves the oscillator towards the band centre, and carry its
       sign in the trim.
     - Logic bench case ``trim_gain_double_high_in_band``.
   * - S5
     - A 4-bit M port cannot hold M = 16, and no encoding of M is defined.
     - The port and register become m[4:0] holding M directly. Values outside 10 to 16 are refused
       and leave the previous M in force.
     - Logic bench cases ``cold_start_m16`` and ``m_out_of_range``.

Review of the first loop
------------------------

The first landing was read as a design review of its netlists, benches and sign-off logs. The loop
did not lock at any corner. The rows below are the faults found there and what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R16
     - blocking
     - The whole transistor run began with ``uic`` and a partial ``.ic`` list. Every node left out,
       VDD included, started at 0 V, so VBC jumped to about 1.1 V at the first step and turned the
       DAC off, VPRE rose by VDD/2, and the sequencer was never reset. The holds were a fixed
       0.394 V at every corner, 60 to 90 mV from the slow and fast corners' own holds.
     - Both runs start from an operating point in which ``.ic`` holds only the state nodes (holds,
       VCTRL, the bias's switched-capacitor nodes, every stage output of the ring at alternate
       rails, and the sequencer's storage nodes where a run starts in a given phase). Holds and
       VCTRL come from the corner's own characterisation. The settled bias is taken a quarter REF
       period after a rising edge and every loop deck starts in that phase of REF, because a
       nanosecond's offset kicked the bias servo by 2.3 mV and drifted VBC through the whole run.
       A settling or whole run that stalls is restarted from every node voltage held at the last
       whole REF period before the stall.
     - ``loop`` and ``whole`` benches (``lock_tt``, ``lock_all``, ``whole_response``,
       ``model_agreement``); their logs print the preset and the bias.
   * - R17
     - blocking
     - The slow corner's bands left gaps (overlap −4.78 % at 0.665 V), because the ring's fixed
       starving share came from the constant-gm bias and rose at ss and 125 °C while the VCTRL branch
       left saturation above about 0.35 V.
     - The fixed share comes from the temperature-flat charging-unit bias (VBC) with few units, and
       the VCTRL branch has its own diode and mirror.
     - ``vco`` bench at all six corner and supply points (``band_overlap``).
   * - R18
     - major
     - Cc and Rz returned to VCTRL through the preset transmission gate, whose resistance added a
       proportional path and pulled the zero onto the loop's crossover.
     - Cc and Rz connect to the second stage's own output, and the preset switch clamps VCTRL from
       the side.
     - OTA characterisation in the loop benches (zero frequency, gm1/Cc) and the model's margin.
   * - R19
     - major
     - The first stage's output did not match the second stage's gate, which gave 2.8 mV of
       systematic offset at ss and 0.30 V common mode, and the loads were degenerated only to
       gm·R ≈ 1.5.
     - Matched current density and degeneration between the first stage's output and the second
       stage's gate, load degeneration gm·R ≥ 4, offset measured at both ends of the hold range.
     - OTA characterisation at every corner, ``freq_error``, and ``freq_error_mismatch`` (the
       ``mismatch`` bench's DC servo gives each seed's offset).
   * - R20
     - major
     - After trim at ss the hold had to rise to about 0.53 V, which starved the DAC and the OTA's
       input tail, so the trim would run to its end.
     - The oscillator gain spread of R17, a hold of at most 0.45 V at the nominal trim at every
       corner, and a shorter τ at ss.
     - Converter characterisation at every corner; ``bandwidth`` not built yet.
   * - R21
     - major
     - The whole core ran at 44 CPU-seconds a nanosecond, half of its devices identical OTA units,
       and every bench spent 200 to 400 CPU-seconds settling the bias.
     - Every array of identical parallel units is one device of the same total fins, trap
       integration, and a fast start of the bias's switched-capacitor filters after EN. Each job
       characterises its own blocks, and nothing is kept between jobs.
     - Each bench prints its CPU time, and ``make test`` prints them all after the sign-off run.
       The bias still takes about 240 ns to settle (``bias_fast_start`` pending), and the sign-off
       run is over its budget (``cpu_budget`` pending).
   * - R22
     - minor
     - The converter bench at −40 °C used ``rshunt`` = 10 GΩ, which droops a 100 fF hold by about
       10 mV over a comparison.
     - Operating points are found without a shunt (EN low at start), and no accuracy run uses one.
     - Converter characterisation and the ``loop`` bench at ff.

Review of the second landing
----------------------------

The second landing was read as a design review of its netlists, RTL, benches, logs and sign-off
configuration. The loop locked at every corner, but the sign-off did not fit its CPU budget with the
flow in it. The rows below are the faults found there and what was done about each. R33 and R34
(the doubled wire loads and the crossings) are measured by ``make wire2`` and ``make crossings``,
and what they found stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R23
     - major
     - The sign-off took 200 CPU-minutes on eight cores without the flow, the settling run at ff took
       33 CPU-minutes alone, and every stall of the settling runs cost a gear restart. The planted
       amplifier slip reran the settling run at tt until it ran away (23 CPU-minutes).
     - REF reaches the loop decks from a 30 ps source through 1 kΩ, and DIV reaches the settling
       deck from the fitted divider through 1 kΩ, because the stalls followed the DIV edges of the
       kit inverters that drove it. The settling run ends once its lock condition has held at two
       comparisons in a row, after at least four and at most eight. The amplifier slip is judged on
       the amplifier bench at tt. The flow bench runs a smaller fll_ctrl at 40 % utilisation. The
       bias's sampled-servo fast start was not carried through the benches and is not part of the
       design.
     - The CI log's table of every bench job's and fault's CPU, and the whole run's CPU. Run L took
       189.9 CPU-minutes with no job over 25, so ``cpu_budget`` stays pending.
   * - R24
     - major
     - A configuration inside ``signoff/`` held runs that CI did not make, and the flow rows stood
       pending for their cost.
     - The flow bench is in the sign-off configuration. The 48-cycle runs, the crossings and the
       converter alone run from ``sweeps/celfvc_long.toml`` through make targets.
     - ``flow_setup``, ``flow_hold`` and ``flow_route`` in every CI run.
   * - R25
     - major
     - Period jitter 1.57 ps at tt and 2.05 ps at ss (estimate) against 1.5 ps; vco_bias's fixed
       share reached VSN and VSP unfiltered, flat to about 1.5 GHz.
     - 0.75 pF on VSN and on VSP. Seen from VCTRL, VSN lags like a pole at 34 to 73 MHz and VSP
       like one at 15 to 34 MHz. The fixed share keeps its sizes, because its noise is thermal at
       VBC's gm/I. The model bench measures the pole and carries it in the transfer function and
       the Verilog-A oscillator. The vco bench starts every tuning point from its own operating
       point. The noise budget now holds cgm_bias, fo4_buf, the band units and the charging
       current's slow noise.
     - ``jitter`` at every corner (0.79, 1.00 and 0.94 ps at tt, ss and ff); ``phase_margin`` at tt
       with the pole (80.75° to 81.90°); the range rows at all six corner and supply points.
   * - R26
     - major
     - Over 16 seeds of threshold mismatch the charging current at TRIM 16 spread from 7.3 to
       17.8 µA (13.0 nominal), set by 2- to 8-fin devices in cgm_bias's servo and mirrors, and one
       seed's hold lay below the OTA's 0.30 V input range. VBC also sets the ring's fixed starving
       share, so the same spread moved the band edges.
     - A matched bias was built (the servo's pair at 96 fins a side, its mirror twelve 51-fin
       devices in series, the DAC's bits as stacks with their middles tied) and held every seed
       within 3.69 % of nominal, but its mirror moves VBC by 1.6 mV at ss and −1.5 mV at ff, which
       cost the ring's range at both ends and the calibration at M = 10 at ff. It is kept in the
       history and out of the design until the ring's band plan leaves room at both ends.
     - The range_mismatch bench gives both range ends over 16 seeds on cgm_bias, vco_bias and
       every stage of vco_cell (``range_low_mismatch`` and ``range_high_mismatch``, both missed and
       pending). The charging current's spread stays pending (``bias_mismatch_current``).
   * - R27
     - major
     - The whole bench judged ``model_agreement`` against a model whose converter gain was the chord
       of C1's level over the row's own 2 % step, while the model bench, which gives bandwidth,
       phase margin and relock, took the mean slope hold / (T − τ), 1.10 times the chord at tt and
       1.22 times at ff.
     - One converter characterisation, the same in the model, loop and whole benches, each of which
       runs it for itself: the hold at equal periods and the small-signal slope at lock from three Y phases at REF's period
       and 0.75 % either side. ``agreement_pct`` compares the transistors with the model bench's
       own ngspice deck and figures, codes held, started at the run's state.
     - ``model_agreement`` at every corner, and ``bandwidth``, ``phase_margin`` and ``relock`` from
       the same characterisation.
   * - R28
     - major
     - ``lock`` stayed high while the trim toggled STEP and after a calibration failure from the
       trim's arithmetic, because no path into cal_fail cleared it.
     - ``lock`` stays low through the trim and rises only once cal_done is high and two windows
       agree. Every path into cal_fail clears it.
     - Logic bench cases ``cal_fail_trim_low`` and ``cal_fail_step_lost``, and the lock checks of
       the cold-start, trim and cal_fail cases.
   * - R29
     - major
     - A write of M outside the tracking and trim states changed P and S but kept the band, and
       cal_fail ignored later writes. EN falling inside a band count left ``counting`` set.
     - An accepted M waits for the sequencer's next boundary, where the band is picked again. In
       cal_fail it is applied at once and clears the failure. EN low clears ``counting``.
     - Logic bench cases ``m_write_in_arithmetic``, ``m_write_in_search``, ``m_write_in_fail`` and
       ``en_low_in_band_count``.
   * - R30
     - minor
     - VX follows about a quarter of each step of VY through the OTA's input capacitance, which the
       model leaves out.
     - The converter's characterisation measures VX's share of VY's change, and the whole bench
       prints VX over the Y phase beside the model's. The coupling enters the model only where the
       agreement needs it (see the attempt record of ``model_agreement``).
     - ``model_agreement``.
   * - R31
     - minor
     - The mismatch bench settled each seed's bias for 16 REF periods while the charging current
       still moved by up to 4.9 %, and read each phase from one redistribution.
     - Each seed's bias runs until its charging current stops moving, and each phase is read from
       its second redistribution.
     - ``freq_error_mismatch``; the bench prints each seed's settling.
   * - R32
     - minor
     - The whole bench judged the sign of the first correction against a fixed +1, so a run started
       slow read ``response_ok = 0`` although the design corrected the right way.
     - The expected sign comes from the run's own starting error, and a start within 0.5 % of lock
       fails the check.
     - Tests of ``response_ok`` with both signs of starting error.
   * - R33
     - major
     - With every wire load doubled at ss, band 0's top at 0.665 V was 4.0 GHz with no margin, and the
       loop, whole, mismatch and model benches stopped on windows sized for the nominal ring.
     - Every bench sizes its windows from the ring and converter it measures. A ring raised to
       4.698 GHz there put band 7 above the calibration's reach at M = 10 at ff, so the ring is
       unchanged (attempt record on the ring's top with the wire loads doubled).
     - ``range_high_ss`` (the top at ss, 0.665 V and 0.30 fF, 4.0191 GHz) and the planted
       ``ring_wire_load`` slip; ``make wire2``; ``wire2_ring_top`` and ``wire_loads_doubled``
       pending.
   * - R34
     - major
     - At ss and −40 °C the bias, vco and converter benches found no operating point.
     - The bias decks start Newton from the levels of EN low, and a converter deck without an
       operating point starts from its own at 25 °C, so the model bench's characterisation runs
       there. The crossings run has not been repeated.
     - ``make crossings`` (datasheet, Crossings); ``crossings`` pending.
   * - R35
     - major
     - At ss, −40 °C and 0.665 V, K_vco/f was 0.58 to 0.64 /V and every cold start ended in cal_fail.
     - VCTRL-branch copy in the fixed share, Cc 17 pF, trim aimed at 0.70 MHz.
     - ``calibration_cold``, ``bandwidth_cold``, ``phase_margin_cold``.
   * - R36
     - major
     - At ff, 125 °C and 0.735 V, band 7 sat above 2.5 GHz inside the window, and M = 10 failed calibration.
     - The VCTRL-branch copy cut to 10 fins on 110 kΩ and three fewer VBN units taken back out.
     - ``range_low_hot``, ``calibration_hot``.
   * - R37
     - major
     - With fast devices the first trim estimate fell below 7 in 4 of 168 starts, ending in cal_fail.
     - Such an estimate above code 8 sends the trim to 8 to measure again.
     - ``trim_spread`` rows, logic case ``trim_low_first_estimate``.

# fll_ctrl

fll_ctrl is the loop's controller, written in synthesisable SystemVerilog (`rtl/fll_ctrl.sv`) and
clocked by REF at 250 MHz. It enables the analog core, finds the oscillator band for the divide
ratio M, trims the charging current so that the loop gain K_v sits near 2π·0.70 MHz, and then watches
lock. Every decision is taken from DIV counts over windows of REF cycles, so the logic needs no
analog measurement beyond the two window comparators on VCTRL.

DIV is counted in its own clock domain by a 5-bit Gray counter. The Gray word crosses into the REF
domain through two flops, and its change is taken on every REF cycle (modulo 32) and added to a
12-bit window count. A count that is differenced only at the ends of a window would alias at
multiples of 32, which is why a stopped divider or one 12.5 % slow must be summed cycle by cycle.
Sampling DIV itself with REF would alias too, because both run at 250 MHz in lock. The DIV
domain is held in reset by en_core, which falls with rst_n and rises only when the bias wait starts,
so the counter is cleared whenever the divider is off.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | REF, 250 MHz |
| rst_n | in | 1 | asynchronous reset, active low, released through two flops |
| m | in | 5 | divide ratio M (10 to 16), held by the system in the REF domain |
| en | in | 1 | enable, low turns the core off and returns the codes to their reset values |
| div | in | 1 | DIV from the divider, counted on its rising edge |
| vc_high | in | 1 | VCTRL above its window (asynchronous) |
| vc_low | in | 1 | VCTRL below its window (asynchronous) |
| band | out | 3 | oscillator band, 0 is the fastest |
| trim | out | 5 | charging-current code, 8 to 31 in use |
| step | out | 1 | adds one charging unit for the gain measurement |
| step_y | out | 1 | phase that takes the unit: 1 is Y (raises the lock frequency), 0 is X (lowers it) |
| p | out | 4 | program count, P = ⌊M/2⌋ |
| s | out | 1 | swallow count, S = M mod 2 |
| pre | out | 1 | presets VCTRL to VPRE |
| en_core | out | 1 | enables the bias, converter, oscillator and divider |
| lock | out | 1 | lock status, low through the band search, the trim and cal_fail |
| cal_done | out | 1 | band search and trim finished |
| cal_fail | out | 1 | calibration cannot succeed, and the codes are held |

The analog top applies the unit as STEPY = step and (PHY xnor step_y).

## Registers

| register | reset | function |
|---|---|---|
| M | 16 (P = 8, S = 0) | accepted from m when m holds a value from 10 to 16 for two REF cycles running, while any other value is refused and the previous M stays (see New M) |
| enable | 0 | en through two flops |
| band | 3 | band code |
| trim | 16 | charging-current code |
| band table | none | 8 entries of 12 bits, the oscillator cycles of each band over 128 REF cycles with VCTRL at VPRE (DIV count times M), held in a ring that turns |
| table head | 0 | the band whose entry sits at the ring's head |
| status | 0 | lock, cal_done, cal_fail |

en low holds every output at its reset value except p and s, which follow M, and it clears the
band count in progress. The band table and the trim's arithmetic registers have no reset, because
each is written before it is read. Every search writes the whole table before the first pick, and
the table is kept through en low.

The band table has no address decoder. Its eight entries form a ring that turns by one entry a
cycle when asked, and only the entry at the head is read or written. During a band search the ring
turns until the band being counted is at the head, which takes at most 7 of the count's 145
cycles, and the pick reads the head while the ring turns once round.

## Parameters

The defaults are the values below, and the logic bench runs them.

| parameter | default | use |
|---|---|---|
| BIAS_WAIT | 256 | REF cycles from en_core to the first band |
| PRESET_WAIT | 16 | REF cycles of preset before a band is counted, and after a new band is picked |
| BAND_WINDOW | 128 | REF cycles counted for each band |
| LOCK_WINDOW | 256 | lock detector window |
| LOCK_ENTER, LOCK_EXIT | 3, 5 | lock at \|count − 256\| ≤ 3 in two windows running, loss beyond 5 |
| ACQUIRE_WINDOWS | 16 | windows without lock before the neighbouring bands are measured again |
| DELTA_WINDOW | 1024 | windows of the step's effect, STEP off and on |
| SETTLE_WAIT | 512 | REF cycles after STEP turns on and after a new trim code |
| TOGGLE_WINDOW, TOGGLES | 512, 16 | the lag measurement |
| TRIM_START | 16 | first trim code |
| TRIM_PASSES | 4 | trim passes before cal_fail |
| TRIM_LOWEST, TRIM_HIGHEST | 7, 38 | accepted range of the computed code (a code below TRIM_LOWEST computed above code 8, before the last pass, sends the trim to 8; see Trim) |
| DELTA_MIN | 8 | smallest step effect, in DIV counts over DELTA_WINDOW |
| GAP_SEED | 0x5a | seed of the 7-bit LFSR (x⁷ + x⁶ + 1) that sets the uncounted gap of 1 to 127 REF cycles after each on window of the toggles |
| RAMP_WAIT | 16 | REF cycles between the steps of one code that take a new trim code |
| LAG_SCALE | 288 | 256 · DELTA_WINDOW · K_target / (TOGGLES · f_ref), with K_target = 2π · 0.70 MHz |

## Cold start

| step | pre | time (REF cycles) | action |
|---|---|---|---|
| bias | 0 | 256 | en_core high, the bias settles |
| band search | 1 | 8 × 150 | each band is selected under preset and counted, and its entry is count × M |
| pick | 1 | 9 | the entry nearest 128·M is taken, or cal_fail is raised if it is more than 1/8 away |
| release | 1 | 16 | the new band under preset, then pre low |
| acquire | 0 | 512 or more | lock detector until two windows within 3 |
| trim | 0 | about 11 800 a pass | see Trim, with lock low |
| track | 0 | 512 or more | lock detector, lock high after two windows within 3 |

step_y is chosen at the pick. When the table entry of the chosen band lies above 128·M, the lock
point sits below the band centre and the unit goes to Y, which raises the lock frequency towards the
centre. Otherwise it goes to X.

## Trim

Because the loop is type 1, the DIV edges that lag behind after a step δ of the lock frequency add
up to δ·f_ref/K_v, whatever the loop's dynamics. Each pass measures both.

| phase | length (REF cycles) | STEP |
|---|---|---|
| count N_off | 1024 | off |
| settle | 512 | on |
| count N_on | 1024 | on |
| 16 toggles, each counted | 16 × 512 | off, on, off, … |
| a gap after each of the first seven on windows, not counted | 1 to 127 each | on |
| compute | 22 | off |
| ramp to the new code, one code at a time | 16 a code | off |
| settle on the new code | 512 | off |

With Σ_off and Σ_on the sums of the eight off and eight on toggle windows, the summed lag is
L = \|Σ_off − Σ_on + 4·(N_on − N_off)\|, and the new code is

    TRIM_new = round(TRIM · L · LAG_SCALE / (256 · |N_on − N_off|))

which is TRIM·K_target/K_v. The arithmetic is serial, because the trim has thousands of REF
cycles to spare. L times TRIM·LAG_SCALE is formed by shift and add over the 12 bits of L, and
restoring division by |N_on − N_off| then gives seven bits of twice the quotient, one bit a cycle,
from which the code is rounded. The same adder forms the band table's count × M in five cycles
during the search. The trim stops when the code moves by one or less. A code computed
below 8 or above 31 is held at 8 or 31 as long as K_v there stays within 0.82 to 1.14 times the
aim, that is for computed codes from 7 to 38. This matters at the top, where a loop gain of half
the aim at TRIM 16 needs code 32.

The summed lag falls as the square of the code at which it is measured, because δ falls as 1/TRIM
and K_v rises as TRIM, while each window's count error stays within one DIV edge. An estimate taken
at TRIM 16 therefore spreads over about four times as many codes as one taken at TRIM 8. With fast
devices the trim needs codes 8 to 10, one to three above the bound, so the first pass's estimate,
taken at TRIM 16, can fall below 7 for a part that code 8 or 9 serves (the datasheet's trim spread
at fast devices gives the starts' outcomes). A computed code
below 7 therefore ends the calibration only when it was measured at code 8 or in the last pass.
Measured at a higher code before the last pass, it takes the trim straight to code 8, and the next
pass measures there.

Any of these raises cal_fail, holds the codes and leaves lock low:

- a computed code below 7 measured at code 8 or in the last pass, or one above 38 (a quotient of 64
  or more is refused before the division),
- a step effect of fewer than 8 counts, or one of the wrong sign for step_y,
- a code that still moves by more than one after four passes.

Each window is counted to within one DIV edge, and the alternating sums keep the error of every
window boundary, while the summed lag at the target gain is only about 41 counts. Without the gaps
an on window advances the DIV phase by 512·δ periods, and when that lies close to a whole or a half
number the boundaries of all sixteen windows fall at one or two DIV phases, so their errors add
instead of averaging out. In the model bench at ff and M = 11 the windows counted 515 and 538
every time against 514.3 and 538.7 from the oscillator's phase, and the code came out 17 for about
12 (bandwidth 1.03 MHz). The gap after each on window, taken from an LFSR, leaves the loop on and
settled for a varying time, so the phase at the next boundaries moves by the gap times δ and the
boundary errors average out. The effect windows N_off and N_on are still counted once each, and
their error of up to one count enters four times.

A new code is taken one step at a time. Taken at once, a move from 16 to 8 halves the charging
current while one hold still carries the old current, and in the logic bench's plant VCTRL jumped
by 0.16 V, out of the tuning range, twelve cycles after the last release of STEP.

## Lock detector and relock

| event | test | action |
|---|---|---|
| lock | \|count − 256\| ≤ 3 in two windows running | lock high if cal_done is high, otherwise the trim starts with lock low |
| loss | \|count − 256\| > 5 in one window while locked | lock low, the band and its two neighbours are counted again under preset, the band is picked again |
| no lock in 16 windows | | as loss |
| count far below | count ≤ 224 | lock low, preset and the whole band search |
| VCTRL outside its window | vc_high or vc_low in every cycle of a window | as loss, without waiting for the count to move |
| new M | m valid, steady for a cycle | see New M |

A stopped or overrunning divider reads as far below, so the sequencer returns to the search. A
table whose every entry is then zero cannot reach 128·M, and the pick ends in cal_fail. The search
after a far-below count keeps the trim code when cal_done is already high.

## New M

An accepted M is held as pending until the sequencer can apply it. P, S and the choice of band
then change together, so the divider never runs at one ratio in a band picked for another.

| state when M is accepted | when M is applied | what follows |
|---|---|---|
| bias, or en low | at once | the coming search and pick use it |
| band search | when the band being counted is stored | the search goes on, and its own pick serves the new M |
| pick | at its end | the pick runs again |
| track, preset, trim (arithmetic included), cal_fail | at once | lock, STEP and cal_fail low, the band picked from the table, with pre for 16 cycles only if the band changes |

Table entries are oscillator cycles, so they hold for any M, and a search that spans a change of M
stays valid. A trim that is cut short starts again from its first pass at the trim code reached,
once lock is found at the new M. A write in cal_fail therefore recovers a part whose band search
failed only for the old M.

## Verification

The logic bench (`python3 -m benches.logic`) runs two simulations in Icarus Verilog. The first is a
cocotb testbench (`tests/logic/`) that closes the loop around fll_ctrl with the plant of
`celfvc.model.LogicPlant`, stepped once per REF cycle. The plant has the converter with one
charging current for both phases, the amplifier's integration, a ring of 8 bands 15 % apart with
K_vco/f of 0.9 /V over VCTRL from 0.18 to 0.52 V, a temperature slowing of 12 % from −40 to 125 °C,
and a divider that can stop, drop counts or run from an unrelated clock. DIV edges reach fll_ctrl as
0.5 ns pulses at the plant's times. Its loop gain is the target at TRIM 16. The second simulation
is the reset test (`tests/reset/`). It holds rst_n low from time zero with unknown inputs, then
asserts it 24 times between clock edges with unknown or random inputs and DIV toggling at random or
unknown levels, and counts unknown output bits during reset and for 16 cycles after each release.

| case | expected outcome |
|---|---|
| cold_start_m10, _m13, _m16 | all 8 bands searched, band 5, 3 and 2, lock within 3, 0.6 to 0.9 MHz, lock never high with STEP, every window while locked within 5 |
| relock_m12_to_m13 | band 4 to 3 with one preset and no search, lock within 1000 cycles, trim kept |
| relock_same_band | M from 13 to 14 in band 3: no preset, lock within 1000 cycles |
| enable_off_and_on | core off and reset codes at once with en low, then a new cold start |
| trim_gain_half | gain 0.5 at TRIM 16, τ = 1 ns: TRIM near 30, 0.6 to 0.9 MHz, lock low from the first STEP to cal_done, every window while locked within 5 |
| trim_gain_one | gain 1, τ = 0.7 ns: as trim_gain_half, one pass |
| trim_gain_double_high_in_band | gain 2, τ = 0.5 ns, M·f_ref 7 % above its band centre: as trim_gain_half, step_y = 0, VCTRL inside the tuning range |
| temperature_ramp_window | −40 to 125 °C: re-pick on vc_high before the count moves, band 4 to 3, lock again |
| temperature_ramp_loss | comparators held low: loss on the count, neighbours only, lock again |
| div_stopped | lock low within two windows, never again, search, cal_fail with the codes held and lock low |
| div_slow | DIV at 0.875·f_ref: lock low within two windows, never again |
| div_rates | DIV at 0.93, 0.995, 1, 1.07 and 2.4 times f_ref: band counts within 1 of 128 times the ratio |
| static_error_fast, _slow | loop settled 0.7 % off: lock held, 0.6 to 0.9 MHz |
| m_out_of_range | M = 9, 17, 0, 31 refused, lock held |
| cal_fail_band_reach | every band far too slow: cal_fail from the pick, codes held, no lock |
| cal_fail_trim_range | gain 0.2: cal_fail from TRIM_APPLY, codes held, STEP off, lock low from cal_fail on |
| cal_fail_trim_low | gain 3: as cal_fail_trim_range, the code computed below 7 at TRIM 16 and again at TRIM 8, the codes held at TRIM 8 |
| trim_low_first_estimate | gain 1.87 with the charging current at code 16 that of code 22, so the estimate at TRIM 16 lies below 7 while code 8 serves: TRIM from 16 to 8 one code at a time, two passes, cal_done at TRIM 8, 0.6 to 0.9 MHz, every window while locked within 5 |
| cal_fail_step_lost | STEP kept from the plant: cal_fail from TRIM_LAG, codes held, lock low from cal_fail on |
| reset_in_trim | reset values while rst_n is low, then a new cold start |
| div_dropping | divider halving above 0.98·M·f_ref: search, no lock while dropping, lock after repair |
| m_write_in_arithmetic | M from 15 to 10 in the trim's arithmetic: p and s within 4 cycles, band 5 from the table without a search, no cal_fail, locked and trimmed at M = 10 |
| m_write_in_search | M from 16 to 12 inside band 2's count: p and s change as band 3 is selected, every table entry within 18 of the ring's centre, band 4, locked and trimmed |
| m_write_in_fail | every band too slow for M = 16, then M = 10: cal_fail cleared, band from the table without a search, locked and trimmed |
| en_low_in_band_count | EN low inside band 2's count, then high: counting clear with EN low, table within 14 and the same band as a clean cold start, locked and trimmed |

Results of the logic bench in run S, the sign-off of `make test` on a clean clone of 71f6d9a (RTL
simulation, no corner applies):

| figure | result |
|---|---|
| failures | 0 |
| cases | 28 |
| reset_unknowns | 0 |
| CPU | 41 s |

The plant's loop gain at TRIM 16 is 2π·0.75 MHz times the case's gain, a little above the aim, so
a trimmed code near 15 is expected at gain 1. The trimmed bandwidths were 0.752 MHz (TRIM 16) at
M = 10, 0.658 MHz (TRIM 14) at M = 13 and 0.705 MHz (TRIM 15) at M = 16 with gain 1, 0.705 MHz
(TRIM 30) at gain 0.5, 0.847 MHz (TRIM 9) at gain 2 and 0.799 MHz (TRIM 17) with the loop 0.7 %
fast, and trim_low_first_estimate ended at TRIM 8 with 0.704 MHz after two passes. Lock returned
539 REF cycles (2.2 µs) after M went from 12 to 13 and 779 cycles after M went from 13 to 14. These are figures of the plant, and the loop's own bandwidth and relock come from
the model bench.

The planted slip of the logic records the wrong side of the band centre at the pick, so STEP goes
to the phase that moves the oscillator away from the centre. With it applied to a copy of 3a1b6b1,
the logic bench gave 8 failures in the three trim cases.

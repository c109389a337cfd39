# celfvc datasheet

celfvc multiplies a 250 MHz reference by M = 10 to 16 to give 2.5 to 4.0 GHz. It is the offset-free
frequency-locked loop of *New Frequency-Locked Loop Based on CMOS Frequency-to-Voltage Converter:
Design and Implementation* (Section V), drawn as transistor schematics on the ASAP7 predictive kit
at 0.70 V ±5 % from −40 to 125 °C. This is a pre-layout design. Every figure below names the run
that made it and says whether it comes from the schematic or from the fitted behavioural model.

## Operation

One integrating capacitor C1 (120 fF) and one charging current Ic serve both inputs. Phase X
converts eight reference periods into the hold capacitor C2x (VX), and phase Y then converts eight
periods of the divided oscillator into C2y (VY). Each conversion ends at an input's rising edge with
a pulse τ1 that shares C1 with the phase's hold capacitor, a pulse τ2 that discharges C1, and a new
ramp. Both phases take τ from one delay line and their inputs through one multiplexing path, and
both use the same C1 and Ic, so the hold voltages differ only by the periods:
V = Ic·(T − τ)/C1, with a gain dV/d(ΔT/T) = V·T/(T − τ). The OTA integrates VY − VX onto VCTRL,
and the loop settles where M·T_vco = T_ref.

A comparison takes 17 reference cycles, or 18 when the two inputs' edges fall within τ of each
other, so the control ripple lies at about 14.7 MHz.

## Ports of fll_core

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.665 to 0.735 V |
| REF | in | 250 MHz reference, also the bias's switched-capacitor clock |
| EN | in | enables the bias, the ring and the divider, resets the sequencer |
| PRE | in | connects VCTRL to the preset level and parks the OTA's first stage |
| B2 B1 B0 | in | oscillator band, 0 is the fastest |
| T4 to T0 | in | charging-current code TRIM, 8 to 31 |
| STEP | in | adds one charging unit (the trim's stimulus) |
| STEP_Y | in | phase of the STEP unit: high puts it into Y and raises the lock frequency, low into X |
| P3 to P0, S | in | program and swallow counts, P = ⌊M/2⌋, S = M mod 2 |
| CKOUT | out | output clock, drives 20 fF |
| DIV | out | divided oscillator, one pulse per M cycles |
| PHY | out | high during phase Y |
| VCTRL | out | control voltage, for observation |

## Blocks

Block figures are from the schematic at tt / ss / ff unless a cell says otherwise. Each names its
bench, and the bench runs at every corner in the sign-off.

| block | design | figures (schematic) |
|---|---|---|
| cgm_bias | β-multiplier whose resistor is a 150 fF capacitor switched by REF, with start-up; VBC from a servo that forces a PMOS unit stack into a REF-switched capacitor at VDD/2; a REF-cycle pump counter bypasses the filter resistors for about ten cycles after EN; VPRE from an always-on 10 kΩ / 10 kΩ divider; every array one device of the summed fins | constant-gm unit 0.970 / 1.470 / 0.678 µA; settled 240 / 240 / 188 ns after EN; 35 µA drawn by the VPRE divider (bias bench) |
| ichg_dac | binary-weighted PMOS unit stacks, one device a bit, switched at the gate; the STEPY unit steered between ICH and a dump | Ic 12.77 / 13.61 / 11.51 µA at TRIM 16; Iu at 125 °C over −40 °C 1.0197 / 1.0185 / 1.0257; REF ripple on Ic 0.0158 / 0.0057 / 0.0426 %; Ic 7.7 / 8.4 / 10.7 % low at 0.125 V of headroom (bias bench) |
| fvc | C1 = 120 fF, C2x = C2y = 100 fF, transmission gates with half-size complementary dummies, a 16-fin discharge switch, ICH steered to a dump node between ramps | hold 0.363 / 0.298 V at equal periods, τ 0.598 / 0.933 ns, gain V·T/(T − τ) 0.427 / 0.389 V per unit dT/T (loop benches' converter run) |
| fvc_seq | edge capture per input, static master-slave flip-flops of its own with reset, τ1 from 12 and τ2 from 8 INVxp33 stages with 1 fF each, a 0 to 8 count per phase | τ (INT low) 0.598 / 0.934 ns at tt / ss, about 0.385 ns at ff (converter bench and an exploratory deck) |
| ota | two-stage Miller, complementary input pairs of 512 fins a side in four-device stacks, resistor-degenerated PMOS loads, a second stage biased from a filtered replica of the first stage's diode, Rz = 2.7 kΩ and Cc = 20 pF returned to the second stage's own output, PRE clamps OUT to VPRE from the side and parks Cc | gain 77.1 / 63.8 / 79.0 dB; offset −0.021 / −0.085 / −0.017 mV near the hold; gm1/Cc 2.25e7 / 2.20e7 / 2.29e7 /s; 166 / 265 / 116 µA (OTA characterisation in the loop benches and the ota bench) |
| vco_bias, vco_cell | five differential starved stages with a cross-coupled pair; starving current from 44 VBC charging units less 20.5 constant-gm units, plus a VCTRL branch (32-fin device, 28 kΩ) with its own diode and mirror; 2 pF on VBC and on VBN at vco_bias; 9p/8n-fin inverters; 3-bit bottom-plate bank of 0.65 fF units, 1 MΩ across each capacitor | see the tuning table |
| presc23, divps | TSPC 2/3 prescaler; TSPC Johnson program counter with its decode and a swallow count | no miscount for M = 10 to 16 at 1.1 times the ring's top (divider bench) |
| fll_ctrl | synthesisable SystemVerilog clocked by REF: start-up sequencer, band search, trim, lock detector and relock, DIV counted in its own Gray-coded domain (see the fll_ctrl reference page) | 21 cases of the logic bench pass, no unknown output after reset (logic bench, RTL) |
| fo4_buf | INVx1 on each ring node, a weak latch, INVx1 and INVx4 to 20 fF | 18.1 µW at 4 GHz into 20 fF at tt (divider bench) |

## Results

Figures from the whole `signoff run` of `make test` (`.ci/run`) on a clean clone of revision
5493c9c, whose circuits and benches this revision keeps: SIGNOFF OPEN, 8 of 23 rows met, 35 minutes
on 8 cores and 182.6 CPU-minutes. Every figure is from the schematic (ASAP7 BSIM-CMG through
ngspice, ideal passives with the corner's spread, 0.15 fF of wire on every net). The settling run
has the transistor bias, DAC, sequencer, converter and OTA with a Verilog-A oscillator and divider
fitted at the corner; the whole transistor run has every analog block on transistors.

| row | limit | result | run | status |
|---|---|---|---|---|
| range_low | ≤ 2.5 GHz | 1.356 to 2.300 GHz | vco bench, every corner, both supplies | met |
| range_high | ≥ 4.0 GHz | 5.191 to 7.347 GHz | vco bench, every corner, both supplies | met |
| band_overlap | ≥ 2 % | 5.91 % (ss, 0.735 V) to 18.9 % (ff, 0.665 V) | vco bench, every corner, both supplies | met |
| lock_tt | locked at tt | locked, error +0.444, +0.179, +0.062, +0.017 % over four comparisons | loop bench, settling run at tt | met |
| lock_all | locked at every corner | locked at tt; three comparisons only at ss; no operating point at ff | loop bench | not met |
| freq_error | ≤ 0.5 % | −0.0144 % at tt | loop bench, settling run | not met at ss and ff (no figure) |
| whole_response | 1 | 1 at tt and ss | whole bench, 12 REF cycles on transistors | not met at ff (no run) |
| model_agreement | ≤ 20 % | 3.88 % at ss, 94.6 % at tt | whole bench | not met |
| power | ≤ 3 mW at tt | 0.395 mW at 4.03 GHz, logic not included | whole bench at tt | met |
| spur (stretch) | ≤ −35 dBc | −34.68 dBc at tt | loop bench, settling run | printed, not met |
| divider_speed (project) | 0 miscounts | 0 at tt, ss, ff | divider bench at 1.1 times the ring's top | met |
| charge_current_temperature (project) | 0.95 to 1.05 | 1.0185 to 1.0257 | bias bench | met |
| charge_current_ripple (project) | ≤ 0.05 % | 0.0057 to 0.0426 % | bias bench | met |
| freq_error_mismatch, bandwidth, phase_margin, relock, jitter, logic and flow rows | | not built | | pending |

Each unmet row, and every part of the specification that is not built yet, is listed with its
reason in `signoff/pending`.

## Oscillator tuning

Band table from the vco bench at tt in the sign-off run named under Results, VCTRL from 0.20 to
0.50 V, the ring loaded by both buffers and 20 fF on CKOUT (schematic).

| band | 0.665 V (GHz) | 0.735 V (GHz) | mean K_vco/f (/V), 0.665 / 0.735 V |
|---|---|---|---|
| 0 | 4.828 to 6.394 | 5.373 to 6.952 | 0.94 / 0.86 |
| 1 | 4.007 to 5.371 | 4.477 to 5.856 | 0.98 / 0.89 |
| 2 | 3.309 to 4.453 | 3.712 to 4.867 | 0.99 / 0.90 |
| 3 | 2.894 to 3.904 | 3.254 to 4.272 | 1.00 / 0.91 |
| 4 | 2.446 to 3.296 | 2.757 to 3.616 | 0.99 / 0.90 |
| 5 | 2.211 to 2.980 | 2.496 to 3.275 | 1.00 / 0.91 |
| 6 | 1.981 to 2.669 | 2.240 to 2.936 | 0.99 / 0.90 |
| 7 | 1.823 to 2.455 | 2.064 to 2.706 | 0.99 / 0.90 |

The 4.0 GHz point at every corner and supply (same run):

| corner, supply | band | VCTRL | from the nearer band edge | K_vco/f there | ring power |
|---|---|---|---|---|---|
| tt, 0.665 V | 2 | 0.382 V | 10.7 % | 0.97 /V | 0.124 mW |
| tt, 0.735 V | 2 | 0.281 V | 7.5 % | 0.95 /V | 0.151 mW |
| ss, 0.665 V | 1 | 0.419 V | 6.9 % | 0.91 /V | 0.119 mW |
| ss, 0.735 V | 1 | 0.291 V | 8.6 % | 0.96 /V | 0.142 mW |
| ff, 0.665 V | 2 | 0.304 V | 12.8 % | 1.27 /V | 0.115 mW |
| ff, 0.735 V | 3 | 0.329 V | 14.6 % | 1.16 /V | 0.159 mW |

Band means of K_vco/f lie between 0.83 and 1.19 /V over every corner and supply (1.43:1). The
4.0 GHz point at ff and 0.665 V is above the 1.2 /V aim, which stays in the pending list. The
fixed share of the starving current is 44 charging units from VBC less 20.5 constant-gm units from
VBN. The first cancels the passives' spread and the second the devices', so the oscillator gain
follows VBN closely: three VBN units move K_vco/f at ss and 0.735 V by about 30 %.

![tuning curves at tt, 0.665 V](tuning_tt.png)

## Settling run

The settling run (`loop` bench) fits the loop model at the corner and then runs 80 REF cycles of
the transistor converter side with the fitted oscillator. The characterisation takes the bias from
a settled run (Ic 12.77 µA at tt), tunes the ring at the band that holds 4.0 GHz (band 2 at tt,
K_vco/f 0.94 /V), measures the OTA (77.1 dB, −0.021 mV, gm1/Cc 2.25e7 /s at tt), and measures the
hold at equal periods and τ from one Y phase of the same deck at lock (0.3796 V and 0.598 ns at
tt). The fitted model gives a loop time constant of 26.6 REF cycles at tt and 29.5 at ss at TRIM 16
(1.48 and 1.34 MHz untrimmed, before the trim that the logic will hold at 0.75 MHz).

The run starts from an operating point with the sequencer at the start of a Y phase, the holds at
the measured lock hold, VCTRL 0.5 % fast on the fitted curve, and DIV half a REF period away from
REF. The frequency error of each comparison is the oscillator's phase advance between the ends of
successive Y phases. The static error is the limit of the geometric series that the last three
changes of that error describe, and the run counts as locked when the last error and that limit
are within 0.5 % and the last change is below 0.05 %. The spur is the narrow-band FM sideband of the
VCTRL ripple's fundamental at the comparison rate over the last three comparisons, times K_vco.

| figure at tt | transistors | model from the same start |
|---|---|---|
| error per comparison | +0.444, +0.179, +0.062, +0.017 % | +0.270, +0.122, +0.057, +0.027 % |
| comparison length | 16.92, 16.97, 16.99, 18.00 REF cycles | |
| static error | −0.0144 % (extrapolated by −0.032 %) | |
| VCTRL ripple, spur | 142 µV at 14.44 MHz, −34.68 dBc | |
| CPU | 1 754 s for the run, 2 104 s for the bench | |

At ss the error falls +0.290, +0.189, +0.126 % over the three comparisons that end within 80 REF
cycles, one short of the verdict's four. At ff the converter side finds no operating point
without a shunt, so the bench stops before its runs.

![settling run at tt, 80 REF cycles](settling_tt.png)

## Whole transistor run

The whole transistor run (`whole` bench) repeats the characterisation and then runs every analog
block on transistors for 12 REF cycles from a preset Y phase, with VCTRL set 2 % fast on the fitted
curve. Every DIV period counts 16 at tt and ss, and VCTRL falls after the Y phase ends, so
`response_ok` is 1 at both. The IP draws 0.395 mW at tt with the oscillator at 4.03 GHz, the logic
not included (the flow bench that gives the logic's power is not built yet).

| figure | tt | ss |
|---|---|---|
| CKOUT over the run | 4.033 GHz | 4.053 GHz |
| DIV counts | eleven of 16 | twelve of 16 |
| change of VY over the first Y phase, transistors / model | −0.393 / −7.303 mV | −7.306 / −7.033 mV |
| agreement | 94.6 % | 3.88 % |
| VCTRL after the Y phase | −0.180 mV | −1.736 mV |
| power | 0.395 mW | 0.433 mW |
| CPU of the run / of the bench | 1 360 / 1 730 s | 1 069 / 1 432 s |

At tt the ring starts 2 % fast but reaches the target within about 40 ns while VCTRL holds within
0.5 mV. The cause is not confirmed. The ring's bias nodes, which start from the operating point
with one ring node preset, are the first suspect. The first Y phase therefore sees the oscillator
about 0.8 % fast on average, and VY moves far less than the model predicts. The ss run holds its
step and agrees within 4 %.

![whole transistor run at tt, 12 REF cycles](lock_transient.png)

## Changes from the original design

| original | here | reason |
|---|---|---|
| folded-cascode opamp | two-stage Miller OTA with a nulling resistor | a cascode does not fit in 0.7 V |
| two converters, one per input (Section II) | one C1 and one Ic shared by both inputs (Section V) | values and mismatch of C1 and Ic cancel |
| pulses of about 2 ns | τ of 0.4 to 0.9 ns over the corners | the faster process |
| charging current from the bias | charging current from VDD·f_ref·Cs | a constant-gm current rises 1.76 times from −40 to 125 °C (bias bench), which would push the hold voltage out of the OTA's range after a cold trim |
| a comparison of 16 cycles | 17 or 18 reference cycles | each phase starts at the first edge of its input after the other phase ends |
| vco_bias without bias input | vco_bias takes VBC less a share of VBN for its fixed current | the charging-unit current follows the capacitor spread and the constant-gm share cancels the devices' spread, so the oscillator gain stays within 1.43:1 over corners |
| cgm_bias with VBN, VBP, VPRE | adds VBC | the temperature-flat charging-current bias |

## Simulation notes

The kit's standard cells are used inside the sequencer and the drivers, extracted
capacitance-only by `tools/kitcells.py`: their wiring resistors (0.03 to 170 Ω) are merged and
their capacitances kept. With the resistors in place, and with ngspice's default charge tolerance,
Newton stalls at clock edges for any step above a few picoseconds. A kit inverter's delay moves by
0.2 % between the two views. Benches set `chgtol` to 1e-17 or below.

BSIM-CMG through OSDI costs about 9 µs a device evaluation here, so the simulation cost follows the
device count and the time points that the sequencer's delay lines need. Every array of identical
parallel units is drawn as one device of the same total fins, which leaves the physics unchanged
and gives each device its own threshold spread by the mismatch rule (a device of n fins gets
vt_sigma·√(2/n), vt_sigma being a two-fin device's).

| deck, at tt | before the lumping | now |
|---|---|---|
| whole core (every analog block) | 44 CPU-s a nanosecond (first loop, 4 ns trial) | 28 CPU-s a nanosecond (whole bench at tt, 1 360 s for 48 ns with its operating point, eight jobs on eight cores) |
| converter side (bias, DAC, sequencer, converter, OTA, fitted oscillator) | 5 to 9 CPU-s a nanosecond without the OTA's arrays, 22 with them | 5.5 CPU-s a nanosecond (loop bench at tt, 1 754 s for 320 ns with its operating point, same run) |

Both loop decks start from an operating point in which `.ic` holds the state nodes: the settled
bias's switched-capacitor and clock-phase nodes (taken at the REF level of time zero), the holds,
VCTRL, the OTA's second-stage gate and Cc's inner plate at their balance for that VCTRL, the
sequencer's flops at the start of a Y phase, and in the whole run one ring node and every divider
node just out of reset. The operating point uses ngspice's default Newton limit with 200 gmin
steps. Raising the Newton limit to 2 000 iterations cost about 190 CPU-seconds a deck before gmin
stepping began. At ff the sequencer and converter find no operating point without a shunt, so
neither loop bench runs there yet.

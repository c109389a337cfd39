# celfvc datasheet

celfvc multiplies a 250 MHz reference by M = 10 to 16 to give 2.5 to 4.0 GHz. It is the offset-free
frequency-locked loop of *New Frequency-Locked Loop Based on CMOS Frequency-to-Voltage Converter:
Design and Implementation* (Section V), drawn as transistor schematics on the ASAP7 predictive kit
at 0.70 V ±5 % from −40 to 125 °C. This is a pre-layout design. Every figure below names the run
that made it and says whether it comes from the schematic or from the fitted behavioural model.

## Operation

One integrating capacitor C1 (100 fF) and one charging current Ic serve both inputs. Phase X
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
| STEP | in | adds one current unit during Y (the trim's stimulus) |
| P3 to P0, S | in | program and swallow counts, P = ⌊M/2⌋, S = M mod 2 |
| CKOUT | out | output clock, drives 20 fF |
| DIV | out | divided oscillator, one pulse per M cycles |
| PHY | out | high during phase Y |
| VCTRL | out | control voltage, for observation |

## Blocks

| block | design | figures (schematic) |
|---|---|---|
| cgm_bias | β-multiplier whose resistor is a 150 fF capacitor switched by REF; start-up; VBC from a servo that forces four PMOS unit stacks into a REF-switched 37.2 fF capacitor at VDD/2; VPRE from a switched divider | unit-stack current 0.99 / 1.52 / 0.69 µA at tt / ss / ff (bias bench) |
| ichg_dac | binary-weighted PMOS unit stacks switched at the gate; STEPY unit steered between ICH and a dump | Ic 12.79 / 13.52 / 11.51 µA at TRIM 16; Iu from −40 to 125 °C within 1.3 to 1.7 % (bias bench) |
| fvc | C1 = C2x = C2y = 100 fF, transmission gates with half-size complementary dummies, ICH steered to a dump node between ramps | hold 0.448 V, gain 0.483 V per unit dT/T, 99 % of a step settled per phase, at tt (converter bench with the real bias, DAC and OTA) |
| fvc_seq | edge capture per input, static master-slave flip-flops of its own with reset, one delay line of 14 INVxp33 stages with 1 fF each for τ1 and for τ2, a 0 to 8 count per phase | τ1 343 / 544 / 216 ps and τ2 371 / 585 / 236 ps at tt / ss / ff, non-overlap 17 to 44 ps (sequencer decks of fvc_seq, fvc, ichg_dac and cgm_bias) |
| ota | two-stage Miller, complementary input pairs of 256 unit transistors a side each, resistor-degenerated loads, Rz = 1 kΩ and Cc = 20 pF, PRE switch | gain 63.8 / 62.5 dB at tt (0.30 / 0.55 V common mode), 53.9 dB at ss; offset 0.42 mV at tt; gm/Cc 1.09e7 /s at a 0.42 V hold; 57.8 µA at tt (OTA characterisation, VBN and VPRE from DC sources) |
| vco_bias, vco_cell | five differential starved stages with a cross-coupled pair; starving current from 28 constant-gm unit stacks plus a source-follower-degenerated VCTRL branch; 3-bit bottom-plate capacitor bank of 0.55 fF units | see the tuning table |
| presc23, divps | TSPC 2/3 prescaler; TSPC Johnson program counter with its decode and a swallow count | no miscount for M = 10 to 16 at 1.1 times the ring's top (divider bench) |
| fo4_buf | INVx1 on each ring node, a weak latch, INVx1 and INVx4 to 20 fF | 56 µW at 4 GHz into 20 fF at tt |

## Results

Figures from the whole `signoff run` of `make test` on a clean clone of this revision (SIGNOFF
OPEN, 6 of 22 rows met, 20 minutes on 8 cores).

| row | limit | result | run and source | status |
|---|---|---|---|---|
| range_low | ≤ 2.5 GHz | 1.589 to 1.775 GHz | vco bench, every corner, both supplies; schematic | met |
| range_high | ≥ 4.0 GHz | 5.382 to 6.103 GHz | vco bench, every corner, both supplies; schematic | met |
| band_overlap | ≥ 2 % | −4.78 % at ss, 11.5 % at tt, 24.2 % at ff (0.665 V) | vco bench; schematic | not met |
| divider_speed (project) | 0 miscounts | 0 at tt, ss, ff | divider bench at 1.1 times the ring tops; schematic | met |
| charge_current_temperature (project) | 0.95 to 1.05 | 1.0132 to 1.0173 | bias bench, −40 against 125 °C at each corner; schematic | met |
| charge_current_ripple (project) | ≤ 0.05 % | 0.0023 to 0.0151 % | bias bench; schematic | met |
| power | ≤ 3 mW at tt | 0.264 mW at 4.18 GHz | loop bench, whole transistor run of 3 REF cycles; schematic, logic not included | met |
| lock_tt, lock_all | locked | not locked | loop bench; the converter gets no charging current in the loop | not met |
| freq_error | ≤ 0.5 % | not measured | no settling run yet | not met |
| model_agreement | ≤ 20 % | not measured | needs a working whole transistor run | not met |
| spur (stretch) | ≤ −35 dBc | not measured | | not met |
| freq_error_mismatch, bandwidth, phase_margin, relock, jitter, logic and flow rows | | not built | | pending |

## Oscillator tuning at the typical corner

Band table from the vco bench at tt (`signoff sim signoff/celfvc.toml vco --corner tt_0v70_25c`),
VCTRL from 0.20 to 0.50 V, the ring loaded by both buffers and 20 fF on CKOUT (schematic).

| band | 0.665 V (GHz) | 0.735 V (GHz) | mean K_vco/f (/V), 0.665 / 0.735 V |
|---|---|---|---|
| 0 | 4.155 to 5.575 | 4.266 to 5.991 | 0.98 / 1.13 |
| 1 | 3.461 to 4.682 | 3.566 to 5.054 | 1.01 / 1.16 |
| 2 | 2.863 to 3.883 | 2.961 to 4.204 | 1.02 / 1.17 |
| 3 | 2.513 to 3.417 | 2.605 to 3.708 | 1.02 / 1.18 |
| 4 | 2.119 to 2.880 | 2.203 to 3.128 | 1.02 / 1.17 |
| 5 | 1.921 to 2.612 | 2.001 to 2.846 | 1.02 / 1.17 |
| 6 | 1.722 to 2.341 | 1.796 to 2.554 | 1.02 / 1.17 |
| 7 | 1.589 to 2.162 | 1.659 to 2.361 | 1.03 / 1.18 |

4.0 GHz lies in band 1, at VCTRL 0.313 V at 0.665 V and 0.288 V at 0.735 V, 14.5 % and 11.5 % from
the nearer band edge. K_vco/f there is 1.36 to 1.37 /V, above the 0.65 to 1.2 /V that the plan
holds, because the curves flatten towards the top of the control range. The ring with vco_bias
draws 0.099 mW at 0.665 V and 0.122 mW at 0.735 V at 4 GHz. At the slow corner each band spans only
about ±7 %, so adjacent bands leave gaps (overlap −4.78 % at 0.665 V and −1.75 % at 0.735 V), which
stands in the pending list. The fast corner overlaps by 24.2 % and 31.3 %.

![tuning curves at tt, 0.665 V](tuning_tt.png)

## Whole transistor run

The loop bench's whole transistor run starts every block from preset voltages (bias nodes from a
settled bias run, holds at 0.42 V, VCTRL aimed 2 % fast) with a `uic` start and PRE held for 2 ns.
The plot below is a 3-cycle run at tt made while the bench was written (its oscillator preset used
band 1 of the vco bench, not the bench's own fit). The bench's own run in the sign-off gives the same
picture at tt with the present sequencer: the ring, buffers and divider run (DIV counts 16 and 16 at
4.185 GHz, 0.264 mW, 793 CPU-seconds for 12 ns), but the loop does not lock. VX falls from 0.396 to
0.084 V, halving at every redistribution because C1 gets no charging current after the `uic` start
(the converter bench, which starts from an operating point, does charge C1 at 14 µA), and VCTRL
rises from 0.437 to 0.524 V instead of holding the preset (0.315 V) during PRE. At ss the bench's fit puts 4.0 GHz in band 1 at
VCTRL 0.275 V with K_vco/f 0.63 /V; at ff its bias run fails its operating point.

![whole transistor run at tt, 3 REF cycles](lock_transient.png)

## Changes from the original design

| original | here | reason |
|---|---|---|
| folded-cascode opamp | two-stage Miller OTA with a nulling resistor | a cascode does not fit in 0.7 V |
| two converters, one per input (Section II) | one C1 and one Ic shared by both inputs (Section V) | values and mismatch of C1 and Ic cancel |
| pulses of about 2 ns | τ1 and τ2 of about 0.4 ns | the faster process |
| charging current from the bias | charging current from VDD·f_ref·Cs | a constant-gm current rises 1.76 times from −40 to 125 °C (bias bench), which would push the hold voltage out of the OTA's range after a cold trim |
| a comparison of 16 cycles | 17 or 18 reference cycles | each phase starts at the first edge of its input after the other phase ends |
| vco_bias without bias input | vco_bias takes VBN | the starving current comes from the constant-gm bias |
| cgm_bias with VBN, VBP, VPRE | adds VBC | the temperature-flat charging-current bias |

## Simulation notes

The kit's standard cells are used inside the sequencer and the drivers, extracted
capacitance-only by `tools/kitcells.py`: their wiring resistors (0.03 to 170 Ω) are merged and
their capacitances kept. With the resistors in place, and with ngspice's default charge tolerance,
Newton stalls at clock edges for any step above a few picoseconds. A kit inverter's delay moves by
0.2 % between the two views. Benches set `chgtol` to 1e-17 or below.

BSIM-CMG through OSDI costs about 9 µs a device evaluation here. The whole transistor core (about
2 200 devices, half of them the OTA's input arrays) runs at about 44 s of CPU a nanosecond at tt
(whole transistor run, 4 ns trial), so a 48-cycle run takes about 2.4 CPU-hours. The converter side
alone (sequencer and converter) runs at about 5 to 9 s a nanosecond.

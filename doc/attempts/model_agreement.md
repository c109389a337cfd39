# model_agreement

Row: `model_agreement` (the first hold correction of the whole transistor run against the model
started the same way, at most 20 %), every corner. Figures are from the schematic and the fitted
model, in the `whole` bench at M = 16. Up to attempt 8 the model was the Python sampled-data model
with the converter's gain fitted in the same run. From attempt 9 it is the model bench's own ngspice
deck with the shared converter characterisation (slope at lock from Y phases 0.75 % either side of
REF's period).

| attempt | revision or run | design and bench | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | 9c82b08, sign-off | 3 REF cycles from `uic` | no correction measured | no correction measured | no run |
| 2 | 5493c9c, sign-off | 12 REF cycles from a preset Y phase | 94.6 % (the ring's step faded within 40 ns) | 3.88 % | no run |
| 3 | `signoff sim ... whole --corner tt_0v70_25c`, working tree | 1 MΩ across each band capacitor, 2 pF on VBC and VBN at vco_bias, Cc 20 pF | 104.5 % (VY rose 0.36 mV: the ring ran only 0.44 % fast) | not run | not run |
| 4 | the same, working tree | as 3, with the wire loads on the ring's port nets in the band runs and the reworked sequencer | 20.47 % (VY −6.447 mV against −8.107 mV, CKOUT 4.0822 GHz) | not run | not run |
| 5 | the same | as 4 with the band runs' REF in the phase of the bias preset (tt), and with the final sequencer and the bench drivers held (ss) | 24.24 % (VY −6.137 mV against −8.101 mV) | 14.99 % | the converter run that sets the holds stops with "Timestep too small" |
| 6 | 8b1dfd3, `signoff sim ... whole` at each corner | whole transistor run with every ring stage preset; no change to the model | 22.23 % (VY −6.306 mV against −8.108 mV, CKOUT 4.0809 GHz) | 18.15 % (VY −9.022 mV against −7.636 mV) | 74.27 % (VY −2.149 mV against −8.352 mV: CKOUT 4.0478 GHz, 1.2 % fast where the fitted curve gives 2 %) |
| 7 | b1b431a, `signoff sim ... whole` at each corner | the settled bias taken a quarter period after REF rises and every loop deck started in that phase (VBC flat through the run); the hold read from C1's level against its window at REF's period, and the gain from the chord of that level over the 2 % step | 5.11 % (VY −7.949 mV against −7.563 mV, CKOUT 4.0799 GHz) | 3.49 % (VY −7.511 mV against −7.257 mV) | 23.30 % (VY −5.758 mV against −7.507 mV: the ring's first two DIV periods +1.629 % where the fitted curve gives 2 %) |
| 8 | 6209ded, the data of attempt 7 read again through the bench's own figures and model (a script, not a bench run) | as 7, with the model started at the error of the run's first two DIV periods | 2.39 % (model −8.144 mV from +2.156 %) | not read again | 6.10 % (model −6.132 mV from +1.629 %) |
| 9 | 8f74d88, `signoff sim ... whole --corner tt_0v70_25c` | the model bench's ngspice deck, codes held, started at the run's error, holds and VCTRL, but its DIV came one period late (a first edge that `d_osc` lost) | 3.00 % (VY −8.037 mV against −8.286 mV from +2.156 %) | not run | stopped to run attempt 10 |
| 10 | e6163ac (tt) and f2d1b33 (ss, ff), `signoff sim ... whole` | as 9 with the model's first DIV edge half a DIV period in and REF moved with it, so both start their Y phase in the run's phase | 3.00 % (VY −8.037 mV against −8.286 mV from +2.156 %) | 1.21 % (VY −7.413 mV against −7.324 mV from +2.092 %) | 14.62 % (VY −5.798 mV against −6.790 mV from +1.631 %) |

Met at every corner in attempt 10. At ff the transistors' correction is 0.85 of the model's. C1's
level there rises 0.115 V/ns between the long and the middle phase and 0.108 V/ns between the
middle and the short one, so over the run's 1.6 % step the converter gives less than its slope at
lock. VX followed 0.23 to 0.28 of VY's change in the phase at lock (converter characterisation), and
the held model, which leaves that coupling out, still gives VCTRL's change at the end of the Y phase
within 0.5 mV of the run's (ff −1.134 against −1.136 mV, ss −2.591 against −2.106 mV), so the
coupling was not added to the model.

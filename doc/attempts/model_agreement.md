# model_agreement

Row: `model_agreement` (the first hold correction of the whole transistor run against the model
started the same way, at most 20 %), every corner. Figures are from the schematic and the fitted
model, in the `whole` bench at M = 16.

| attempt | revision or run | design and bench | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | 9c82b08, sign-off | 3 REF cycles from `uic` | no correction measured | no correction measured | no run |
| 2 | 5493c9c, sign-off | 12 REF cycles from a preset Y phase | 94.6 % (the ring's step faded within 40 ns) | 3.88 % | no run |
| 3 | `signoff sim ... whole --corner tt_0v70_25c`, working tree | 1 MΩ across each band capacitor, 2 pF on VBC and VBN at vco_bias, Cc 20 pF | 104.5 % (VY rose 0.36 mV: the ring ran only 0.44 % fast) | not run | not run |
| 4 | the same, working tree | as 3, with the wire loads on the ring's port nets in the band runs and the reworked sequencer | 20.47 % (VY −6.447 mV against −8.107 mV, CKOUT 4.0822 GHz) | not run | not run |
| 5 | the same | as 4 with the band runs' REF in the phase of the bias preset (tt), and with the final sequencer and the bench drivers held (ss) | 24.24 % (VY −6.137 mV against −8.101 mV) | 14.99 % | the converter run that sets the holds stops with "Timestep too small" |
| 6 | 8b1dfd3, `signoff sim ... whole` at each corner | whole transistor run with every ring stage preset; no change to the model | 22.23 % (VY −6.306 mV against −8.108 mV, CKOUT 4.0809 GHz) | 18.15 % (VY −9.022 mV against −7.636 mV) | 74.27 % (VY −2.149 mV against −8.352 mV: CKOUT 4.0478 GHz, 1.2 % fast where the fitted curve gives 2 %) |

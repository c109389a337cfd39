# The ring's bottom with fast devices hot

Aim: band 7 at or below 2.5 GHz at the window comparator's low threshold at ff, 125 °C and
0.735 V (project row range_low_hot), the model's cold start at M = 10 there calibrated
(calibration_hot), with every other row held where it holds, the cold rows at ss, −40 °C and
0.665 V among them. Each attempt is a vco_bias variant in a working tree on 327173a (schematic).
Band 7 and K_vco/f at the fast hot point and the band 7 ratio over the window at ss, −40 °C come
from ring runs of the variant outside signoff (band 0 and band 7 at the window's thresholds and
0.35 V, each point from its own operating point, the vco bench's deck); the model and mismatch
figures are `signoff sim` runs of the model_hot, model_cold and range_mismatch benches.

| attempt | change against 327173a | band 7 at the low threshold, ff, 125 °C, 0.735 V | K_vco/f there | band 7 ratio over the window, ss, −40 °C, 0.665 V | what was lost |
|---|---|---|---|---|---|
| 0 | none (NVR 27 fins on 41 kΩ, 24 VBC units, RDG 30 kΩ) | 2.631 GHz | 0.98 /V | 1.276 | the aim: M = 10 ends in cal_fail at the band pick |
| 1 | NVR 7 fins on 158 kΩ, 29 VBC units, RDG 28 kΩ | 2.311 GHz | 1.28 /V | 1.278 | M = 10 at ff, 125 °C ends in cal_fail at the end of the first trim pass; at TRIM 16 the loop's unity-gain frequency was 1.445 MHz, about twice the aim, which puts the computed code near 7.75, at the lower end of the accepted 7 to 38 (the run does not print which of the trim's checks failed) |
| 2 | NVR 7 fins on 158 kΩ, 30 VBC units, RDG 31 kΩ | 2.346 GHz | 1.15 /V | 1.240 | M = 10 at ff, 125 °C calibrates (TRIM 10, 0.859 MHz), but at ss, −40 °C M = 11 and 12 end in cal_fail at TRIM 20 and 23 |
| 3 | NVR 7 fins on 158 kΩ, 31 VBC units, RDG 33 kΩ | 2.397 GHz | 1.07 /V | 1.215 | M = 10 at ff, 125 °C calibrates (TRIM 10, 0.798 MHz), but at ss, −40 °C M = 10 ends in cal_fail at TRIM 24 |
| 4 | NVR 14 fins on 79 kΩ, 27 VBC units, RDG 30 kΩ | 2.396 GHz (vco bench: 2.3928 GHz, range_low_hot met) | 1.14 /V | 1.270 | M = 10 at ff, 125 °C calibrates (TRIM 9, 0.774 MHz), band_overlap at ss 4.65 %, range_high_ss 4.1004 GHz, but the worst mismatch seed's band 0 at ss and 0.50 V falls from 4.0315 to 3.9097 GHz (range_high_mismatch, 4.0 GHz at least); the cold model bench was stopped before its end |

Not met. Attempt 4 comes nearest, and its schematic is kept on the branch ring-fast-hot (b5e0482): it meets both new rows and every row that was run, except
range_high_mismatch. It also took range_low_mismatch from 2.8973 to 2.8414 GHz and left the jitter
at ff at 0.9351 ps (noise bench). The fast hot bottom and the slow top are both set by the
difference of the VBC and VBN shares and by the VCTRL branch, whose resistor and threshold spread
give it 1.6 times the current at ff that it has at ss, so any change that lowers band 7 at ff and
125 °C without moving K_vco/f at ss, −40 °C moves the top at ss under mismatch by nearly as much.
A VCTRL branch whose gain does not follow the resistors' spread would remove the conflict, and has
not been built.

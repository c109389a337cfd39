# The ring's bottom with fast devices hot

Aim: band 7 at or below 2.5 GHz at the window comparator's low threshold at ff, 125 °C and
0.735 V (project row range_low_hot), the model's cold start at M = 10 there calibrated
(calibration_hot), with every other row held where it holds, the cold rows at ss, −40 °C and
0.665 V among them. Each attempt is a vco_bias variant (schematic). Attempts 1 to 3 ran in
working trees on 327173a: band 7 and K_vco/f at the fast hot point and the band 7 ratio over the
window at ss, −40 °C come from ring runs of the variant outside signoff (band 0 and band 7 at the
window's thresholds and 0.35 V, each point from its own operating point, the vco bench's deck).
Attempts 4 to 7 ran as `signoff sim` of the vco bench at ff, 125 °C, the model_hot bench, and the
range_mismatch bench at ss, in working trees on 327173a (attempt 4) and 00418fc (attempts 5 to 7,
and attempt 4's model_cold run); the ratio at ss, −40 °C for them is band
7's top over its bottom in the model_cold bench's ring table (the window comparator's two
thresholds), and K_vco/f at the fast hot point is the model_hot bench's value at the trimmed lock.

| attempt | change against 327173a | band 7 at the low threshold, ff, 125 °C, 0.735 V | K_vco/f there | band 7 ratio over the window, ss, −40 °C, 0.665 V | what was lost |
|---|---|---|---|---|---|
| 0 | none (NVR 27 fins on 41 kΩ, 24 VBC units, 12 VBN units, RDG 30 kΩ) | 2.631 GHz | 0.98 /V | 1.276 | the aim: M = 10 ends in cal_fail at the band pick |
| 1 | NVR 7 fins on 158 kΩ, 29 VBC units, RDG 28 kΩ | 2.311 GHz | 1.28 /V | 1.278 | M = 10 at ff, 125 °C ends in cal_fail at the end of the first trim pass; at TRIM 16 the loop's unity-gain frequency was 1.445 MHz, about twice the aim, which puts the computed code near 7.75, at the lower end of the accepted 7 to 38 (the run does not print which of the trim's checks failed) |
| 2 | NVR 7 fins on 158 kΩ, 30 VBC units, RDG 31 kΩ | 2.346 GHz | 1.15 /V | 1.240 | M = 10 at ff, 125 °C calibrates (TRIM 10, 0.859 MHz), but at ss, −40 °C M = 11 and 12 end in cal_fail at TRIM 20 and 23 |
| 3 | NVR 7 fins on 158 kΩ, 31 VBC units, RDG 33 kΩ | 2.397 GHz | 1.07 /V | 1.215 | M = 10 at ff, 125 °C calibrates (TRIM 10, 0.798 MHz), but at ss, −40 °C M = 10 ends in cal_fail at TRIM 24 |
| 4 | NVR 14 fins on 79 kΩ, 27 VBC units, RDG 30 kΩ | 2.3928 GHz | 1.14 /V (ring run) | 1.287 | M = 10 at ff, 125 °C calibrates (TRIM 9, 0.774 MHz) and the cold rows hold (7 ratios, 0.7072 MHz and 82.38° or more), but the worst mismatch seed's band 0 at ss and 0.50 V falls from 4.0315 to 3.9097 GHz (range_high_mismatch, 4.0 GHz at least) |
| 5 | no NVR; its share from VBC units instead, a share that does not follow the resistors' spread (31 VBC units) | 2.1596 GHz | 1.264 /V | 1.271 | M = 10 at ff, 125 °C calibrates (TRIM 9, 0.821 MHz), the cold rows hold (7 ratios, 0.6726 MHz and 82.69° or more), range_high_ss 4.1643 GHz, but the worst mismatch seed's top at ss falls to 3.8522 GHz |
| 6 | NVR 12 fins on 92 kΩ, 9.5 VBN units (19 fins a device) | 2.3825 GHz | 1.200 /V | not run | none of the rows run: M = 10 at ff, 125 °C calibrates (TRIM 9, 0.776 MHz), worst mismatch seed's top at ss 4.1584 GHz |
| 7 | NVR 10 fins on 110 kΩ, 9 VBN units (18 fins a device) | 2.3665 GHz | 1.207 /V | 1.306 | no row: M = 10 at ff, 125 °C calibrates (TRIM 9, 0.7856 MHz, 82.23°), the cold rows hold (7 ratios, 0.6866 MHz and 82.32° or more), worst mismatch seeds 4.2212 GHz at ss and 2.5887 GHz at ff; K_vco/f at ff rises further above the 1.2 /V aim (band means 1.25 to 1.37 /V against 1.04 to 1.18), and the trimmed holds at ff fall to 0.250 V |

Met by attempt 7, which is the design now. Attempts 1 to 4 took the fixed share from the copy into
VBC units, so each µA taken from the fast hot bottom also came off the slow hot top and the slow
cold ratio, and the VBC units add to the share that the bias lines' mismatch moves. Attempt 5 went
all the way: its share does not follow the resistors' spread, so the fast hot bottom fell most, but
the mismatch seed's top fell with the larger VBC share. Attempts 6 and 7 instead take fewer VBN
units back out: that share grows hot and is 1.24 times larger at ss, 125 °C than at ff, 125 °C,
so it gives back to the slow hot top what the smaller copy takes, lifts the slow cold ratio, and
shrinks the mismatched part of the fixed share. The variants were first compared by vco_bias DC
operating points (VSN diode current at the window's low threshold and at 0.50 V, at ff and ss, hot
and cold) from a deck run outside the project's benches. In that deck a further variant, an NMOS copy
of the VCTRL branch with its gate at the window's low threshold taking its current back out of VSN
(so that the VCTRL share is nil at the bottom of the window at every corner), with fewer VBN units,
lowered K_vco/f at ff and −40 °C by an estimated 8 % (from those currents) against attempt 7 but cut the slow cold ratio and
left more VBN units under mismatch; it was not built.

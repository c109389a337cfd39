# Slowest band above 2.5 GHz with fast devices hot

## Seen

At ff models, 125 °C and 0.735 V, a crossing of the supply and temperature ranges that no bench
ran, band 7 ran at 2.5978 GHz at VCTRL 0.20 V and 2.6286 GHz at the window comparator's low
threshold (0.288·VDD, 0.2117 V), so no band held 2.5 GHz inside the window. The model's cold
start at M = 10 there ended in cal_fail at 5.88 µs, at the band pick: band 7's table entry lay more
than an eighth above 2.5 GHz. These are the project rows range_low_hot and calibration_hot
(vco and model_hot benches at that crossing in run Q, `.ci/run` on a clean clone of c016d35,
schematic; the same figures came from `signoff sim` of both benches before the rows were committed). At ff and −40 °C band 7 started at 2.2748 GHz,
so the bottom of range rose by about 14 % from cold to hot at fast devices.

## Cause

DC operating points of vco_bias alone, with VBN and VBC held at the values that the vco bench's
settling run gives, from a deck run outside the project's benches (schematic, 327173a):

| point, VCTRL at the window's low threshold | VBC share | VBN share | NVR copy | VCTRL share | VSN diode |
|---|---|---|---|---|---|
| ff, −40 °C, 0.735 V | 17.86 µA | −8.05 µA | 7.86 µA | 1.45 µA | 19.70 µA |
| ff, 125 °C, 0.735 V | 18.34 µA | −14.08 µA | 9.77 µA | 4.48 µA | 19.79 µA |
| ss, 125 °C, 0.665 V | 21.63 µA | −17.49 µA | 5.96 µA | 2.48 µA | 13.00 µA |
| ss, −40 °C, 0.665 V | 21.13 µA | −10.12 µA | 4.57 µA | 0.49 µA | 16.13 µA |

At fast devices the starving current at the bottom of the window was the same cold and hot, while
the ring runs about 14 % faster hot at the same current (its sources have more headroom when the
threshold is low). The VBN share, which grows hot, no longer offset this, because NVR, the copy of
the VCTRL branch with its gate at 0.7·VDD, grows with the resistors' spread and the low threshold
and is 1.64 times larger at ff than at ss. Its share of the fixed current lifted the slowest band
at the fast hot point.

## Fix

Not found yet. Lowering the fixed share at fast hot devices lowers it at fast cold devices too, so
K_vco/f rises at ff and the trim at M = 10 there fails; a larger RDG brings K_vco/f back at ff but
lowers it at ss and −40 °C, where the trim's codes rise to 20 to 24 and cold starts fail; and moving
the fixed share from the copy to VBC units, which keeps both, takes the worst mismatch seed's top at
ss below 4.0 GHz. The four attempts and their figures are in the attempt record on the ring's
bottom with fast devices hot. The design stays as it was, and the rows range_low_hot and
calibration_hot stand in the pending list.

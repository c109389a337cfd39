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

NVR is cut from 27 fins on 41 kΩ to 10 fins on 110 kΩ, and the VBN units taken back out of the
fixed share fall from 12 to 9 (NB1 and NB2 at 18 fins). The copy's share fell most at fast hot
devices; the VBN share that no longer comes out is largest at slow hot devices, so it returns the
slow hot top that the smaller copy took, lifts the slow cold ratio over the window, and shrinks the
part of the fixed share that the bias lines' mismatch moves. The same deck gives, at the window's
low threshold:

| point | VBC share | VBN share | NVR copy | VCTRL share | VSN diode |
|---|---|---|---|---|---|
| ff, −40 °C, 0.735 V | 17.92 µA | −6.01 µA | 2.96 µA | 1.52 µA | 16.77 µA |
| ff, 125 °C, 0.735 V | 18.39 µA | −10.52 µA | 3.68 µA | 4.61 µA | 17.12 µA |
| ss, 125 °C, 0.665 V | 21.61 µA | −13.14 µA | 2.25 µA | 2.56 µA | 13.60 µA |
| ss, −40 °C, 0.665 V | 21.13 µA | −7.59 µA | 1.72 µA | 0.52 µA | 15.84 µA |

Band 7 now runs at 2.3665 GHz at the low threshold at ff, 125 °C and 0.735 V, and the cold start
at M = 10 there calibrates at TRIM 9 (vco and model_hot benches in run R, `.ci/run` on a clean
clone of d0a0756, schematic). The smaller fixed share at ff raises K_vco/f there (band means 1.25 to 1.37 /V against
1.04 to 1.18 before), further above the 1.2 /V aim, which stays in the pending list. Replacing the copy by VBC units, a share that does not follow the resistors' spread,
also met both rows but took the worst mismatch seed's top at ss to 3.8522 GHz. The seven attempts
are in the attempt record on the ring's bottom with fast devices hot.

# Whole transistor run: the ring's step fades at tt

## Seen

In the sign-off's whole transistor run at tt, VCTRL was preset 2 % fast on the fitted curve, but
CKOUT ran about 2 % fast only for the first few nanoseconds and reached the target within about
40 ns while VCTRL stayed within 0.5 mV. The first Y phase saw about 0.8 % on average, VY moved
−0.39 mV against the model's −7.30 mV, and model_agreement read 94.6 %. The same run at ss held its
step (CKOUT 4.053 GHz) and agreed within 3.9 %.

## Cause

Not confirmed. The operating point presets one ring node, and the ring's bias nodes are left to
the operating point with the ring stopped, so they are the first suspect.

## Fix

None yet. The row stays in the pending list with both figures.

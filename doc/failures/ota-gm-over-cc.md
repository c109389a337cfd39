# ota: gm1/Cc twice the target with Cc = 10 pF

## Seen

With Cc = 10 pF the tt run gave gm/Cc = 2.6e7 /s at 0.30 V common mode and 1.75e7 /s at
0.55 V, against the 1.0e7 /s that the loop model assumes.

## Cause

Each pair carries 5 uA a side in weak inversion, which gives about 180 uS, and both pairs
conduct over most of the hold range. The NMOS pair adds half of its own gm through the
half-ratio mirrors, so the first stage reaches about 270 uS.

## Fix

None in the amplifier. The first fix raised Cc to 20 pF, and Cc is back at 10 pF with 5 uA a side.
The ota bench gives 2.54e7 and 1.37e7 /s at tt, 2.38e7 and 1.09e7 /s at ss and 2.70e7 and
1.46e7 /s at ff (0.30 and 0.55 V common mode), 1.76e7 to 2.1e7 /s at a 0.42 V hold. The loop's
trim must absorb the factor of about 2 against the model's default, and the spread of about 2 over
the hold range comes from the PMOS pair, which turns off near 0.55 V.

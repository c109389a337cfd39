# ota: gm1/Cc twice the target with Cc = 10 pF

## Seen

With Cc = 10 pF the tt run gave gm/Cc = 2.6e7 /s at 0.30 V common mode and 1.75e7 /s at
0.55 V, against the 1.0e7 /s that the loop model assumes.

## Cause

Each pair carries 5 uA a side in weak inversion, which gives about 180 uS, and both pairs
conduct over most of the hold range. The NMOS pair adds half of its own gm through the
half-ratio mirrors, so the first stage reaches about 270 uS.

## Fix

Cc is 20 pF with 5 uA a side. At 10 pF the loop model fitted at TRIM 16 gave a bandwidth of
1.48 MHz at tt and 1.34 MHz at ss (sign-off run of the settling bench), and a ring with a higher
K_vco/f at ff would need more, so the trim towards 0.75 MHz would have set TRIM near 8 at tt and
below it at ff, the bottom of its 8 to 31 range, with the hold near 0.19 V, under the OTA's input
range. Scaled from the same fit, 20 pF should put the trimmed code near 16 at tt, with the hold
between 0.30 and 0.45 V (an estimate until the model bench runs). The ota bench at 10 pF gave 2.54e7 and 1.37e7 /s at tt, 2.38e7 and 1.09e7 /s at ss and
2.70e7 and 1.46e7 /s at ff (0.30 and 0.55 V common mode), and these halve with Cc. The spread of
about 2 over the hold range comes from the PMOS pair, which turns off near 0.55 V.

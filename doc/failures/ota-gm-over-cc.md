# ota: gm1/Cc twice the target with Cc = 10 pF

## Seen

With Cc = 10 pF the tt run gave gm/Cc = 2.6e7 /s at 0.30 V common mode and 1.75e7 /s at
0.55 V, against a target of about 1.0e7 /s.

## Cause

Each pair carries 5 uA a side in weak inversion, which gives about 150 uS, and both pairs
conduct over most of the hold range. The NMOS pair adds half of its own gm through the
half-ratio mirrors, so the first stage reaches about 220 uS.

## Fix

Cc is 20 pF. The currents stay at 5 uA a side, because the off-current of the arrays at ss and
125 C sets that floor. The larger Cc doubles the time constant of the preset path.

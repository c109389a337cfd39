# fll_ctrl: lock held with VCTRL at its rail

## Seen

In the first plant the ring tuned over ±18 % of its band centre. With the window comparators held
low, the temperature ramp from −40 to 125 °C ran VCTRL to its 0.65 V rail in band 4, where the
oscillator stayed 0.7 % slow. The lock window counted 254, within 3 of 256, so lock stayed high and
no band was picked again.

## Cause

This is the case of the second review's row S3. The lock detector's tolerance is wider than the
error left at the end of a band.

## Fix

The window comparators re-pick the band when VCTRL stays outside 0.2 to 0.5 V for a whole lock
window. With them, the ramp re-picks band 3 at about 68 °C, before the count moves. The plant now
tunes over 0.18 to 0.52 V (about ±15 %), so that the case without comparators also drops lock, at
about 116 °C, and shows the loss path of row R14.

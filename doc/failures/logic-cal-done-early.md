# fll_ctrl: cal_done raised before the trim's last settle

## Seen

In the first form, cal_done rose as soon as the last trim code was written. A divider stopped at
that moment was seen by the lock detector only after 767 REF cycles, three windows instead of two,
because the 512 cycles that follow a new code are still part of the trim and the detector was
masked.

## Cause

cal_done marked the decision, not the end of the trim.

## Fix

The last pass sets an internal flag, and cal_done rises when the settle after the code ends and the
lock detector takes over. The stopped and slow divider cases now see lock drop 255 cycles after the
fault.

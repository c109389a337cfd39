# fll_ctrl: VCTRL leaves the tuning range when a trim code is taken

## Seen

With the toggle gaps in place, the logic bench case with the loop gain at twice the target, high
in its band, failed its check that VCTRL stays inside the tuning range while the trim runs: VCTRL
reached 0.547 V against the plant's 0.52 V top.

## Cause

The maximum came twelve REF cycles after the last release of STEP, on the cycle the first pass's
code was taken: TRIM went from 16 to 8 at once. That halves the charging current while one hold
still carries a charge from the old current, so the converter reads a large false error and VCTRL
jumped from 0.385 to 0.547 V. Without the gaps the code change fell at another point of the
converter's X and Y phases and the jump reached 0.512 V, inside the range by 8 mV.

## Fix

A new code is taken one step at a time, a step every 16 REF cycles, and the 512-cycle settle
starts when the code is reached. The same case then stayed between 0.311 and 0.440 V, and the
logic bench passed all 21 cases.

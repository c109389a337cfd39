# fll_ctrl: lock high while the trim stepped the loop

## Seen

The latest design review (row R28) found lock high while the trim toggled STEP, which moves CKOUT
by 4.5 to 7 % for about 6 000 of a pass's 11 800 REF cycles. After a calibration failure from
TRIM_LAG, TRIM_RANGE or TRIM_APPLY, lock stayed high for good.

## Cause

Lock rose after two windows within 3 of the target, and the trim started under it. Only the pick's
path into FAIL cleared lock.

## Fix

The trim now starts from TRACK with lock low, and lock rises only when cal_done is high and two
windows lie within 3. Every path into FAIL clears lock, and FAIL holds it low. The logic bench
checks in every trim and cold start case that lock is never high together with STEP and that every
whole window of 256 REF cycles while lock is high counts within 5 of 256. Each cal_fail case
checks that lock stays low from cal_fail on, with failures from the pick, TRIM_LAG and TRIM_APPLY.

# fll_ctrl: cal_fail at the top of the trim range

## Seen

With the loop gain at half the target at TRIM 16, the first pass moved the code to 31 and the
second pass ended in cal_fail, with TRIM 31 in force and the bandwidth at 0.729 MHz.

## Cause

The target needs code 32, one past the 5-bit range, and the first rule accepted computed codes from
7 to 32 only. The computed code scatters by about ±6 %, two codes at the top of the range, because
each lag is counted in whole DIV edges, so the second pass computed a code above 32.

## Fix

A computed code from 7 to 38 is held at 8 or 31, because the bandwidth there stays within 0.6 to
0.9 MHz. Only a code outside 7 to 38 raises cal_fail. The case with the gain at 0.2 of the target
(code 80) still ends in cal_fail.

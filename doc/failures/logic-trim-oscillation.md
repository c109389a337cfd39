# fll_ctrl: the trim swings between two codes and fails at ss

## Seen

In the sign-off run of cf2e84f the model bench at ss failed at M = 15. The trim went from 16 to 18,
back to 16 and to 18 again, and the fourth pass estimated 14, a move of four, so the sequencer
ended in cal_fail. Every other ratio and corner calibrated.

## Cause

Each pass set the code to its own estimate. The lag measured at code 16 gave an estimate of 18
(lag sum 47 over a step of 50 counts), and the lag measured at 18 gave 16 (32 over 43), so the
estimate overshoots at the next code by about as much as it moved, and the iteration does not
settle. The smaller controller's longer arithmetic (22 REF cycles where it was 12) moved the
counting windows enough to bring this case out at ss.

## Fix

A pass whose estimate lies more than one code away now goes halfway (the rounded mean of the code
and the estimate), and a move of one or less is taken whole and ends the trim, as before. From 16
to either end of the range, with exact estimates, the trim still arrives within four passes (16, 24, 28, 30, 31 and 16,
12, 10, 9, 8). The logic bench and the model bench at every corner were run again on the change.

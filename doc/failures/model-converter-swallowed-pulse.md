# Behavioural converter stopped converting

## Seen

In the cold start at M = 14 at tt the converter stopped after 24 us with PHY low. No conversion
followed, VCTRL ran to its rail and the logic ended in cal_fail.

## Cause

The sequencer raised act for each conversion, and `d_buffer` elements delayed it by tau1 and tau to
end the redistribution and the discharge. A `d_buffer` is an inertial delay. When a DIV edge
started the Y phase within tau of the X phase's last discharge, the low pulse of act was shorter
than the delay and was swallowed, so the end of the next discharge never came.

## Fix

act now toggles once a conversion, and the converter takes either edge of the delayed copies. The
bench also fails a run whose last comparison ends more than 40 REF cycles before the run does.

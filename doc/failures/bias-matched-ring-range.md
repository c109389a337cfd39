# cgm_bias: the matched mirror narrows the ring's range

## Seen

With the servo's mirror drawn as twelve 51-fin PMOS devices in series, VBC settled 1.6 mV higher
at ss and 1.5 mV lower at ff than with the single mirror device. Band 0's top at ss and 0.665 V
fell from 5.0626 to 4.9001 GHz, band 7's bottom at ff and 0.735 V rose from 2.3073 to 2.4506 GHz
(vco bench on 37e3526, schematic), and the model bench at ff ended the cold start at M = 10 in
cal_fail on band 7 (signoff sim on ae0f963 with the matched bias merged).

## Cause

VBC sets 44 units of the ring's fixed starving share. The stack's output conductance and
threshold differ from the single device's in a way that tracks the corner, so the mirror's ratio
shifts in opposite directions at ss and ff. Both range ends had less than 1 % of margin for the
calibration and the doubled wire loads before the change (band 7 at VPRE at ff, band 0 at ss with
0.30 fF of wire), so a shift of a few millivolts is enough to lose them.

## Fix

Not fixed. The matched bias stays out of the design, and the ring's band plan must first gain
margin at both ends, after which the mirror's ratio can be set for the stack.

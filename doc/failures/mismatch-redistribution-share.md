# Hold steps do not settle geometrically far from the balance

## Seen

A nominal X run started 15 mV below the balance moved VX by 6.19 and then 4.05 mV in its first two
redistributions. The ratio of 0.65 put the balance at 391.8 mV, but a run started there fell by
1.6 mV in one redistribution (tt, schematic, the amplifier itself on the holds, an earlier
version of fvc_seq).

## Cause

The holds carry the gate capacitance of the amplifier's input devices, whose tail nodes couple VX
and VY (VY rose 5 mV while VX rose 22 mV) and settle over about a nanosecond after each step. A
large step therefore is not a fixed share of the gap, and three values far from the balance
extrapolate wrongly.

## Fix

Every hold is read from the second redistribution of its phase, which starts within a few
millivolts of its balance. Two nominal X runs started at 0.390 and 0.396 V give the share that the
second redistribution closes there and the balance itself (0.4169 and 393.49 mV at tt, from
389.802 to 391.340 mV and from 393.120 to 393.275 mV, mismatch bench on aec3644). Each sample
starts at 0.396 V scaled by its own charging current, and its X and Y runs start from the same
hold, so the share enters their difference only as a small second-order term, which the bench
prints for every seed. The first redistribution of a run also aims low for another reason, given
in the note on the first ramp.

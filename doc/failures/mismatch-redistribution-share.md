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

Every hold is read from a single redistribution that starts within a few millivolts of its
balance. Two nominal X runs started 3 mV apart near the balance give the share that one
redistribution closes there and the balance itself (0.4472 and 389.12 mV at tt, from 389.966 to
389.585 mV and from 395.966 to 392.902 mV). Each sample starts at the nominal balance scaled by its
own charging current, and its X and Y runs start from the same hold, so the share enters their
difference only as a small second-order term.

# divps: kit flip-flops too slow to simulate

## Seen

Four DFFASRHQNx1_ASAP7_75t_L cells in a ripple chain took 95 s of CPU for 10 ns at
1 ps steps (32 s at 5 ps steps). The divider bench needs about 80 ns of simulated time
a corner at the test frequency, so a counter of kit flip-flops would use most of the
bench's CPU budget before the prescaler and buffer are counted.

## Cause

The kit netlists carry the extracted resistor and capacitor network of each cell,
about 1 150 elements in DFFASRHQNx1 and 810 in DFFHQNx1.

## Fix

divps is built from its own transistors: four TSPC flops with an enable reset and a
few static gates, 106 devices in all. A whole chain at one modulus now takes 13 to
27 s of CPU.

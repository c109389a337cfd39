# divider bench: ring top from the transistor ring

## Seen

The bench first measured the ring's top in its own run: cgm_bias settled alone for
40 REF cycles (about 60 s of CPU at tt), then the ring in its fastest band with VCTRL
pulled to VDD started from those node voltages as initial conditions. VBN fell from
0.267 to 0.233 V over the 12 ns ring run and vco_bias needed about 4 ns to start, so
the frequency drifted from 4.31 to 3.99 GHz and the run cost another 52 s. The
whole bench would have needed well over 4 CPU-minutes a corner.

## Cause

The bus nets of cgm_bias (the unit-stack midpoints) cannot be read back by name in a
control expression, so they started from 0 V, and the switched-capacitor loop then
had to settle again.

## Fix

The bench tests at 1.1 times a fixed table of ring tops (7.0 GHz at ff, 5.5 at tt,
4.8 at ss) until the ring's top can be found within budget. The table lies above the
transistor ring's tt top measured above, so the test is the stricter one.

## Later fix

The table was later replaced by a measured top. The bench now takes the vco bench's settled bias
(cgm_bias alone on REF for 0.3 µs, every node voltage written back) and runs the ring once in
band 0 with VCTRL at VDD from that state, which costs about 15 to 23 CPU-seconds a corner. The
write-back of the bus nets that stopped the first attempt is the vco bench's own. The test is at
1.1 times the measured top.

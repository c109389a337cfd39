# cgm_bias: Iu servo too slow to start

## Seen

In the first Iu servo (amplifier tail of one unit stack, 2 pF compensation, 2 pF on the
switched-capacitor node and one 200 k / 1 pF output filter) VBC fell from VDD at 0.43 V/us.
Iu was 0.09 uA at 1 us after EN at the typical corner, and the bias bench could not fit its
CPU budget. A second version (tail of two unit currents, 1 pF and 110 k compensation, two 30 k
sections) still needed about 300 ns after EN for Ic to come within 0.2 %.

## Cause

The amplifier output is pulled down only by its tail current, and the compensation and the
filter capacitors all had to be slewed by it. While x2 is far from vr the amplifier is
saturated, so vbci overshoots once x2 arrives (integrator wind-up), and the recovery is slewed
again. The constant-gm core, which biases the tail, itself took about 250 ns to settle.

## Fix

- The core settles in 60 to 90 ns after EN: CN and CP are 0.3 pF, CX is 0.5 pF, and the start-up
  device NST has 8 fins with RS at 1 Mohm.
- The tail carries four unit currents, CA is 0.15 pF with a 60 k zero resistor, and CB 0.1 pF.
- x2 is cleared while EN is low, so the slew aid (two unit currents while x2 is far below vr)
  always starts the servo from the same state.
- For about ten REF cycles after EN the two filter resistors are bypassed (fast start), so
  VBC follows vbci while the servo moves.

Ic now comes within a few percent of its final value about 60 ns after EN, and within 0.2 %
after 190 ns at ff and later than 200 ns at tt and ss (bias bench, schematic). A stronger slew
aid (eight unit currents) overshot Ic by a factor of 5 to 9 and settled later, because x2 lags
vbci by the charge of CX2, and so did a fast start of 20 REF cycles, during which the bypassed
filter capacitors load vbci.

# cgm_bias: Iu servo too slow to start

## Seen

In the first Iu servo (amplifier tail of one unit stack, 2 pF compensation, 2 pF on the
switched-capacitor node and one 200 k / 1 pF output filter) VBC fell from VDD at 0.43 V/us.
Iu was 0.09 uA at 1 us after EN at the typical corner, and the bias bench could not fit its
CPU budget.

## Cause

The amplifier output is pulled down only by its tail current, and the compensation and the
filter capacitors all had to be slewed by it. The single filter section added a 200 ns time
constant after that.

## Fix

The tail was doubled, the compensation moved to 1 pF with a 110 k zero resistor and x2 to 1 pF,
and the filter was split into two 30 k sections that filter as much at 250 MHz and settle in
about 100 ns. A start-up aid pulls the amplifier output down with four unit currents while x2
is far below its reference (a low-threshold inverter on x2 switches it off). Iu now settles
to 0.1 % within 400 ns of EN.

# cgm_bias: kit gates in the clock phases stall the simulator

## Seen

The first cgm_bias built its two non-overlapping switch phases from INVx1 and NOR2xp33 kit
cells. With the step limit above 10 ps ngspice stopped at a REF edge with "timestep too
small" inside a kit cell, and at a 10 ps limit a microsecond of start-up cost 200 s of CPU.

## Cause

The kit netlists are extracted layouts. Each drain reaches its output through 0.03 ohm
resistors on nodes without capacitance, and Newton fails to converge there at some edges
unless the step and the charge tolerance are small.

## Fix

The phase generator was rebuilt from the block's own transistors (two NOR gates and six
inverters, 22 devices). The bench still drives REF through a kit inverter, so it runs with a
tightened charge tolerance and repeats a run that stalls with a smaller step limit.

The fast-start latch of the later design (an inverter on the pump node acc with a PMOS that pulls
acc to VDD) stopped the fast corner's run at 20 ps steps in the same way, at the moment it
flipped, because its output had only the wire capacitance. 5 fF on that output slows the edge,
and the fast corner's runs pass at 20 ps (and the temperature runs at 40 ps).

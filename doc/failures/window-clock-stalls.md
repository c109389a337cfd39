# Window comparator stalls at REF edges

## Seen

The first window comparator took its clock from REF through an inverter of one-fin devices, and the
PMOS latch's tail and reset devices directly from REF. Its bench at ff and −40 °C stopped with
"Timestep too small" at the first rising edge of EN, or, with EN through a resistor, at a later
REF edge, under trap and under gear alike, and its operating point was not found at some starting
levels of VCTRL. With the latch's clocks taken straight from REF to save devices, the bench stalled
under trap at all three corners and, at ss, under gear at a 20 ps step limit too.

## Cause

Nodes with little more than the devices' own capacitance next to REF's 1 kΩ source made the
system stiff, and trap rang on them (node voltages alternating in sign step by step) until a
breakpoint at a REF edge. The 4-fin tail driven from REF coupled each decision back onto REF.

## Fix

REF now enters the block through one kit inverter (INVxp33), a kit NAND with EN gives the PMOS
latch's clock, and a kit INVx1 the NMOS latch's, so REF carries one small gate and every clock node
has the kit cell's extracted capacitance. The bench starts from a supply ramp with every node at
0 V and repeats a stalled run with gear at a smaller step limit. With these, the bench ran under
trap at 50 ps without a stall at tt, ss and ff.

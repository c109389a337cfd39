# Bias of the vco bench without an operating point at ss and −40 °C

## Seen

At ss, −40 °C and 0.665 V the vco bench stopped in its bias settling run: ngspice found no
operating point (dynamic and true gmin stepping and source stepping failed, every branch current
NaN, "trouble with node ref").

## Cause

The deck held EN high from the start and drove REF through a kit inverter. With the bias enabled at
that crossing Newton's first iteration already gave NaN, and no .nodeset on a single node helped.
With EN low, a .nodeset of VBN and VBC at their disabled levels (0 V and VDD) found the point, as
did a 1 TΩ shunt on every node, which no accuracy run may use.

## Fix

The bias settling run starts cold, with EN low for its first nanosecond and VBN and VBC nodeset at
their disabled levels, and REF comes through 1 kΩ from a 30 ps source as in the loop decks, because
the kit inverter's output stalled trap at 38 ns. The bench then ran at that crossing (1.886 to
6.408 GHz, band_overlap −2.12 %, with gaps above 4.3 GHz) and gave the same figures as before at tt
and 0.735 V to within 0.02 % (signoff sim of the vco bench on c913a14, schematic).

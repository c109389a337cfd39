# First band step wider than the band at the slow corner

## Seen

With a 0.35 fF unit capacitor, bands 0 and 1 were 20 % apart at tt and 23 % apart at ss. At ss each
band spans only ±11 %, so band 1 topped out at 4.43 GHz while band 0 began at 4.45 GHz, a gap of
0.5 %.

These figures come from trial decks of the schematic's devices in which the unit stack on VBN was
fed an ideal current scaled as a constant-gm bias would be (1.0 µA at tt, 1.54 µA at ss, 0.66 µA at
ff), before cgm_bias existed.

## Cause

A binary bank adds equal steps of capacitance, so the first step is the widest in frequency.

## Fix

The unit capacitor was cut to 0.25 fF in the trial decks. With the real loads in place the bands then
came too close together, and the unit was raised again (see Band range too narrow with the loads in
place). The bench's overlap figure covers this case at every corner.

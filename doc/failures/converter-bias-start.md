# No charging current when the bias starts from preset nodes

## Seen

In the first converter run with the real blocks (typical corner, DIV period T(1 + 0.01), schematic)
the sequence was right: eight RDX pulses, PHY rising at 38.08 ns, eight RDY pulses, and the next X
phase starting 18 REF cycles after the first. The current through ICH stayed within a few nA
while INT was high, C1 never ramped, and the redistributions only drained VX and VY towards zero.

## Cause

The run starts with `uic` because the sequencer has no operating point at the fast cold corner.
The nine bias nodes that the bias bench hands over were preset, but every other node of cgm_bias
and ichg_dac started at zero. The bias did not recover to its settled state, so the DAC gates sat
near VDD. VBC was not saved in that run, so this is not yet confirmed.

## Fix

The runs no longer use `uic`. The nine bias nodes are preset with `.ic` only for the operating
point, so every other node of cgm_bias and ichg_dac is solved with them and the bias starts
settled. In the converter bench at tt (schematic, runs converter_long and converter_short of
`signoff sim` on a copy of the configuration) VBC stayed at 0.440 to 0.441 V and ichg_dac
delivered 14.01 uA while INT was high in the middle of the X phase, so C1 ramps to about 0.44 V.

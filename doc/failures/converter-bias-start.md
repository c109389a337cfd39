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

None yet. The bench now saves VBC and stops with an error when less than 1 uA reaches fvc, so the
condition cannot pass unseen. A start from the operating point at the typical and slow corners, or
a preset of every bias and DAC node, is the next thing to try.

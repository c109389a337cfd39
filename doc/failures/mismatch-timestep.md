# Sample run stalls at a REF driver edge

## Seen

The X run of seed 2 stopped with "Timestep too small" at 6.153 ns, at the node between the two kit
inverters that drive REF (trap at a 100 ps step limit, tt, schematic). The nominal runs and seed 1
ran through the same edges.

## Cause

The stall at a fast kit-gate edge described in the notes on the kit cells and the sequencer step.
The mismatched thresholds move the edges of the gates inside the blocks by a few picoseconds, which
is enough to place one inside a step that Newton cannot recover.

## Fix

A run that stalls is repeated at a 20 ps and then a 5 ps step limit, and fails after the third
attempt. Seed 2's X run went through at 20 ps (82 CPU-s for the sample against about 50 for the
others).

The hold read after a repeat moves with the step limit (seed 2's VY by 0.16 mV between 20 and
5 ps), so the converter runs now start at 20 ps, which costs about as much as 100 ps, and when one
phase of a seed is repeated at 5 ps the other phase is repeated there too.

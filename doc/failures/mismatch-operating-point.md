# Converter operating point costs 15 CPU-seconds a run

## Seen

The operating point of every converter run of the mismatch bench (about 700 devices) failed in
gmin stepping and converged in source stepping, at 14.7 CPU-s a run. Two runs a sample made it a
third of the sample's cost (tt, schematic).

## Cause

Only the holds, VCTRL, the bias and the amplifier are preset. Newton starts the sequencer's flops,
the delay line and the kit gates from zero and does not converge from there.

## Fix

The runs of each sample take `.nodeset` for every node from the nominal run of the same kind
(X from reset, or the preset Y start), read from the initial transient solution in its log. The
operating point then converges directly, in 0.7 CPU-s.

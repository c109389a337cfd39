# ota: no operating point with OUT at a rail

## Seen

The open-loop DC sweep of the lumped amplifier at ff, 0.735 V and -40 C stopped at its first point
with "Timestep too small" at node vbp, after gmin stepping and source stepping had failed. The
same deck converged at tt and ss. Later, with the redesigned oscillator bias as the load, the
preset run that starts with OUT at the low rail failed the same way at tt.

## Cause

Both runs start with OUT at a rail, where the deep stacks of the second stage and the replica
carry almost no current and their internal nodes are set by leakage alone. Ten gmin steps are
too coarse for Newton to follow from there.

## Fix

Every deck of the ota bench sets `gminsteps=200`. Where the operating point is hard, it then
comes from source stepping, and no shunt is added.

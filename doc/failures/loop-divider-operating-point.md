# Whole core: no operating point

## Seen

The whole transistor run at tt stopped at time zero with "Transient op failed, timestep too
small" after gmin and source stepping had failed, with or without the bias and hold presets. The
bench drivers, the ring with its bias, and fll_conv each found their operating point alone. The
divider alone (presc23 and divps, clock held static) did not.

## Cause

The TSPC nodes of presc23 and divps are dynamic. With the clock static some of them have no DC
path, so the core's operating point has no unique solution (the divider bench starts with `uic`
for the same reason).

## Fix

The whole run presets the divider's state with `.ic`, like the other state nodes. A short run of
the divider alone, powered up from zero with its clock held high (as the preset ring leaves it)
and EN released after 0.3 ns, gives every divider node just out of reset. With those values the
core's operating point converges at tt.

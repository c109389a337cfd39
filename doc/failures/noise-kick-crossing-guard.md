# Crossings read across a kick's start

## Seen

The kick fit's known-answer test, a ring of sines sampled every 0.5 ps whose phase steps at each
kick, recovered two of sixteen phase steps 3.6e-5 rad off, equal and opposite, against 1e-7 for the
rest.

## Cause

A crossing 0.4 ps before a kick was interpolated between a sample before the kick and one after
it, so the window before the kick took part of the kick's own step. A transient has the same
hazard, because its time points lie up to 1.25 ps apart at 200 steps a cycle.

## Fix

The fit leaves out every crossing within 2 % of a period before a kick. The test now recovers every
step to within 2e-5 rad.

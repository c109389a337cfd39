# Divided clock of the behavioural loop set the time step

## Seen

The first behavioural oscillator drove DIV as a tanh pulse of the divided phase, as `fll_osc`
does, with `$bound_step` near each edge. The loop took about 110 time points a REF cycle before
the converter did anything, most of them approaching and leaving the two edges of each DIV pulse.

## Cause

A bound that shrinks with the distance to the next edge approaches every edge geometrically, and a
falling edge that nothing uses costs as much as the rising one.

## Fix

`model_osc` now gives the divided rate as a level, and an XSPICE `d_osc` integrates it and emits
the DIV edges as events, delayed by the divider's measured delay. ngspice stops at each edge
without approaching it, and the oscillator alone takes about four points a REF cycle.

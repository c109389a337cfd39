# Behavioural divider's delay was never applied

## Seen

While the model's DIV was being aligned with the whole transistor run's first DIV edge, the first
rising edge of the `d_osc` that emits DIV came at the same time with `rise_delay` at 1 ps and at
300 ps. The REF clock's 10 ps delays had no effect either. Every model bench run so far had DIV
without the divider's measured delay (about 60 to 90 ps).

## Cause

XSPICE's `d_osc` takes no notice of its `rise_delay` and `fall_delay`. It rises where its phase
passes 180 degrees, so `init_phase=180` gives the first rising edge one whole period in, not half a
period as the deck's note said.

## Fix

The divider's delay is a `d_buffer` after the `d_osc`, and the phases of REF and DIV are
parameters of the deck (`refphase`, `divphase`, 180 in the model bench). The transfer function
already carried the delay, so only the transient's DIV lag moved, by less than a tenth of a REF
period.

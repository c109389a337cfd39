# Behavioural divider's delay and first edge

## Seen

While the model's DIV was being aligned with the whole transistor run's first DIV edge, the first
rising edge of the `d_osc` that emits DIV came at the same time with `rise_delay` at 1 ps and at
300 ps. The REF clock's 10 ps delays had no effect either, so every model bench run until then had
DIV without the divider's measured delay (51 ps at tt).

The whole bench on 8f74d88 at tt then started the model's Y phase at 4.43 ns where the run's
started at 0.512 ns. The `d_osc` had been asked for a first rising edge 0.46 ns in, and its output
started high and rose only one DIV period later.

## Cause

XSPICE's `d_osc` takes no notice of its `rise_delay` and `fall_delay`. It rises where its phase
passes 180 degrees, so `init_phase=180` gives the first rising edge one whole period in, not half a
period as the deck's note said. An `init_phase` from 135 to 180 degrees, which asks for a rising
edge within the first eighth of a period, starts the output high instead, and that edge is lost.

## Fix

The divider's delay is a `d_buffer` after the `d_osc`, and the phases of REF and DIV are
parameters of the deck (`refphase`, `divphase`, 180 in the model bench). The transfer function
already carried the delay, so only the transient's DIV lag moved, by about a hundredth of a REF
period. The whole bench's held model starts its DIV half a DIV period in, whatever the run's
first edge, and moves REF by the same time, so both clocks keep the run's phase to each other.

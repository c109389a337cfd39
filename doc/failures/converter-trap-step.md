# Converter bench stalls under trap above a 2 ps step

## Seen

The converter and sequencer ran 10 ns in 155 s of CPU with trap at a 2 ps step limit (schematic,
typical corner). With a 5, 10 or 20 ps limit, trap stopped with "timestep too small" at a REF edge,
always at the drain node of the kit inverter that drives REF (`xr.n_m0_d`). A kit inverter driving
one kit flip-flop clock was enough to reproduce it.

## Cause

The extracted kit cells hold drain resistors of about 0.03 ohm on nodes with capacitance near
0.01 fF. Their time constants are far below any usable step, and trap rings on them until the step
collapses.

## Fix

The converter decks run gear with a 5 ps step limit, and a run that stalls is repeated under
gear at 3 ps and then under trap at 2 ps. With the stand-in current source the same 10 ns took 50 s
under gear at 5 ps, and the C1 ramp peak moved by 0.8 mV (0.15 %) against trap at 2 ps. Both
phases of a comparison see the same integration error, so the hold difference is not affected. A
10 ps limit stalled under gear at start-up. With cgm_bias, ichg_dac and ota in the deck, gear at
5 ps stalled at the first enabled REF edge as well, and gear at 3 ps ran 83 ns in 2 357 s of CPU.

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

The kit cells are now extracted capacitance-only, and the decks set `chgtol=1e-17` so that the
truncation check follows every edge. With the sequencer's own flops and loaded delay line (see the
notes on the sequencer step and the starved delay line), the deck of fvc_seq, fvc, ichg_dac and
cgm_bias runs 100 ns under trap and under gear at a 100 ps step limit at all three corners
(schematic).

| corner | method | time points a REF cycle | CPU for 100 ns |
|---|---|---|---|
| tt_0v70_25c | trap | 559 | 601 s |
| tt_0v70_25c | gear | 898 | 1015 s |
| ss_0v665_125c | trap | 480 | 484 s |
| ss_0v665_125c | gear | 749 | 810 s |
| ff_0v735_m40c | trap | 600 | 635 s |
| ff_0v735_m40c | gear | 1000 | 945 s |

The converter bench runs trap at 100 ps first and falls back to gear, then to a 20 ps limit.

The cost of the converter side at tt, trap at a 100 ps step limit, schematic, 21.5 ns from EN low:

| deck | time points a ns | CPU a ns |
|---|---|---|
| fvc_seq with 14 + 14 delay stages, fvc, cgm_bias, ichg_dac, ota of 1 141 devices, 1 Tohm shunt | 119 | 14.1 s |
| the same with 12 + 8 delay stages, 16-fin discharge and 120 fF C1 | 109 | 15.0 s |
| converter bench, with the ota's input devices alone and the reworked bias (91 ns runs) | 121 | 3.0 s |

Most time points fall within 1.5 ns of each REF edge, where the sequence and then the reset of
GO run through the delay line at steps of about 4 ps. Eight fewer stages saved 8 % of the time
points. The cost of a time point follows the device count, and the old OTA's arrays were
most of it. The CPU figures vary by about 10 % with the load of the shared machine.

# fvc_seq: starved delay line breaks the step control

## Seen

With `chgtol=1e-17` the sequencer still stalled, at 6.4 to 22.6 ns depending on the corner and
the tail. Each time the last starved stage (TA or TB) was midway through its ramp and the kit
inverter behind it (D2A or D4A) switched within one step. The steps were 15 to 20 ps at tt and
25 to 30 ps at ss just before the failure. Two tapering stages of two and one fins between the
starved line and the kit inverter moved the failure but did not remove it (schematic, decks with
cgm_bias, ichg_dac and fvc).

## Cause

A starved stage ramps almost linearly, so the truncation check lets the step grow to tens of
picoseconds. The next gate switches about ten times faster than the ramp, inside one such step,
and Newton fails there (see the note on the sequencer step). A chain of kit inverters alone
showed the same trend: with 2 to 4 fF on each stage it failed at tt, with 1 fF or less it ran
100 ns at every corner.

## Fix

tau1 and tau2 come from chains of INVxp33_ASAP7_75t_L stages, every stage loaded with 1 fF. Each
edge lasts about 20 ps, the step stays near 1 to 2 ps through the line and no gate switches
faster than its input by a large factor. The line costs about seven time points per stage edge.
The chains had 14 stages each when the table below was taken. They now have 12 and 8 (see the note
on the long tau).

| corner | tau1 | tau2 | INT to RD | RD to DIS | DIS to INT |
|---|---|---|---|---|---|
| tt_0v70_25c | 343 ps | 371 ps | 30 ps | 28 ps | 24 ps |
| ss_0v665_125c | 544 ps | 585 ps | 44 ps | 40 ps | 35 ps |
| ff_0v735_m40c | 216 ps | 236 ps | 21 ps | 20 ps | 17 ps |

The figures are from the schematic, in the 100 ns decks of fvc_seq, fvc, ichg_dac and cgm_bias
under trap at a 100 ps step limit.

The redrawn sequencer (see the note on the sequencer's cost) uses hand-drawn single-fin inverter
and NAND stages with 2 fF on each loaded stage. Its edges last about 50 ps and the step grows to
8 to 10 ps through the line, half the time points of a 1 fF line. It runs the loop bench's
settling run at tt (480 ns, trap at a 50 ps limit) and the converter bench at tt under trap at a
100 ps limit, but the settling run at ss stopped at 298.2 ns ("Timestep too small", trouble
reported at the bench's REF driver), which is still open. At ss and ff the converter bench's long-period run stops under trap at 100 ps and
finishes under gear. At ss the stop came at 38.03 ns: the step had grown to 12 to 17 ps on the
slow edge of the last stage, and the clear that this edge sets off switched a dozen fast nodes
within one step. A line of 1 fF stages ran the converter bench at ss under trap, but stopped the
loop bench's settling run at tt at 325.6 ns ("Timestep too small"), so the 2 fF line was kept.
A line from one bias-current ramp and an inverter fails the same way: with two charging units at
VBC into 2 fF, a deck at ff stopped at 1.61 ns, when the inverter switched inside one 50 ps step,
and raising `itl4` to 200 did not change that.

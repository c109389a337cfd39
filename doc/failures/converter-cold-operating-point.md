# No operating point at the fast cold corner

## Seen

At ff, 0.735 V and -40 C the DC operating point of the converter deck failed: gmin stepping, true
gmin stepping, source stepping and the transient operating point all gave up. The typical and slow
corners converged without a shunt. Run alone at ff, fvc converged and so did the bias deck, but
fvc_seq with fvc did not, from reset (EN low) with `.nodeset` on every flop or from the preset Y
phase of the settling deck. The loop bench therefore stopped at ff in `converter_hold`, and a
shunt of 10 Gohm on every node (`rshunt`) was the only setting that helped.

Smaller decks at ff, all without a shunt, narrowed it down:

| deck | operating point |
|---|---|
| settling deck with fvc_seq replaced by resistors to its output levels | found |
| fvc_seq alone, its storage nodes held by `.ic` | none |
| one static flop of the old sequencer, REF low, no `.ic` | none |
| the same flop with 10 Gohm from each of its ten stack nodes to VSS | found |
| one master-slave flop of the new sequencer, clock high, clear low, master at 0 | none |
| the same with 10 Gohm on its two stack nodes | found, in every clock, clear and data state |
| kit NOR4xp25 alone with inputs 1, 0, 1, 1, or INVx2 alone with its input at 0 | none |
| the new fvc_seq with bled stack nodes and only its storage nodes held | none |
| the new fvc_seq with bled stack nodes and every net held | found, from reset and from a Y phase |

The lone INVx2 shows how the failure looks. Newton stops with its output at 0.05 V and
-2.7e9 A from VDD, a point that satisfies no device equation. A nodeset at VDD, or an input of
1 mV instead of 0, gives the right answer at once.

## Cause

Two effects add up. A node between two off devices (the inner node of a NAND or NOR stack, or of
a clocked inverter) has almost no conductance at -40 C on the fast models, so its row of the
matrix is nearly singular. And BSIM-CMG through OSDI has no limiting of Newton's steps, so an
iterate far from the answer can land where the model's currents are meaningless, and ngspice then
accepts the point because the voltages stop moving. The more nets start far from their levels,
the likelier one of them takes that path, which is why preset storage nodes alone were not
enough.

## Fix

fvc_seq was redrawn (see the note on the sequencer's cost) with a 10 Gohm resistor from every
stack node to VSS, 34 in all. Each carries 70 pA at most and gives its node a DC path in every
state. The benches hold every net of fvc_seq except the stack nodes in the operating point:
`y_start` in the converter bench gives all of them for the start of a Y phase, and the converter
bench holds the reset state and its own inputs (REF, DIV, EN) with `.ic` while EN is low.

With that, the settling deck of the last sign-off run found its operating point at tt (14
CPU-seconds) and at ff (25 CPU-seconds, through source stepping) with no shunt anywhere, and the
loop bench at ff passed its converter run for the first time (hold 0.4393 V, tau 0.357 ns). The
converter bench ran at all three corners.

## Still open at ff

The fast cold corner still depends on where Newton starts. The loop bench's settling run at ff
then found no operating point, and the same deck found one for three of five hold presets (-15,
-5 and +5 mV from the lock hold) and not for +15 and +30 mV. Removing or resizing a single dummy
of fvc moved which presets failed, and every failing log names the internal nodes of fvc's
dummies (drain tied to source) in its "singular matrix" warnings. The converter bench now repeats
a run that has no operating point with the holds preset 2 mV higher and then 2 mV lower, which
the first X phase's redistributions remove. A line of 1 fF stages, tried on the way, found no
operating point in the converter bench at ff from the preset, and its loop bench run at ff
stopped at 2.61 ns. A fix that holds at every preset is not found yet.

## ss, 0.665 V and −40 °C

At ss, 0.665 V and −40 °C the converter run of the loop benches, from its preset Y phase, had
every node NaN from Newton's first iteration, with the default iterations and with
`itl1=1000 itl2=1000` (12 and 133 CPU-s). A `.nodeset` of every kit inverter's output at its
level did not help either. The same deck at 25 °C converged through source stepping in 29 CPU-s,
and with every node that no `.ic` holds given as a `.nodeset` at its 25 °C level, the deck at
−40 °C converged in direct Newton in under a second. A loop deck whose operating point fails with
more iterations too is therefore run once at 25 °C for those nodesets and then again. The run
then stalls at REF's first fall under trap, and gear from the same start goes through (70 CPU-s).

# Loop decks at ff lose their operating point with the window comparator on VCTRL

## Seen

The whole bench at ff on bb4c6b9 (`signoff sim`, schematic) ran the converter's characterisation
with the window comparator in the settling deck. The slow-side Y phase found no operating point,
then stalled under trap with 1 000 Newton iterations a step, found no operating point under gear,
and went through only with gear and 1 000 iterations: 471 CPU-s against 99.9 in run I. In a whole
sign-off run on 08106fa the whole transistor run at ff found no operating point even with 1 000
iterations. Only `.nodeset` on the two outputs was given then.

Without the comparator the same decks at ff already fail in plain Newton and in gmin stepping, and
find their operating point by source stepping. With the comparator in fll_core and the loop decks,
the first 20 ps of the decks that a whole and a loop run at ff wrote on 20a1ff5 were run by ngspice
alone, with parts of the comparator held by `.ic` at its reset state (REF high, EN high, the last
decision inside the window). Two whole bench runs at ff (`signoff sim`) were made the same way.

| deck | comparator nets held | operating point |
|---|---|---|
| whole transistor run, alone | none | none |
| whole transistor run, alone | both output latches (HIGH, hb, LOW, lb) | none |
| whole transistor run, alone | both sense latches (xa, xb, ya, yb) | none |
| whole transistor run, alone | all four latches | found |
| whole transistor run, alone | the four latches and the clocks (refb, ck, ckb) | none, found with 1 000 iterations |
| converter characterisation, alone | all four latches | none |
| converter characterisation, alone | the four latches and the stack nodes (t, a, b, u, c, d) | none |
| converter characterisation, alone | the four latches, the clocks, the taps and the foot | none |
| converter characterisation, alone | every net | found |
| whole transistor run, alone | every net | found |
| whole bench | all four latches | the converter's characterisation needed 1 000 iterations and the whole transistor run found none at 100 (the run was stopped in its retry) |
| whole bench | every net | found at 100 iterations in every deck |

## Cause

The cause is the one found for the sequencer (see the failure note on the converter's operating
point at the fast cold corner). In reset each comparator's tail is off, so its stack nodes hang
between off devices with almost no conductance at −40 °C, the sense latches are held only by 1-fin
reset devices, and the output latches have both set devices off and keep either state. Each group
adds rows that Newton handles badly on the fast models. Holding the latches alone was not enough
for the converter's deck, and leaving either the stack nodes or the clocks and taps free still
made source stepping fail there.

## Fix

Every net of the comparator is held by `.ic` in the decks' operating point, as is done for
fvc_seq. The levels come from the comparator's own operating point in a small deck (REF high
through 1 kΩ, EN high, VCTRL at the deck's preset level), with the four latches held at a decision
inside the window. That deck finds its operating point at ff by gmin stepping. The holds apply to
the operating point only, and the first falling edge of REF a quarter period in takes a real
decision. Restarts of the settling and whole runs hold every node as before, so they need nothing
new.

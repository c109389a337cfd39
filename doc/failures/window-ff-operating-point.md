# Converter decks at ff lose their operating point with the window comparator on VCTRL

## Seen

The whole bench at ff on bb4c6b9 (`signoff sim`, schematic) ran the converter's characterisation
with the window comparator in the settling deck. The slow-side Y phase found no operating point,
then stalled under trap with 1 000 Newton iterations a step, found no operating point under gear,
and went through only with gear and 1 000 iterations: 471 CPU-s against 99.9 in run I. The
equal-period phase then found no operating point either, and the run was stopped there. The same
deck without the comparator finds its operating point by source stepping in 8 s (ngspice alone,
first 20 ps). With the comparator's clock gates and divider alone, or with an empty cell, it does
too. With either comparator alone, latch or no latch, it does not, and neither `.nodeset` on the
latch nodes nor 10 GΩ on the comparators' stack nodes helped. At tt the loop bench found every
operating point at the first try.

## Cause

Not found yet. Both comparators sit in reset at the start (REF high), where their tail and stack
nodes hang between off devices at −40 °C, much as the sequencer's stack nodes did before they
got their 10 GΩ paths.

## Fix

None yet. The pending row `vc_window_ff_operating_point` stands until the loop, whole and model
benches at ff find their operating points with the comparator in place.

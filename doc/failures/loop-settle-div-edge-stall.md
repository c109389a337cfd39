# Settling run: Newton stalls at DIV edges at ss and ff

## Seen

The settling run stopped with "Timestep too small" at ss (238 ns into the 20 ps repeat) and at ff
(18.5 ns into the repeat), so lock_all and freq_error had no figure at either corner, and with the
OTA's inputs swapped on purpose the run at tt stopped the same way before VCTRL ran away, so the
planted slip crashed its bench instead of failing lock_tt.

## Cause

Runs of the ff deck put every stall on a DIV edge from the fitted oscillator through its kit
inverters, while ngspice named a static output of a bench driver (refb, pre) as the node in
trouble. The stall moved with anything that changed the step sequence (step limit, stop time,
charge tolerance), and settings tried one at a time only moved it: a charge tolerance of 1e-18
ran to 294 ns, trap damping (xmu 0.4) to 38 ns, 100 Newton iterations a point and a 10 aF shunt
on every node stalled at the same 18.5 ns, and a 1 MΩ load on the REF driver at 38 ns. Gear
passed the decks tried, at 1.5 to 1.9 times the cost of trap. A restart from a REF edge 2.4 ns
before a stall, with trap, stalled again at the same point.

## Fix

A stalled run is restarted on the last REF rising edge at least half a period before the stall,
from every node voltage that it held there (written on a grid of one REF period by linearize)
and with the oscillator's phase carried in phase0. The restart runs with gear to two REF edges
past the stall and then goes on with trap at a charge tolerance of 1e-18. The pieces are joined
on one time axis before the figures are taken.

After a restart the run goes on at 1e-18 rather than at the first piece's 1e-17: at ff it then
stalled four times in 376 ns, and at 1e-17 ten times in 226 ns, each stall costing two REF
periods under gear.

The converter's characterisation run (one Y phase of the same deck) and the whole transistor run
stall the same way. The first is repeated with gear, which costs about 1.5 times as much for one
short run, and the second is repeated once at a step limit of 4 ps instead of 5 ps, which moves the
stall. Both repeats are printed in the bench log.

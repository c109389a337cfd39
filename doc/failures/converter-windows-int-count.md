# Converter run: INT pulse count one short

## Seen

The first converter run with DIV from a source (tt) simulated to its stop and then failed its own
check with "5 whole INT pulses in the run, 6 expected", so it gave no figures.

## Cause

The run stops 0.6 ns after DIV's last edge. INT falls after that edge but rises again only 0.65 ns
after it (1.04 ns at ss), past the stop, so the last sequence's low pulse is not whole. The check
had been carried over from the Y phase of the settling deck, which ran on into the X phase.

## Fix

The run now expects one whole INT pulse fewer than it has windows, stops 1 ns after the last edge,
and requires every redistribution to be whole and its window to lie within 5 ps of the source's.
The coupling is read at the end of the last redistribution rather than at the end of the run.

# Whole transistor run: no operating point at ff

## Seen

At ff_0v735_m40c the whole transistor run stopped before its first time point: spice3 gmin
stepping and source stepping both failed and the transient operating point ended in "Timestep too
small". tt and ss solved the same deck.

## Cause

The deck held one pair of the ring's nodes (p1 and n1) and left the other four stage outputs to
Newton. Runs of the same deck that held other subsets showed the ring to be the part without a
solution: with the ring taken out (bias, converter and divider kept) source stepping converged,
and with only the ring added back it did not. Holding the ring's output pair (CKP, CKN) instead
converged once, and failed again when the same values were written in another order, so the
solution was marginal.

## Fix

The preset now holds every stage output of the ring at alternate rails, so that only the fifth
stage fights its held output. Source stepping converges at ff, and the whole transistor runs at
tt and ff then gave response_ok = 1.

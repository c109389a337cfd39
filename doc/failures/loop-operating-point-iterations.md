# Settling run at ff: no operating point with every state node held

## Seen

With the bias settled at a 100 ps step limit instead of 20 ps (its node voltages within 2 µV of
the other run's), the settling run at ff stopped at its operating point: gmin stepping and
source stepping both failed, and the transient operating point ended in "timestep too small".
ngspice also reported a singular matrix at the internal nodes of fvc's dummy switches.

## Cause

Not a fault of the circuit. With the holds, VCTRL, the bias and the sequencer held by `.ic`, the
operating point sits close to the edge of what Newton finds within ngspice's default of 100
iterations a step, and a microvolt in the preset decides it. The same deck converged in source
stepping with `itl1=1000 itl2=1000`, and with fewer gmin steps (50).

## Fix

Every deck of the loop benches that fails at its operating point is repeated once with
`itl1=1000 itl2=1000` added to its options, which the bench log says. Decks that converge are
unchanged, because more iterations only act where the default runs out. The bias's settled run
keeps its 20 ps limit.

# No operating point at the fast cold corner

## Seen

At ff, 0.735 V and -40 C the DC operating point of the sequencer failed: gmin stepping, true gmin
stepping and source stepping all gave up and every node of the first kit cell went to NaN. A chain
of five starved inverters behind one kit inverter failed the same way, and so did three kit hold
buffers (HB4xp67_ASAP7_75t_L). Single devices, one kit inverter and the typical and slow corners
converged.

## Cause

Near -40 C the stacked fins are deep in subthreshold with very high gain, and Newton from an
all-zero start does not find the operating point of cascaded stages. More gmin (1e-9) did not
help. A shunt of 1 Gohm on every node did, but it would discharge the hold capacitors.

## Fix

The converter runs start with `uic` at every corner. EN is held low for the first 1.5 ns so that
every flip-flop of fvc_seq is reset, the hold capacitors start at VDD/2 and the bias nodes start
from the settled state of the bias bench. The delay line uses own starved stages, and the kit hold
buffers are not used.

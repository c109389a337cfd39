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

The starved stages and the kit flip-flops are gone from fvc_seq, but the operating point of the
sequencer, converter, DAC and bias at ff still failed without help, with the bias enabled or
disabled. Two measures make it converge without `uic` at every corner:

- The bias nodes that the bias bench hands over are preset with `.ic`, which holds them only
  while the operating point is found. The bias is then settled from the start.
- A 10 Gohm shunt is placed on every node at -40 C (`rshunt`), as in the bias bench. Warmer
  corners use 1 Tohm, which droops a hold by about 0.1 mV over a comparison.

EN is still held low for the first 1.5 ns, so every flop of fvc_seq starts reset.

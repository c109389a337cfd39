# First redistribution of a run aims about 1 % low

## Seen

Read over two redistributions, the nominal X runs of the mismatch bench did not approach one
balance. C1 held 389.35 mV before the first redistribution and 393.02 to 393.07 mV before the
second, with INT high for 3.42 ns in both ramps. A run started at the second redistribution's
balance (393.05 mV) fell to 391.34 mV in the first redistribution and rose to 392.08 mV in the
second (tt, schematic, a trial `signoff sim` of the mismatch bench on the working tree of acc982b).

## Cause

DIS leaves a residue of about 3.7 mV on C1 at the end of τ2 (see the note on the incomplete
discharge). Every ramp but the first of a run starts from that residue. The first starts from the
C1 that reset or the Y-start preset emptied, so its redistribution pulls the hold towards a level
about 1 % low. The bench read every seed from that first redistribution, which is not the
conversion that sets the hold in a phase of eight.

## Fix

Each phase now runs two redistributions, and its balance comes from the second at the share that
the second closes (0.4169 at tt, from the two nominal X runs 6 mV apart). Every run starts at
0.396 V, about 2.5 mV above the nominal balance, scaled by the seed's charging current, so the
first redistribution brings the hold close to where the second begins.

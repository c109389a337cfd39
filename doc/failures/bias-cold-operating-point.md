# cgm_bias: no operating point at -40 C without a shunt

## Seen

With EN low at the start, the bias bench's operating point failed at ff, 0.735 V, -40 C, and
after the fast-start changes also with the slow models at -40 C: gmin stepping, true gmin
stepping and source stepping all gave up, and the transient operating point stopped with
"timestep too small". The bench had carried a 10 Gohm shunt on every node (`rshunt`) to get
past it. Without the shunt ngspice reported singular matrices at the middles of the PMOS unit
stacks (NPR1 inside cgm_bias and the bench's own Iu stack), and the same deck solved as a plain
`.op` but not as the start of a transient.

## Cause

With EN low, VBN is pulled to VSS and VBP, vbci and VBC to VDD, so every unit stack is off. The
middle node of a stack then sits between two devices with no gate drive and almost no drain
voltage, and at -40 C their currents are so small that the node has practically no conductance
to anything. A node that carries only a wire capacitor and no device (left over from a removed
divider switch) gave the same singular matrix at every corner.

## Fix

- Each stack middle inside cgm_bias (nb, nr, ns, nt, km, pb, pm, pr) is tied to its rail by a
  one-fin device that is on only while EN is low. With EN high these devices are off and leak
  well under 0.1 % of the unit current.
- x2 and xs are cleared to VSS while EN is low, so the switched-capacitor nodes start from a
  known level.
- The bias bench ties the middle of its own Iu stack to VDD while EN is low, and raises the
  Newton iteration limits (`.option itl1=2000 itl2=2000`), which the cold ff deck needs.

No bias run uses `rshunt` any more. ichg_dac has no EN, so the middles of its unit stacks are
not tied. Its operating point converged at every corner in the bias bench with VBC at VDD, but a
deck that adds further unit stacks on VBC at -40 C can still meet the same singular matrix, and
then needs the same iteration limits or an `.ic` on those nodes.

## REF driver at ss and −40 °C

With the servo's mirror and the DAC drawn as long stacks (see the note on long off stacks), the
bias bench's −40 °C run at ss again found no operating point for some versions of cgm_bias, with
ngspice naming node `ref`, the output of the bench's REF driver, after every kind of stepping.
A 1 TΩ shunt on every node did not help, nor did a `.nodeset` of REF alone. A `.nodeset` of
REF at VDD and of the driver's input at 0 V, the levels of time zero, let dynamic gmin stepping
converge in about 9 CPU-s, so every deck of the bias bench carries it. The vco, divider, amplifier
and converter benches build their own decks and do not.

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

## Settled run at ss, 0.665 V and −40 °C

The model bench's settled bias run (`bias.settled`, with ichg_dac at TRIM 16) found no operating
point at ss, 0.665 V and −40 °C. Every node was NaN after gmin and source stepping, and a
`.nodeset` of REF and its driver's input alone did not help. A `.nodeset` of EN at 0, REF at VDD,
the driver's input at 0, VBN at 0 and VBP and VBC at VDD (the levels of time zero) lets dynamic
gmin stepping converge, so every deck of the bias bench carries it. At tt the settled state moved
by less than 1e-7 of Ic with it.

A start from a supply ramp with every node at 0 V also converged there, but the 1 MΩ / 1 pF
reference vr then takes several microseconds to reach VDD/2, and Ic was still 18 % below its
settled value 1.2 µs after EN. With the operating point, VBC still slews from VDD for about 300 ns at that
crossing, and Ic moved 0.65 % over the last ten periods at 401 ns. A settled run that has not
settled is therefore repeated once to 801 ns, where Ic is 13.893 µA at TRIM 16.

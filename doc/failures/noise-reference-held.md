# Reference held still in the kick run

## Seen

REF modulates the ring's period by about ±0.02 ps with REF's own 4 ns period, through VSP and VSN
(15 ns run of the ring with its bias and loads at tt, schematic). To keep that off the kicks, a run
held REF low. Its period then drifted from 248.78 to 247.03 ps over the same 15 ns.

## Cause

cgm_bias's resistor is a capacitor switched by REF. With REF still, VBN fell by 2.3 mV and VBC rose
by 1.3 mV, and the starving current follows their difference.

## Fix

REF runs in every noise run. Its modulation shifts each kick's reading by up to about 0.02 ps, with
either sign, and the bench prints the fit's crossing residual, which shows its size.

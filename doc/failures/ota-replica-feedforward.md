# ota: replica bias adds a proportional path

## Seen

With the replica NR driven straight from nd, the open-loop response of a trial deck at tt and
0.42 V common mode led an integrator by 15 degrees at 1 MHz and by 68 degrees at 10 MHz, a zero
near 3.7 MHz.

## Cause

nd carries half of the differential signal (the first stage's current through its diode). NR
passes it to the load NL, which moves OUT in the same direction as the Miller path, with a gain
of gm1/(2 gm_nd) of about 1.2 V/V. That is the proportional path the loop must not see.

## Fix

NR's gate takes nd through 1 Mohm and 4 pF (RF, CF), so only the DC level reaches the load. The
phase at 1 MHz is then within 1 degree of -90 at tt, and the zero that the ota bench reports
lies beyond 13 MHz at every corner.

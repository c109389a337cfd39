# Loop benches: no band holds M·f_ref with the wire loads doubled

## Seen

With every wire load doubled (0.30 fF) at ss, the loop, whole and model benches stopped in the
ring fit with "no band holds 4.000 GHz at ss_0v665_125c" (signoff sim of each at ss with cwire
0.3 fF on 20a1ff5, schematic). Band 0 ran from 2.881 GHz at VCTRL 0.20 V to 3.913 GHz at 0.50 V.

## Cause

The ring fit looked for M·f_ref inside the tuning range (VCTRL 0.20 to 0.50 V) only. The slower
ring leaves 4.0 GHz above band 0's top there, so no loop row was measured.

## Fix

Where band 0 stays below M·f_ref over the tuning range, the fit measures band 0 at further points
above it at the same 75 mV spacing, up to VDD, and fits the quadratic to the five points nearest
the lock. The loop then settles with VCTRL above 0.50 V, which the window comparator would flag
in the whole IP, and that is reported as a miss of the range rather than of the loop. The fit
fails where even VDD leaves the ring short of M·f_ref. The model that the whole bench compares
with takes its three points of the held band from the measured points 0.15 V apart that span
the lock, so it does not extrapolate beyond 0.50 V either. Inside the range nothing changes.

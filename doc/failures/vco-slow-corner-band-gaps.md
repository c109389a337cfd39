# Band gaps at the slow corner

## Seen

In the vco bench at ss and 125 °C, adjacent bands did not overlap. The least overlap was -5.2 % at
0.665 V and -2.1 % at 0.735 V (the limit is 2 %), between bands 0 and 1 and between bands 1 and 2.
K_vco/f was 0.48 to 0.54 /V at 0.665 V, against 0.98 to 1.03 /V at tt and 0.665 V.

## Cause

The constant-gm share of the starving current rises at the hot slow corner while the VCTRL share,
set by RDG, falls. Each band then spans only about ±7 %, less than the 20 % steps that bits 0 and 1
give at the top of the range.

## Fix

Open. The remedy is a smaller unit capacitor (about 0.4 fF) together with a smaller constant-gm share
(about 20 unit stacks), which raises K_vco/f at every corner. It has not been simulated yet.

# Band 7 too fast at the preset level at ff

## Seen

With the ring's sources at 33p/25n fins, the band unit at 0.845 fF and RDG at 26 kΩ (f4282bf), every
row of the vco bench was met, but the model bench at ff gave no cal_done at M = 10 within 56 000
REF cycles (cal_fail, band 7, TRIM 16). M = 11 to 16 locked (`signoff sim` of the model bench at ff,
428 CPU-s, model fitted to the schematic).

## Cause

fll_ctrl measures each band with VCTRL preset to VPRE (0.3675 V at ff) and fails when the nearest
band is more than an eighth of M·f_ref away. Band 7 read 2.913 GHz at VPRE at ff and 0.735 V, 16.5 %
above the 2.5 GHz of M = 10. The vco bench does not look at that point: its range_low row reads
band 7 at VCTRL 0.20 V, where the same ring gave 2.386 GHz. The ring before the change reads
2.790 GHz at VPRE, 11.6 % above 2.5 GHz, so it clears the eighth by less than a point.

## Fix

The ring was put back as it was (9b3d08e). Any change to the ring must keep band 7 at VPRE at ff
and 0.735 V below 2.81 GHz, and the model bench at ff must be run with it.

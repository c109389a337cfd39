# Tuning gain low at ss and -40 °C

## Seen

At ss models, -40 °C and 0.665 V, the band means of K_vco/f were 0.58 to 0.64 /V against 0.84 to
1.19 /V at the three corners and both supplies, and bands 1 and 2 did not overlap (−2.07 %). With
so little oscillator gain the trim could not reach the loop bandwidth there. These figures are
from `signoff sim signoff/celfvc.toml vco --corner ss_0v665_125c --at temp=-40 -j 1` and the same
bench at the three corners on 0ba575d (schematic).

## Cause

The fixed share of the starving current was 44 VBC units less 20.5 VBN units. At the slow cold
point it came to 20.9 µA (38.2 µA less 17.3 µA), against 14.9 µA at tt and 9.6 µA at ss and
125 °C, while the VCTRL share rose only from 0.4 to 7.4 µA over 0.20 to 0.50 V. These are DC
operating points of vco_bias at 0.665 V with VBN and VBC held at the values that the bench's
settling runs gave (schematic, 0ba575d).

The VBC current follows cscale and the VCTRL share follows 1/rscale, so both scales at 1.15 leave
the VCTRL share smallest against the fixed share. The VBN units correct this only where the
constant-gm current is large, which is at 125 °C. When cold, the fixed share is at its largest and
NV1's threshold is at its highest, and at ss both come together. Changing the number of VBC or VBN
units, RDG, NV1's width or threshold flavour or the mirror ratio scaled the gain at the slow cold
point and at ff and 0.665 V by nearly the same factor, so their ratio stayed near 2:1.

## Fix

Part of the fixed share comes from NVR (27 fins, RDR 41 kΩ in this fix), a copy of the VCTRL branch whose
gate is held at 0.7 VDD by RH and RL (120 kΩ and 280 kΩ, 1 pF on the tap). It follows the
resistors' spread and the NMOS threshold in the same way as the VCTRL share, and it is weakest at
slow and cold. The VBC units go down to 24 and the VBN units to 12 to hold both range ends. NV1 goes
to 84 fins, so that RDG sets its slope from 0.20 V when cold. RDG goes to 30 kΩ, which keeps the
gain at ff and 0.665 V below 1.2 /V. The copy later became 10 fins on 110 kΩ with 9 VBN units, because at
fast devices and 125 °C it lifted band 7 above 2.5 GHz (see the failure note on the slowest band
with fast devices hot).

The vco bench on f877194 (schematic, `signoff sim signoff/celfvc.toml vco --corner NAME -j 1`, the
slow cold point with `--at temp=-40 --at vdd=0.665`) gives:

| corner, supply | K_vco/f before | K_vco/f after | fmin after | fmax after | least overlap after |
|---|---|---|---|---|---|
| ss, -40 °C, 0.665 V | 0.58 to 0.64 /V | 0.80 to 0.86 /V | 1.5235 GHz | 5.5973 GHz | 4.18 % |
| tt, 0.665 V | 0.94 to 1.00 /V | 0.95 to 1.00 /V | 1.7634 GHz | 6.0413 GHz | 10.99 % |
| tt, 0.735 V | 0.86 to 0.91 /V | 0.86 to 0.90 /V | 2.0041 GHz | 6.5825 GHz | 8.49 % |
| ss, 0.665 V | 0.96 to 1.03 /V | 0.83 to 0.89 /V | 1.4560 GHz | 5.1768 GHz | 5.98 % |
| ss, 0.735 V | 0.84 to 0.89 /V | 0.75 to 0.81 /V | 1.6614 GHz | 5.7037 GHz | 3.74 % |
| ff, 0.665 V | 1.16 to 1.19 /V | 1.15 to 1.18 /V | 1.9985 GHz | 6.5356 GHz | 18.98 % |
| ff, 0.735 V | 1.08 to 1.10 /V | 1.04 to 1.06 /V | 2.2748 GHz | 7.0423 GHz | 15.93 % |

K_vco/f is each band's mean over VCTRL 0.20 to 0.50 V, as the bench prints it. With every wire load
doubled, band 0's top at ss and 0.665 V rises from 4.0191 to 4.1013 GHz. Band 7 at VPRE at ff and
0.735 V falls from 2.790 to 2.732 GHz (the bench's tuning function run outside signoff at VCTRL
0.3675 V, schematic), so the calibration at M = 10 clears its limit of an eighth of M·f_ref by 3.2 points instead of
0.9.

The hot slow corner pays for the change. Its gain falls by 10 to 14 % and the least overlap at ss
and 0.735 V from 6.35 to 3.74 %. One more VBN unit would give back about 11 % of that gain but take
about 4 % off band 0's top at ss with the wire loads doubled, an estimate from vco_bias operating
points mapped onto the bench's tuning points. The noise, range_mismatch, loop, whole and model benches
have not been run on this change.

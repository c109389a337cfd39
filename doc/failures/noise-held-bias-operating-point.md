# No operating point for the held bias behind ichg_dac

## Seen

The noise bench's charging-current fixture, with ichg_dac fed by the held cgm_bias (switched
capacitors as resistors), found no operating point at tt ("DC solution failed", every node NaN)
under direct Newton and gmin stepping. With `noopiter`, source stepping found it at tt (VBN and VBC
within 1 mV of the settled bias), but at ff it failed under every option tried (gmin steps 1 and
200, `itl1` 500, 200 source steps). The vco_bias fixture with the same held bias converged at every
corner.

## Cause

Not found. The two fixtures differ only in what hangs on VBC (vco_bias's 88-fin stacks and 2 pF, or
ichg_dac's unit stacks and 0.3 pF) and in the hold side.

## Fix

The charging-current fixture holds VBC at the settled level again, and `.noise` from that source
gives ichg_dac's own noise and its gain from VBC. The vco_bias fixture runs a second `.noise` at
VBC, and cgm_bias's share of it passes to the charging current at that gain. VBC there carries
vco_bias's gates rather than ichg_dac's.

## The vco_bias fixture after the fixed-share copy

Once vco_bias took part of its fixed share from a copy of the VCTRL branch (24 VBC units and 12
VBN units on the held bias instead of 44 and 20.5), the vco_bias fixture found no operating point
at tt either, with every node NaN from the first iteration under source stepping (the sign-off run
of b394b49). Direct Newton without `noopiter` did no better. The fixture now repeats a run that
has no operating point with nodesets at the levels that vco_bias and the starving stacks take when
VBN and VBC are held by sources at the settled bias, and the held bias then lands within 1 mV of it
(VBN 0.2590 against 0.2581 V at tt, noise bench by `signoff sim`, schematic, 0.7469 ps).

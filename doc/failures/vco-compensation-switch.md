# Enable switch in the compensation stack

## Seen

With the enable switch of the VBN unit stacks (NBE, 16 fins) placed between the stack and VSS, the
vco bench at ss and 0.735 V gave K_vco/f of 0.66 to 0.72 /V and a band overlap of 0.82 %. The same
sizes with the switch as wide as the stack had given 0.80 to 0.87 /V.

## Cause

The VBN stacks run near weak inversion, where a few millivolts on the source move the current by
several percent. The switch's drop degenerated the stack and cut the subtracted current, which
raised the net fixed share at ss.

## Fix

NBE is placed between VSN and the stack's drain, where its drop only takes headroom, so the stack
copies cgm_bias's unit stacks exactly. NCE, the switch of the VBC stack, sits at the drain side for
the same reason.

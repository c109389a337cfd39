# Non-overlap gaps too short in the first sequencer

## Seen

The first fvc_seq delayed D3 and D5 by two INVx1_ASAP7_75t_L each. At the typical corner the gaps
were 30 ps from INT falling to RDX rising, but only 17 ps from RDX falling to DIS rising and 18 ps
from DIS falling to INT rising (schematic run with the bench's stand-in current source). The
switches' own complement inverters in fvc eat about 10 ps of each gap.

## Cause

The AO21 and AOI21 gates that form DIS and INT are faster than the NOR4 that forms RDX and RDY,
so the two later gaps lose what the first one gains.

## Fix

The D3 and D5 taps are delayed by two INVxp33_ASAP7_75t_L each.
With them the three gaps are 31, 32 and 46 ps at the typical corner (schematic, first run with
cgm_bias, ichg_dac and ota in the deck).

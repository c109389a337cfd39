# Ring not starved at the slow corner

## Seen

With 24 unit stacks of constant-gm current and 8-fin source stacks, band 0 ran at 4.31 GHz at ss,
0.665 V and 125 °C whatever VCTRL was (K_vco/f 0.06 /V), and the ring supply current did not move.

These figures come from trial decks of the schematic's devices in which the unit stack on VBN was
fed an ideal current scaled as a constant-gm bias would be (1.0 µA at tt, 1.54 µA at ss, 0.66 µA at
ff), before cgm_bias existed.

## Cause

The constant-gm current is highest at the hot slow corner, so the sources were in triode there and
the inverters alone set the delay. The 8-fin stacked sources also capped the speed at 4.3 GHz, below
the 4.4 GHz budget for the slow corner's top.

## Fix

The stacked sources were widened, which lifted the unstarved ring to 8.3 GHz at the slow corner
(16-fin p and 12-fin n stacks). The ring current now comes from a diode of 32 fins through 26-fin p
and 20-fin n stacks, and the constant-gm share was cut to 28 unit stacks, so that the ring stays
starved at every corner and VCTRL moves it there too.

# Converter out of saturation at the top of the control range

## Seen

The bias current stopped rising above VCTRL = 0.40 V, and VSP sat at 0.17 V at the typical corner.

These figures come from trial decks of the schematic's devices in which the unit stack on VBN was
fed an ideal current scaled as a constant-gm bias would be (1.0 µA at tt, 1.54 µA at ss, 0.66 µA at
ff), before cgm_bias existed.

## Cause

The PMOS diode that sets VSP had two 4-fin devices in series. It needed 0.53 V of source-gate
voltage at the summed current, which left the drain of NV1 below its source voltage plus a
saturation voltage.

## Fix

The diode (ND1, ND2) was widened to 32 fins, which keeps VSP near 0.40 V. The ring sources (26 fins)
take 0.81 of the diode current, and the VSN branch takes a quarter of it.

## Later

NV1 no longer works into VSP. It has its own PMOS diode (dv) and a unity mirror into the summing
node, so its drain sits at 0.37 V or more with VCTRL at 0.50 V and it stays in saturation over the
whole control range at every corner and supply.

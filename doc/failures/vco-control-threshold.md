# Control voltage below the threshold at the fast corner

## Seen

With VCTRL on the gate of a resistor-degenerated NMOS (16 fins, 5 kΩ) beside the constant-gm share,
band 7 did not oscillate at ff, -40 °C and VCTRL = 0.20 V, and K_vco/f reached 3.9 /V in band 0. At
ss and 125 °C the same bias gave 0.45 /V.

These figures come from trial decks of the schematic's devices in which the unit stack on VBN was
fed an ideal current scaled as a constant-gm bias would be (1.0 µA at tt, 1.54 µA at ss, 0.66 µA at
ff), before cgm_bias existed.

## Cause

The converter NMOS was still in weak inversion over the lower part of the control range, and its
threshold moves by more than 0.1 V between the cold fast corner and the hot slow corner.

## Fix

VCTRL now drives a PMOS source follower (NFO) and the follower output drives the converter NMOS
(NV1). The PMOS source-gate voltage moves with temperature and process in the same direction as the
NMOS gate-source voltage, so the voltage across RDG stays near VCTRL. At VCTRL = 0.20 V it reads
0.10 V at ss, 0.12 V at tt and 0.14 V at ff.

## Later

The follower was removed when vco_bias was redrawn (see Band gaps at the slow corner). Its output
sat at VCTRL plus 0.17 to 0.21 V, which at VCTRL = 0.50 V is above a 0.665 V supply at ff, so the
top of the control range was lost. NV1 now takes VCTRL on its gate, 32 fins wide so that it stays
near weak inversion, and the threshold's corner shift is taken up by the VBN units that are
subtracted from the fixed share.

# Band range too narrow with the loads in place

## Seen

In the vco bench at tt with cgm_bias and both fo4_buf loads, a 0.25 fF unit capacitor and 18-fin
sources gave bands only 5 to 8 % apart (band 0 to band 7 at equal VCTRL, 1.69 to 1). 4.0 GHz then
fell in band 0, the fastest band, and band 0 reached only 4.49 GHz at 0.665 V.

## Cause

The fixed load of each node was about twice that of the trial decks. It holds the extracted kit
inverters of the dummies and buffers, the wire load on every bank node and the off-state capacitance
of the bank switches, so the same bank moved the frequency much less.

## Fix

The unit capacitor was raised to 0.55 fF and the ring sources to 26 fins (p) and 20 fins (n), which
gives bands about 15 % apart and moves 4.0 GHz away from the fastest band.

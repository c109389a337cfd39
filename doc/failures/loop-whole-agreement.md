# Whole transistor run: the first correction is a fifth smaller than the model's

## Seen

With the ring's drift mended and the band runs loaded as the core is (see the notes on the
ring's drift and on the port wire loads), the whole transistor run at tt held its step (CKOUT
4.079 GHz, +2.0 %), counted 16 in every DIV period and corrected VCTRL downwards. VY fell 6.14 mV
over the Y phase where the model started the same way falls 8.10 mV, so model_agreement read
24.2 % (20.5 % in the run before the REF phase of the band runs was aligned with the bias preset).
Per redistribution, VY fell 3.89, 0.69, 0.56, 0.44, 0.31, 0.15 and 0.07 mV, and VX, which no
redistribution touches in Y, fell 1.06, 0.20, 0.16, 0.12, 0.09, 0.04 and 0.02 mV with it.

## Cause

Not confirmed. Two effects are seen in the run and neither is in the model.

VX follows about 0.28 of every step of VY. The OTA's input pairs of 512 fins a side couple the
two holds through their gate capacitance, about 40 fF against the holds' 100 fF, so the
difference that the OTA integrates is smaller than VY's own step.

The first Y conversion from the preset moves VY five times as far as the second, where a
geometric approach with a share of about 0.45 would give twice as far. The first ramp from the
preset state ends about 3 mV lower than the following ones, and VY then creeps to a level only
6.1 mV below the preset hold. The charging current measured from C1's ramp over the first 10 ns
was 0.6 % lower in the whole core than in the converter run that sets the preset (13.40 against
13.48 uA), which would move VY the other way, so the converter's own timing from the preset is
the next suspect.

## Fix

None yet. The row stays in the pending list with its best figure.

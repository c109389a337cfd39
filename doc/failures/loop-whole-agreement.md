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

Three faults of the bench, none of the circuit, found in the runs of attempt 7 (see the attempt
record of the row):

- The settled bias was taken 1 ns after a rising edge of REF while the decks started at the edge,
  which kicked the bias servo and drifted VBC by about 0.2 mV over the run (see the note on the
  bias preset's phase). At ff that slowed the ring from 1.6 % to 1.0 % fast at constant VCTRL.
- The hold was VY at the end of one Y phase from an estimate, while the amplifier moved VCTRL and
  DIV's period under it. C1's level before each redistribution, read against its own window, gives
  a hold 1.5 mV (tt) to 1.8 mV (ff) above it at REF's period.
- The model's gain was the mean slope hold / (T − τ). The chord of C1's level over the 2 % step is
  0.91 of it at tt and 0.82 at ff.

At ff the ring in the core also runs 0.4 % slower than the band run's fit gives at the preset VCTRL
(first two DIV periods +1.629 %), a load difference not found yet.

## Fix

The bias preset and the decks share REF's phase, the hold and the gain come from C1's levels against
their windows in two Y phases (at REF's period and 2 % fast), and the model is started at the
frequency error of the run's own first two DIV periods. The whole bench on b1b431a gave 5.11 % at
tt, 3.49 % at ss and 23.30 % at ff with the model at 2 %; read again with the model at the run's own
step, 2.39 % at tt and 6.10 % at ff.

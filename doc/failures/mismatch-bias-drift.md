# Mismatch samples drift while the bias settles its own offset

## Seen

With the bias of every sample preset to the nominal settled state, the charging current of seed 34
rose from 13.14 to 13.72 uA over 200 ns of the converter deck with the sequencer held in reset,
with a time constant near 35 ns (schematic, tt, draws of an earlier version of the transform). A
run of one X phase and the start of the Y phase read holds that climbed through both phases (VX
from 385.7 to 400.1 mV, VY from 392.2 to 404.0 mV) and never settled geometrically. Other seeds
move further: the bias and DAC of seed 1 alone settle at 8.62 uA against 13.01 uA nominal, after
a dip to 7.06 uA, and need about 70 REF periods to come within 0.01 % (85 CPU-s of the bias deck).

## Cause

The threshold offsets in cgm_bias move the balance of its VBC servo, and the servo reaches the new
balance only through its switched-capacitor node and filter. The hold follows the charging
current, so a current that moves between the X and Y windows reads as a frequency error of about
the same share.

## Fix

Each sample first runs cgm_bias and ichg_dac alone for 16 REF periods from the settled nominal
state (about 0.2 CPU-s a nanosecond, against 1.7 for the converter deck held in reset), which
brings most of the current's change behind it. Settling every sample fully would cost more than
the bench's CPU budget, so the X and Y runs of a sample start from the same state with DIV's
edges on REF's. Both windows then span the same stretch of the drift, which cancels in VY - VX.
The dependence of the error on the phase between REF and DIV comes from the phase sweep at the
nominal seed instead.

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

Each sample runs cgm_bias and ichg_dac alone from the settled nominal state until the mean of Ic
over the last four REF periods moves by less than 0.1 % from the four before (about 0.1 CPU-s a
nanosecond at a charge tolerance of 1e-16, against 2.4 for the converter deck). The seeds need 28
to 55 periods (mismatch bench on aec3644).
The drift that is left is common to X and Y, because both runs of a sample start from the same
state with DIV's edges on REF's, so both windows span the same stretch of it.

# C1 not emptied within tau2

## Seen

With tau2 shortened to 6 stages and C1 emptied through 8 fins, C1 still held 65 to 105 mV when INT
rose at tt, and the residue grew through each phase. The hold rose to 0.560 V at TRIM 16 (converter
bench at tt, schematic), where the ramp alone gives about 0.46 V.

## Cause

The residue adds to the next ramp and grows with the hold, so it raises both the hold and the
gain. It is common to X and Y, so it cancels at lock, but it takes the hold at ff above 0.45 V and
makes the converter's gain depend on the discharge switch.

## Fix

NNDIS has 16 fins (dummy 8) and tau2 has 8 stages. The residue at INT rising is 3.4 to 3.7 mV at
tt. C1 is 120 fF, so the hold at TRIM 16 stays under 0.45 V at ff, where tau is shortest. At tt
the hold is 0.398 V with a charging current of 14.5 uA.

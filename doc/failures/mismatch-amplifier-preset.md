# Holds jump when the amplifier starts at another common mode

## Seen

In the first Y runs of the mismatch bench both holds rose by 10.7 mV within the first nanosecond,
before any redistribution (VX and VY preset to 0.389 V, nominal seed, tt, schematic).

## Cause

The amplifier's internal nodes were preset from its DC servo with 0.3616 V on the inputs. Released
at 0.389 V, its tail nodes moved and carried charge through the gate capacitance of the 512-fin
input devices onto both holds.

## Fix

The servo runs at the hold that the following converter run starts from, so the amplifier's state
matches its inputs at the start. The holds now move by less than 50 uV before the first
redistribution.

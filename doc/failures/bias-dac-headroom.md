# ichg_dac: charging current sags near the top of the ramp

## Seen

With ICH held 0.125 V below VDD, the current at TRIM 16 is 8 % (tt) to 11 % (ff) below its value
at 0.42 V (bias bench, schematic). The step unit's share is unaffected (6.2 to 6.3 % of Ic at
every corner).

## Cause

Each unit is a stack of two 2-fin PMOS devices on the same gate, which acts as one device of
twice the length. It runs in weak inversion, where the drain needs about 4 kT/q (100 mV at
25 C, 137 mV at 125 C) across the whole stack to stay in saturation. At 0.125 V the stack is at
the edge of that.

## Fix

Not fixed. With the DAC drawn as stacks of four and twelve devices for matching, the sag fell to
3.45 % at tt, 6.81 % at ss and 4.25 % at ff (bias bench, `signoff sim` on b3a3155). The loop
tolerates the sag, because X and Y ramp alike and the trim absorbs the loss
of gain, but the hold must stay at or below 0.45 V so that the ramp never comes this close to
VDD. A DAC that holds its current within a few percent at 0.125 V needs a separate cascode
bias (the lower device of each stack on its own gate voltage, a few tens of millivolts below
VBC) so that the top device alone carries the drain voltage.

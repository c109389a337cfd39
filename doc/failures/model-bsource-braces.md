# Parameter expression in a B-source read wrongly

## Seen

In the relock run at M = 12 the logic received M = 13 from the start. Its M inputs came from
B-sources `v={vdd*mfirst3}+{msecond3-mfirst3}*v(mswitch)`, and the one for bit 3 gave 1.7 V.

## Cause

ngspice strips the braces in a B-source expression and reads what is left, so `{d-c}*v(x)`
becomes `d-c*v(x)`. A bare parameter name in braces is safe, a compound expression is not.

## Fix

The B-sources of the behavioural decks take bare parameter names only, with their own parentheses
(`{vdd}*mfirst3+(msecond3-mfirst3)*v(mswitch)`).

# cgm_bias: VPRE floats while EN is low

## Seen

With the VPRE divider switched off at both ends, VPRE sat at 0.42 V (typical) and 0.43 V
(slow corner) after a long EN-low period and needed more than 400 ns after EN to return to
mid-rail. At the fast corner (-40 C) the bias bench's operating point did not converge.

## Cause

Only switch leakage set VPRE while the divider was off. At -40 C the leakage is too small to
define it, and the same holds for the middles of unit stacks that are off.

## Fix

A 1 Mohm keeper divider holds VPRE near mid-rail while EN is low (0.35 uA). The bench adds a
10 Gohm shunt on every node so that the leakage-defined nodes have a DC path.

# cgm_bias: VPRE floats while EN is low

## Seen

With the VPRE divider switched off at both ends, VPRE sat at 0.42 V (typical) and 0.43 V
(slow corner) after a long EN-low period and needed more than 400 ns after EN to return to
mid-rail. At the fast corner (-40 C) the bias bench's operating point did not converge. A
1 Mohm keeper then held VPRE at VDD/2 while EN was low, but the switched divider settles 8 mV
lower (its PMOS switch is about 500 ohm weaker than its NMOS switch), and with 5 k and 50 pF it
took 250 ns to get there.

## Cause

Only switch leakage set VPRE while the divider was off, and with the keeper the two levels
differed by the switches' resistance. A fast divider scaled by 40 (250 ohm, 160-fin switches)
did not share the slow divider's ratio (VPRE 0.4 % low at tt when it was released), because
the switch resistance does not scale exactly with the fin count, and its 160-fin PMOS leaked
VPRE up to 0.51 V at ss with EN low.

## Fix

The divider is no longer switched: 10 k from VDD and 10 k to VSS hold VPRE at VDD/2 by ratio at
all times, with EN low too. It draws 35 uA (24 uW at tt) while the part is disabled, and VPRE
needs no settling after EN. The keeper is gone, and the bench no longer adds a shunt.

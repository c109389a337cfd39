# vco bench: the ring's port nets carried no wire load

## Seen

In the whole transistor run at tt the ring ran 1.4 % slower than the curve fitted from the band
run at the same VCTRL (4.0175 GHz at 0.3488 V against 4.080 GHz), from the first nanosecond on.

## Cause

fll_clock puts a wire load on CKP, CKN, DVP and DVN, the ring's port nets, but the vco bench's
ring deck, which also serves the loop benches' band runs, left them bare. The ring's nodes hold a
few femtofarads, so 0.15 fF on two of the five stages is worth more than a percent. In the deck of
cgm_bias and the ring at VCTRL 0.3597 V the four loads moved the ring from 4.133 to 4.062 GHz
(−1.7 %).

## Fix

The ring deck now puts the wire load on the four port nets, as fll_clock does. The range and
overlap rows of the vco bench are taken with them.

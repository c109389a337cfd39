# Bias line noise flat to 1.5 GHz

## Seen

The noise bench gave 1.5724 ps of period jitter at tt, 2.0496 ps at ss and 1.5973 ps at ff
(estimate, schematic, noise bench in `signoff sim` on fb61b4c), against 1.5 ps. vco_bias set 85 to 88 % of the
variance at every corner, and its frequency noise was flat from about 1 MHz to 1.5 GHz.

## Cause

The fixed share of the starving current (44 VBC units in NC1, NC2 less 20.5 VBN units in NB1, NB2)
and the diodes NS1, NS2 and NQ1, NQ2 reached the five stages' stacks through VSN and VSP with only
the stacks' gates and the wire to filter them. A flat frequency noise adds period jitter in
proportion to its bandwidth. Its source is the channels' thermal noise at VBC's and VBN's gm/I:
stacking four devices of 176 and 82 fins at the same ratio in place of the two of 88 and 41 lowered
vco_bias's share by only 2.6 % at tt (1.4729 to 1.4352 ps, `.noise` of the bench's vco_bias fixture).

## Fix

CSN (VSN to VSS) and CSP (VDD to VSP), 0.75 pF each, put a pole on each line. Seen from VCTRL, VSN's
pole is at 34 to 44 MHz at ss and VSP, which follows VSN through a second diode, lags like a single
pole at 15 to 19 MHz (VCTRL 0.20 to 0.50 V). vco_bias's own jitter falls to 0.30 ps at tt and ss and 0.36 ps at ff (noise bench on e4297ae).
The fixed share's devices keep their sizes. The loop model carries the pole (see the Model section).

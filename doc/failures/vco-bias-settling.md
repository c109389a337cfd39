# Oscillator bias slower than a measuring window

## Seen

In the stepped tuning runs the ring frequency kept rising for 1 ns or more after each VCTRL step
(band 0 at tt read 3.92 GHz at 0.35 V while the period was still shortening), and VSP was still
moving 0.7 ns after a step. With a summing diode of 4 fins (half the bias current of the present
design) the frequency at ss still rose by 2.5 % over the window.

## Cause

CDP (0.2 pF) and CDN (0.1 pF) and the gates of the ring's stacked sources (about 260 fins on VSP)
loaded diodes that carried only a few microamperes, so each node had a time constant of 0.3 to
0.5 ns.

## Fix

The filter capacitors were removed, and the summing and VSP diodes have 8 and 10 fins and carry 13
to 31 µA over the corners and the control range (the ring sources copy them 2.5 and 2.6 times). The frequency then
settles within one ring period of a step, which lets the bench measure one period 0.12 ns after each step.

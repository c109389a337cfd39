# 4.0 GHz at a band edge at the slow corner

## Seen

With 19 VBN units and RDG at 27 kΩ, every figure of the vco bench was met, but at ss, 0.735 V and
125 °C 4.0 GHz lay 4.9 % above the bottom of band 1 (3.809 to 4.922 GHz) and 0.4 % below the top
of band 2 (3.096 to 4.015 GHz), short of the 5 % margin that the band search needs to hold lock
through a temperature drift.

## Cause

The steps of a binary capacitor bank are widest between the fastest bands (23 % between bands 1
and 2 at ss), and at ss a band spans about 25 % (K_vco/f near 0.85 /V), so a frequency that falls
between two band centres there is only about 2 % from the nearer edge of either band.

## Fix

Each further VBN unit lowers the slow corner's frequencies by about 6 % and raises its K_vco/f by
about 0.08 /V. With 20.5 units (41 fins) and RDG at 28 kΩ, which holds the band gains at the fast
corner and 0.665 V under 1.2 /V, 4.0 GHz lies 8.5 % inside band 1 at ss and 0.735 V and 6.9 %
inside it at 0.665 V.

# ota: systematic offset grows at the slow corner

## Seen

With VBN from cgm_bias the first amplifier had 2.8 mV of systematic offset at ss, 0.665 V, 125 C
and 0.30 V common mode, against 0.42 mV at tt.

## Cause

The second stage's gate (x) had to sit at the V_GS of a three-device stack of 160 fins carrying
the current of a PMOS load biased from vbp, while the first stage's diode node nd sat at the
level of a 24-unit mirror with 50 mV of degeneration carrying the input pairs' currents. The two
levels differ with temperature and with the ratio of the bias currents, and the first stage gain
(about 20 at 125 C) divides that difference into the offset.

## Fix

The second stage device NM is three times the x-node mirror NNX, with the same fins a level, the
same five levels and a third of its resistor, so it sits at nd's level at three times nd's
current. Its load current is not set from vbp but by a replica NR, equal to NM, whose gate sees
nd through a low-pass filter, and a PMOS diode NQ that the load NL mirrors. x then rests at nd
whatever the bias current does. The offset at OUT = 0.35 V is -0.02 mV at tt, -0.08 and -0.12 mV
at ss and -0.02 mV at ff, at 0.30 and 0.55 V common mode (ota bench).

The degeneration of the x-node mirror is limited to gm·R of 1.3 at tt (0.6 to 1.8 over corners
and common modes), because NM carries the same degeneration and must stay in saturation down to
OUT = 0.2 V at ss. Its five 512-fin levels keep its share of the random offset small without it.

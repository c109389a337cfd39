# ota: preset leaves OUT away from VPRE

## Seen

With the series switch removed, OUT clamped to VPRE by a side switch and x shorted to nd during
PRE, the ota bench at tt gave OUT 41 to 74 mV from VPRE 64 ns after a start 0.15 V away, and
123 to 309 mV from a rail. With x parked on a stiff copy of nd instead, OUT was within 3 mV of
VPRE at the end of the hold, but it stepped by 21 to 26 mV within 0.5 ns of the release.

## Cause

Three effects add up.

- The clamp moves OUT at once, and Cc carries the step to x. The x and nd pair returns only
  through the degenerated diode NND, which gives a time constant of Cc(1/gm + R1)/2, about 40 ns,
  and sources no more than the first-stage currents. Until x is back, the second stage drives
  its current into the clamp.
- With x held, Cc still charges through Rz, with a time constant of Rz·Cc = 27 ns. At the release
  the charge left on the plate behind Rz moves OUT by the voltage that remains across Rz (16 mV
  at tt).
- The charge Cc·ΔV comes from VPRE, whose source in cgm_bias is 5 kohm with 25 pF to each rail.

## Fix

PRE now parks the capacitor's own plate (xc, between Rz and Cc) on xh, a replica of the nd diode
twelve times wider that carries twelve times its current, so xh sits within 0.8 mV of the level that
x takes at balance, at a twelfth of the impedance of nd. The replica's PMOS source mirrors the
second stage's load, and a PMOS diode (NHD) drops its drain to the level of that load's diode,
because a resistor there could not follow both the 1.6 times higher current and the lower threshold
at ss. The clamp opens four gate delays after the park. From a start 0.15 V away the error is at
most 1.8 mV at tt, 3.1 mV at ss and 1.4 mV at ff (ota bench, both common modes).

## Still open

VPRE itself moves by 24 to 28 mV for a 0.15 V start and by up to 93 mV from a rail, and it recovers
only with 5 kohm times 60 pF, about 0.3 us. OUT follows VPRE during the hold, so the preset level is
off by that much at the release. From the VDD rail at 0.55 V common mode the xh replica runs out of
current, and OUT is 54 mV off at the release at ff (21 mV at tt, 9 mV at ss). The replica draws
about 90 uA at tt all the time, because switching its source disturbed the load's gate node at the
release.

## Since Cc was doubled

With Cc at 20 pF the ota bench on 4d0a738 (schematic) gives a worst preset error of 10.81 mV at
tt, 13.76 mV at ss and 9.81 mV at ff from a start 0.15 V away, and 118.31, 43.59 and 180.13 mV from
a rail, each at 0.55 V common mode. VPRE moves by 40 to 45 mV for a 0.15 V start at every corner.
The cause has not been looked for yet.

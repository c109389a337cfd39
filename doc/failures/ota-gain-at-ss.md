# ota: DC gain short of 60 dB at ss

## Seen

The first sizing (single second-stage device, two-device PMOS load stack) gave 50 to 53 dB at
ss, 0.665 V, 125 C, and the lowest gain sat at OUT = 0.5 V.

## Cause

The PMOS input pair sets the first stage gain at about 20 at 125 C, because drain-induced barrier
lowering limits its output resistance. The second stage lost gain at the top of the OUT range
where its load has only 0.165 V.

## Fix

The second-stage device is three devices in series and the load four, both with wide fins so
they stay in weak inversion. A weak-inversion stack saturates at a few thermal voltages like a
single device but has far less barrier lowering. With VBN from a resistor-fed unit stack this
gave 55 to 60 dB at ss over OUT 0.2 to 0.5 V and at least 63 dB at tt and ff.

## Still open

With VBN from cgm_bias the ss run gives 53.9 dB, and the offset at 0.30 V common mode grows to
2.8 mV. cgm_bias sets about 1.6 times the current of the resistor-fed stand-in at ss (90 uA
against 58 uA in all), and the likely cause is that the first-stage output then no longer sits
at the mirror diode level. This has not been confirmed, and the second-stage width has not been
retuned for that current.

# ota: DC gain short of 60 dB at ss

## Seen

The first sizing (single second-stage device, two-device PMOS load stack) gave 50 to 53 dB at
ss, 0.665 V, 125 C, and the lowest gain sat at OUT = 0.5 V. With VBN from cgm_bias the ss run gave
53.9 dB.

## Cause

The intrinsic gain gm/gds of a single 20 nm device in weak inversion is about 6 at 125 C, against
about 30 at 25 C. The PMOS input devices load x with that output resistance, and near the ends of
the OUT range the second-stage stacks have only 0.13 to 0.17 V.

## Fix

Every device that loads x or OUT is a stack: the PMOS input devices four levels of 512 fins, the
x-node mirror five levels of 512 fins, the second stage five levels of 1536 fins and its load
seven levels of 1440 fins. A weak-inversion stack saturates at a few thermal voltages like one
device but has far less barrier lowering. The ota bench gives the lowest gain between neighbouring
OUT levels from 0.2 to 0.5 V, in 50 mV steps, of 65.6 and 63.8 dB at ss, 77.1 and 77.6 dB at tt
and 79.0 and 79.9 dB at ff (0.30 and 0.55 V common mode).

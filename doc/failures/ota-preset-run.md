# ota: preset transient stalls in ngspice

## Seen

Every transient of the first amplifier stopped with "Timestep too small" within the first 15 ns,
with the trouble reported at the source that drives PRE. It happened when the run started from the
operating point and when it started from zero supplies with uic, with trap and with gear, with
chgtol down to 1e-18, with rshunt = 1e9, and with the kit inverter in the preset path replaced by
two transistors. A stalled run spent several CPU minutes before ngspice gave up, so the bench took
about 17 CPU minutes at ff instead of about 3.

## Cause

Never isolated. The stall went with the PRE-gated transmission gate that stood in series between
the second stage (d2) and OUT, and with the 256-unit arrays.

## Fix

The series gate is gone (the preset now clamps OUT from the side and parks the Miller capacitor),
and the arrays are single devices. The preset runs start from an operating point, with OUT held away
from VPRE by the inputs, and PRE comes from a PWL source through two kit inverters. All 24 preset
runs of the ota bench (eight at each of tt, ss and ff) finish at a 20 ps step limit, in about 10 CPU
seconds each.

# ota: preset transient stalls in ngspice

## Seen

Every transient of the amplifier stops with "Timestep too small" within the first 15 ns, with
the trouble reported at the source that drives PRE. It happens when the run starts from the
operating point and when it starts from zero supplies with uic, with trap and with gear, with
chgtol down to 1e-18, with rshunt = 1e9, and with the kit inverter in the preset path replaced by
two transistors. During the 14 ns that did run from zero, OUT rose to within 10 mV of VPRE.

## Cause

Not found. The DC sweeps and the AC analysis of the same netlist converge, so the stall lies in
the transient step control around the PRE-gated switches.

## Fix

None yet. gm/Cc is taken from the open-loop AC response at the balance point, which gives the
same figure as the step slope for a Miller integrator. The preset run stays in the bench, and
the bench fails while that run fails.
A stalled run still spends several CPU minutes before ngspice gives up, so the bench takes about
17 CPU minutes at ff instead of about 3.

# Settling run: no halt and resume in ngspice

## Seen

The settling run was first ended from its control block. A `stop when time > T` halted the
transient once a REF period, the script read PHY and the oscillator's phase with `meas`, counted
the comparisons that met the lock condition, and went on with `resume`. On a small deck of
sources and RC this worked. On the settling deck at tt the first halt (4 ns) printed "Too many
iterations without convergence" in place of "pause requested", and the transient then ended with
"Timestep too small" at the halt's own time point (4.005 ns, trouble with node `ref`). A halt at
3.3 ns failed the same way, and so did the deck with the earlier kit-inverter REF driver (trouble
with node `refb`).

## Cause

In ngspice-45 the halt does not wait for the end of a time point on this deck. The step after the
halt is cut until it is too small, so the run cannot be resumed. Any halt inside the transient
therefore ends it.

## Fix

The settling run is taken in segments of whole REF cycles instead. Each later segment starts
from the node voltages held at the end of the one before, as a restart after a stall does, and
the lock count is taken in Python between segments.

Note that nutmeg reads `>` and `<` in a `let` or an `if` as a redirection to a file, so a control
script must write `gt` and `lt` there.

# Settling run: three comparisons at ss

## Seen

At ss the 80-cycle settling run ended after four ends of a Y phase (35, 107, 179 and 251 ns), so it
gave three comparison errors (+0.290, +0.189, +0.126 %) where the lock verdict needs four, and the
bench failed. At tt the same length held five ends and four errors.

## Cause

The first Y phase ends about 35 ns in, and at ss every later comparison took 18 REF cycles, so the
fifth end falls near 323 ns, just past the 320 ns run. The run was cut from 96 to 80 cycles to hold
the bench near its CPU budget.

## Fix

None yet. The run needs about 84 cycles at ss, which costs about 1.5 CPU-minutes more at a corner
whose bench already takes 30.8 CPU-minutes. lock_all and freq_error stay pending.

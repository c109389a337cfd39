# Outputs of Icarus at time zero lost

## Seen

In the first co-simulated run TRIM, P and S read 0 throughout, so the fitted ring ran undivided
and the band search picked band 0. The band code, which changes later, came through.

## Cause

`d_cosim` passes on output changes only. Values that the Verilog sets at time zero, as the reset
of `fll_ctrl` did with RST_N low from the start, never reach the bridges, which stay at 0.

## Fix

The deck holds RST_N high for 0.5 ns and then asserts it, and the converter sends its hold codes
when the core is enabled.

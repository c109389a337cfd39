# divider bench: no operating point at ff

## Seen

At ff (0.735 V, -40 C) every chain deck stopped at time zero with "Transient op
failed, timestep too small", reported at a kit inverter of the clock drive. The same
deck started at tt and ss.

## Cause

The TSPC nodes of presc23 and divps are dynamic. With the clock static at time zero
some of them have no DC path, and gmin and source stepping did not converge at ff.

## Fix

The chain decks skip the operating point (uic) and ramp every supply from 0 to VDD
in 50 ps. EN is held low until 0.3 ns, so the counter leaves reset after the supply
and the clock are up.

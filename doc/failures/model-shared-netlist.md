# Model bench: figures taken without reading the corner's netlist

## Seen

In the sign-off runs of cf2e84f and eb086fb, signoff read no value from the model bench at ss and
ff: "the command of bench model never read $SIGNOFF_NETLIST, so its figures are not this
circuit's". The bench printed every figure at both corners.

## Cause

The model job took every block figure of its corner (the settled bias, the band table, the
amplifier, the converter and the divider delay) from the other jobs of the run, so it ran no deck
of its own that includes the corner's netlist. At tt it computed one of them first and passed.

## Fix

The model bench runs its own eight-band table (about 70 CPU-s a corner) and takes the rest from
the shared characterisation. A run of the bench at ss against the run's shared figures gave the
same bands and codes. The fix has not been through a whole sign-off run.

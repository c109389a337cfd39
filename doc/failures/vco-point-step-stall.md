# Tuning point stalls at REF's driver with a long step

## Seen

Band 7 at ss and 0.665 V stopped at 0.1 ns of the VCTRL 0.20 V point ("Timestep too small",
trouble with node `ref`), and its VCTRL 0.35 V point at 1.16 ns. Their steps were 13.5 and 11.4 ps,
taken from band 6's frequencies at the same points.

## Cause

With a step over about 13 ps, trap fails while the ring leaves its preset, at the kit inverter that
drives REF. The same point ran with a 10 ps step.

## Fix

No point's step exceeds 10 ps (`LONGEST_STEP`), the step that the stepped band 7 run had used.

# Tuning point stalls at REF's driver

## Seen

Band 7 at ss and 0.665 V stopped at 0.1 ns of the VCTRL 0.20 V point ("Timestep too small",
trouble with node `ref`), and its VCTRL 0.35 V point at 1.16 ns. Their steps were 13.5 and 11.4 ps,
taken from band 6's frequencies at the same points. With every step held to 10 ps, band 7 at ff and
0.665 V still stopped at 0.90 ns of its VCTRL 0.20 V point (9.0 ps), with REF held or switching.

## Cause

Trap fails while the ring leaves its preset from these operating points, and ngspice names the
node of the kit inverter that drives REF. The ff point ran to its end with a 6 ps step under trap
and with its own 9 ps step under gear.

## Fix

No point's step exceeds 10 ps (`LONGEST_STEP`), the step that the stepped band 7 run had used. A
point that still stalls ends only its own transient, and the bench runs it again under gear in a
second run and says so in its log. Any other fault fails the band.

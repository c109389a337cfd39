# Transistor settling run too slow to run

## Seen

The first plan's settling run (transistor converter, sequencer, OTA, bias and DAC with the fitted
oscillator, at least 250 REF cycles) was measured before it was run in full. A 40 ns window of it
took 898 CPU-seconds at tt, 22 s a nanosecond, and the converter and sequencer alone took 5 to 9 s
a nanosecond once the kit cells were fixed. A 250-cycle run would have taken hours a corner.

## Cause

BSIM-CMG through OSDI costs about 9 µs a device evaluation here. The OTA's input arrays held 1 024
of the core's devices, the bias and DAC another 180, the sequencer's delay lines need a few time
points at every stage edge, and the bias took 500 ns of REF to settle in every deck. The first
operating points also ran 2 000 Newton iterations (`itl1=2000`) before gmin stepping, which alone
cost about 190 CPU-seconds a deck.

## Fix

Every array of identical units is one device of the same total fins, the sequencer's lines are
shorter, the bias comes preset from a settled run, and the operating point keeps ngspice's default
iteration limit with 200 gmin steps (13 CPU-seconds at tt). The converter side then runs at about
5.5 CPU-seconds a nanosecond at tt in the sign-off (eight jobs on eight cores), and the settling
run lasts 80 REF cycles, 3.0 of the fitted model's time constants at tt and 2.7 at ss. The bench
still takes 35.1 CPU-minutes at tt and 30.8 at ss, over the 30 a job, and at ss 80 cycles hold one
comparison too few (see the note on the settling run's comparisons). The sequencer's delay lines
set most of the time points.

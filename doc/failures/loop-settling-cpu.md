# Transistor settling run too slow to run

The plan's settling run (transistor converter, sequencer, OTA, bias and DAC with the fitted
oscillator, at least 250 REF cycles) was measured before it was run in full. A 40 ns window of it
took 898 CPU-seconds at tt, 22 s a nanosecond, and the converter and sequencer alone took 5 to 9 s
a nanosecond once the kit cells were fixed. BSIM-CMG through OSDI costs about 9 µs a device
evaluation here (1 000 devices over 1 035 steps took 22 s), the OTA's input arrays hold 1 024 of the
core's devices, and the sequencer's edges need steps of a few picoseconds. A 250-cycle run would
take hours a corner.

The loop bench therefore settles the behavioural model fitted to the transistor characterisation,
and runs the whole core on transistors for a few cycles, labelling every figure by its source. The
transistor settling run stays on the pending list until the core is made cheaper to simulate, for
example with fewer OTA input units of larger size if the mismatch model allows it.

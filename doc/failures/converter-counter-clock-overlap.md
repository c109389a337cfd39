# Counter skips states with a non-complementary clock pair

## Seen

In the first run of the new sequencer (fvc_seq alone with kit-inverter drivers, typical corner,
80 ns) HOLD rose in the middle of the Y phase after four sequences, cut one redistribution pulse
to 66 ps and started a phase of five sequences. The count bit C0 fell 250 ps before C4 rose,
although both belong to the same clock edge.

## Cause

The counter's master clock CKB was a NOR of two taps of the delay line, so that it fell before
the slave clock CK rose. Between the two edges both were low. The flops' latches are transmission
gates, and with both clocks low the PMOS half of every gate conducts, master and slave alike. C0
took its next state through both latches at the first edge, one stage time early, and the
twisted ring ran through a state outside its sequence.

## Fix

CKB is the inverse of the tap D3 and CK the inverse of CKB, both of 2 fins, so the pair is
complementary except for one inverter's delay. The counter then runs through its nine states in
every phase: the testbench of fvc_seq alone ran 100 ns at tt, ss and ff, and the converter bench
at all three corners and the loop bench at tt show comparisons of 17 and 18 REF cycles.

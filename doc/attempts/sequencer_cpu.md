# Sequencer CPU in the settling run

Aim: the converter side of the loop bench's settling run at or under 1.6 CPU-seconds a simulated
nanosecond at tt, by replacing fvc_seq's gate-delay line with a delay of fewer devices and time
points, and with tau (INT low) within 0.6 to 0.9 ns at tt, ss and ff. The timing relations of
RDX, RDY, DIS, INT and PHY and the ports of fvc_seq stay as they are.

Every figure below is from the schematic. The settling figures come from a 40 ns window of the
settling deck that the last sign-off run wrote for the loop bench at tt (mdiv 16, revision
eb086fb), with its `.tran` cut to 40 ns and its includes pointed at the netlists of revision
e6289b4, run alone by ngspice (trap, 50 ps limit, `chgtol=1e-17`). The sequencer decks are scratch
decks at revision e6289b4: fvc_seq driving fvc with 13 uA into ICH and 100 fF on each hold, REF at
250 MHz and EN through kit INVx1 drivers, DIV held low, 22 ns under trap at a 100 ps limit unless
stated. The runs of the rvt line preset the sequencer to its reset levels, which the operating
point at ff needs.

| attempt | delay | deck | result |
|---|---|---|---|
| 0 | gate-delay line, 22 stages (as built) | settling window, 40 ns | 99.3 CPU-s (2.48 s a nanosecond), 3 607 accepted and 1 192 rejected time points, 16 349 iterations; a repeat with one waveform written took 85.3 CPU-s (2.13 s a nanosecond) on the same points |
| 0 | as above | sequencer deck | 18.7 to 27.7 CPU-s over four runs, 1 679 accepted and 552 rejected time points; tau 581 ps, RD 297 ps, DIS 208 ps |
| 1 | GO through 60 kΩ into 4 fF, then an inverter and a second inverter (T1); T1 through 40 kΩ into 4 fF, sensed the same way; both emptied by an NMOS on the inverted GO; a PMOS from the first inverter's output back onto each capacitor | sequencer deck | "Timestep too small" at 1.22 ns, the first crossing |
| 2 | as 1 without the PMOS, 2 fF on each sensing output | sequencer deck | stopped at 1.28 ns, step 62 ps |
| 3 | as 1 without the PMOS | sequencer deck, 20 ps limit | passed the first crossing, stopped at 1.478 ns at the second |
| 4 | as 1 | sequencer deck, gear at 50 ps | stopped at 1.223 ns |
| 5 | one RC section (60 kΩ, 4 fF) and nine sensing stages | six-device deck, trap at 50 ps | every sensing stage stopped within four crossings (see the note on the passive delay) |
| 6 | as 5, emptied by an NMOS, three tapers of the two sensing stages | the same deck, 40 ns, trap at 50 and 100 ps, tt, ss and ff | all 18 runs stopped at the first or second rising crossing |
| 7 | the line as built with 10 kΩ between each of its 17 loaded stages and its 2 fF | sequencer deck, tt, ss and ff | stopped at 1.92, 6.40 and 1.60 ns |
| 8 | the line as built with every stage in rvt | sequencer deck, tt, ss and ff | ran; tau 761 ps at tt and 452 ps at ff, RD 389, 652 and 227 ps |

No RC delay ran far enough to give a settling figure or a tau at ss and ff, and the rvt line
tracks no better than the lvt one, so the converter bench and the loop bench were not run.
fvc_seq is unchanged.

## Where the time points go

In the settling window the step stays at 2.6 to 4.2 ps (median) while GO is high, and each REF
period holds about 360 accepted time points. The table gives the mean count in each stretch of a
sequence, from GO rising, over eight sequences of the settling window.

| stretch after GO rises | events | time points |
|---|---|---|
| −100 to 150 ps | REF edge, edge flop, INT falls, RD rises | 81 |
| 150 to 350 ps | line only (RD held) | 25 |
| 350 to 450 ps | RD falls, DIS rises, counter clock | 28 |
| 450 to 550 ps | line only (DIS held) | 12 |
| 550 to 900 ps | INT rises, clear, GO falls, line empties | 96 |
| 900 ps to the next sequence | edges of REF and DIV, the bias's clocked switches | 93 |

In the sequencer deck the stretches with only the line in flight cost 5 to 6 time points every
50 ps whether or not a redistribution runs (the sequence in the HOLD state keeps RD low), so those
points belong to the line. They are about 37 of the 360 in a period. A delay that cost nothing
between its ends would therefore save about a tenth of the settling run's time points, which puts
the floor near 2.2 CPU-s a nanosecond, not 1.6. Those points are also what holds the step near
8 ps when the sensing gate, the counter clock and the clear switch. Without them Newton fails at the
first such edge (attempts 1 to 6).

## Tracking

A delay that holds 0.6 to 0.9 ns at all three corners may span at most 1.5 to 1. The figures
below are single-fin stages with 2 fF each in a twelve-stage chain (trap, 5 ps limit), and the
RC product that the corners set.

| delay | tt | ss | ff | largest over smallest |
|---|---|---|---|---|
| rscale·cscale | 1.0 | 1.3225 | 0.7225 | 1.83 |
| lvt stage | 32.3 ps | 52.8 ps | 19.5 ps | 2.71 |
| slvt stage | 26.5 ps | 42.7 ps | 16.4 ps | 2.60 |
| lvt stage through 10 kΩ | 48.0 ps | 73.6 ps | 31.0 ps | 2.37 |
| lvt stage through 20 kΩ | 62.6 ps | 92.5 ps | 41.8 ps | 2.21 |

The rvt flavour tracks no better. With every stage of the line in rvt, RD lasts 389, 652 and
227 ps at tt, ss and ff, and tau is 761 ps at tt and 452 ps at ff (sequencer deck). Every gate
flavour is at least 1.61 times slower at ss than at tt, so no line of kit gates meets 1.5. The
kit's resistors and capacitors alone span 1.83, so an RC tau of 0.68 ns at tt gives 0.90 ns at ss
and 0.49 ns at ff, and adding gate delay widens the spread. The delay that tracks best is still a
ramp from the bias's charging current (set by VDD·f_ref·Cs), which needs a VBC port on fvc_seq.

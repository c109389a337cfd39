# fvc_seq: a resistor and capacitor delay stops the transient

## Seen

The gate-delay line of fvc_seq (22 stages from GO to L22) was replaced in a scratch netlist by two
RC sections. GO charged 60 kΩ into 4 fF (A1), sensed by a single-fin inverter (S1) and a second
inverter (T1), and T1 charged 40 kΩ into 4 fF (A2), sensed the same way. Both capacitors were
emptied by an NMOS on the inverted GO, and the taps of the old line were moved to the new nodes
(L2 to a buffered GO, L11 to S1, L12 to T1, L19 to S2, L21 to a NAND of T2 and GO). In a 22 ns deck
of this fvc_seq driving fvc at tt, every version stopped with "Timestep too small" at the first
crossing of A1 (1.22 to 1.28 ns), under trap at a 100 ps and a 50 ps step limit and under gear at
50 ps, with and without a feedback PMOS from S1 to A1, and with 2 fF on S1 and S2. At a 20 ps
limit the run passed the crossing of A1 and stopped at that of A2 (1.478 ns).

The same failure appears in a deck of six devices: a kit INVx2 driven from a 30 ps source charges
60 kΩ into 4 fF, a sensing stage and a single-fin inverter follow, and three INVx1 load them
(trap, `chgtol=1e-17`, tt, 10 ns with four edges of the source).

| sensing stage | stop at a 50 ps limit |
|---|---|
| single-fin inverter | 0.66 ns, first crossing |
| the same with a feedback PMOS onto the capacitor (Schmitt) | 0.66 ns |
| two-high stacked inverter | 0.71 ns |
| inverter with 20 kΩ in each source | 0.71 ns |
| NMOS with a diode-connected PMOS load | 6.77 ns, fourth crossing |
| kit INVx1 | 4.68 ns, third crossing |
| inverter with 4 fF on its output and 2 fF on the next | 0.85 ns |
| inverter with 4 fF on its output and 6 fF on the next | 6.96 ns, fourth crossing |
| inverter with 10 fF on both | 3.15 ns, second crossing |
| inverter with 2 fF from its output to its input (Miller), 2-fin inverters behind | 0.96 ns |

The single-fin inverter runs the whole 10 ns at a 10 ps limit (1 111 time points) and at 5 ps
(2 091), and stops at 2.76 ns at 20 ps. It also runs at 50 ps with `trtol=1` (644 time points).
With the capacitor emptied by a 2-fin NMOS on the inverted GO, as in fvc_seq, three tapers of the
two stages (the largest a 4-fin second stage on 10 fF) ran 40 ns at tt, ss and ff under trap at 50
and 100 ps limits, and all 18 runs stopped at the first or second rising crossing (0.61 to
4.84 ns). Only rising crossings remain in that deck, so
the stops do not come from a slow discharge.

## Cause

While the capacitor charges, no node carries enough charge change for the truncation check to
hold the step down, so the step grows to the limit (37 to 62 ps at the stop in the sequencer deck).
The sensing stage and the gate behind it then switch within one or two steps, Newton fails, and the
retry starts from the failed iterate of the OSDI devices (see the note on the sequencer step). A
load on the sensing node only slows its edge. The step still reaches the limit, and the next gate
fails in its place. The gate-delay line avoids this because one of its edges is always in flight,
which keeps the step at 10 ps or less from GO to the clear.

Tracking alone would not meet the aim either. rscale·cscale is 0.7225 at ff and 1.3225 at ss, a
ratio of 1.83, while 0.6 to 0.9 ns allows 1.5. An RC tau of 0.68 ns at tt becomes 0.90 ns at ss
and 0.49 ns at ff before any gate delay is added, and the gates add to the spread.

## Fix

None in the netlist. fvc_seq keeps its gate-delay line. A delay that holds 0.6 to 0.9 ns needs a
current that is set by VDD·f_ref·Cs (the bias's charging current), and a delay of any kind that
lets the step grow between edges needs the sequencer decks to hold the step down (a tighter
`trtol` or step limit), which costs time points in the rest of the deck.

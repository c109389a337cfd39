# Sequencer sets the cost of the settling run

## Seen

The settling run simulated the converter side at 5.5 CPU-seconds a nanosecond at tt, and the loop
bench job took 35 CPU-minutes, over the 30 a job. In a 68 ns window of the settling deck of the
last sign-off run (tt, its `.tran` shortened, one job on the shared machine) the converter side
took 345 CPU-seconds, 5.07 s a nanosecond, over 12 078 time points and 40 264 Newton iterations.
About 500 time points fell in each REF period, most of them within 1.5 ns of the edge that
started a sequence.

## Cause

fvc_seq held about 420 of the deck's 715 devices (226 drawn devices in eight static flops and 56
kit gates). Each sequence ran its edge twice through 20 loaded INVxp33 stages and four kit
inverters, once when GO rose and again when the cleared edge flop let GO fall, at steps of 2 to
5 ps. The REF and DIV edges, the bias's switched capacitors and the flops add about 35 time points
an edge, which no change in fvc_seq removes.

## Fix

fvc_seq was redrawn with 284 devices, all its own:

| part | before | now |
|---|---|---|
| edge capture | two flops, one on REF and one on DIV, each armed by its phase | one flop with D tied high, clocked by REF or DIV through a transmission-gate select |
| flops | static master-slave flops of clocked inverters, 26 devices | transmission-gate master-slave flops with a NAND (master) and NOR (slave) for the clear, 20 devices |
| count of a phase | 0 to 8 in four binary flops, a HOLD flop on D3 | five-flop twisted ring of nine states (11111 skipped), HOLD and LAST decoded by one NOR each, the phase flop toggled through a select |
| delay line | 20 INVxp33 stages with 1 fF, four kit inverters, set and cleared through the whole line | 22 stages, single fins, 2 fF on 17 of them, every fourth stage a NAND with GO, so the line empties within four stages when GO falls |
| outputs | BUFx2 on every output | 2-fin NOR, NAND and AOI gates drive fvc directly |

The same 68 ns window, with the new fvc_seq and every other file as in the sign-off run, took 8 597
time points and 28 514 iterations. Run back to back with the old fvc_seq on the shared machine it
took 145 CPU-seconds (2.14 s a nanosecond) against 253 (3.72 s a nanosecond), so it costs 0.57
times as much. The CPU time of one iteration moves with the machine's load, which is why the old
deck took 345 s in the earlier run. In the loop bench at tt the settling run of 120 REF cycles took
1 291 CPU-seconds (2.69 s a nanosecond) and the whole bench job 1 535 CPU-seconds (25.6
CPU-minutes).

The aim of 2 s a nanosecond is not met, 2.14 being the best run. About 360 stored time points
remain in each REF period. The REF and DIV edges of the bench drivers and the bias take about 35
points an edge, the clear and the counter about 50, and the line's wave about 90 at steps of 8 to
10 ps. Slower stages
would let the step grow further before an edge, which already stops the converter bench at ss
and ff under trap at a 100 ps limit (see the note on the starved delay line).

A delay from the kit's resistors and capacitors was tried in place of the line and stopped the
transient at its first crossings (see the note on the passive delay). The record of the
sequencer's CPU attempts gives the line's own share of the settling run's time points.

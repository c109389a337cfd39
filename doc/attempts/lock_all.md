# lock_all and freq_error

Rows: `lock_all` (the settling run locks at every corner) and `freq_error` (static error at most
0.5 %, every corner). Figures are from the schematic, in the settling run of the `loop` bench at
M = 16, each from a whole `signoff run` on a clean clone.

| attempt | revision | design and bench | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | 9c82b08 | whole core on transistors for 3 REF cycles from `uic` | not locked, no figure | not locked, no figure | not locked, no figure |
| 2 | 5493c9c | settling run of 80 REF cycles from an operating point, transistor converter side with the fitted oscillator | locked, −0.0144 % | three comparisons in 80 cycles, no verdict | no operating point of the converter side without a shunt |
| 3 | working tree of this revision, `signoff sim ... loop` at each corner | redrawn sequencer (1.7 times cheaper), Cc 20 pF, two loop time constants, bench drivers held in the operating point | locked, +0.0009 % (`signoff sim` on 893aec9; the sign-off run of 15ee17b stalled at 178 ns without the wire load on the REF driver's nets) | locked, +0.0692 % with the bench drivers held (stopped at 298 ns with "Timestep too small" at the REF driver without) | the converter run that sets the holds stops with "Timestep too small" |
| 4 | 8b1dfd3 to 6cb4bb7, `signoff sim ... loop` and runs of its decks | as 3; the stalled run's repeat at 20 ps kept apart; on the ff deck a charge tolerance of 1e-18, trap damping xmu = 0.4, itl4 = 100, cshunt = 10 aF and a 1 MΩ load on the REF driver each tried, and gear on the ss and ff decks | locked (unchanged deck) | both attempts stop with "Timestep too small" (238 ns at 20 ps); with 1e-18 the 50 ps run passed the whole 460 ns in 1 658 CPU-s, which with the characterisation puts the job over 30 minutes; gear passed 260 ns at 1.9 times the cost | both attempts stop (18.5 ns at 20 ps); with 1e-18 the run stopped at 294 ns, xmu at 38 ns, itl4 and cshunt at the same 18.5 ns, the 1 MΩ load at 38 ns; gear passed 26 ns at 1.5 times the cost |

Every stall falls on a DIV edge from the fitted oscillator through its kit inverters (a REF fall
with DIV half a period away), and ngspice names a static output of a bench driver (refb, pre) as
the node in trouble. The stall moves in time with anything that changes the step sequence, the
stop time included, so a setting that passes one deck does not carry to the next. The next
attempt is a settling run cut into segments of a few REF cycles, each started from the node
voltages that the one before ended on, so that a stall costs one segment and not the run.

| attempt | revision | design and bench | tt | ss | ff |
|---|---|---|---|---|---|
| 5 | working tree after 6cb4bb7, `signoff sim ... loop` at ss and ff | a stalled run restarts on the last REF rising edge at least half a period before the stall, from every node voltage held there, with gear to two edges past the stall and then trap at 1e-18; at least five whole comparisons | see the sign-off run in the datasheet | locked, +0.0564 % (one stall at 294 ns, 1 209 CPU-s for the bench) | with 82 cycles (four comparisons): four stalls, each passed; errors +0.4612 +0.2844 +0.1545 +0.0820 %, not locked because the last correction was 0.0725 %; hence the five-comparison floor (94 cycles) |

Segments of a fixed 16 REF cycles were tried first: the ff deck stalled twice inside the first
segment (38.4 ns at 50 ps, 46.4 ns at 20 ps), and a restart with trap from the edge 2.4 ns before
a stall stalled again at the same 38.42 ns at both step limits, which is why the restart runs with
gear through the stall.

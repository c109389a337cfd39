# lock_all and freq_error

Rows: `lock_all` (the settling run locks at every corner) and `freq_error` (static error at most
0.5 %, every corner). Figures are from the schematic, in the settling run of the `loop` bench at
M = 16, each from a whole `signoff run` on a clean clone.

| attempt | revision | design and bench | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | 9c82b08 | whole core on transistors for 3 REF cycles from `uic` | not locked, no figure | not locked, no figure | not locked, no figure |
| 2 | 5493c9c | settling run of 80 REF cycles from an operating point, transistor converter side with the fitted oscillator | locked, −0.0144 % | three comparisons in 80 cycles, no verdict | no operating point of the converter side without a shunt |
| 3 | working tree of this revision, `signoff sim ... loop` at each corner | redrawn sequencer (1.7 times cheaper), Cc 20 pF, two loop time constants, bench drivers held in the operating point | locked, +0.0009 % (`signoff sim` on 893aec9; the sign-off run of 15ee17b stalled at 178 ns without the wire load on the REF driver's nets) | locked, +0.0692 % with the bench drivers held (stopped at 298 ns with "Timestep too small" at the REF driver without) | the converter run that sets the holds stops with "Timestep too small" |

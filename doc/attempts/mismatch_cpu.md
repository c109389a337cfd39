# mismatch bench CPU

Aim: the `mismatch` job within 15 CPU-minutes, and never over the 25 that any sign-off job may
take. Figures are the bench's own CPU line from `signoff sim signoff/celfvc.toml mismatch --corner
tt_0v70_25c` on the shared machine (load 6 to 8 on eight cores), unless a row names run G.

| attempt | revision | bench | CPU |
|---|---|---|---|
| 1 | fc4031e (run G) | 16 REF periods of bias a seed from the nominal state, one redistribution a phase | 1 036 s (17.3 min) |
| 2 | 476b277 | bias run until its drift over four periods is below 0.1 %, two redistributions a phase | 1 638 s (27.3 min) |
| 3 | c70982c | as 2, with the bias deck at a charge tolerance of 1e-16 and a settled bias also needing the window before under 0.2 %; a slip started every converter run at 20 ps | stopped after 9 seeds, 79.8 s a seed, against 89 s over the first 7 seeds at 100 ps on 6a14ca6 |
| 4 | aec3644 | as 3, converter runs started at 20 ps on purpose, both phases of a seed at one step limit | 1 663 s (27.7 min); seeds 2, 377 and 1597 ran both phases at 5 ps |
| 5 | 65bb94a | as 4, with the converter runs at a charge tolerance of 1e-16 from a 100 ps step limit | both nominal X runs stalled at 100 and at 20 ps and went on at 5 ps, so the run was stopped and the change reverted |

The settling of seed 1's bias was timed at several settings in two trial runs of the bench, the
first three rows in one and the last three in the other, at different loads. The step limit gains
nothing, because the REF edges set the steps.

| setting | start | REF periods | Ic (µA) | CPU |
|---|---|---|---|---|
| trap, chgtol 1e-17, 100 ps | nominal state | 60 | 8.59825 | 51.8 s |
| trap, chgtol 1e-17, 400 ps (one piece repeated at 20 ps) | nominal state | 60 | 8.59825 | 54.1 s |
| trap, chgtol 1e-17, 1 ns (one piece repeated at 20 ps) | nominal state | 60 | 8.59825 | 61.1 s |
| trap, chgtol 1e-17, 100 ps | bias bench's cold state | 52 | 8.59349 | 33.3 s |
| trap, chgtol 1e-16, 100 ps | bias bench's cold state | 52 | 8.59339 | 20.4 s |
| gear, chgtol 1e-17, 100 ps | bias bench's cold state | 52 | 8.59348 | 49.8 s |

The rest of a seed's CPU goes to its two converter runs of 10.4 ns (20 to 30 CPU-s each, set by
the edges of REF, DIV, the delay line and the kit gates), which reading two redistributions makes
60 % longer than one, and to the repeats where a run stalls (seed 2 stalls at 20 ps in both phases
and costs 126 to 159 s, and seeds 377 and 1597 each stalled in one phase at 20 ps and ran both at 5 ps). The same decks ran seed 1 in 67 and in 92 CPU-s on two occasions, so
these figures move by up to a third with the machine's load. In a sign-off run the bias bench's
cold start (about 85 s) is computed once for the model and mismatch jobs.

Neither the 15-minute aim nor the 25-minute cap is met, and the bench stays at attempt 4. The
three seeds that stalled took about 240 CPU-s more than the others, a seventh of the run, and
without them the run would have taken about 1 420 s. The levers left are the bias's fast start,
which would shorten every seed's settling, and a cure for the stalls at the kit gates' edges.

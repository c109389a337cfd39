# CPU of the loop job

Aim: every `loop` job at or under 15 CPU-minutes (900 CPU-s), with no restart after a stall at any
corner, and locked at tt, ss and ff. The CI cap is 25 CPU-minutes a job. Figures are from the
schematic with the fitted oscillator, each from `signoff sim` of the loop bench at one corner with
four to eight other simulations on the machine's eight cores. Each job computes its own
characterisation.

| attempt | revision | design and bench | tt | ss | ff |
|---|---|---|---|---|---|
| 0 | db945f9 (review's sign-off run) | kit-inverter REF driver, two time constants and a margin (115, 123 and 94 REF cycles) | 18.1 min, no stall | 24.5 min, one stall | 33.2 min, twelve stalls |
| 1 | 7b74a5c | REF through 1 kΩ from a 30 ps source; the run stops once the lock condition has held at two comparisons in a row (112 cycles at tt and ff) | 1 568 CPU-s (26.1 min), settling run 1 197, one stall, locked −0.0037 % | not run | 2 838 CPU-s (47.3 min), settling run 2 079, six stalls, locked +0.0110 % |
| 2 | a1a4787 | as 1, and DIV from the fitted divider through 1 kΩ instead of two kit inverters | 1 257 CPU-s (21.0 min), settling run 949, no stall, locked +0.0097 % | 1 614 CPU-s (26.9 min), settling run 1 247, one stall, locked +0.0804 % | 1 618 CPU-s (27.0 min), settling run 1 163, no stall, locked +0.0154 % |

The stall restarts are gone at tt and ff and left once at ss. The aim of 15 minutes is not met. The
settling run itself takes 950 to 1 250 CPU-s for its six comparisons (112 to 114 REF cycles), and
the characterisation 310 to 460 CPU-s more, of which the settled bias alone takes 107 to 162. The
lock count cannot end the run sooner from the 0.5 % start, because at every corner the change per
comparison first falls below 0.05 % at the fifth comparison. The levers left are the bias's fast
start, a characterisation shared between the loop and whole jobs (as the sign-off run already
does), and fewer time points in the sequencer.

# Ring top with the wire loads doubled

Aim: band 0 at ss and 0.665 V reaches at least 4.6 GHz (15 % above the 4.0 GHz of range_high) with
every wire load doubled (cwire 0.30 fF), while band 7 at ff and 0.735 V still starts below 2.5 GHz,
adjacent bands overlap by at least 2 %, K_vco/f at the 4.0 GHz point stays near 1 /V and the period
jitter stays within 1.5 ps. The ring is unchanged, because no attempt met every part of the aim and
the loop's calibration at the same time.

## The ring as it is

`signoff sim` of the vco bench on 20a1ff5, schematic:

| corner, wire load, supply | fmin | fmax | least overlap | 4.0 GHz point | CPU |
|---|---|---|---|---|---|
| ss, 0.30 fF, 0.665 V | 1.3196 GHz | 4.0191 GHz | 11.63 % | band 0, 0.494 V, 0.79 /V | 76 s |
| ss, 0.30 fF, 0.735 V | 1.5409 GHz | 4.4863 GHz | 7.89 % | band 0, 0.348 V, 0.83 /V | 82 s |
| ss, 0.15 fF, 0.665 V | 1.3649 GHz | 5.0626 GHz | 10.04 % | band 1, 0.436 V, 0.90 /V | 79 s |
| ss, 0.15 fF, 0.735 V | 1.5951 GHz | 5.6276 GHz | 6.35 % | band 1, 0.306 V, 0.92 /V | 73 s |

Doubling the wire loads moves band 0's top at 0.665 V from 5.063 to 4.019 GHz but band 7's only from
1.851 to 1.779 GHz. In band 0 every band switch is open, and each ring output then carries its own
wire, the wire of the net between stages and, through each open band capacitor, the wire on its
bottom plate. Wire is therefore a large share of band 0's load.

## Two limits that fence the ring in

A stronger starving current raises band 0 at ss and band 7 at ff together, and band 7's bottom at
ff and 0.735 V (2.307 GHz) is close to 2.5 GHz. The closer limit is in the calibration. fll_ctrl
measures every band with VCTRL preset to VPRE (0.3675 V at ff) and fails when the nearest band is
more than an eighth of M·f_ref away. At M = 10 and ff, band 7 reads 2.790 GHz at VPRE on the ring as
it is, 11.6 % above 2.5 GHz, so a ring whose band 7 rises by more than about 0.8 % at ff cannot
calibrate at M = 10. A larger band unit lowers band 7 but widens the steps between the fast bands,
whose overlap at ss and 0.735 V is the least.

## Attempts

The rows come from the vco bench's tuning function run outside signoff with the corner's
parameters and netlists edited from this tree's (schematic): band 0 at VCTRL 0.50 V at ss, 0.665 V
and 0.30 fF, band 7 at 0.20 V and at VPRE at ff and 0.735 V. Overlap is the lesser of bands 0 and 1
and bands 1 and 2 at ss and 0.735 V (the vco bench's own figure in the first row and attempt 1),
and K_vco/f is from band 3 at ff and 0.665 V between 0.275 and 0.35 V.

| change from the ring as it is | band 0 top, ss | band 7 at 0.20 V, ff | band 7 at VPRE, ff | overlap, ss | K_vco/f, ff |
|---|---|---|---|---|---|
| none | 4.019 GHz | 2.308 GHz | 2.790 GHz | 6.35 % | 1.29 /V |
| sources 30p/23n fins (26p/20n) | 4.422 GHz | 2.613 GHz | | | |
| inverters 11p/10n fins (9p/8n) | 4.022 GHz | 2.283 GHz | | | |
| band unit 0.8125 fF (0.65 fF) | 3.973 GHz | 2.002 GHz | | | |
| RDG 22 kΩ (28 kΩ) | 4.253 GHz | 2.321 GHz | | | |
| sources 31p/25n, vco_bias diodes 10n/12p fins | 4.133 GHz | 2.340 GHz | | | |
| sources 33p/25n, unit 0.8125 fF | 4.632 GHz | 2.449 GHz | | | |
| sources 31p/24n, unit 0.8125 fF, RDG 24 kΩ | 4.633 GHz | 2.346 GHz | | | |
| sources 34p/26n, unit 0.91 fF | 4.711 GHz | 2.337 GHz | | | |
| attempt 1: sources 33p/25n, unit 0.845 fF, RDG 26 kΩ | 4.698 GHz | 2.387 GHz | 2.913 GHz | 3.05 % | 1.35 /V |
| attempt 1 with 45-fin VBN stacks (41) | 4.339 GHz | 2.259 GHz | 2.794 GHz | 8.8 % | |
| sources 37p/28n, unit 1.01 fF, RDG 26 kΩ, 45-fin VBN stacks | 4.640 GHz | 2.205 GHz | 2.727 GHz | 5.4 % | 1.45 /V |
| sources 35p/26n, unit 0.93 fF, RDG 26 kΩ, 43-fin VBN stacks | 4.649 GHz | 2.272 GHz | 2.790 GHz | 4.1 % | |
| as the 37p/28n row with RDG 24 kΩ | 4.736 GHz | 2.207 GHz | 2.767 GHz | | 1.54 /V |
| sources 38p/29n, unit 1.01 fF, RDG 26 kΩ, 45-fin VBN stacks | 4.735 GHz | 2.265 GHz | 2.800 GHz | | 1.45 /V |

Attempt 1 was built (f4282bf) and run through `signoff sim` (schematic):

| bench, corner | result | CPU |
|---|---|---|
| vco, ss, 0.30 fF | 1.3197 to 4.6977 GHz, 9.28 % at 0.665 V; 1.5409 to 5.2482 GHz, 5.94 % at 0.735 V | 74 and 82 s |
| vco, tt | 1.8533 to 7.4988 GHz, 7.71 % at 0.665 V; 2.0988 to 8.1905 GHz, 6.00 % at 0.735 V | 85 and 80 s |
| vco, ss | 1.3575 to 5.9769 GHz, 6.31 % at 0.665 V; 1.5864 to 6.6528 GHz, 3.05 % at 0.735 V | 83 and 77 s |
| vco, ff | 2.1347 to 8.3114 GHz, 16.76 % at 0.665 V (4.0 GHz point 1.30 /V); 2.3860 to 8.8919 GHz, 14.90 % at 0.735 V | 122 and 103 s |
| noise, tt and ss | 0.8519 and 0.9189 ps | 67 and 70 s |
| divider, tt, ss and ff | no miscount at 9.9, 8.03 and 10.78 GHz (table of ring tops 9.0, 7.3 and 9.8 GHz) | 111, 95 and 130 s |
| model, ff | M = 11 to 16 lock with 0.725 to 0.882 MHz and 78.6 to 80.6°, relock 0.354 µs, drift 0.1995 %; M = 10 fails its calibration (band 7, TRIM 16) | 428 s |

Attempt 1 met every vco row and the jitter, but its band 7 reads 2.913 GHz at VPRE at ff, 16.5 %
from 2.5 GHz, so the calibration at M = 10 failed and with it the bandwidth row at ff. The rows
with 45-fin VBN stacks pass the calibration's eighth, but they raise K_vco/f at ff to about
1.45 /V. A ring that meets the aim needs a lower K_vco/f spread over the corners or a calibration
that reads the bands nearer the bottom of the control range.

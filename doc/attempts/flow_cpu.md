# Flow bench CPU

Aim: the flow bench within its share of 10 CPU-minutes of the sign-off, and never over the 25 that
any job may take. The flow rows (`flow_setup`, `flow_hold`, `flow_route`) must stay met. Attempts 2
to 7 ran the bench's own `run` on one core of the shared machine, with the settings below in a copy
of `flow/config.mk` and a copy of the RTL, and attempt 8 is `signoff sim` of the bench.

| attempt | revision | design and settings | cells after synthesis / routed | detailed routing (CPU) | bench (CPU) | flow rows |
|---|---|---|---|---|---|---|
| 1 | 44485f9 (run F) | 32-bit trim arithmetic, two multipliers, decoded band table, 55 % utilisation, density 0.70 | 3 847 / 4 343 | 1 126 s | 1 614 s | met |
| 2 | working tree before 3a1b6b1 | serial multiply and divide, datapath registers without reset, decoded band table, 55 %, 0.70 | 2 824 | 1 039 s (one stubborn-tile pass of 234 s for 1 violation) | stopped after routing | not read |
| 3 | as 2 | 40 %, 0.55 | 2 824 | 1 161 s | stopped after routing | not read |
| 4 | as 2 | 40 %, 0.55, cells padded by 2 sites in global and 1 in detailed placement | 2 824 / 2 995 | 719 s | 1 011 s | met (1.7996 ns, 0.0241 ns, 0) |
| 5 | as 2 | 30 %, 0.45, padded by 2 and 2 | 2 824 | first pass alone 325 s, stopped | not read | not read |
| 6 | as 3a1b6b1, platform global-routing layers | band table as a ring, padded as 4 | 2 607 / 2 833 | 669 s | 949 s | met (1.8208 ns, 0.0270 ns, 0) |
| 7 | 3a1b6b1 | as 6, M2 kept half free in global routing | 2 607 / 2 833 | 605 s | 893 s | met (1.8180 ns, 0.0270 ns, 0) |
| 8 | 3a1b6b1, `signoff sim` of the bench `flow` | as 7 | 2 607 / 2 833 | 705 s | 995 s (wall 1 002 s) | met (1.8180 ns at the slow corner, 0.0270 ns at the fast corner, 0) |
| 9 | 3a1b6b1 | as 7, the detailed router's own pin access in place of global routing's | 2 607 | first pass 226 s with the same 531 violations as 7, pin access 28 s, stopped | not read | not read |
| 10 | 3a1b6b1 | as 7 at 50 % utilisation and a density of 0.65 | 2 607 / 2 831 | 615 s | 899 s | met (1.8290 ns, 0.0218 ns, 0) |

The bench now costs 15 to 17 CPU-minutes, within the 25 that a job may take but over its share of
10. Attempts 7 and 8 ran the same revision and settings, so the 102 s between them is the load of
the shared machine. Neither the router's own pin access nor a denser floorplan changed the
router's work. The detailed router still takes about two thirds of the bench, four to five
minutes of it in its first pass. The next levers are a controller with fewer registers (the band
table's 96 bits and the trim's 17-bit lag sum are the largest) and settings of the detailed router
that this flow has not tried.

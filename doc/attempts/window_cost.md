# CPU that the window comparator adds to the settling deck

Aim: the window comparator on VCTRL adds at most about 5 % to the CPU of the settling deck. Each
figure is a 40 ns piece of the settling run's first segment at tt (the deck and `.ic` lines that a
settling job at tt wrote on eb086fb, with this tree's netlists), run alone by ngspice with trap at a 50 ps
limit, schematic. The machine carried other simulations, and a piece without the comparator took
75.3 and 83.1 CPU-s at two times.

| attempt | design | devices added | without | with | added | time points |
|---|---|---|---|---|---|---|
| 1 | clocks from REF through a kit inverter, a kit NAND with EN and a kit INVx1; two latch comparators with ratioed set-reset latches; the outputs into two kit inverters | 45 | 75.3 s | 82.6 s | 9.7 % | +2.4 % |
| 2 | as 1 without EN in the clocks: the NMOS latch on REF through one inverter, the PMOS latch on REF itself; outputs on their wire load alone | 33 | 75.3 s | 80.2 s | 6.5 % | +0.4 % |
| 3 | as 1 with the outputs on their wire load alone (the design kept) | 41 | 83.1 s | 90.7 s | 9.2 % | +1.9 % |

The added cost follows the device count, at about 0.2 % a device, because the time points barely
change. Attempt 2 came closest, but its own bench stalled under trap at every corner (see the
failure note on the window comparator's clock stalls), and a stall in the settling run costs a
restart, so attempt 3 is kept. Of its 41 devices, 12 are the two output latches and 8 the clocks.
A comparator whose own latch holds the decision through the cycle would need a short reset pulse
after REF's falling edge in place of the half-cycle reset. Counted on paper, its pulse generator
and output buffers take about as many devices as the two latches, so it was not built.

## On the loop benches

With the design kept (attempt 3) in fll_core and the loop decks, each bench was run by `signoff
sim` with the comparator (d523d50) and without it (20a1ff5) from the same tree, the two runs of a
pair side by side while CI used the other cores (schematic, the loop bench with the fitted
oscillator). The whole bench at ff was run 20 minutes apart.

| bench, corner | run without | run with | added | time points added | job without / with |
|---|---|---|---|---|---|
| loop, tt (settling run) | 410 s | 463 s | 12.9 % | 2.2 % | 510 / 566 s |
| loop, ff (settling run) | 569 s | 643 s | 13.0 % | 1.4 % | 712 / 791 s |
| whole, tt (whole transistor run) | 433 s | 460 s | 6.2 % | 0.4 % | 542 / 572 s |
| whole, ff (whole transistor run) | 534 s | 534 s | 0.0 % | −0.1 % | 674 / 676 s |

The settling deck holds about 650 devices, and the comparator with its two output loads adds 45,
so the settling run's cost again follows the device count. In the whole transistor run the ring
and the divider set the time step, and the comparator's share is small. Over the CI's three
corners this adds about 9 CPU-minutes to the settling runs and at most 3 to the whole runs.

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

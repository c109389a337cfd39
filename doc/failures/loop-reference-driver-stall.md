# Settling run: stalls named at the REF driver

## Seen

In the review's sign-off run (db945f9) every stall of the settling runs (one at ss, twelve at ff)
named `refb`, the output of the bench's kit-inverter REF driver, and each cost a gear restart. The
ff job took 33.2 CPU-minutes.

REF was then driven from a pulse source with 30 ps edges through 1 kΩ into the IP's REF input,
with no kit inverter on the net. The settling run at ff still stalled at 29.47 ns, the time of the
first stall in run G, and then at 61.33 and 260.94 ns and early in each of the three later
segments, six stalls in all, now naming `ref` (`signoff sim` of the loop bench at ff on 7b74a5c,
2 838 CPU-s for the job). At tt one segment stalled 0.71 ns after its start (same revision).

## Cause

ngspice names the first node of the deck that no voltage source holds, which was `refb` with the
kit-inverter driver and is `ref` with the resistor, so the name does not locate the fault. The
stalls fell within a nanosecond after DIV edges of the fitted divider, which reached the IP through
two kit inverters (INVx1 and INVx2). The ff deck run alone with the settling run's own stop time
stalled at 29.47 ns again. With DIV taken from the fitted divider through 1 kΩ instead of the
inverters, the same deck ran 150 ns without a stall (344 CPU-s).

## Fix

REF reaches the IP through 1 kΩ from a source with 30 ps edges in the settling, whole and
amplifier-balance decks (18 ps from 20 to 80 % at REF, with the IP's own REF load). In the
settling deck DIV comes from the fitted divider through 1 kΩ. The settling run at ff then ran its
448 ns with no stall and locked at +0.0154 % in 1 618 CPU-s for the job (`signoff sim` of the loop
bench at ff on a1a4787). The whole transistor run at ff ran its 12 REF cycles with the new REF
driver and no restart (1 179 CPU-s for the run and 1 518 for the job, `signoff sim` of the whole
bench at ff on the same revision).

The fix is partial. At ss the same revision stalled once at 101.59 ns, 0.28 ns after PHY fell and
0.41 ns after a DIV fall, so at least one stall lies inside the converter's own switching at the
end of a Y phase. The restarts after a stall are kept for that reason.

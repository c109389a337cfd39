# Switched behavioural converter too slow for a cold start

## Seen

The first behavioural converter charged C1 from a B-source current while INT was high and shared
it into the holds and emptied it through switched conductances, with RD, DIS and INT from the
sequencer in Icarus. At tt it took about 60 time points and 2.3 CPU-seconds a microsecond. The
logic's cold start lasts 55 to 145 us, so seven ratios would have taken 20 to 30 CPU-minutes a
corner.

## Cause

Each conversion made three events with analog consequences, each with a 5 to 20 ps bridge ramp, and
the discharge's exponential tail held the step to about 14 ps for 300 ps. ngspice restarts from a
small step after every event.

## Fix

The converter's arithmetic moved into the Icarus part. Each accepted edge gives the window, the
ramp that C1 would reach (unit slope times TRIM plus the STEP unit, times the window less tau,
clipped at VDD) and, tau1 later, the hold update `V += share*(V_ramp - V)`. The holds leave as
16-bit codes of 1 V and are rebuilt by B-sources in front of the behavioural amplifier. The same
cold start at M = 16 now runs at about 0.55 CPU-seconds a microsecond and gives the same lock
frequency and VCTRL to 0.1 mV.

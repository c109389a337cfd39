# ota: one input pair cannot cover the hold range

## Seen

A unit input transistor (nfin 2) carries about 20 nA when 256 units share 5 uA. Its unit I-V
at each corner puts the gate-source voltage at 0.04 V (NMOS, ss, 125 C) to 0.19 V (PMOS, ff,
-40 C). At 0.55 V common mode an NMOS pair then has its sources at 0.51 V on a 0.665 V supply,
which leaves no room for its drain and a PMOS load. A PMOS pair at 0.55 V would need its sources
at 0.74 V at ff, above the 0.735 V supply, and 0.66 V at tt, which leaves 40 mV for the tail.

## Cause

Both pairs run deep in weak inversion, and the low-threshold devices at 125 C conduct a few nA a
unit with no gate drive at all. The gate-source voltage is too small to shift the pair's source
away from its gates.

## Fix

A complementary input stage. The PMOS pair drives the high-impedance node directly with its
resistor-degenerated NMOS mirror. The NMOS pair has its own PMOS diodes and is folded in through
half-ratio PMOS mirrors. An NMOS pair that leaves saturation at ss and 0.55 V then loads only its
own diodes and never the high-impedance node.

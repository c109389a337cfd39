# ota: one input pair cannot cover the hold range

## Seen

An input device of 512 fins carrying 5 uA has a gate-source voltage of 0.045 V (PMOS, ss, 125 C)
to 0.18 V (PMOS, ff, -40 C). At 0.55 V common mode an NMOS pair (0.07 V at ss) has its sources at
0.48 V on a 0.665 V supply, which leaves no room for its drain and a PMOS load. A PMOS pair at
0.55 V would need its sources at 0.73 V at ff, at the 0.735 V supply, and 0.67 V at tt, which
leaves 26 mV for the tail.

## Cause

Both pairs run deep in weak inversion, and the low-threshold devices at 125 C conduct a few nA a
fin with no gate drive at all. The gate-source voltage is too small to shift the pair's source
away from its gates.

## Fix

A complementary input stage. The PMOS pair drives the high-impedance node directly with its
resistor-degenerated NMOS mirror. The NMOS pair has its own PMOS diodes and is folded in through
half-ratio PMOS mirrors. The diodes are single devices of 2048 fins, so their drop with gm·R = 4
at tt leaves the NMOS pair 81 mV of drain-source voltage at 0.55 V and tt.

## Still open

At 0.55 V the PMOS tail has 16 mV at tt, 39 mV at ss and 9 mV at ff, so the PMOS pair is off or
nearly so, and at ss the NMOS pair has 17 mV and sits in triode. Gain and offset stay within
their targets there (ota bench), but gm1/Cc falls to about half of its value at 0.30 V. No
arrangement of these two pairs keeps a saturated pair at 0.55 V on 0.665 V at 125 C with
gm·R = 4 loads, so a hold of at most 0.45 V after trim remains the way out.

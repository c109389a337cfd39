# Mismatch bench: last redistribution past the end of the run

## Seen

With every wire load doubled (0.30 fF) at ss, the mismatch bench stopped at its first converter
run with "converter_nominal_x_low: 1 redistributions, 2 expected" (signoff sim of the mismatch
bench at ss with cwire 0.3 fF on 20a1ff5, schematic). The second RDX pulse ended 0.728 ns after
its REF edge, and the run ended 0.9 ns after that edge, less than the 0.3 ns hold guard later.

## Cause

Every conversion run ended 0.15 of a REF period plus the hold guard after its last window. That
held the nominal sequence, but the doubled loads lengthen INT's low time (τ) to 1.03 ns at ss,
and the redistribution ends later with it.

## Fix

A run whose last redistribution is cut runs again, ending its measured lag (the latest pulse end
after its edge) plus 0.1 ns after the last window. The nominal runs pass the length they needed to
every later run of the bench, so a seed repeats only if its own sequence is slower still. At the
nominal load no run is cut, and every deck is the one the bench wrote before.

# First band's window too short for a slower ring

## Seen

After the bias lines' pole and the matched bias were merged, the model bench at ss stopped with
"fewer than 2 either edges between 3.000e-10 and 9.171e-10 s: no oscillation there" in the loop
benches' ring fit, whose first band is band 2 (signoff sim of the model bench at ss on 1164804,
schematic). Band 2 ran from 2.245 to 3.226 GHz there.

## Cause

The first band of a tuning call takes its window from a fixed floor (3.5 GHz, less 20 % a band),
and band 2's bottom at ss had fallen below it. The vco bench, which starts at band 0, was 2 % from
the same fault (band 0's bottom 3.566 GHz against the 3.5 GHz floor).

## Fix

The floor is 3.0 GHz, and a point whose window holds fewer than two edges runs again over a window
2.5 times as long before the bench gives up, so a ring slower than any estimate (wire loads
doubled, a cold crossing) is measured rather than lost.

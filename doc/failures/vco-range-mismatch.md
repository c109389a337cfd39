# vco_bias and cgm_bias: range ends under mismatch

## Seen

With threshold mismatch on cgm_bias, vco_bias and each of the five vco_cell stages, band 7 at
VCTRL 0.20 V (ff, 0.735 V) ran at 1.0093 to 3.5868 GHz over the 16 seeds, above 2.5 GHz at 8 of
them. Band 0 at VCTRL 0.50 V (ss, 0.665 V) ran at 2.9826 to 6.7165 GHz, below 4.0 GHz at seeds 1
and 2 (range_mismatch bench on ec3f7cd, schematic). The spread is about ±28 % (one σ) of the mean
at ff.

## Cause

The starving current is the difference of 44 VBC charging units and 20.5 constant-gm units, so a
small error in either leg is a large error in the difference. A least-squares fit of the frequencies that the
bench prints at ff on the VBN and VBC that it prints for each seed accounts for 88 % of the variance. A seed with VBN high and VBC
high (seed 2, 0.2630 and 0.4667 V) is the slowest, and one with both low (seed 55, 0.2427 and
0.4447 V) the fastest. The rest comes from vco_bias and the stages themselves.

## Fix

Not fixed. The matched bias (see the note on the charging current under mismatch) narrows VBC's
leg, but its constant-gm core that sets VBN is still built from 4- to 16-fin devices. The range
ends must be measured again on this bench after any change to cgm_bias or vco_bias.

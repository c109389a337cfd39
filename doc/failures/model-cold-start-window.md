# Model bench: a cold start cut short of its fourth trim pass

## Seen

In a model bench run with Rz entered as 15 kΩ and the amplifier's zero taken from a fit of its AC
response, the cold start at tt and M = 10 moved the trim code from 16 to 14, 17 and 13 in three
passes and reached the end of the run, 48 000 REF cycles (192 µs), with neither cal_done nor
cal_fail. The bench stopped with no figures.

## Cause

fll_ctrl may take four trim passes of up to 12 600 REF cycles each after the band search, which
puts cal_done near 52 000 cycles, and the bench's limit was shorter.

## Fix

The limit is 56 000 REF cycles, which also holds the relock run after a fourth pass. With it the
fourth pass of the same run left the code at 13, and cal_done rose at 197 µs. Each run's data are
now written up to its own end, so a run that ends sooner gives the same data to the last digit.

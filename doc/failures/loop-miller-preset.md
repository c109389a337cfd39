# Loop runs: VCTRL steps when its preset is released

## Seen

The first settling run started with `.ic` on VCTRL and the holds. In the first 10 ns VCTRL fell
from 0.296 V to 0.240 V, about 7 % of frequency, before the loop pulled it back. A whole
transistor run moved VCTRL by 9 mV in its first nanoseconds the same way.

## Cause

With VCTRL forced and the two holds equal, the first stage's output sits wherever its offset puts
it, often near a rail. The Miller capacitor is then charged to the wrong voltage, and when VCTRL is
released it moves by nearly as much as the second stage's gate must move to balance.

## Fix

Both runs preset the second stage's gate and Cc's inner plate as well. Their level comes from an
operating point of the amplifier as a follower, with its output at the preset VCTRL, the settled
bias and the oscillator's bias as its load.

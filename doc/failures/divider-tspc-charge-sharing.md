# divps: charge sharing in the first stage of the feedback flop

## Seen

At ss (0.665 V, 125 C) with a 5.28 GHz input, M = 16 divided by 14 in every period.
The Johnson state 1111 went to 0011 instead of 0111.

## Cause

The first stage of flop 1 merges the four-input NAND of the feedback taps. Its clock
PMOS sat at the supply side, above the four parallel tap PMOS. While CKP was high, a
tap falling (f1 after q4 rose) connected the charged internal node to x1 and lifted it
to about 0.22 V. The second stage, evaluating at that moment, drooped y1, so q1 fell
before the next edge and flop 2 sampled the new value.

## Fix

The clock PMOS is placed next to the output node in every TSPC first stage (divps
flop 1 and both presc23 flops), so the tap network cannot share charge into x while
the clock is high. All seven moduli then divide exactly at ss, tt and ff at 1.1 times
the fixed table of ring tops.

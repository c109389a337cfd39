# Stock flow too slow for the flow bench's share

## Seen

The first run of fll_ctrl through the stock flow, with the flow's default steps at a core
utilisation of 43 %, had spent 17 CPU-minutes when the detailed router began its second pass with
664 violations, and was stopped there. Global routing alone took 207 CPU-seconds and the
clock-tree stage 35. The bench's share is 10 CPU-minutes.

## Cause

Pin access on the asap7 cells cost 135 to 199 CPU-seconds a pass (157 s at 43 %, run alone), and
the flow ran it twice, once in global routing and again in the detailed router. Each stage also
wrote a metrics report, and every stage loads both corners' libraries (about 8 s). The detailed
router's first pass took 6.8 to 7.7 CPU-minutes at 43 % and 55 % and was slower at 32 %. The
block holds 4 343 cells: 407 flops of the kit's only flop with an asynchronous reset
(DFFASRHQNx1), each with a tie cell on its unused set or reset input, and 177 full and 373 half
adders of the trim's arithmetic and the counters.

## Fix

The detailed router reuses the access points that global routing stored (`-no_pin_access`), and
the metrics reports are left out up to routing (3 to 7 CPU-seconds a stage). Global placement
without its timing and routability passes took 13 CPU-seconds instead of 36, and global routing
without its second repair saves about 20. The bench then took 26.9 CPU-minutes in run F (detailed
routing 1 126 s in four passes, pin access 199 s) and met every flow row. It is still over its
share, so the flow rows stay pending. A lower top routing layer (M5) left the router's first pass
unchanged. What is left is the detailed router's own work on this many cells, which no setting of
the stock flow tried here removes.

## Second fix

fll_ctrl was made smaller. The trim's product and quotient are now formed serially by one
shift-and-add adder and a restoring divider of 13 bits, the band table's count × M shares that
adder, the table turns as a ring with no read or write decoder, and the registers that are written
before they are read have no reset (so no tie cell). Synthesis gives 2 607 cells against 3 847.
The detailed router still took 17 to 20 CPU-minutes on the smaller block at 55 % and 40 %
utilisation, because most of its conflicts were end-of-line spacing on M2 beside the cells' pins
and a few of them cost several minutes of stubborn-tile passes. Padding every cell by two sites in
global placement and one in detailed placement, at 40 % utilisation and a density of 0.55, and
keeping half of M2 free in global routing, brought the detailed router to 10 to 12 minutes and
the bench to 15 to 17. The attempts and their figures are recorded in the attempt record for the flow
bench's CPU. The bench is in the sign-off now, still over its share of 10.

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

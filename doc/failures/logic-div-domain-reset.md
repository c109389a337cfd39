# fll_ctrl: DIV counter never reset in simulation

## Seen

The first testbench held rst_n low from time zero. The Gray counter clocked by DIV stayed unknown
until its first DIV edge, the unknown word crossed into the REF domain, the band table filled with
unknowns and step_y became unknown at the band pick.

## Cause

The counter was reset by rst_n. In simulation an asynchronous reset acts on its falling edge, a
signal that starts low has none, and the DIV domain has no clock edge during reset to catch the
level. A co-simulation that starts with rst_n low meets the same case.

## Fix

The DIV domain is now held in reset by en_core, a REF-domain flop that falls with rst_n and stays
low until the bias wait starts, so its reset gets a falling edge at the first REF edge even when
rst_n starts low. The divider is off while en_core is low, so the release never meets a DIV edge.
The reset test and the cocotb testbench both start with rst_n low from time zero.

# Icarus shim reports time reversals

## Seen

With the switched behavioural converter, a 3.6 us run at tt logged about 1 600 lines
`Error: time reversal (...) in Icarus Shim VPI!`, two at each conversion of the X phase, and the
project's runner failed the run on them. Moving the sequencer's pulse widths out of the Verilog
did not change the count.

## Cause

ngspice rejected the time step that ended on a converter event after the shim had already run
Icarus to it, and Icarus cannot step back. The switched conductances that each event turned on
made those rejections.

## Fix

The converter's update is now arithmetic in the Verilog (see the note on the switched converter),
so an event changes only the hold codes. The Verilog holds no delay either: the pulse widths come
back from XSPICE `d_buffer` elements (act delayed by tau1 and by tau), so Icarus acts on input
events only. A few reversals remain in a long run (2 in 154 us at M = 12). The bench counts them in
the log, checks that the converter still converts at the end of every run, and judges the rest of
the log as usual.

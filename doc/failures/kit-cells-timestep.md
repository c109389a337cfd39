# Kit cells stall ngspice at clock edges

Decks that hold the kit's standard cells (the REF drivers, the sequencer's DFFASRHQNx1 flops, the
tie cells) stopped with "Timestep too small" at a REF edge whenever the step limit was above about
5 ps, and their operating points did not converge. A lone DFFASRHQNx1 clocked through INVx2 and
INVx4 failed at 20 ps steps, while DFFHQNx1 in the same deck passed.

Two causes were found. The library's cells carry their extracted wiring as resistors of 0.03 to
170 Ω between nodes with almost no capacitance, which makes every edge stiff. And ngspice's default
charge tolerance (1e-14 C) is larger than the charge of a whole femtofarad node, so the truncation
control let a step jump a 20 ps edge and Newton then failed.

The fix is in two places. `tools/kitcells.py` flattens each cell, merges the nodes that its wiring
resistors join and keeps the capacitances, which is the capacitance-only view used for the
project's own layouts (an INVx1's delay moves by 0.2 %). The benches set `chgtol` to 1e-17 (the
cgm_bias deck that failed at 2.04 ns with the default runs 40 ns at 50 ps steps with it).

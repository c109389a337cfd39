# Fitted oscillator's DIV edge stepped over

The fitted Verilog-A oscillator drives DIV through a resistive source whose level follows a tanh of
the phase. ngspice sees no charge on it, so with a step limit of 50 ps or more it could step over a
whole 30 ps edge, and the loop deck failed at the edge.

The model now calls `$bound_step` with a quarter of the edge time near an edge and 0.4 of the time
to the nearest edge elsewhere, so the simulator shortens its steps as an edge comes.

# fvc_seq: transient stalls at sequencer edges

## Seen

With the kit flip-flops (DFFASRHQNx1_ASAP7_75t_L) the sequencer stopped with "Timestep too small"
at any step limit above about 5 ps. Replacing the flops alone did not help. The sequencer's own
static flops (below) stalled in the same way at the first edge after EN rose, at 20 ps and above,
while a lone DFFASRHQNx1 toggled through INVx2 and INVx4 ran 100 ns at 100 ps. The failures follow
the step size, not the cell (schematic, typical corner).

## Cause

At ngspice's default charge tolerance the truncation check never sees a femtofarad node, so the
step doubles after each source edge until it spans an internal edge. Newton then fails, and ngspice
retries the shorter step from the failed iterate of the OSDI devices, not from the last accepted
point. The node voltages run away to NaN and every retry fails. One failed Newton step therefore
ends the run.

## Fix

Every sequencer deck sets `chgtol=1e-17`, so the step follows each edge. The flops are static
master-slave flops of single-fin devices with the reset inside both latch loops (a NOR in the
master, a NAND in the slave). They carry the wire load on every node, internal stack nodes
included, and the five counter flops share one clock pair (226 devices against 8 x 33 in the
kit flops). The delay line was changed as well (see the note on the starved delay line).

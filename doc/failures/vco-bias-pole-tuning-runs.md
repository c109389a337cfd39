# Tuning runs read the ring before the bias lines settle

## Seen

With 1 pF on VSN and VSP, the vco bench's band 0 run at ss and 0.665 V read 3.790, 3.796, 3.819,
3.857 and 3.908 GHz at VCTRL 0.20 to 0.50 V, against 3.79 to 5.06 GHz without the capacitors
(schematic, trial run of the bench's own deck).

## Cause

Each run stepped VCTRL every 0.5 ns and read the ring 0.12 ns after the step. The bias lines' pole
(a time constant of several nanoseconds) let VSN and VSP follow only a few percent of each step.

## Fix

Every control point now starts the ring from its own operating point: one ngspice run a band holds
one transient a point, after `alter` of the VCTRL source. Each point takes its time step and window
from the same point of the band before it. Direct Newton never finds the operating point, so
`noopiter` starts gmin stepping at once. In the trial, points from their own operating points read
within 0.05 % of the stepped run without the capacitors at 0.20 and 0.35 V (3.785 against 3.786 GHz,
4.443 against 4.441 GHz), and showed that the stepped run had not settled at 0.425 V either (4.751
and 4.807 GHz in its window against 4.761 GHz).

# Kick fit read the slow corner's ring before it settled

## Seen

The noise bench's linearity run kicks CKP at the ring node's most sensitive phase and a cycle later
with twice the charge. At ss the two phase steps came out in a ratio of 2.12 with 90 aC, 1.87 with
60 aC and 1.84 with 30 aC, against 1.98 to 1.99 at tt. Runs of the same ring with and without a single
kick on the same phase showed no such bend: 15.26, 15.23, 15.18 and 14.86 fs of delay per aC for
15, 30, 60 and 120 aC (ss, schematic). Fitted alone, the 60 aC run gave -26.7 mrad with crossings
from 0.3 ns and -23.8 mrad from 0.5 ns, against -22.9 mrad from the pair of runs.

## Cause

The ring starts from a preset and leaves it within two cycles at tt, but at ss its second period is
249.39 ps against 249.97 ps after 0.5 ns. The fit read crossings from 0.3 ns, so the window before
the first kick, the period and the drift term all took part of the start, and every phase step
after it moved with them.

## Fix

Every fit now reads crossings from 0.55 ns, the first kick comes at 1.1 ns and the probes read their
frequency from 0.55 ns too. The kicks went back to 60 aC, which the runs above show to be linear,
and the ratio at ss is now 1.984 (run N).

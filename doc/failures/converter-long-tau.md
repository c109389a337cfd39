# tau too long at the slow corner

## Seen

With 14 loaded kit-inverter stages for each of tau1 and tau2, INT stayed low for 795 ps at tt
(schematic, 21.5 ns deck of fvc_seq, fvc, cgm_bias, ichg_dac and ota). The delay line scales with
the process, about 0.63 times the typical delay at ff and 1.59 times at ss, so tau1 + tau2 reached
1.13 ns at ss, 28 % of the REF period. The hold at ss then falls by the same share, and the trim
must raise it towards the top of the OTA's input range.

## Cause

Every stage of the line is a kit gate, so its delay follows the process, supply and temperature
of the corner by about 2.5 to 1 from ss to ff. A line that is long enough for the redistribution
at ff is far too long at ss.

## Fix

tau1 now comes from 12 stages and tau2 from 8. C1 empties through 16 fins (see the note on the
incomplete discharge), so tau2 needs fewer stages than tau1. The figures below are from the
converter bench (`signoff sim` on a copy of the configuration), except ff, where the bench has no
operating point (see the note on the cold operating point) and the timing comes from a 14 ns run
of the same deck with a 10 Gohm shunt and no bias preset, which leave the timing as it is.

| corner | tau1 | tau2 | INT low (tau) | one redistribution | settled in a phase |
|---|---|---|---|---|---|
| tt_0v70_25c | 293 ps | 223 ps | 598 ps | 48.5 % | 99.50 % |
| ss_0v665_125c | 465 ps | 350 ps | 934 ps | 49.4 % | 99.57 % |
| ff_0v735_m40c | 185 ps | 143 ps | 385 ps | not run | not run |

The hold at TRIM 16 and equal periods is 0.398 V at tt and 0.327 V at ss, in the same runs.

tau at ss is 34 ps above the 0.9 ns aim and tau at ff stays below the 0.6 ns aim, because no gate delay of the kit tracks less than 2.5 to 1
over the corners. A delay from a capacitor and a resistor tracks 1.8 to 1 (both scale with the
corner), and a line of one resistor and 10 fF per tau, detected by a kit inverter, was tried at tt.
It stopped with "Timestep too small" at the first sequence at both a 100 ps and a 20 ps step
limit, for the reason given in the note on the starved delay line, so it was dropped. A delay
that holds 0.6 to 0.9 ns at every corner needs a bias current into fvc_seq.

## Redrawn line

The redrawn sequencer (see the note on the sequencer's cost) takes tau1 from 9 stages and tau2
from 7, single-fin inverters and NANDs with 2 fF each, one stage of tau2 and the stages before D1
and after E4 bare. Its delay still follows the gates. Converter bench (`signoff sim` on a copy
of the configuration, schematic, hold at TRIM 16 and equal periods):

| corner | tau1 | tau2 | INT low (tau) | hold |
|---|---|---|---|---|
| tt_0v70_25c | 295 ps | 208 ps | 581 ps | 0.402 V |
| ss_0v665_125c | 484 ps | 338 ps | 944 ps | 0.328 V |
| ff_0v735_m40c | 178 ps | 128 ps | 357 ps | 0.460 V |

tau is 44 ps over 0.9 ns at ss and 243 ps under 0.6 ns at ff, and the hold at ff is 10 mV over
0.45 V. The loop bench's own converter run, with the charging current of the bias bench, gave a
hold of 0.3878 V at tt and 0.4393 V at ff, and tau of 0.581 and 0.357 ns.

A ramp of VBC charging units into a capacitor would track the corners far less, since the current
is VDD·f_ref·Cs and the capacitor scales with Cs, but its detector stops the transient at ff (see
the note on the starved delay line), so fvc_seq has no bias port yet.

Two RC sections with gate sensing, in place of the whole line, stopped ngspice at every corner
and step limit, and the RC product alone spans 1.83 to 1 over the corners (see the note on the
passive delay).

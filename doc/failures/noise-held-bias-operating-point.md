# No operating point for the held bias

## Seen

The noise bench's charging-current fixture, with ichg_dac fed by the held cgm_bias (switched
capacitors as resistors), found no operating point at tt ("DC solution failed", every node NaN)
under direct Newton and gmin stepping. With `noopiter`, source stepping found it at tt (VBN and VBC
within 1 mV of the settled bias), but at ff it failed under every option tried (gmin steps 1 and
200, `itl1` 500, 200 source steps). The vco_bias fixture with the same held bias converged at every
corner at first.

Once the servo's mirror was drawn as twelve devices in series, the vco_bias fixture failed the same
way at tt: every node NaN from the first iteration, then gmin stepping, source stepping and the
transient operating point all failed, after 43 CPU-s (noise bench at tt with the matched bias put back
on 20a1ff5, schematic).

## Cause

The conversion of switched capacitors took the four inverters of REF's phase generator for
switched capacitors. The outputs ph1b, ph1d, ph2b and ph2d reach only the drains of an inverter
gated by ph1 or ph2 and a wire capacitor, so each looked like a node whose every channel is a
switch on a clock phase. Each inverter was removed and replaced by a resistor from VDD to VSS, and
the gates that those nodes drive (the phase generator's cross-coupling, the servo's sampling
switch and the fast start's pump) were left floating, with no DC path. Newton then starts from a
singular matrix, and whether a stepping method still reaches a solution depends on what else the
netlist holds.

## Fix

A node whose switches all lead to VDD or VSS is logic, not a switched capacitor, and the
conversion keeps it. The held bias then has only the β-multiplier's capacitor, the servo's 37.2 fF
and the fast start's 10 fF pump converted, and the vco_bias fixture at tt converges in source
stepping in 0.4 CPU-s, at VBN 0.2590 V and VBC 0.4410 V against the settled 0.2581 and 0.4406 V
(standalone run of the fixture's deck). The noise bench then passes at tt.

At ff and −40 °C the mended fixture still failed in the same way (noise bench at ff on b3a3155).
Without nodesets source stepping found it in 0.7 CPU-s, at VBN 0.2574 V and VBC 0.4531 V against
the settled 0.2571 and 0.4527 V, with the fast start's latch off. With the nodesets of the servo's
mirror middles alone, or of every other node alone, it failed. The fixture now sets nodesets on the
fast start's latch (acc, accb, fast, fastb) only, which is what keeps it off, and converges at tt
and ff (standalone runs of the fixture's deck).

The charging-current fixture still holds VBC at the settled level, as before, and `.noise` from
that source gives ichg_dac's own noise and its gain from VBC. The vco_bias fixture runs a second
`.noise` at VBC, and cgm_bias's share of it passes to the charging current at that gain.

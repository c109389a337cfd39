# Bias settling after EN

Aim: Ic within 0.2 % of its final value within 100 ns of EN at every corner, so that the settled
bias run (`settled_run` in the bias bench) can end at about 150 ns instead of 401 ns. Figures are
the bias bench's settling times (cold start, TRIM 16, schematic) unless a row says otherwise.

| attempt | revision | change | Ic settling after EN |
|---|---|---|---|
| 1 | aec3644 and before | pump-counter fast start, filter resistors bypassed for about ten REF cycles (see the failure note on the bias's fast start) | 240 / 240 / 188 ns at tt / ss / ff |
| 2 | working tree before 34e7a7b | servo mirror and DAC drawn as stacks for matching, CD at 0.3 pF | 240 ns at tt and ff, still moving in the window; 305 ns at tt in the 401 ns settled run, which at ss ended with Ic still moving 0.09 % over its last ten periods, over the 0.05 % that the run allows |
| 3 | 34e7a7b | as 2, CD at 0.22 pF so that VBC's filter carries the 0.6 pF it had before the DAC's 75 fF of stack gates | 240 / 240 / 200 ns; the settled run passes at every corner |

Not met. The slowest part is VBC's two-section filter after the fast start ends. Its slow pole is
about 45 ns, and the servo's own vbci is still 70 mV from its final level when the bypass opens at
about 37 ns, because vbci has to slew the bypassed filter's 0.9 pF from VDD. The sampled-servo
redesign that the fast-start failure note describes was not rebuilt here.

## Outcome

The matched bias was taken out of the design on 7256f56, because with it the noise bench's vco_bias
fixture at tt and the whole transistor run at ff found no operating point in the sign-off run on
08106fa. Neither was caused by the stacks' settling. The noise fixture had lost the phase
generator's inverters to its conversion of switched capacitors. The converter decks at ff lacked
presets for the DAC's stack middles, so their first operating point failed, and the repeat with 1
000 iterations failed as well while the window comparator was on VCTRL, as it was on 08106fa
(without it the repeat went through). See the failure notes on the held bias's operating point and
on long off stacks. With both mended the matched bias went back in on b3a3155, as in attempt 3, and
its settling is that of attempt 3: Ic within 0.2 % 240, 240 and 200 ns after EN at tt, ss and ff
(bias bench, `signoff sim` on b3a3155), against 240, 240 and 188 ns for the unmatched bias that
stood in between. The aim of 100 ns is not met, for the reason above.

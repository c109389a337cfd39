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

The matched bias was taken out of the design again: with it, the noise bench's vco_bias fixture at tt
and the whole transistor run at ff found no operating point in the sign-off run on 08106fa. The
charging current's spread under mismatch stands in the pending list (`bias_mismatch_current`).

The matched bias was built again on commits b3a3155 to 4eba1cb. Both operating points that had
stopped it were found. The converter decks preset only cgm_bias's nodes and left the DAC's stack
middles to Newton, and the noise bench's switched-capacitor conversion removed the four inverters
of REF's phase generator with the capacitors and left the gates they drive floating. With both
mended, every bench ran, and over the 16 mismatch seeds Ic stayed within 3.689 % of nominal
(σ 1.98 %) with every trimmed hold between 0.3642 and 0.3873 V (mismatch bench at tt on b3a3155,
schematic). The twelve-device mirror, however, sets VBC 1.6 mV higher at ss and 1.5 mV lower at
ff than the single device did. VBC sets the ring's fixed starving share, so band 0's top at ss and
0.665 V fell from 5.0626 to 4.9001 GHz and band 7's bottom at ff and 0.735 V rose from 2.3073 to
2.4506 GHz (vco bench on 37e3526). Band 7 then reads more than an eighth above M·f_ref at VPRE for
M = 10 at ff, and the model bench at ff ended that cold start in cal_fail (signoff sim on ae0f963
with the matched bias merged, schematic). The matched bias therefore stays out of the design until
the ring's band plan leaves room at both ends of the range.

# Whole transistor run: the ring's step fades at tt

## Seen

In the sign-off's whole transistor run at tt, VCTRL was preset 2 % fast on the fitted curve, but
CKOUT ran 1.2 % fast at the start, 1.8 % fast at 10 ns and on the target by 33 ns, while VCTRL
stayed within 0.5 mV. VY moved −0.39 mV against the model's −7.30 mV, and model_agreement read
94.6 %. The same run at ss held its step (CKOUT 4.053 GHz) and agreed within 3.9 %.

A deck of cgm_bias and the ring alone (the band-2 characterisation deck of that run, VCTRL held
at 0.3597 V for 40 ns) showed the same kind of drift: 4.09 GHz at the start, 4.25 GHz at 28 ns.

## Cause

Two effects, both found in that deck.

The bottom plate of an open band switch floated. The ring's swing pushed it 0.32 V below VSS, the
open NMOS switch conducted, and the plate pumped upwards over tens of nanoseconds, so the open
bands' capacitors loaded the ring less and less.

The ring's start kicked the bias lines. VBC fell 2.5 mV and VBN rose 2.2 mV within 20 ns (REF-cycle
averages) and recovered over about 100 ns through the bias's servo. The starving current's fixed
share is the difference of 44 VBC units and 20.5 VBN units, so a few millivolts move the frequency
by several percent.

## Fix

A 1 MΩ resistor across every band capacitor holds an open switch's plate at the output's mean,
and 2 pF on VBC and on VBN at vco_bias decouple the bias lines. In the same deck the plates then
stay above VSS, and the drift falls to 0.6 % over 28 ns (4.12 to 4.145 GHz), with VBC and VBN
moving 0.6 mV. The remaining drift is the bias servo's own settling after the ring starts. 10 pF
held the drift to 0.1 % but slowed the bias's cold start with vco_bias attached from about 200 ns
to well over 800 ns (VBC still 548 mV at 750 ns against 441 mV settled), so 2 pF stays; with it
VBC is within 3 mV of its settled value 750 ns after EN, inside the logic's bias wait of 256 REF
cycles.

The whole run at tt with these fixes still ran 1.4 % slower than the fitted curve from the start,
which is a separate fault of the band runs (see the note on the ring's port wire loads).

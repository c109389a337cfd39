# Loop decks: the bias preset a nanosecond out of REF's phase

## Seen

In the converter's characterisation run at tt (one Y phase of the settling deck at equal periods,
started from the settled bias), the servo output vbci inside cgm_bias stepped from 441.35 to
443.70 mV (REF-period means) in the first period and took about 30 ns to come back. VBC followed
through the output filter and rose by 0.25 mV over the phase, and C1's ramp ended 0.5 mV lower at
every redistribution (390.89 down to 387.68 mV), so the hold that the loop benches preset never
stood still. The whole transistor run showed the same rise of VBC at every corner (about 0.2 mV
over 48 ns), which at ff slowed the ring from 1.6 % to 1.0 % fast at constant VCTRL.

## Cause

The settled bias was taken at 241 ns of its cold-start run, 1 ns after a rising edge of REF,
while the loop decks start with REF just risen. The switched-capacitor nodes were therefore
preset a nanosecond ahead of their clock: x2, charged by Iu all through the period, stood about
3 mV above its value at the edge, and the servo answered it. Ic was also still 0.36 % below its
final value at 241 ns at tt.

A first suspicion, that the gate leakage of vco_bias's 176 VBC fins through the 60 kΩ output
filter moves VBC's level in the core, was ruled out: holding VBC free at the operating point
moved its start by 0.7 mV, but the rise over the run was the same.

## Fix

The loop decks (settling, converter, whole) now start in the phase where the settled state is
taken, a quarter period after a rising edge of REF: REF falls 1 ns after the start, and the
fitted oscillator starts three quarters of the way through its M cycles, so DIV still comes
half a period from REF's rising edges. With the phase aligned, the characterisation run at tt
held vbci within 0.02 mV over nine periods and VBC within 0.03 mV. The settled run also lasts
401 ns instead of 241 ns.

A state taken 0.2 ns after the edge, with the decks' REF falling 0.2 ns before half a period,
sent every deck at ff into the repeat of its operating point with more Newton iterations (see the
note on the operating point at ff), so the quarter period stays.

# Window thresholds moved by kickback through the bench's VCTRL source

## Seen

With VCTRL driven through 10 kΩ and nothing else on the node but vco_bias, the window comparator
bench at tt read the top threshold at 0.5175 V and the bottom one at 0.1735 V, 18 mV above and
26 mV below the taps (schematic, `signoff sim` of the bench at tt). A 1 pF capacitor on VCTRL in a
first trial had given thresholds within 2 mV of the taps.

## Cause

At each decision the input devices' drains fall (NMOS latch) or rise (PMOS latch) together, and
their gate-drain capacitance kicks VCTRL the same way. Through 10 kΩ onto a few femtofarads, VCTRL
had not recovered when the latch resolved, so the NMOS latch needed a higher VCTRL and the PMOS
latch a lower one.

## Fix

The bench now presents VCTRL as the amplifier does at the REF rate: Cc holds the second stage's
gate, so VCTRL sees Rz (2.7 kΩ) to the ramp, with 100 fF for the output devices' drains. The taps
carry 100 fF each for the same reason. The thresholds then lie within 1 mV of the taps at tt. A
VCTRL node of higher impedance than the amplifier's would shift both thresholds outward by up to
about 25 mV.

# Oscillator start phase ignored by idt

## Seen

The fitted oscillator (`fll_osc`) placed its first DIV rising edge at mdiv/f for every value of
`phase0`. The phase node read `phase0` in the operating point and fell to zero at the first time
point of the transient.

## Cause

OpenVAF applies the initial condition of `idt` only in the operating point. The transient restarts
the integral from zero.

## Fix

The start phase is added outside the integral (`phase0 + idt(freq, 0)`). The model test now checks
that `phase0` = 4 and 12 put the first edge at 12/f and 4/f.

# Frequency floor of the fitted oscillator too soft

## Seen

At constant VCTRL the DIV period of `fll_osc` was 2.4e-5 shorter than mdiv/f, and the phase
slope was high by the same amount.

## Cause

The smooth floor that keeps the frequency positive far outside the fit was rounded over
1 % of f0. Its rounding still raised the frequency by about 1e5 Hz at 4 GHz.

## Fix

The rounding was narrowed to 0.1 % of f0, which moves the frequency by less than 3e-7 inside the
fitted range. The behavioural model uses the same expression, so both agree.

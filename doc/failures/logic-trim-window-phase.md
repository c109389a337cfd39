# fll_ctrl: trimmed bandwidth above 1 MHz at ff and M = 11

## Seen

The model bench at ff_0v735_m40c ended the trim at M = 11 on TRIM 17 after one pass from 16, with
the bandwidth at 1.026 MHz, over the 1.0 MHz limit. At M = 10 the same corner ended on 13
(0.817 MHz).

## Cause

A debug copy of fll_ctrl that printed its windows showed every off window of the 16 toggles
counting 515 DIV edges and every on window 538, while the oscillator's phase in the model gave
514.2 to 514.5 and 538.6 to 538.9. Summed with alternating signs, the windows' edge errors all
went one way and the lag came out 51 counts instead of about 36, so the code came out 17 for about
12. An on window advanced the DIV phase by close to a whole number of periods plus the lag, so the
window boundaries fell at nearly the same DIV phase toggle after toggle, and the one-edge error of
each count did not average out.

## Fix

After each on window but the last, the loop stays on for an uncounted gap of 1 to 127 REF cycles
taken from a 7-bit LFSR, so the DIV phase at the next boundaries moves by the gap times the step
and the boundary errors average out. The same corner then ended at M = 11 on TRIM 15 (0.906 MHz),
and every M at tt, ss and ff ended between 0.70 and 0.91 MHz (model bench runs of the working
tree). The effect windows N_off and N_on are still counted once each over 1024 REF cycles, and
their error of up to one count enters the lag four times; that is the larger part of what is left.

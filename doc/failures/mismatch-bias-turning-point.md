# Settled bias taken at a turning point of Ic

## Seen

With the bias run until the drift of Ic over the last four REF periods fell below 0.1 %, seeds 8
and 89 were taken as settled at drifts of +0.051 and −0.017 %, where the four periods before had
moved by +0.291 and −0.214 % (mismatch bench on 476b277, tt, schematic). In a trial run, seed
233's drift crossed zero at period 21 while Ic was still 1.5 % from its final value.

## Cause

After the start from the nominal state Ic overshoots and turns, so the drift between two windows
of four periods passes through zero where the current is far from settled. A single pair of
windows cannot tell that apart from a settled current.

## Fix

The bias counts as settled only when the four periods before the last window also moved by less
than twice the bound (0.2 %). A drift that reaches the target before that runs four periods more.
Seeds 8 and 89 now settle after 28 and 40 periods (mismatch bench on aec3644).

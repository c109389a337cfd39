# Bias run stalls when resumed after a stop condition

## Seen

The bias deck of the mismatch bench was run as one transient that paused at every whole REF period
(`stop when time > ...`), measured the drift of Ic with `meas` and went on with `resume`. The first
pause printed "Too many iterations without convergence", and the run stopped 0.7 ps after the third
resume with "Timestep too small" at `refb`, the bench's kit-inverter REF driver (tt, schematic, a
trial `signoff sim` of the mismatch bench on the working tree of acc982b). The same control block
runs through on an RC deck.

## Cause

Not found. The pause leaves the integration state of the BSIM-CMG devices in a condition that the
resumed step cannot continue from.

## Fix

The bias runs in pieces. Each piece is a fresh transient from every node voltage of cgm_bias at the
end of the last, taken at a whole REF period, where the deck starts in REF's phase. The pieces
after the first last as long as the drift's decay predicts (at most 12 periods), and the currents
are joined on one time axis before the drift is read.

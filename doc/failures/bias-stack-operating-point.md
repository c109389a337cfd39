# cgm_bias and ichg_dac: no cold operating point with long off stacks

## Seen

With the servo's mirror drawn as twelve PMOS devices in series and the DAC's bit 4 as twelve,
the bias bench at ff_0v735_m40c stopped before its first time point ("Transient op failed,
timestep too small", ngspice naming node `ref`). Dynamic gmin stepping, true gmin stepping and
source stepping all failed, after 113 CPU-s. Either cell alone with the other at its old size
failed the same way. At tt the operating point needed source stepping and cost about 80 CPU-s.

## Cause

While EN is low, vbci and VBC sit at VDD, so every device of these stacks is off and each middle
node is held only by the leakage of its two neighbours. At −40 °C that leakage is so small that
Newton finds no solution. A twelve-device off stack at ff and −40 °C, alone in a deck, converged
with one middle at −5.8 kV.

## Fix

Every second middle node of each stack is tied to VDD while the stack is off. In the servo's
mirror a one-fin PMOS on EN does it, as NZPR does for the first middle. The DAC has no EN, so each
of its ties is a one-fin NMOS from VDD whose gate is the stack's own gate. While the bit is off its
gate is at VDD and the tie holds the node near VDD − Vt. Once the bit conducts its gate is at VBC,
about 0.2 V below the middle node, so the tie is off and leaks picoamperes. The standalone
twelve-device stack then converged without stepping, and its on current moved by 5e-7 of itself.
The bias bench's operating point at tt again converges in dynamic gmin stepping.

The mirror's middles were first tied by NMOS devices on vbci as well. The vco bench's bias run at
ff then stopped at 22.35 ns with "Timestep too small" at its 50 ps step, where `fast` falls at the
end of the fast start and kicks vbci while those ties sit near their threshold. With the PMOS ties
on EN the same deck ran through.

## Remaining stall at −40 °C

The bias bench's −40 °C run at tt still stalls at the end of the fast start (40.6 ns), where
`fast` falls in about 15 ps, first at a 40 ps and then at a 20 ps step limit, and finishes at
10 ps. The three attempts cost 141 CPU-s against 56 before the stacks. With 5 fF on `fast` and
`fastb` that run finished at 40 ps in 70 CPU-s, but the bias bench's −40 °C run at ss then found
no operating point, so the capacitors were taken out again.

## Outcome

The matched bias was taken out of the design again: with it, the noise bench's vco_bias fixture at tt
and the whole transistor run at ff found no operating point in the sign-off run on 08106fa. The
charging current's spread under mismatch stands in the pending list (`bias_mismatch_current`).

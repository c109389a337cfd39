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

## Converter decks at ff

The loop benches start their converter decks from `.ic` values of the settled bias, but the list
held cgm_bias's nodes alone. The DAC's stack middles were left to the operating point, and at ff
and −40 °C the converter's characterisation deck of the whole bench failed its first operating
point (21 CPU-s) and passed only when repeated with 1 000 iterations (54 CPU-s). The whole
transistor run did the same (37 CPU-s lost, then 655 CPU-s), whole bench at ff with the matched bias
on 20a1ff5. The sign-off run on 08106fa, which also had the window comparator on VCTRL, found no
operating point for the whole run even at 1 000 iterations.

The bias bench's settled run now saves every inner node of ichg_dac as well, and each converter
deck of the loop benches (characterisation, settling run and whole run) presets them under
fll_conv's path. The characterisation deck at ff then converges at the first try, in 35 CPU-s
against 75, and so does the whole run (whole bench at ff, `signoff sim` on b3a3155, schematic). The
oscillator decks, which have no DAC, and the mismatch bench, which settles its own DAC, do not take
these nodes.

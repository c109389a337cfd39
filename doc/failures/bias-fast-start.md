# cgm_bias: settling after EN takes about 200 ns, not 50 ns

## Seen

The bias must bring VBN, VBC, VPRE and the charging current within 0.2 % of their final values
within 50 ns of EN at every corner. The first loop's bias took about 300 ns (VBN 276 ns, Ic
284 ns, VPRE more than 600 ns at tt), and every bench paid 0.4 to 0.6 us of simulation on REF
to settle it.

## Cause

Three separate time constants set the start:

- The constant-gm core starts at about a fifth of its current, and the current grows slowly
  through 0.5 pF on VBN and VBP and 2 pF on the switched-capacitor node xs.
- The Iu servo slews vbci from VDD with its tail current, winds up while x2 climbs, and then
  settles through two 9 ns filter sections. Ic follows VBC at about 30 /V (weak inversion), so
  0.2 % of Ic is 0.07 mV of VBC.
- The switched preset divider (5 k and 50 pF) moves 8 mV from its keeper level with a 250 ns
  time constant.

## Fix

- A pump counter of REF cycles (10 fF into 140 fF, detected by an inverter and latched) holds
  a fast-start signal for about ten cycles after EN. While it is high the two filter resistors
  are bypassed.
- The core's capacitors are smaller (CN, CP 0.3 pF, CX 0.5 pF) and its start-up device stronger.
- x2 and xs are cleared while EN is low. The servo's tail is doubled and its compensation
  halved.
- The preset divider is always on (see the VPRE note), so VPRE needs no settling.

The bias bench gives the settling times in the table (cold start, EN low at the start, TRIM 16,
schematic). The 50 ns target is not met for VBC and Ic.

| corner | VBN | VBC | VPRE | Ic |
|---|---|---|---|---|
| tt_0v70_25c | 60 ns | 160 ns | 0 | 240 ns, still moving at 201 to 241 ns |
| ss_0v665_125c | 88 ns | 176 ns | 0 | 240 ns, still moving at 201 to 241 ns |
| ff_0v735_m40c | 72 ns | 132 ns | 0 | 188 ns |

With 0.2 pF instead of 0.3 pF on VBC (CD in ichg_dac) Ic settled in 152 ns at tt and 140 ns at
ff, but the ripple on Ic reached 0.0506 % at ff, over its 0.05 % limit.

Attempts that did not help: a fast divider scaled by 40 for VPRE (its ratio differs by 0.4 %),
a diode-connected unit that prebiases vbci during the fast start, parking x2 at VDD/2 while EN
is low, a stronger slew aid, which overshoots Ic by a factor of 5 to 9, and a fast start of 20
cycles, which overshoots it by a factor of 3 to 6. The remaining delay
is the servo's own small-signal settling (a tail of about 25 ns time constant once x2 has
arrived) and its slew from VDD. A servo that compares a sampled x2 (sample and hold at the end of
each charge transfer) would leave the amplifier no sawtooth to filter and could run several
times faster, and is the next step.

## Cost

With every array of identical units drawn as one device, cgm_bias and ichg_dac hold 123 transistors
together (184 in the first loop, before the fast-start and tie devices were added). On the bias
bench's deck at tt with a 20 ps step limit the first loop's netlists ran at 0.33 CPU-s a
nanosecond, and the present ones at 0.23.

Drawing the servo's mirror and the DAC as series stacks for matching, with their tie devices, took
the two cells to 168 transistors. The bias bench at tt then took 260 CPU-s against 168 (34e7a7b
against eb086fb), 87 against 75 of it in the characterisation run, and the rest in the −40 °C run,
which stalled at 40 and 20 ps before it ran at 10 ps.
On 46cd37a, with the mirror's ties on EN and the REF nodeset, the bench took 380 CPU-s at tt, 222 at ss
and 348 at ff, because runs stalled and were repeated at a smaller step (at tt the characterisation
and both temperature runs, at ff both temperature runs, at ss the −40 °C run). On b3a3155 it took
157, 96 and 152 CPU-s at tt, ss and ff, with the same repeats.

## Outcome

The sampled-servo redesign settled in 60, 108 and 72 ns at tt, ss and ff on the bias bench, but
it was never carried through the loop, whole, model, mismatch and noise benches, and it is not
part of the design. cgm_bias keeps the start above. The benches do not pay for it in every run,
because each corner's settled bias is computed once and every loop deck starts from it through
`.ic`, and the mismatch bench settles each seed until its charging current stops moving. The
bias is to be reworked for matching, and its start can be taken up again in that rework.

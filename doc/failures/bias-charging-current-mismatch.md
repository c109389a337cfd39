# cgm_bias and ichg_dac: charging current spread under mismatch

## Seen

Over the mismatch bench's 16 seeds the settled charging current at TRIM 16 spread from 8.59 to
18.01 µA (13.01 µA nominal, σ about 20 %), and one seed's hold (0.269 V) lay below the OTA's
0.30 V input range (mismatch bench on aec3644, schematic).

## Cause

Ic is the servo's current C2·f_ref·VDD/2 mirrored from the servo's PMOS stack into bit 4 of the
DAC. Both were two devices in series of 8 and 32 fins, and they run in weak inversion, where Ic
moves by about 23 % per 10 mV of threshold. The servo's input pair (4 fins a side) and its mirror
load (2 fins a side) put their own offsets on x2, and each millivolt there moves Ic by 0.29 %.
Together they gave a σ of about 15 % by hand, and the seeds showed about 20 %.

## Fix

- The servo's mirror is twelve 51-fin devices in series, and bit 4 twelve 200-fin devices, so
  their ratio holds at every corner and the pair's share of Ic's σ is about 2.2 %. Bits 0 to 3
  and the STEPY unit are four devices in series.
- The servo's input pair is 96 fins a side, and its load 32 fins a side with 40 kΩ at each
  source (gm·R about 2.5).
- VBC keeps its level because the mirror keeps its current per fin over length, and CD drops
  from 0.3 to 0.22 pF because bit 4's gates add about 75 fF to VBC.

The mismatch bench on 34e7a7b gives Ic from 12.41 to 13.18 µA (12.88 µA nominal, σ 1.97 %), and
every hold at the code that the trim would take between 0.364 and 0.387 V. The nominal levels moved
by less than 0.4 % from run I at every corner (settled bias runs, schematic). The constant-gm core
that sets VBN is still built from 4- to 16-fin devices.

## Outcome

The matched bias was taken out on 7256f56 because two decks lost their operating point with it,
and went back in on b3a3155 once those were mended (see the failure notes on the held bias's
operating point and on long off stacks). The mismatch bench at tt on b3a3155 gives Ic from 12.41
to 13.18 µA (12.88 µA nominal, σ 1.98 %, the worst seed 3.689 % from nominal), and every hold at
the trimmed code between 0.3642 and 0.3873 V (`signoff sim`, schematic). The project rows
`charge_current_mismatch` and `trimmed_hold` hold these figures.

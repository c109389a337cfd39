# ichg_dac: charging current from the constant-gm bias rises with temperature

## Seen

The constant-gm unit current (I_B at VBN) rose by a factor of 1.81 from -40 to 125 C at the
typical process and supply (schematic, bias bench temperature runs). A charging current
mirrored from it would carry the same factor, so a hold voltage trimmed to 0.42 V at -40 C
would need about 0.76 V at 125 C, far outside the OTA's 0.30 to 0.55 V range.

## Cause

The core runs in weak inversion, where constant gm means a current proportional to absolute
temperature.

## Fix

Iu no longer comes from I_B. cgm_bias servoes four PMOS unit stacks into a REF-clocked
capacitor Cs2 held at VDD/2, so Iu = f_ref Cs2 VDD/8 and the hold voltage becomes a
capacitor ratio times VDD. VBC carries this current to ichg_dac. The bias bench gives an Iu
ratio of 1.019 to 1.026 from -40 to 125 C at the three corners, against 1.75 to 1.76 for I_B.

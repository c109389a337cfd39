# Trim short of the loop bandwidth at ss, −40 °C and 0.665 V

## Seen

With slow devices at −40 °C and 0.665 V (rscale = cscale = 1.15), the model's cold start ends in
cal_fail at every M from 10 to 16, about 101.5 to 102.6 µs after the start (model_cold bench,
`signoff sim signoff/celfvc.toml model_cold --corner ss_0v665_125c --at temp=-40` on 73311bb,
model fitted to schematic block runs). At TRIM 16 the converter holds 0.3449 V at equal periods
(Ic 13.893 µA, τ 0.830 ns) and K_vco/f is 0.63 to 0.65 /V in every band that locks. After the
first trim pass the code walks up to 21 or 22 and stays there until cal_fail. Each raise of the
code lifts the holds by about 21 mV, where gm1/Cc falls, so the loop's bandwidth peaks near
TRIM 18 or 19 and falls beyond.

| M | band | TRIM | holds at the last code | gm1/Cc there | K_vco/f | bandwidth at TRIM 16 / best / last code |
|---|---|---|---|---|---|---|
| 10 | 5 | 16 to 21 | 0.4527 V | 7.49e6 /s | 0.643 /V | 0.466 / 0.504 (19) / 0.398 MHz |
| 11 | 4 | 16 to 22 | 0.4742 V | 6.02e6 /s | 0.641 /V | 0.465 / 0.505 (19) / 0.334 MHz |
| 12 | 4 | 16 to 21 | 0.4527 V | 7.49e6 /s | 0.650 /V | 0.463 / 0.497 (18) / 0.403 MHz |
| 13 | 3 | 16 to 21 | 0.4527 V | 7.49e6 /s | 0.635 /V | 0.462 / 0.499 (19) / 0.394 MHz |
| 14 | 3 | 16 to 22 | 0.4742 V | 6.02e6 /s | 0.645 /V | 0.459 / 0.492 (18) / 0.337 MHz |
| 15 | 2 | 16 to 22 | 0.4742 V | 6.02e6 /s | 0.631 /V | 0.457 / 0.502 (19) / 0.329 MHz |
| 16 | 2 | 16 to 22 | 0.4742 V | 6.02e6 /s | 0.637 /V | 0.454 / 0.488 (18) / 0.332 MHz |

The bandwidths are the transfer function's at each code's settled holds, and the margins there
are 84.6° to 85.9°. The OTA's table in the same run gives gm1/Cc of 1.155e7, 1.156e7, 1.139e7,
1.074e7, 7.67e6, 4.25e6 and 2.13e6 /s at 0.25 to 0.55 V common mode in 0.05 V steps, and its zero
moves from a 54.7 MHz lead below 0.40 V to a lag of 4.0 to 17.2 MHz above 0.45 V.

## Cause

At this crossing the ring's K_vco/f is about two thirds of its value at the three corners (0.90 to
0.95 /V at tt). The trim can make up loop gain only by raising the charging current, which lifts
the holds in proportion. Above about 0.40 V common mode the OTA's PMOS pair runs out of headroom
and its NMOS pair, which adds half its gm through half-ratio mirrors, is in triode, so gm1/Cc
falls faster than the slope rises. No code reaches the 0.75 MHz aim. The higher codes also leave
ichg_dac 0.19 V of headroom at TRIM 22, close to where it sags, which the model leaves out.

## Fix

Three changes share the work, each at its own cause.

- vco_bias takes part of its fixed share from a copy of the VCTRL branch whose gate sits at
  0.7 VDD, so the fixed share shrinks where the VCTRL share does (see the failure note on the
  tuning gain at ss and −40 °C). K_vco/f at this crossing rises to 0.80 to 0.86 /V.
- Cc goes from 20 to 17 pF, which raises gm1/Cc by 1.18 at every corner, so the trim reaches the
  loop gain with the holds below 0.40 V, where gm1/Cc is still flat.
- fll_ctrl aims K_v at 2π·0.70 MHz instead of 2π·0.75 MHz (LAG_SCALE 288). After trim the
  transfer function's unity-gain frequency lands up to 30 % above the aim, most at ff, where Cc
  alone left M = 12 at 1.011 MHz.

In run N (`.ci/run` on a clean clone of b394b49, model fitted to schematic block runs) every M from
10 to 16 at this crossing ends in cal_done with lock, at TRIM 15 to 18 with the holds' common mode
between 0.323 and 0.388 V, at 0.673 to 0.790 MHz and 82.3° to 83.8°. The three corners trim to
codes 10 to 17 with 0.679 to 0.904 MHz.

Two other settings were run and left. With Cc at 18 pF the first trim pass at ss and M = 12
read the loop gain 45 % low and jumped from TRIM 16 to 23, whatever the aim. With Cc at 17 pF
and a 0.65 MHz aim, the cooled drift case at tt ended without cal_done, its trim still moving
after four passes (16, 14, 13, 12) while VCTRL reached 0.61 V as STEP toggled. A PMOS input
pair of the kit's super-low threshold devices would have kept gm1/Cc flat to 0.46 V here, but the
design stays on the low-threshold devices.

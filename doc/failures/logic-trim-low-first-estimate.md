# fll_ctrl: cal_fail from a low first estimate with fast devices

## Seen

`make trim_spread` (the trim_spread bench of `sweeps/celfvc_long.toml`: twelve cold starts at every
M, the ring's speed shifted evenly from −0.2 to +0.2 % of its fit; model fitted to schematic block
runs at each point) on 4654f54 ended 4 of 168 starts in cal_fail:

| point | M | shift | codes held | unity-gain frequency there |
|---|---|---|---|---|
| ff, −40 °C, 0.735 V | 12 | +0.1273 % | TRIM 16 | 1.247 MHz |
| ff, −40 °C, 0.735 V | 16 | +0.1273 % | TRIM 14 | 1.168 MHz |
| ff, 125 °C, 0.735 V | 10 | −0.1636 % | TRIM 16 | 1.338 MHz |
| ff, 125 °C, 0.735 V | 14 | +0.0545 % | TRIM 16 | 1.214 MHz |

After cal_fail the codes are held and lock stays low. The other 164 starts ended at TRIM 8 to 12
with 0.6536 to 0.9288 MHz and 80.35° or more. The model and model_hot benches start each M once,
and those starts ended at TRIM 9 (run R), so the fault was not seen there.

## Cause

Cutting the ring's fixed-share copy of the VCTRL branch raised K_vco/f at ff (band means 1.25 to
1.37 /V), so the trim there needs codes 8 to 12, one to five above the lowest computed code that it
accepted, 7. The summed lag falls as the square of the code at which it is measured (δ falls as
1/TRIM and K_v rises as TRIM), while each window is counted to within one DIV edge and the effect
windows' error enters four times. An estimate taken at TRIM 16 therefore spreads over about four
times as many codes as one taken at TRIM 8, and in these four starts the estimate at TRIM 16, or
at TRIM 14 in the second pass, fell below 7. Any such estimate raised cal_fail.

## Fix

A computed code below 7 now ends the calibration only when it was measured at code 8 or in the
last pass. Measured at a higher code before the last pass, it takes the trim straight to code 8,
where the next pass measures on the longest summed lag (71f6d9a). Estimates of 7 or more take the
path they took before. The same sweep on 71f6d9a ended all 168 starts in cal_done with lock, at
TRIM 8 to 12 with 0.6536 to 0.9288 MHz and 80.35° or more. The four starts above went to code 8
and ended at TRIM 8 (M = 12, 0.671 MHz) or 9 (0.711 to 0.786 MHz). The holds of the starts that end
at TRIM 8 sit at 0.222 V, below the model's amplifier table (see the pending row on the OTA's input
range). A part that needs a code below 7 still ends in cal_fail, at TRIM 8 (logic bench case
cal_fail_trim_low), and the logic bench case trim_low_first_estimate checks the move to code 8.

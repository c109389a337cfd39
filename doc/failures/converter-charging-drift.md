# Converter offset from a drifting charging current

## Seen

The first converter run that charged C1 (tt, schematic, runs converter_long and converter_short
of `signoff sim` on a copy of the configuration) gave a static error of -2.61 % at equal periods.
The charging current read while INT was high moved during the comparison:

| run | first X ramp | last X ramp | last Y ramp |
|---|---|---|---|
| DIV period T(1 + 0.01) | 13.89 uA | 14.03 uA | 13.89 uA |
| DIV period T(1 - 0.01) | 13.89 uA | 14.05 uA | 13.73 uA |

A drop of 1 to 2 % from the X phase to the Y phase lowers VY against VX by about the same share
of the hold, which is most of the error.

## Cause

Most likely the bias is still settling. It starts from the state that the bias bench settled, but
this deck loads it differently (REF through INVx4, the OTA on VBN, the DAC into C1 and the dump
node), and VBC moved by 0.6 mV during the run, which is enough for 1 % of Iu.

## Fix

None yet. The figure is kept as a bench result, not as the converter's offset. The bench now takes
the bias state from the bias bench's cold start (241 ns) and runs without a shunt, and the drift
is still there. At tt (runs converter_long and converter_short, 120 fF C1, 12 and 8 delay stages)
the ramp peak rises from 0.389 to 0.4016 V over the X phase and falls by 4 mV over the Y phase,
so VY at T(1 + 0.01) ends 1.8 mV below VX and the static error reads -1.31 %. The next step is a
preset taken from this deck's own settled state, or the bias's fast start.

# Drift case slowed a ring that was already hot

## Seen

The model bench at ss stopped with "no figures at drift": the cooled case, which cold-starts the
part with the ring 12 % slower than its fit, found no cal_done within 56 000 REF cycles (signoff
sim of the model bench at ss on 1164804, model).

## Cause

The case took the fit as the ring at −40 °C at every corner. The fit is made at the corner's own
temperature, which at ss is 125 °C, so the case slowed an already hot ring by another 12 %, beyond
anything the part meets. A case without a figure also stopped the whole bench, so the corner's
bandwidth, phase margin and relock rows got no value either.

## Fix

The ring's speed against its fit is taken in proportion to temperature from the corner's own:
1.00 and 0.88 at ff (−40 °C), 1.047 and 0.927 at tt, 1.12 and 1.00 at ss (125 °C). A drift case
that gives no figure now prints why and leaves `drift_error_pct` unprinted, which fails that row
alone. At tt the heated case then gave 0.172 % and the cooled 0.159 %, with no relock (model, the
drift case alone on run I's block figures at tt).

# Loop runs: bias preset taken at the other REF phase

## Seen

The bias bench hands over its switched-capacitor and logic nodes at the end of a whole REF period,
with REF high. The loop decks first drove REF low at time zero, so the preset placed the bias's
clock phases against their own logic.

## Fix

The loop decks start REF high for its first half period, as the bias run does, so every preset
node agrees with the REF level at time zero. The fitted oscillator's DIV edge then comes half a
REF period after each REF rise.

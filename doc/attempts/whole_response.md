# whole_response

Row: `whole_response` (the whole transistor run of 12 REF cycles from a Y phase with the
oscillator 2 % fast counts M in every DIV period and corrects VCTRL with the right sign), every
corner. Figures are from the schematic, in the `whole` bench at M = 16, each from a whole
`signoff run` on a clean clone.

| attempt | revision | design and bench | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | 9c82b08 | 3 REF cycles from `uic` in the loop bench | C1 got no charging current | C1 got no charging current | operating point failed |
| 2 | 5493c9c | 12 REF cycles from an operating point at a preset Y phase | 1 | 1 | no operating point of the converter side without a shunt |
| 3 | working tree of this revision, `signoff sim ... whole` | ring's open band plates and bias lines held, band runs loaded as the core, redrawn sequencer | 1 (three runs) | 1, agreement 14.99 % | the converter run that sets the holds stops with "Timestep too small" |
| 4 | 8b1dfd3, `signoff sim ... whole` at each corner | every stage output of the ring preset at alternate rails (one pair left the ff operating point without a solution) | 1 (agreement 22.23 %) | 1 (agreement 18.15 %) | 1 (agreement 74.27 %) |

Met at every corner in attempt 4; the sign-off run of this revision gives the figures in the
datasheet.

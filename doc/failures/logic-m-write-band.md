# fll_ctrl: a new M without a new band

## Seen

The latest design review (row R29) wrote M = 10 during the trim's arithmetic at M = 15 at ff. P
and S took the new ratio, the band stayed at 4, VCTRL went to a rail, the step effect fell below
DELTA_MIN and the sequencer stopped in FAIL with lock high. FAIL ignored later writes, so only en
or rst_n recovered the part. EN falling during a band count left `counting` set, so the next cold
start stored a 16-cycle count for band 0.

## Cause

A valid M went into P and S in every state, but the band was picked again only in TRACK, PRESET
and the trim's toggle states. The en low branch cleared the outputs and the state but not the
band count's flag.

## Fix

An accepted M is now pending until a boundary of the sequencer, where P, S and the pick change
together. The search applies it when the band in hand is stored, and every other state applies it
at once and picks the band again, FAIL included, which also clears cal_fail. en low clears
`counting`. The logic bench writes M during the trim's arithmetic (m_write_in_arithmetic), inside a
band count (m_write_in_search) and in cal_fail (m_write_in_fail), and drops EN inside a band count
before a cold start whose table and band are compared with a clean one (en_low_in_band_count).

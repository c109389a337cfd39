# Converter characterisation in one run

Aim: the converter's characterisation (hold at equal periods, slope at lock, τ and VX's coupling)
at no more than 90 CPU-s a corner, with the figures of the three-phase method within 0.5 mV (hold),
2 % (slope), 0.02 ns (τ) and 0.03 (coupling). The three-phase method ran three Y phases of the
settling deck with the fitted oscillator stepped −0.75 %, 0 and +0.75 %, and gave in run I (loop
bench, schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| hold at equal periods | 0.3925 V | 0.3263 V | 0.4445 V |
| slope at lock | 0.1055 V/ns | 0.0994 V/ns | 0.1087 V/ns |
| τ (INT low) | 0.581 ns | 0.943 ns | 0.357 ns |
| coupling | 0.253 | 0.284 | 0.234 |
| CPU | 270 s | 253 s | 359 s (one repeat for the operating point) |

The new run starts from the Y-phase preset with DIV from a PWL source through 1 kΩ with 30 ps
edges, the amplifier and the ring's bias on VCTRL, and six windows after DIV's first edge (steps of
0.75 % as listed). Every figure below is from the schematic, each from `signoff sim` of a scratch
command bench that settles the bias, fits the ring and calls the characterisation at one corner.
CPU is that of the converter run and its amplifier balance run. The machine carried four other
engineers' simulations.

| attempt | revision | windows (steps) | corner | hold | slope | τ | coupling | CPU |
|---|---|---|---|---|---|---|---|---|
| 1 | e6289b4 and the new run, 0.6 ns after the last edge | 0, −1, +1, 0, +1, −1 | tt | 0.3924 V | 0.1043 V/ns | 0.581 ns | 0.255 | 66 s |
| 2 | as 1, 1 ns after the last edge | 0, −1, +1, 0, +1, −1 | ss | 0.3263 V | 0.0986 V/ns | 0.943 ns | 0.268 | 60 s |
| 2 | as 1, 1 ns after the last edge | 0, −1, +1, 0, +1, −1 | ff | 0.4444 V | 0.1083 V/ns | 0.357 ns | 0.235 | 67 s |
| 3 | as 2 | 0, −1, +1, +1, −1, 0 | ss | 0.3263 V | 0.0984 V/ns | 0.943 ns | 0.278 | 52 s |
| 4 | c7ea4af | 0, −1, +1, +1, −1, 0 | tt | 0.3924 V | 0.1042 V/ns | 0.581 ns | 0.250 | 50 s |
| 4 | c7ea4af | 0, −1, +1, +1, −1, 0 | ss | 0.3263 V | 0.0984 V/ns | 0.943 ns | 0.278 | 45 s |
| 4 | c7ea4af | 0, −1, +1, +1, −1, 0 | ff | 0.4444 V | 0.1076 V/ns | 0.357 ns | 0.233 | 60 s |
| 5 | c7ea4af, VCTRL preset on the fitted curve at −0.75 % | 0, −1, +1, +1, −1, 0 | tt | 0.3924 V | 0.1043 V/ns | 0.581 ns | 0.250 | 49 s |
| 6 | c7ea4af, both holds preset 56 mV higher | 0, −1, +1, +1, −1, 0 | tt | 0.3927 V | 0.1028 V/ns | 0.581 ns | 0.279 | 50 s |

Attempt 1 stopped on its own count of INT pulses (see the failure note on the converter run's INT
count). Its figures were read afterwards from the run's waveform with the same functions. Attempt 2
left the coupling at ss 0.016 below the three-phase figure, because its last window was short and
VY ended 0.6 mV further from the estimate than the lock hold. Ending on a window of one REF period
brought it within 0.006.

Every figure of attempt 4 is within its tolerance. The slope is lower than the three-phase figure
by 1.3 % at tt, 1.0 % at ss and 1.0 % at ff, and the hold by 0.06 to 0.13 mV. Attempts 5 and 6
look for the cause. With VCTRL preset 7.5 mV lower, every level moved by 0.03 mV at most, so
VCTRL's level is not it. With both holds preset 56 mV higher, each level rose by 0.018 of the rise
of VY before it (0.57 mV at 31.6 mV down to 0.06 mV at 3.4 mV), so C1's level follows the holds,
and the levels of a run are not set by their windows alone. In the three-phase method VY followed
the level of its own phase, which adds up to 0.018 of the slope to the chord, while here VY closes
in on the lock hold whatever the window. The pairing of the windows about the middle of the run
keeps the holds' approach out of the slope. The levels still sit below those with VY at the hold,
by an estimated 0.14 mV at tt and 0.3 mV at ff (0.018 of the mean gap between VY and the hold).

The first redistribution's level reads 3.8 mV (tt) and 2.9 mV (ss) below the later ones at the
same window, although INT rises at the same delay after DIV's edge. It is left out of the fit, as
the three-phase method left it out, but it still gives VY its first step.

# Charging-current noise fixture without an operating point at ff

## Seen

With the DAC drawn as stacks for matching, the noise bench at ff stopped in its charging-current
fixture: "singular matrix: check node xdac.syb", then gmin and source stepping failed (signoff sim
of the noise bench at ff on 54faaee, schematic).

## Cause

The STEPY unit is off in the fixture, and the middle nodes of its stack sit between two off devices
with no DC path.

## Fix

The fixture, an operating point and `.noise` and nothing else, carries `.option rshunt=1e12`. 1 TΩ
on every node draws picoamps against the 13 µA charging current and adds no noise that the budget
resolves. The bench then gave 0.8416 ps at ff (signoff sim on 9cf82a8).

## Outcome

The shunt stays. With the DAC's tie devices, which hold every second middle of an off stack near
VDD, the fixture's own `op` converges in source stepping at ff without it (Ic 11.5196 µA against
11.519 µA with the shunt), but the operating point that `.noise` then computes for itself fails
again with "singular matrix: check node xdac.syb" after every kind of stepping (noise bench at ff
with the shunt taken out, on b3a3155, schematic). At ss the same fixture went through without the
shunt. The cause of the second failure is not found.

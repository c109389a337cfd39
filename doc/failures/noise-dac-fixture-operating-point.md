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

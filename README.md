# celfvc

celfvc is a frequency-locked loop that generates 2.5 to 4.0 GHz from a 250 MHz reference on the
ASAP7 predictive kit (low-threshold FinFETs, 0.70 V ±5 %, −40 to 125 °C). It carries the
offset-free charge-redistribution loop of *New Frequency-Locked Loop Based on CMOS
Frequency-to-Voltage Converter: Design and Implementation* (Section V) to 7 nm. One integrating
capacitor and one charging current convert eight reference periods and then eight periods of the
divided oscillator, so their values and mismatch cancel, and a Miller OTA integrates the difference
of the two hold voltages onto the oscillator's control voltage. There is no phase detector, charge
pump or loop filter.

```
 REF ──┬──────────────► fvc_seq ◄──────────────────────── DIV ◄── divps ◄── presc23 ◄─┐
       │ (bias clock)      │ RDX RDY DIS INT PHY                    P S                │
   cgm_bias ──► ichg_dac ──► fvc ──VX VY──► ota ──VCTRL──► vco (vco_bias + 5 vco_cell) ─┤
       │           ▲ TRIM STEP                 ▲ PRE               ▲ BAND             │
       │           └──────── fll_ctrl (logic, not built yet) ──────┘                  │
       │                                                              fo4_buf ──► CKOUT (20 fF)
```

## Results

Figures from the whole `signoff run` of `make test` (`.ci/run`) on a clean clone of revision
5493c9c, whose circuits and benches this revision keeps: SIGNOFF OPEN, 8 of 23 rows met, 35 minutes
on 8 cores and 182.6 CPU-minutes. Every figure is from the schematic (ASAP7 BSIM-CMG through
ngspice, ideal passives with the corner's spread, 0.15 fF of wire on every net). The settling run
has the transistor bias, DAC, sequencer, converter and OTA with a Verilog-A oscillator and divider
fitted at the corner; the whole transistor run has every analog block on transistors.

| row | limit | result | run | status |
|---|---|---|---|---|
| range_low | ≤ 2.5 GHz | 1.356 to 2.300 GHz | vco bench, every corner, both supplies | met |
| range_high | ≥ 4.0 GHz | 5.191 to 7.347 GHz | vco bench, every corner, both supplies | met |
| band_overlap | ≥ 2 % | 5.91 % (ss, 0.735 V) to 18.9 % (ff, 0.665 V) | vco bench, every corner, both supplies | met |
| lock_tt | locked at tt | locked, error +0.444, +0.179, +0.062, +0.017 % over four comparisons | loop bench, settling run at tt | met |
| lock_all | locked at every corner | locked at tt; three comparisons only at ss; no operating point at ff | loop bench | not met |
| freq_error | ≤ 0.5 % | −0.0144 % at tt | loop bench, settling run | not met at ss and ff (no figure) |
| whole_response | 1 | 1 at tt and ss | whole bench, 12 REF cycles on transistors | not met at ff (no run) |
| model_agreement | ≤ 20 % | 3.88 % at ss, 94.6 % at tt | whole bench | not met |
| power | ≤ 3 mW at tt | 0.395 mW at 4.03 GHz, logic not included | whole bench at tt | met |
| spur (stretch) | ≤ −35 dBc | −34.68 dBc at tt | loop bench, settling run | printed, not met |
| divider_speed (project) | 0 miscounts | 0 at tt, ss, ff | divider bench at 1.1 times the ring's top | met |
| charge_current_temperature (project) | 0.95 to 1.05 | 1.0185 to 1.0257 | bias bench | met |
| charge_current_ripple (project) | ≤ 0.05 % | 0.0057 to 0.0426 % | bias bench | met |
| freq_error_mismatch, bandwidth, phase_margin, relock, jitter, logic and flow rows | | not built | | pending |

Each unmet row, and every part of the specification that is not built yet, is listed with its
reason in `signoff/pending`, which CI prints. The datasheet (`doc/datasheet.md`) gives the blocks,
their figures and what changed from the original design.

## Use

Two commands do all set-up on a fresh machine and then their job. The first runs the main job, the
whole transistor loop at the typical corner, and writes its transient to `doc/lock_transient.png`:

    bash tools/setup.sh && make loop

It characterises the blocks at tt and runs every block on transistors for 12 REF cycles from a
preset Y phase, about 30 CPU-minutes on one core. `make settle` runs the settling run at tt and
writes `doc/settling_tt.png`, and `make loop48` runs the 48-cycle whole transistor run.

The second runs the tests, the pytest suite and the whole sign-off, and is what CI runs:

    bash tools/setup.sh && make test

The project needs the `signoff` command of this machine, the ASAP7 kit under `$PDK_ROOT`, ngspice
with OSDI, OpenVAF and xschem. `tools/setup.sh` installs the Debian and Python packages and stops
with a message where a tool that no registry serves is missing. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list.

## Layout

| path | contents |
|---|---|
| `xschem/` | leaf schematics, one block a file, and the device and kit-cell symbols |
| `spice/` | the SPICE levels above the leaves: `vco_ring`, `divider`, `fll_core` |
| `model/` | the fitted Verilog-A oscillator and divider of the settling run |
| `celfvc/` | ngspice runner, measurements, behavioural loop model, plots |
| `benches/` | the command benches that `signoff` runs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tools/` | set-up and the kit-cell extraction for ngspice |
| `doc/` | datasheet, design review, failure notes, plots |

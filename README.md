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

Figures from the whole `signoff run` of `make test` on a clean clone of this revision (SIGNOFF
OPEN, 6 of 22 rows met, 20 minutes on 8 cores).

| row | limit | result | run and source | status |
|---|---|---|---|---|
| range_low | ≤ 2.5 GHz | 1.589 to 1.775 GHz | vco bench, every corner, both supplies; schematic | met |
| range_high | ≥ 4.0 GHz | 5.382 to 6.103 GHz | vco bench, every corner, both supplies; schematic | met |
| band_overlap | ≥ 2 % | −4.78 % at ss, 11.5 % at tt, 24.2 % at ff (0.665 V) | vco bench; schematic | not met |
| divider_speed (project) | 0 miscounts | 0 at tt, ss, ff | divider bench at 1.1 times the ring tops; schematic | met |
| charge_current_temperature (project) | 0.95 to 1.05 | 1.0132 to 1.0173 | bias bench, −40 against 125 °C at each corner; schematic | met |
| charge_current_ripple (project) | ≤ 0.05 % | 0.0023 to 0.0151 % | bias bench; schematic | met |
| power | ≤ 3 mW at tt | 0.264 mW at 4.18 GHz | loop bench, whole transistor run of 3 REF cycles; schematic, logic not included | met |
| lock_tt, lock_all | locked | not locked | loop bench; the converter gets no charging current in the loop | not met |
| freq_error | ≤ 0.5 % | not measured | no settling run yet | not met |
| model_agreement | ≤ 20 % | not measured | needs a working whole transistor run | not met |
| spur (stretch) | ≤ −35 dBc | not measured | | not met |
| freq_error_mismatch, bandwidth, phase_margin, relock, jitter, logic and flow rows | | not built | | pending |

Every figure is from the schematic (ASAP7 BSIM-CMG through ngspice, ideal passives with the corner's
spread, 0.15 fF of wire on every net) unless it says model. The datasheet
(`doc/datasheet.md`) gives the blocks, their figures and what changed from the original design.
Rows that are not met yet, and every part of the specification that is not built yet, are listed
in `signoff/pending`, which CI prints.

## Use

Two commands do all set-up on a fresh machine and then their job. The first runs the main job, the
loop at the typical corner, and writes the lock transient to `doc/lock_transient.png`:

    bash tools/setup.sh && make loop

Its whole transistor run holds 20 REF cycles, about 80 CPU-minutes at tt on one core.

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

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
       │           └──────────── fll_ctrl (logic, REF) ────────────┘                  │
       │                                                              fo4_buf ──► CKOUT (20 fF)
```

## Results

Every figure below is from the schematic (ASAP7 BSIM-CMG through ngspice, ideal passives with the
corner's spread, 0.15 fF of wire on every net), from the behavioural model fitted at the corner or,
for the logic's flow rows, from the routed layout with the flow's extracted parasitics, as its row
says. The settling run has the transistor bias, DAC, sequencer, converter and OTA with a
Verilog-A oscillator and divider fitted at the corner, and the whole transistor run has every
analog block on transistors.

| row | limit | result | run and source | status |
|---|---|---|---|---|
| range_low | ≤ 2.5 GHz | 1.363 to 2.303 GHz | vco bench, every corner, both supplies (G); schematic | met |
| range_high | ≥ 4.0 GHz | 5.055 to 7.216 GHz | vco bench (G); schematic | met |
| band_overlap | ≥ 2 % | 6.29 % (ss, 0.735 V) to 19.29 % (ff, 0.665 V) | vco bench (G); schematic | met |
| lock_tt | locked at tt | locked, +0.0218 % | loop bench, settling run at tt (G); schematic with the fitted oscillator | met |
| lock_all | locked at every corner | locked at tt (+0.0218 %), ss (+0.0642 %, one stall restarted) and ff (+0.0053 %, six stalls restarted) | loop bench (G) | met |
| freq_error | ≤ 0.5 % | +0.0053 to +0.0642 % | loop bench (G) | met |
| whole_response | 1 | 1 at tt, ss and ff | whole bench, 12 REF cycles on transistors, `signoff sim` on e6163ac (tt) and f2d1b33 (ss, ff); schematic | met |
| model_agreement | ≤ 20 % | 3.00 % at tt, 1.21 % at ss, 14.62 % at ff | whole bench (same runs); schematic against the model bench's ngspice deck started at the run's state | met |
| power | ≤ 3 mW at tt | 0.398 mW at 4.08 GHz, logic not included (0.272 mW more for the logic, an estimate from the routed netlist, run F) | whole bench at tt (same run); schematic | met |
| spur (stretch) | ≤ −35 dBc | −38.56 dBc at tt, −36.24 at ss, −34.29 at ff | loop bench (G) | printed |
| freq_error_mismatch | ≤ 1 % | −0.2684 % worst of 16 seeds | mismatch bench at tt (`signoff sim` on aec3644); schematic | met |
| bandwidth | 0.5 to 1 MHz | 0.6682 to 0.9041 MHz over M = 10 to 16 at every corner | model bench, `signoff sim` on 8f74d88 (tt, ss) and e6163ac (ff); model fitted at the corner | met |
| bandwidth_tt (project) | 0.5 to 1 MHz at tt | 0.6682 to 0.9041 MHz | model bench at tt (same run); model | met |
| phase_margin | ≥ 50° | 79.57° to 86.07° over M = 10 to 16 at every corner | model bench (same runs); model | met |
| relock | ≤ 4 µs | 0.2702 to 0.5829 µs from M = 12 to 13 | model bench (same runs); model | met |
| logic_bench, logic_cases, logic_reset | 0, ≥ 6, 0 | 0 failures in 21 cases, 0 unknown outputs after reset | logic bench (G); RTL | met |
| jitter | ≤ 1.5 ps | 1.5724 ps at tt, 2.0496 ps at ss, 1.5973 ps at ff, estimate | noise bench (G); schematic | not met |
| jitter_stretch (stretch) | ≤ 1.0 ps | as jitter | noise bench (G); schematic | printed |
| flow_setup, flow_hold, flow_route | ≥ 0 ns, ≥ 0 ns, 0 | 1.8957 ns (slow corner), 0.0230 ns (fast corner), 0 violations | flow bench (F); routed layout with the flow's extracted parasitics | met in run F; pending, because the bench takes 26.9 CPU-minutes and runs outside the sign-off (`make flow`) |
| divider_speed (project) | 0 miscounts | 0 at tt, ss, ff | divider bench at 1.1 times the ring's top (G); schematic | met |
| charge_current_temperature (project) | 0.95 to 1.05 | 1.0185 to 1.0257 | bias bench (G); schematic | met |
| charge_current_ripple (project) | ≤ 0.05 % | 0.0057 to 0.0426 % | bias bench (G); schematic | met |
| amplifier_gain (project) | ≥ 521 V/V at tt | 7138.4 V/V (1542.3 at ss and 8905.7 at ff, not gated) | amplifier bench, `signoff sim` on 4d0a738; schematic | met |

Run G is the `signoff run` of `make test` (`.ci/run` with an empty HOME) on a clean clone of
revision fc4031e, eight jobs on eight cores; later revisions change documents, the reasons of
project rows in the pending list, and two refactors after which pytest passes and the decks that
the benches write are unchanged (not run through the sign-off again). Its spec check was OPEN, with 20 of 24 items
passed and every failure on the pending list. Its bench jobs took 302.6 CPU-minutes and the
three planted faults, all caught, 35.6 more (the OTA slip's settling run 23.4 of them), well over
the budget (see the pending row `cpu_budget`); the run took 93 minutes. Run F is `signoff sim` of the flow
bench as revision 44485f9 holds it, with its time-out raised to 45 minutes in the working tree (see
the datasheet's Logic implementation).

The converter's characterisation is now shared by the loop, whole and model benches, and the whole
bench compares the transistors with the model bench's ngspice deck. The whole and model rows above
come from `signoff sim` runs of those benches at each corner on the revisions named in their rows.
The settling run (`loop` bench) takes the same characterisation but has not been run on them, so
its rows are still run G's.

The mismatch row comes from `signoff sim` of the mismatch bench alone on aec3644, because the
bench changed after run G.

Each unmet row, and every part of the specification that is not built yet, is listed with its
reason in `signoff/pending`, which CI prints. The datasheet (`doc/datasheet.md`) gives the blocks,
their figures, the runs behind each row and what changed from the original design.

## Use

Two commands do all set-up on a fresh machine and then their job. The first runs the main job, the
whole transistor loop at the typical corner, and writes its transient to `doc/lock_transient.png`:

    bash tools/setup.sh && make loop

It characterises the blocks at tt and runs every block on transistors for 12 REF cycles from a
preset Y phase, about 25 CPU-minutes on one core. It prints each stage and each ngspice run as it
starts, with the span to simulate, and its CPU time when it ends. Other targets:

| target | runs |
|---|---|
| `make settle` | the settling run at the corner, and writes `doc/settling_tt.png` |
| `make -j3 loop48` | the 48-cycle whole transistor run at tt, ss and ff (about 80 CPU-minutes each), from `sweeps/celfvc_long.toml` |
| `make model` | the behavioural loop with the logic at the corner |
| `make logic` | the logic bench and the reset test |
| `make noise` | the noise bench at the corner, and writes `doc/phase_noise_tt.png` |
| `make flow` | fll_ctrl through the stock OpenROAD flow (about 16 CPU-minutes), as the sign-off runs it; `make routed_png` then redraws `doc/fll_ctrl_routed.png` |
| `make wire2` | every bench at ss with every wire load doubled (0.30 fF) |
| `make crossings` | each block's shortest bench at ss and −40 °C, at ff, 125 °C and 0.665 V, and with the passives against the devices, from `sweeps/celfvc_long.toml` |
| `make phase_sweep` | the converter's static error at 8 phases of DIV against REF |

`CORNER` picks the corner where a target runs at one (tt_0v70_25c by default).

The second runs the tests, the pytest suite and the whole sign-off, and is what CI runs:

    bash tools/setup.sh && make test

After the sign-off it prints a table of every bench job's and planted fault's CPU time with their
sum, and `.ci/run` adds the CPU of the whole run.

The project needs the `signoff` command of this machine, the ASAP7 kit under `$PDK_ROOT`, ngspice
with OSDI and `d_cosim` (Icarus's `ivlng`), OpenVAF, xschem, Icarus Verilog, and the OpenROAD flow
under `$FLOW_HOME` with Yosys, OpenROAD and KLayout. `tools/setup.sh`
installs the Debian and Python packages (cocotb among them) and stops with a message where a tool
that no registry serves is missing. `signoff` is the project's sign-off tool: only a last line of
`SIGNOFF PASS` from `signoff run` is signed off, and `SIGNOFF OPEN` means that everything that
failed is on the pending list.

## Layout

| path | contents |
|---|---|
| `xschem/` | leaf schematics, one block a file, and the device and kit-cell symbols |
| `spice/` | the SPICE levels above the leaves: `vco_ring`, `divider`, `fll_core` |
| `rtl/` | fll_ctrl in SystemVerilog |
| `flow/` | fll_ctrl's settings and constraints for the stock OpenROAD flow, and the bench's timing and power session |
| `model/` | the Verilog-A oscillators of the settling run and of the model bench |
| `celfvc/` | ngspice runner, measurements, the Python loop model, loop dynamics, mismatch transform, the ISF fit and noise budget, plots |
| `benches/` | the command benches that `signoff` runs and their ngspice decks |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `sweeps/` | the configuration of the longer runs that only make targets use |
| `tests/` | pytest cases, the logic bench's harness and reset test; `tests/cases/` holds the logic cases and the planted faults |
| `tools/` | set-up, the kit-cell extraction for ngspice, the routed-block picture, the CPU table and the log follower |
| `doc/` | datasheet, fll_ctrl reference page, design review, failure notes, attempt records, plots |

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
| range_low | ≤ 2.5 GHz | 1.5022 to 1.9836 GHz | vco bench, every corner, both supplies (S); schematic | met |
| range_high | ≥ 4.0 GHz | 5.3024 to 6.5270 GHz | vco bench (S); schematic | met |
| range_high_ss (project) | ≥ 4.0 GHz at ss and 0.665 V, every wire load doubled | 4.2001 GHz | vco bench at ss with cwire 0.30 fF (S); schematic | met, 5.0 % of margin |
| band_overlap | ≥ 2 % | 4.02 % (ss, 0.735 V) to 24.71 % (ff, 0.665 V) | vco bench (S); schematic | met |
| lock_tt | locked at tt | locked, +0.0017 % | loop bench, settling run at tt (S); schematic with the fitted oscillator | met |
| lock_all | locked at every corner | locked at tt (+0.0017 %), ss (+0.0813 %) and ff (+0.0086 %) | loop bench (S) | met |
| freq_error | within ±0.5 % | +0.0017 to +0.0813 % | loop bench (S) | met |
| whole_response | 1 | 1 at tt, ss and ff, every DIV period counting 16 | whole bench, 12 REF cycles on transistors (S); schematic | met |
| model_agreement | ≤ 20 % | 4.26 % at tt, 0.37 % at ss, 11.62 % at ff | whole bench (S); schematic against the model bench's ngspice deck started at the run's state | met |
| power | ≤ 3 mW at tt | 0.3965 mW at 4.075 GHz, logic not included (0.2290 mW more for the logic, an estimate from the routed netlist in the flow bench of S, 0.626 mW in all) | whole bench at tt (S); schematic | met |
| spur (stretch) | ≤ −35 dBc | −37.58 dBc at tt, −35.73 at ss, −31.80 at ff | loop bench (S) | printed |
| freq_error_mismatch | within ±1 % | −0.2693 to +0.2375 % over 16 seeds | mismatch bench at tt (S); schematic | met |
| range_low_mismatch (project) | ≤ 2.5 GHz, band 7 at 0.20 V, ff and 0.735 V, every seed | 2.5887 GHz (seed 55), 1.2124 to 2.5887 GHz over 16 seeds | range_mismatch bench at ff (S); schematic | missed, pending |
| range_high_mismatch (project) | ≥ 4.0 GHz, band 0 at 0.50 V, ss and 0.665 V, every seed | 4.2212 GHz (seed 1), 4.2212 to 6.1468 GHz over 16 seeds | range_mismatch bench at ss (S); schematic | met, 5.5 % of margin |
| bandwidth | 0.5 to 1 MHz | 0.6799 to 0.8501 MHz over M = 10 to 16 at every corner, the unity-gain frequency of the loop gain (the closed-loop −3 dB frequency lies above it) | model bench (S); model fitted at the corner | met |
| bandwidth_tt (project) | 0.5 to 1 MHz at tt | 0.7273 to 0.8414 MHz, unity-gain frequency as bandwidth | model bench at tt (S); model | met |
| phase_margin | ≥ 50° | 81.30° to 83.99° | model bench (S); model with the bias lines' pole | met |
| relock | ≤ 4 µs | 0.2617 to 0.5093 µs from M = 12 to 13 | model bench (S); model | met |
| drift_error (project) | ≤ 0.5 % | 0.1874 to 0.2066 % outside relocks, heated and cooled | model bench (S); model | met |
| calibration_cold, bandwidth_cold, phase_margin_cold (project) | 7 ratios, 0.5 to 1 MHz, ≥ 50° at ss, −40 °C and 0.665 V | 7 of 7 calibrated and locked, 0.6866 to 0.7935 MHz, 82.32° to 83.65° | model_cold bench (S); model fitted at that point | met |
| range_low_hot (project) | ≤ 2.5 GHz, slowest band at the window comparator's low threshold, ff, 125 °C and 0.735 V | 2.3665 GHz (band 7 at 0.2117 V; 2.3330 GHz at 0.20 V) | vco bench at that crossing (S); schematic | met, 5.3 % of margin |
| calibration_hot (project) | M = 10 calibrated and locked at ff, 125 °C and 0.735 V | 1: band 7, TRIM 9, 0.7856 MHz, 82.23° | model_hot bench (S); model fitted at that point | met |
| trim_spread_calibration, trim_spread_bandwidth, trim_spread_margin (project, outside CI) | every cold start calibrated and locked, 0.5 to 1 MHz, ≥ 50°, over twelve starts at every M at ff and at ff, 125 °C and 0.735 V, the ring shifted −0.2 to +0.2 % | 168 of 168, 0.6536 to 0.9288 MHz, 80.35° to 83.73° | trim_spread sweep (`make trim_spread` on 71f6d9a); model fitted at those points | met |
| logic_bench, logic_cases, logic_reset | 0, ≥ 6, 0 | 0 failures in 28 cases, 0 unknown outputs after reset | logic bench (S); RTL | met |
| jitter | ≤ 1.5 ps | 0.7521 ps at tt, 0.7647 ps at ss, 0.9405 ps at ff, estimate | noise bench (S); schematic | met |
| jitter_stretch (stretch) | ≤ 1.0 ps | as jitter | noise bench; schematic | printed, met |
| flow_setup, flow_hold, flow_route | ≥ 0 ns, ≥ 0 ns, 0 | 1.9135 ns (slow corner), 0.0239 ns (fast corner), 0 violations | flow bench (S); routed layout with the flow's extracted parasitics | met |
| divider_speed (project) | 0 miscounts | 0 at tt, ss, ff, at 1.1 times the ring's measured top (7.3912, 6.1378 and 8.2745 GHz) | divider bench (S); schematic | met |
| charge_current_temperature (project) | 0.95 to 1.05 | 1.0185 to 1.0257 | bias bench (S); schematic | met |
| charge_current_ripple (project) | ≤ 0.05 % | 0.0057 to 0.0426 % | bias bench (S); schematic | met |
| amplifier_gain (project) | ≥ 521 V/V at tt | 7137.6 V/V | amplifier bench at tt (S); schematic | met |
| window_high, window_low, window_latency (project) | 0.47 to 0.53 V, 0.17 to 0.23 V, ≤ 4 ns | 0.4753 to 0.5254 V, 0.1913 to 0.2094 V, at most 0.0876 ns | window comparator bench (S); schematic | met |

Run S is the `signoff run` of `make test` (`.ci/run` with an empty HOME) on a clean clone of
71f6d9a, eight jobs on eight cores with no other simulation running beside it. Its spec check met 36 of 37 items, the
one missed being range_low_mismatch on the pending list, so it ended SIGNOFF OPEN, and its faults
check caught all four planted faults. The bench jobs and faults took 202.0 CPU-minutes and the
whole run 202.8, over the budget of 180 (pending row `cpu_budget`), and no job took over 25: the
whole transistor run at ff took 15.9. A job's CPU time moves by about a quarter from one run to the
next on this machine. Every row figure of run S equals that of run R (the same command on d0a0756,
whose circuits are those of 71f6d9a) except the logic bench's case count and the flow's slack and power,
so the sections below still name run R where they give its figures; runs N (on b394b49) and O (on
4219c00) ran an earlier vco_bias, and the sections whose figures that does not touch still name
them.

Each unmet row, and every part of the specification that is not built yet, is listed with its
reason in `signoff/pending`, which CI prints. The datasheet (`doc/datasheet.md`) gives the blocks,
their figures, the runs behind each row and what changed from the original design.

## Use

Two commands do all set-up on a fresh machine and then their job. The first runs the main job, the
whole transistor loop at the typical corner, and writes its transient to `doc/lock_transient.png`:

    bash tools/setup.sh && make loop

It characterises the blocks at tt and runs every block on transistors for 12 REF cycles from a
preset Y phase, about 20 CPU-minutes on one core. It prints each stage and each ngspice run as it
starts, with the span to simulate, and its CPU time when it ends. Other targets:

| target | runs |
|---|---|
| `make settle` | the settling run at the corner, and writes `doc/settling_tt.png` |
| `make -j3 loop48` | the 48-cycle whole transistor run at tt, ss and ff (67 CPU-minutes at tt), from `sweeps/celfvc_long.toml` |
| `make model` | the behavioural loop with the logic at the corner |
| `make logic` | the logic bench and the reset test |
| `make noise` | the noise bench at the corner, and writes `doc/phase_noise_tt.png` |
| `make flow` | fll_ctrl through the stock OpenROAD flow (about 16 CPU-minutes), as the sign-off runs it; `make routed_png` then redraws `doc/fll_ctrl_routed.png` |
| `make wire2` | every bench at ss with every wire load doubled (0.30 fF) |
| `make crossings` | each block's shortest bench at ss and −40 °C, at ff, 125 °C and 0.665 V, and with the passives against the devices, from `sweeps/celfvc_long.toml` |
| `make phase_sweep` | the converter's static error at 8 phases of DIV against REF |
| `make trim_spread` | twelve cold starts of the behavioural loop at every M, at ff and at ff, 125 °C and 0.735 V, that differ only in where the DIV edges fall against the trim's windows (about 65 CPU-minutes a point, four starts at a time in each), from `sweeps/celfvc_long.toml` |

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

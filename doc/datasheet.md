# celfvc datasheet

celfvc multiplies a 250 MHz reference by M = 10 to 16 to give 2.5 to 4.0 GHz. It is the offset-free
frequency-locked loop of *New Frequency-Locked Loop Based on CMOS Frequency-to-Voltage Converter:
Design and Implementation* (Section V), drawn as transistor schematics on the ASAP7 predictive kit
at 0.70 V ±5 % from −40 to 125 °C. This is a pre-layout design. Every figure below names the run
that made it and says whether it comes from the schematic or from the fitted behavioural model.

## Operation

One integrating capacitor C1 (120 fF) and one charging current Ic serve both inputs. Phase X
converts eight reference periods into the hold capacitor C2x (VX), and phase Y then converts eight
periods of the divided oscillator into C2y (VY). Each conversion ends at an input's rising edge with
a pulse τ1 that shares C1 with the phase's hold capacitor, a pulse τ2 that discharges C1, and a new
ramp. Both phases take τ from one delay line and their inputs through one multiplexing path, and
both use the same C1 and Ic, so the hold voltages differ only by the periods:
V = Ic·(T − τ)/C1, with a gain dV/d(ΔT/T) = V·T/(T − τ). The OTA integrates VY − VX onto VCTRL,
and the loop settles where M·T_vco = T_ref.

A comparison takes 17 reference cycles, or 18 when the two inputs' edges fall within τ of each
other, so the control ripple lies at about 14.7 MHz.

## Ports of fll_core

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.665 to 0.735 V |
| REF | in | 250 MHz reference, also the bias's switched-capacitor clock |
| EN | in | enables the bias, the ring and the divider, resets the sequencer |
| PRE | in | connects VCTRL to the preset level and parks the OTA's first stage |
| B2 B1 B0 | in | oscillator band, 0 is the fastest |
| T4 to T0 | in | charging-current code TRIM, 8 to 31 |
| STEP | in | adds one charging unit (the trim's stimulus) |
| STEP_Y | in | phase of the STEP unit: high puts it into Y and raises the lock frequency, low into X |
| P3 to P0, S | in | program and swallow counts, P = ⌊M/2⌋, S = M mod 2 |
| CKOUT | out | output clock, drives 20 fF |
| DIV | out | divided oscillator, one pulse per M cycles |
| PHY | out | high during phase Y |
| VCTRL | out | control voltage, for observation |
| VC_HIGH | out | VCTRL above the window's top (0.50 V), decided at each falling edge of REF and held for the cycle |
| VC_LOW | out | VCTRL below the window's bottom (0.20 V), decided and held the same way |

## Blocks

Block figures are from the schematic at tt / ss / ff unless a cell says otherwise. Each names its
bench, and the bench runs at every corner in the sign-off.

| block | design | figures (schematic) |
|---|---|---|
| cgm_bias | β-multiplier whose resistor is a 150 fF capacitor switched by REF, with start-up; VBC from a servo that forces a PMOS unit stack into a REF-switched capacitor at VDD/2; a REF-cycle pump counter bypasses the filter resistors for about ten cycles after EN; VPRE from an always-on 10 kΩ / 10 kΩ divider; every array one device of the summed fins | constant-gm unit 0.970 / 1.470 / 0.678 µA; settled 240 / 240 / 188 ns after EN when EN rises with the supply already settled (bias bench). With EN raised together with the supply, the VDD/2 reference of the servo starts with the supply and the charging current settles later, and that case is not covered by the figure; 35 µA drawn by the VPRE divider (bias bench) |
| ichg_dac | binary-weighted PMOS unit stacks, one device a bit, switched at the gate; the STEPY unit steered between ICH and a dump | Ic 12.77 / 13.61 / 11.51 µA at TRIM 16; Iu at 125 °C over −40 °C 1.0197 / 1.0185 / 1.0257; REF ripple on Ic 0.0158 / 0.0057 / 0.0426 %; Ic 7.7 / 8.4 / 10.7 % low at 0.125 V of headroom (bias bench) |
| fvc | C1 = 120 fF, C2x = C2y = 100 fF, transmission gates with half-size complementary dummies, a 16-fin discharge switch, ICH steered to a dump node between ramps | hold 0.388 / 0.324 V at equal periods, τ 0.581 / 0.942 ns, gain V·T/(T − τ) 0.454 / 0.424 V per unit dT/T (loop benches' converter run in run A); the run stops at ff with "Timestep too small" |
| fvc_seq | one edge-capture flop clocked by REF or DIV through a transmission-gate select, 20-device transmission-gate flops with the clear inside each latch, a five-flop twisted-ring count of nine states, τ1 and τ2 from a 22-stage line of its own (2 fF on 17 stages) whose every fourth stage is cleared by GO, 10 GΩ on each series-stack node for the operating point; 284 devices | τ (INT low) 0.581 / 0.944 / 0.357 ns (converter bench); 2.14 CPU-s a simulated nanosecond of the settling deck at tt against 3.72 for the sequencer before it |
| ota | two-stage Miller, complementary input pairs of 512 fins a side in four-device stacks, resistor-degenerated PMOS loads, a second stage biased from a filtered replica of the first stage's diode, Rz = 2.7 kΩ and Cc = 17 pF returned to the second stage's own output, PRE clamps OUT to VPRE from the side and parks Cc | at 0.30 V common mode gain 77.1 / 65.6 / 79.0 dB, offset −0.021 / −0.079 / −0.017 mV, gm1/Cc 1.50e7 / 1.41e7 / 1.60e7 /s, and 1.36e7 /s at ss, −40 °C and 0.665 V; gm1/Cc stays within 8 % of that up to 0.40 V at all four and falls above 0.45 V (the model benches' amplifier table in run N) |
| vco_bias, vco_cell | five differential starved stages with a cross-coupled pair; starving current from 24 VBC charging units less 9 constant-gm units, plus a copy of the VCTRL branch (10 fins, 110 kΩ) with its gate at 0.7 VDD from a 120 kΩ / 280 kΩ divider, plus the VCTRL branch (84-fin device, 30 kΩ), both into their own diode and mirror; 2 pF on VBC and on VBN at vco_bias; 0.75 pF on VSN (to VSS) and on VSP (to VDD), so that seen from VCTRL VSN lags like a pole at 35 to 68 MHz and VSP like one at 15 to 32 MHz (ss and tt, model bench in run R); 9p/8n-fin inverters; 3-bit bottom-plate bank of 0.65 fF units, 1 MΩ across each capacitor | see the tuning table |
| presc23, divps | TSPC 2/3 prescaler; TSPC Johnson program counter with its decode and a swallow count | no miscount for M = 10 to 16 at 1.1 times the ring's top (divider bench) |
| fll_ctrl | synthesisable SystemVerilog clocked by REF: start-up sequencer, band search, trim, lock detector and relock, DIV counted in its own Gray-coded domain (see the fll_ctrl reference page) | 28 cases of the logic bench pass, no unknown output after reset (logic bench in run S, RTL) |
| vc_window | two clocked latch comparators (NMOS inputs against 0.714·VDD for HIGH, PMOS inputs against 0.288·VDD for LOW) on a 349 kΩ divider, each followed by a ratioed set-reset latch; REF reaches them through one kit inverter and a NAND with EN; 41 devices | thresholds 0.4994 / 0.4753 / 0.5254 V and 0.1994 / 0.1913 / 0.2094 V, latency at most 65 / 88 / 46 ps (window comparator bench) |
| fo4_buf | INVx1 on each ring node, a weak latch, INVx1 and INVx4 to 20 fF | 18.1 µW at 4 GHz into 20 fF at tt (divider bench) |

## Results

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
reason in `signoff/pending`.

## Oscillator tuning

The vco bench runs one ngspice run a band. Each of its five VCTRL points (0.20 to 0.50 V) starts the
ring from its own operating point, because CSN and CSP hold VSN and VSP for several nanoseconds
after a step of VCTRL, and reads one whole period from 0.3 ns on, at 50 trap steps a cycle of the
same point of the band before (at most 10 ps). Band table from the vco bench at tt in run R (the
Results), the ring loaded by both buffers, the wire loads of its port nets and 20 fF on CKOUT
(schematic).

| band | 0.665 V (GHz) | 0.735 V (GHz) | mean K_vco/f (/V), 0.665 / 0.735 V |
|---|---|---|---|
| 0 | 4.332 to 5.912 | 4.760 to 6.354 | 1.04 / 0.96 |
| 1 | 3.623 to 4.996 | 3.992 to 5.378 | 1.07 / 0.99 |
| 2 | 3.000 to 4.151 | 3.319 to 4.481 | 1.08 / 1.00 |
| 3 | 2.641 to 3.658 | 2.927 to 3.956 | 1.09 / 1.00 |
| 4 | 2.226 to 3.081 | 2.475 to 3.340 | 1.08 / 1.00 |
| 5 | 2.023 to 2.800 | 2.252 to 3.038 | 1.08 / 1.00 |
| 6 | 1.813 to 2.510 | 2.023 to 2.727 | 1.08 / 1.00 |
| 7 | 1.679 to 2.321 | 1.873 to 2.524 | 1.08 / 0.99 |

The six vco jobs of run R (schematic) give:

| corner, supply | fmin | fmax | least overlap | band K_vco/f | 4.0 GHz point | ring power there | CPU |
|---|---|---|---|---|---|---|---|
| tt, 0.665 V | 1.6789 GHz | 5.9117 GHz | 13.58 % | 1.04 to 1.09 /V | band 1, 0.284 V, 9.9 %, 1.15 /V | 0.104 mW | 125 s |
| tt, 0.735 V | 1.8729 GHz | 6.3536 GHz | 11.54 % | 0.96 to 1.00 /V | band 2, 0.378 V, 11.4 %, 0.99 /V | 0.152 mW | 118 s |
| ss, 0.665 V | 1.5022 GHz | 5.3024 GHz | 5.46 % | 0.81 to 0.87 /V | band 1, 0.363 V, 10.3 %, 0.85 /V | 0.112 mW | 107 s |
| ss, 0.735 V | 1.6773 GHz | 5.7697 GHz | 4.02 % | 0.76 to 0.82 /V | band 1, 0.257 V, 5.0 %, 0.87 /V | 0.136 mW | 97 s |
| ff, 0.665 V | 1.7733 GHz | 6.1521 GHz | 24.71 % | 1.35 to 1.37 /V | band 1, 0.287 V, 12.9 %, 1.47 /V | 0.103 mW | 159 s |
| ff, 0.735 V | 1.9836 GHz | 6.5270 GHz | 21.94 % | 1.25 to 1.26 /V | band 2, 0.343 V, 18.6 %, 1.30 /V | 0.147 mW | 167 s |

Band means of K_vco/f lie between 0.76 and 1.37 /V over every corner and supply (1.80:1), and
between 0.83 and 0.90 /V at ss, −40 °C and 0.665 V (vco bench on d0a0756; at 0.735 V that point's
bias run stops with "Timestep too small", see Crossings). At ff the band means (1.25 to 1.37 /V) and
the 4.0 GHz point at 0.665 V (1.47 /V) lie above the 1.2 /V aim, which stays in the pending list:
the fixed share is kept small at ff so that band 7 stays within 2.5 GHz with fast devices hot. The
fixed share of the starving current is a copy of the VCTRL branch with its gate at 0.7 VDD,
which follows the resistors' spread and the NMOS threshold as the VCTRL share does, plus 24 VBC
units less 9 VBN units. With 44 VBC units less 20.5 VBN units and no copy it left K_vco/f at 0.58 to 0.64 /V at ss,
−40 °C and 0.665 V (see the failure note on the tuning gain there). The oscillator gain still
follows VBN closely. Three VBN units move K_vco/f at ss and 0.735 V by 21 to 32 %, an estimate from
vco_bias operating points mapped onto the vco bench's tuning points on f877194.

The capacitors move no band edge by more than 0.2 %. In run R the lowest points of bands 5 to 7
stalled under trap at ff (band 7 at 0.20 to 0.35 V at 0.735 V, at 0.20 and 0.275 V at 0.665 V) and
band 6 at 0.20 V at tt and 0.665 V, and ran again under gear.

![tuning curves at tt, 0.665 V (schematic; the vco bench of run R)](tuning_tt.png)

### The fast hot crossing

At ff, 125 °C and 0.735 V, a crossing of the supply and temperature ranges outside the three
corners, the vco bench (run R, schematic) gives band 7 at 2.333 GHz at VCTRL 0.20 V and 2.3665 GHz
at the window comparator's low threshold (0.288·VDD, 0.2117 V), and the model's cold start at
M = 10 there calibrates and locks at band 7 and TRIM 9 with 0.7856 MHz and 82.23° (model_hot bench,
run R). The project rows range_low_hot and calibration_hot judge this crossing. The ring runs about
14 % faster hot than cold at the same current with fast devices, so the fixed share of its
starving current must fall when hot there. The copy of the VCTRL branch in that share grows with
the resistors' spread and the low threshold, so it is 10 fins on 110 kΩ, and the VBN units that
come back out, which grow hot and are largest at slow devices, are 9. DC operating points of
vco_bias alone (VBN and VBC held at the vco bench's settled values, a deck run outside the benches)
put the VSN diode current at the window's low threshold at 16.77 µA cold and 17.12 µA hot at ff and
0.735 V (see the failure note on the slowest band with fast devices hot, and the attempt record on
the ring's bottom with fast devices hot).

### Wire loads doubled

The layout step doubles every wire load (cwire 0.30 fF) and reports the margins at ss, where the
ring is slowest. The vco bench at ss and 0.665 V with cwire 0.30 fF (run R, schematic) gives 1.4457
to 4.2001 GHz and 7.24 % (94 CPU-s), so the top is 5.0 % above 4.0 GHz, against 5.3024 GHz at the
nominal wire load, and the 4.0 GHz point lies in band 0 at VCTRL 0.426 V, 49 mV below the window
comparator's top threshold there. Before the ring's fixed-share copy the same run (`signoff sim`
on 20a1ff5) gave 1.3196 to 4.0191 GHz and 11.63 % at 0.665 V, and 1.5409 to 4.4863 GHz and 7.89 %
at 0.735 V. Band 0 loses the most because every band switch is open in it, so each ring output
carries, besides its own wire and that of the net between stages, the wire on the bottom plate of
every band capacitor. The project row range_high_ss holds this top at 4.0 GHz. A ring with 15 %
margin there has not been found, and the attempt record on the ring's top with the wire loads
doubled gives what was tried. Every bench of the sign-off at ss with the wire loads doubled is one `make wire2` run on 77faff3
(schematic, eight jobs, 2 892 CPU-s in all), before the ring's fixed-share copy, Cc of 17 pF and
the trim's 0.70 MHz aim, and it has not been repeated on this design. The nominal column is run L
at ss, of the same revision's design.

| row | limit | 0.15 fF (run L) | 0.30 fF (make wire2) | margin moved |
|---|---|---|---|---|
| range_low | ≤ 2.5 GHz | 1.5951 GHz | 1.5409 GHz | 36.2 % to 38.4 % |
| range_high | ≥ 4.0 GHz | 5.0626 GHz | 4.0191 GHz | 26.6 % to 0.5 % |
| band_overlap | ≥ 2 % | 6.35 % | 7.89 % | 4.35 to 5.89 points |
| lock_tt, lock_all | locked | locked | locked, band 0 at VCTRL 0.5314 V | none |
| freq_error | within ±0.5 % | +0.0663 % | −0.0104 % | none to speak of |
| spur (stretch) | ≤ −35 dBc | −36.10 dBc | −40.84 dBc | 1.1 to 5.8 dB |
| whole_response | 1 | 1 | 1 | none |
| power | ≤ 3 mW | 0.4353 mW | 0.4481 mW | 2.565 to 2.552 mW |
| model_agreement | ≤ 20 % | 2.73 % | 4.09 % | 17.3 to 15.9 points |
| freq_error_mismatch | within ±1 % | run at tt only | −0.3866 to +0.1388 % | 0.61 points left |
| bandwidth | 0.5 to 1 MHz | 0.7126 to 0.8419 MHz | 0.6824 to 0.8650 MHz for M = 10 to 15; M = 16 ends in cal_fail | lost at M = 16 |
| phase_margin | ≥ 50° | 82.24° to 83.63° | 81.90° to 83.83° for M = 10 to 15 | lost at M = 16 |
| relock | ≤ 4 µs | 0.5739 µs | 0.4950 µs | none |
| drift_error (project) | ≤ 0.5 % | 0.1849 % | heated run loses lock (26.1 %), cooled run never calibrates | lost |
| range_high_ss (project) | ≥ 4.0 GHz | 4.0191 GHz (the row runs at 0.30 fF) | 4.0191 GHz | 0.5 % |
| divider_speed (project) | 0 | 0 | 0 | none |
| charge_current_temperature, charge_current_ripple (project) | 0.95 to 1.05, ≤ 0.05 % | 1.0185, 0.0057 % | 1.0186, 0.0058 % | none |

Band 0 reaches only 3.9129 GHz at the top of the tuning range (VCTRL 0.50 V) in the loop bench's own
ring fit, against 4.0191 GHz in the vco bench, whose settled bias differs. The settling and whole
runs therefore lock with VCTRL at 0.53 V, above the window comparator's top threshold, and in the
model with the logic the cold start at M = 16 reads every band short of 4.0 GHz and ends in
cal_fail, as do both drift cases. These misses stand in the pending list (`wire_loads_doubled`,
`wire2_ring_top`).

## Settling run

The settling run (`loop` bench) fits the loop model at the corner and then runs the transistor
converter side with the fitted oscillator until the lock condition has held at two comparisons in
a row, and for eight comparisons at most. The characterisation takes the bias from a settled run,
tunes the ring at the band that holds 4.0 GHz, measures the OTA, and characterises the converter
as described below.

### Converter characterisation

The converter's hold and its small-signal slope at lock are measured once a corner, and the
settling run's model, the whole bench's model and the model bench all use them. One Y phase is run
from the Y-phase preset with the transistor converter side, the amplifier and the ring's bias on
VCTRL as in the settling deck (`benches/loop_converter.sp`). DIV comes from a PWL source through
1 kΩ with 30 ps edges instead of the fitted oscillator, so its windows do not follow VCTRL. VCTRL
starts at the fitted curve's lock level and both holds at the estimate I_C (T − 0.6 ns) / C1. DIV's
first rising edge comes where REF falls and starts the first ramp, and the six windows after it
are T, T − 0.75 %, T + 0.75 %, T + 0.75 %, T − 0.75 % and T. The run stops 1 ns after the last edge,
26 ns in all.

C1's level before a redistribution is set by the window that charged it, so each redistribution
after the first (whose ramp starts from the preset state) gives one point. The hold at equal
periods and the slope at lock are the least-squares line through the five points, read at a window
of one REF period. The level also rises by about 0.018 of the holds' own rise (with both holds preset
56 mV higher at tt, every level rose by 0.018 of VY's change before it). The holds close in
through the run, so the windows pair off about its middle to keep that out of the slope. The slope
still comes out about 1 % below the three-phase method's, whose phases let VY follow each level. τ is the mean width of INT's low pulses.
The coupling is VX's change over VY's from the start of the run to the end of the last
redistribution. The run fails if a redistribution is missing or if its window lies more than 5 ps
from the source's. The models start the ramp at the intercept T − hold/slope rather than at τ, so
that their hold and their slope are both the converter's.

Figures of the characterisation (schematic, `signoff sim` of a command bench that settles the
bias, fits the ring and runs the characterisation, on c7ea4af at each corner). The three-phase
method that it replaced, with the fitted oscillator stepped in three separate Y phases, gave the
figures in parentheses in run I.

| figure | tt | ss | ff |
|---|---|---|---|
| C1's level at T − 0.75 % (3.970 ns) | 389.15, 389.40 mV | 323.40, 323.25 mV | 440.76, 441.38 mV |
| C1's level at T | 392.53 mV | 326.25 mV | 444.59 mV |
| C1's level at T + 0.75 % (4.030 ns) | 395.50, 395.63 mV | 329.30, 329.29 mV | 447.46, 447.69 mV |
| hold at equal periods | 0.3924 V (0.3925) | 0.3263 V (0.3263) | 0.4444 V (0.4445) |
| slope at lock | 0.1042 V/ns (0.1055) | 0.0984 V/ns (0.0994) | 0.1076 V/ns (0.1087) |
| mean slope hold / (T − τ) | 0.1148 V/ns | 0.1067 V/ns | 0.1220 V/ns |
| τ (INT low) | 0.581 ns (0.581) | 0.943 ns (0.943) | 0.357 ns (0.357) |
| VX's change over VY's | 0.250 (0.253) | 0.278 (0.284) | 0.233 (0.234) |
| CPU of the run and its amplifier balance | 50 s (270) | 45 s (253) | 60 s (359) |

The slope at lock is 0.91, 0.92 and 0.88 of the mean slope hold / (T − τ) at tt, ss and ff, because the
charging current sags as C1 rises towards the end of its ramp. The model bench took that mean
slope before this revision, so its loop gain before trim was high by up to a fifth, while the loop
benches took the chord of C1's level over the whole run's 2 % step (0.105 V/ns at tt), which lies
close to the slope at lock. The settling run's figures below are run R's, with the slope at lock.

The run starts from an operating point with the sequencer at the start of a Y phase, the holds at
the measured lock hold, VCTRL 0.5 % fast on the fitted curve, DIV half a REF period away from REF,
and the bench's drivers held at their levels of time zero. REF reaches the IP through 1 kΩ from a
source with 30 ps edges (18 ps from 20 to 80 % at REF), and DIV comes from the fitted divider
through 1 kΩ. The frequency error of each comparison is the oscillator's phase advance between the
ends of successive Y phases. The static error is the limit of the geometric series that the last
three changes of that error describe, so it differs from the last comparison by the extrapolation
given below. The lock condition holds at a comparison when its error is within 0.5 % and its
change from the comparison before is below 0.05 %. The run counts as locked when that condition
has held at the last two comparisons and the static error is within 0.5 %.

The run stops once the lock condition has held at two comparisons in a row, over at least the four
comparisons that the static error needs, or after eight comparisons. A comparison takes 17 REF
cycles (18 at some phases of DIV) and the loop's time constant is 40 to 60 cycles, so each
comparison leaves 0.65 to 0.75 of the error before it. The second comparison shows that the first
small change was not a swing of a ringing error through its final value, and the two changes give
the ratio from which the static error is extrapolated. With a change below 0.05 % and a ratio of
at most 0.75 the extrapolation is at most 0.15 %. From the 0.5 % start even a loop of 60 cycles
meets the condition twice by its sixth comparison, so the cap of eight comparisons (145 REF cycles,
2.4 time constants of that loop) leaves two comparisons of margin. A run that reaches the cap
without the count reads as not locked.

ngspice cannot resume this deck after a halt of its transient, so the run is taken in segments of
whole REF cycles. The first segment (81 cycles) holds the end of the preset Y phase, about 8.5
cycles in, and four comparisons after it. Each later segment starts from the node voltages held at
the end of the one before, as a restart after a stall does, and runs to the first whole cycle a
quarter period past 18 cycles after the last end, so it holds one more comparison.

A run whose VCTRL moves 10 mV from its start, twice a healthy run's travel, is stopped and reads as
not locked. The spur is the narrow-band FM sideband of the VCTRL ripple's fundamental at the
comparison rate over the last three comparisons, times K_vco. A run that stalls with "Timestep too
small" is restarted on the last REF rising edge before the stall from the node voltages held there
(see Simulation notes), and the table gives each stall.

Figures from the loop bench in run R at each corner (schematic with the fitted oscillator).

| figure | tt | ss | ff |
|---|---|---|---|
| band, K_vco/f | band 2, 0.977 /V | band 1, 0.839 /V | band 2, 1.264 /V |
| hold at equal periods, τ | 0.3924 V, 0.581 ns | 0.3263 V, 0.943 ns | 0.4444 V, 0.357 ns |
| converter gain at lock | 0.4185 V | 0.3893 V | 0.4320 V |
| OTA gain, gm1/Cc | 77.1 dB, 1.325e+07 /s | 63.8 dB, 1.288e+07 /s | 79.0 dB, 1.351e+07 /s |
| model time constant, bandwidth at TRIM 16 | 46.2 cycles, 0.857 MHz | 59.4 cycles, 0.668 MHz | 33.9 cycles, 1.165 MHz |
| REF cycles run, segments | 112 in 3 segments | 114 in 3 segments | 112 in 3 segments |
| stalls restarted | none | one at 33.85 ns | none |
| error per comparison (%) | +0.3874 +0.2418 +0.1438 +0.0846 +0.0508 +0.0305 | +0.4043 +0.2872 +0.1974 +0.1353 +0.1086 +0.0944 | +0.3661 +0.1858 +0.0718 +0.0216 +0.0091 +0.0087 |
| model from the same start (%) | +0.3577 +0.2375 +0.1578 +0.1049 +0.0698 +0.0468 | +0.3904 +0.2900 +0.2159 +0.1605 +0.1194 +0.0900 | +0.3134 +0.1745 +0.0977 +0.0555 +0.0323 |
| static error | +0.0017 % (extrapolated by −0.0288 %) | +0.0813 % (extrapolated by −0.0131 %) | +0.0086 % (extrapolated by −0.0001 %) |
| VCTRL ripple, spur | 99.57 µV, −37.58 dBc | 135.35 µV, −35.73 dBc | 149.45 µV, −31.80 dBc |
| locked | 1 | 1 | 1 |
| CPU of the run / job | 598 / 745 s | 800 / 945 s | 660 / 843 s |

Each job computed its own characterisation. The run holds TRIM 16, where the model's bandwidth is
0.668 to 1.165 MHz, above the trimmed loop's at tt and ff, and every run ended after six
comparisons. The run at ss stalled once, at 33.85 ns, and went on from REF cycle 7 under gear.

![settling run at tt (schematic with the fitted oscillator; the loop bench of run R)](settling_tt.png)

## Whole transistor run

The whole transistor run (`whole` bench) takes the corner's characterisation (computed once with
the settling run's) and then runs every analog block on transistors for 12 REF cycles from a preset
Y phase, with VCTRL set 2 % fast on the fitted curve. The Y phase starts at DIV's first rising edge
and ends where PHY falls. The starting error is the frequency error of the run's first two DIV
periods. `response_ok` is 1 when every whole DIV period counts 16 and VCTRL then moves against
that error by at least 0.1 mV. A run that starts within 0.5 % of lock has no sign to judge and
fails.

`agreement_pct` compares the change of VY over that Y phase with the change that the model bench's
own ngspice deck gives, with the model bench's figures at the corner. The model runs with the codes
held (band, TRIM 16, M = 16) and no logic acting, and it starts at the run's own state: VCTRL where
the band's fitted curve gives the starting error, both holds at the run's values, DIV's first
rising edge at the run's and REF in the run's phase. The bench also prints the change of VX over
the Y phase and VCTRL's change at the end of each of the model's phases against the run's. The
IP's power is taken with the oscillator near 4.0 GHz without the logic, whose own power comes from
the flow bench (see Logic implementation).

Figures from the whole bench in run R (schematic against the model bench's ngspice deck).

| figure | tt | ss | ff |
|---|---|---|---|
| band, preset VCTRL | 2, 0.4373 V | 1, 0.4081 V | 2, 0.3577 V |
| CKOUT over the run | 4.0747 GHz | 4.0746 GHz | 4.0687 GHz |
| DIV counts | 12 of 12 periods count 16 | 12 of 12 periods count 16 | 12 of 12 periods count 16 |
| error of the first two DIV periods, where the model starts | +2.040 % | +2.013 % | +1.926 % |
| change of VY over the Y phase, transistors / model | −7.421 / −7.752 mV | −7.084 / −7.111 mV | −6.649 / −7.523 mV |
| agreement | 4.26 % | 0.37 % | 11.62 % |
| change of VX over the Y phase, transistors / model | −2.025 / +0.000 mV | −2.080 / +0.000 mV | −1.954 / +0.000 mV |
| VCTRL after the Y phase | −1.193 mV | −1.173 mV | −1.017 mV |
| VBC first / last REF period | 440.80 / 440.81 mV | 445.28 / 445.28 mV | 454.26 / 454.27 mV |
| VBN first / last REF period | 258.03 / 258.05 mV | 260.11 / 260.13 mV | 257.02 / 257.04 mV |
| power | 0.3965 mW | 0.4260 mW | 0.3874 mW |
| response_ok | 1 | 1 | 1 |
| CPU of the run / job | 584 / 779 s | 448 / 646 s | 809 / 1092 s |

No run stalled.

Each whole job computes its own characterisation, and takes the model's table of its one held
band from its own ring fit.

Three faults of the earlier runs were found and mended on the way to these figures. An open band
switch's bottom plate floated, was pumped below VSS by the ring's swing and loaded the ring less and
less over tens of nanoseconds, so a 1 MΩ resistor now sits across every band capacitor. The ring's
start moved VBC and VBN by 2 to 2.5 mV, worth 3.7 % of frequency through the starving current's
difference of two shares, so vco_bias now carries 2 pF on each, which leaves a drift of about 0.6 %
over 28 ns and keeps the bias's cold start within the logic's wait. The band runs that fit the
oscillator lacked the wire loads of the ring's port nets, which made the fit 1.7 % fast.

The bias holds still through the run (VBC within 0.01 mV), because the decks start in the settled
bias's phase of REF. At ff the ring inside the core runs 0.07 % slower than the band run's fit at
the preset VCTRL, so the run's step there is 1.93 %. The model starts at the step that the run's first two DIV periods
give, and the difference of the band run's deck from the core is listed as pending
(`whole_step_ff`). At ff the transistors' correction is 0.88 of the model's, because C1's level
bends over the run's step (see Converter characterisation).

VX, which no redistribution touches in Y, follows about a quarter of every step of VY through the
OTA's input capacitance (512 fins a side against 100 fF holds). The model leaves that coupling out
and still gives VCTRL's change over the Y phase within 0.5 mV of the run's, so the row is met
without it.

![whole transistor run at tt, 12 REF cycles (schematic; the whole bench of run R)](lock_transient.png)

### 48-cycle run

The `whole48` bench of `sweeps/celfvc_long.toml` (`make loop48`) runs the same deck for 48 REF
cycles, three comparisons. It was run at tt alone (`signoff sim` on 5b10fde, schematic, before the
bias lines' pole, vc_window and the matched bias), in 4 026 CPU-s, of which the run itself took
3 661 s. Every one of its 48 DIV periods counted 16, CKOUT ran at 4.0553 GHz and the whole core
drew 0.3964 mW. VCTRL against the model bench's ngspice deck started at the run's state:

| time into the first Y phase | VCTRL, transistors | VCTRL, model | difference |
|---|---|---|---|
| 31.92 ns | −1.858 mV | −1.978 mV | +0.120 mV |
| 67.07 ns | −4.783 mV | −5.275 mV | +0.492 mV |
| 102.74 ns | −7.970 mV | −8.183 mV | +0.213 mV |
| 139.07 ns | −10.500 mV | −10.597 mV | +0.097 mV |
| 173.92 ns | −12.744 mV | −12.588 mV | −0.156 mV |

The runs at ss and ff were made on 20a1ff5 (`make loop48`, schematic, before the window
comparator was placed on VCTRL). At both corners every one of the 48 DIV periods counted 16, and
the first Y phase moved VX by about 0.29 of VY's change, which the model leaves out.

| | ss | ff |
|---|---|---|
| CKOUT | 4.0521 GHz | 4.0326 GHz |
| starting error from the first two DIV periods | +1.920 % | +1.454 % |
| VY over the first Y phase, transistors / model | −6.695 / −6.958 mV | −4.884 / −5.997 mV |
| VX over the first Y phase, transistors / model | −1.983 / 0 mV | −1.426 / 0 mV |
| power of the whole core | 0.4325 mW | 0.3819 mW |
| CPU of the run / job | 1 336 / 1 445 s | 2 266 / 2 405 s |

VCTRL against the model at the ends of the phases (transistors, model, difference):

| ss | | ff | |
|---|---|---|---|
| 32.36 ns | −1.920, −2.435, +0.516 mV | 31.90 ns | −0.990, −0.970, −0.020 mV |
| 67.40 ns | −4.522, −5.134, +0.612 mV | 66.86 ns | −2.685, −3.375, +0.690 mV |
| 103.27 ns | −6.888, −7.378, +0.490 mV | 99.16 ns | −4.775, −5.372, +0.597 mV |
| 139.40 ns | −9.093, −9.454, +0.361 mV | 134.86 ns | −6.327, −6.915, +0.588 mV |
| 174.47 ns | −10.820, −11.059, +0.239 mV | 170.68 ns | −7.951, −8.297, +0.346 mV |

## Model

The model bench (`model`) characterises the blocks at the corner and then runs the behavioural
ngspice loop with fll_ctrl in it. The characterisation takes the settled bias at TRIM 16, tunes the
ring in all eight bands at VCTRL 0.20, 0.35 and 0.50 V, measures the OTA at common modes from 0.25
to 0.55 V in 0.05 V steps in one DC and one AC deck (gain, offset, gm1/Cc, the zero of Rz and Cc,
the output's rails), takes the converter's hold,
slope at lock and τ from the characterisation that the loop benches use (see Converter
characterisation), measures the divider's delay from CK to DIV at 4 GHz, and takes the bias lines' pole from an AC run
of vco_ring from VCTRL at 0.20, 0.35 and 0.50 V (VBN and VBC held at the settled bias). VSP follows
VSN through a second diode, so its lag holds both poles. The single pole that lags as much as VSP at
1 MHz stands for the lines, which bounds the ring's own lag from above, and it is interpolated in
VCTRL for each M.

The loop holds a phase-domain Verilog-A oscillator fitted in every band, behind a first-order lag
at the slowest of the three poles, which drives a
behavioural divider that emits DIV edges after the measured delay, so the time points follow REF
and DIV rather than the ring. XSPICE's `d_osc` ignores its own delays, so the delay is a buffer
after it. The OTA is a B-source integrator whose gm1/Cc, leak (its finite DC gain), offset and
zero follow the holds' common mode (VX + VY)/2 through the measured table, held flat beyond its
ends, and stop at the measured rails. PRE pulls VCTRL to VPRE. It drives VCTRL through 100 Ω onto the wire load, so
the few femtofarads of vco_bias and of the window comparator would add a time constant under a
picosecond and are left out, as is the comparator's kickback. A window comparator sets vc_high and
vc_low at 0.50 and 0.20 V. fll_ctrl is compiled from its source by Icarus and co-simulated through `d_cosim`. The
converter's sequence and its update V_hold += share·(V_ramp − V_hold) run in Verilog beside
fll_ctrl, from exact edge times, because a switched-capacitor B-source converter cost five times
as much. The ramp is the slope at lock times the charging units times the window less the
intercept T − hold/slope.

Each M from 10 to 16 starts cold, runs band search and trim to cal_done within 56 000 REF cycles,
which hold four trim passes, and is judged 3 µs later. The bench `model_cold` runs the same script
at ss, −40 °C and 0.665 V without the drift cases. It counts each M that reaches cal_done with lock
in `calibrated_ratios` (project row `calibration_cold`), and a ratio that ends in cal_fail is
counted there rather than ending the run. The bench `model_hot` runs the cold start at M = 10 alone, at ff,
125 °C and 0.735 V, and counts it the same way (project row `calibration_hot`).

The bandwidth is the unity-gain frequency of the loop gain, where the open-loop gain falls to 1.
The closed-loop −3 dB frequency from the reference to the output lies above it, because the phase
lag of the loop's sampling delays leaves the closed-loop gain above −3 dB at the unity-gain
frequency. fll_ctrl's trim aims K_v at 2π·0.70 MHz. After trim the unity-gain frequency lands from
3 % below to 21 % above that aim (run R), most above it at tt and ss, so the aim sits below the
middle of 0.5 to 1 MHz. The bandwidth and phase margin come from the loop's transfer function with the logic's
final codes, gm1/Cc at the settled holds' common mode, K_vco/f at the settled VCTRL, the measured τ1 and divider delay, the OTA's zero, the bias lines'
pole, and the worst of 16 DIV lags. They are cross-checked against the overshoot of the comparison errors after the trim's
last STEP release. At M = 12 the bench then writes M = 13, and `relock_us` runs from that write
until the oscillator stays within 0.5 % of 3.25 GHz. The Python model's figures are printed beside
each M. It has no zero, so its margin differs by a degree or two.

Figures from the model and model_cold benches in run R (model, fitted at each point to schematic
block runs). Each cell gives the band and TRIM after the trim, the holds' common mode there, and
the bandwidth and phase margin of the ngspice model's transfer function. The Python model agrees
on the bandwidth within 0.001 MHz.

| M | tt | ss | ff | ss, −40 °C, 0.665 V |
|---|---|---|---|---|
| 10 | band 5, TRIM 13, 0.319 V: 0.841 MHz, 81.4° | band 3, TRIM 15, 0.306 V: 0.850 MHz, 82.1° | band 7, TRIM 9, 0.250 V: 0.758 MHz, 81.8° | band 4, TRIM 16, 0.345 V: 0.734 MHz, 83.2° |
| 11 | band 4, TRIM 13, 0.319 V: 0.841 MHz, 81.4° | band 3, TRIM 14, 0.285 V: 0.684 MHz, 83.9° | band 6, TRIM 9, 0.250 V: 0.747 MHz, 81.9° | band 3, TRIM 15, 0.323 V: 0.720 MHz, 83.2° |
| 12 | band 4, TRIM 14, 0.343 V: 0.834 MHz, 81.5° | band 2, TRIM 16, 0.326 V: 0.840 MHz, 82.3° | band 5, TRIM 9, 0.250 V: 0.754 MHz, 81.8° | band 3, TRIM 15, 0.323 V: 0.696 MHz, 83.5° |
| 13 | band 3, TRIM 12, 0.294 V: 0.786 MHz, 82.0° | band 2, TRIM 17, 0.347 V: 0.784 MHz, 83.0° | band 4, TRIM 9, 0.250 V: 0.757 MHz, 81.8° | band 2, TRIM 15, 0.323 V: 0.709 MHz, 83.4° |
| 14 | band 3, TRIM 12, 0.294 V: 0.736 MHz, 82.6° | band 1, TRIM 14, 0.285 V: 0.785 MHz, 82.8° | band 3, TRIM 9, 0.250 V: 0.798 MHz, 81.3° | band 2, TRIM 15, 0.323 V: 0.687 MHz, 83.7° |
| 15 | band 2, TRIM 12, 0.294 V: 0.771 MHz, 82.2° | band 1, TRIM 15, 0.306 V: 0.757 MHz, 83.2° | band 3, TRIM 9, 0.250 V: 0.762 MHz, 81.7° | band 1, TRIM 17, 0.366 V: 0.793 MHz, 82.3° |
| 16 | band 2, TRIM 12, 0.294 V: 0.727 MHz, 82.7° | band 1, TRIM 15, 0.306 V: 0.680 MHz, 84.0° | band 2, TRIM 9, 0.250 V: 0.785 MHz, 81.5° | band 1, TRIM 16, 0.345 V: 0.740 MHz, 83.0° |
| relock 12 to 13 | 0.2617 µs, band 4 to 3 | 0.5093 µs, band 2 to 2 | 0.3487 µs, band 5 to 4 | 0.1552 µs, band 3 to 2 |
| drift_error | 0.2066 % | 0.1886 % | 0.1874 % | not run |
| bench CPU | 594 s | 465 s | 817 s | 840 s |

The trim takes one to four passes (cal_done near 55, 103, 150 or 197 µs). Its codes span 9 to 17
over the four points, so the holds after trim stay between 0.250 and 0.366 V, where gm1/Cc is
within 3 % of its peak at every point. At ff every M ends at TRIM 9 with the holds at 0.250 V, the
amplifier table's lowest common mode, and with fast devices at 125 °C and 0.735 V M = 10 ends at
TRIM 9 with the holds at 0.2416 V, below it, where the model holds gm1/Cc at the table's value
(1.695e7 /s, which rises towards the table's low end there; model_hot bench, run R). Over the trim
spread below, the starts at ff end at TRIM 8 to 10, and the four at TRIM 8 leave the holds at
0.2222 V. The relock
from M = 12 to 13 takes 0.16 to 0.51 µs over the four points, through the band change and its
preset.

Each of the loop, whole and model jobs runs its own characterisation.

### Trim spread at fast devices

The model bench starts each M once, so it samples one phase of the DIV edges against the trim's
count windows for each ratio. Each window is counted to within one DIV edge, and with fast devices
the trim needs its lowest codes, where its first estimate, taken at TRIM 16 on the shortest summed
lag, lies nearest the lowest code it accepts (see the Trim section of the fll_ctrl reference page).
The bench `trim_spread` (`make trim_spread`, in `sweeps/celfvc_long.toml`, outside CI) runs the
model bench's cold start twelve times at every M, with the ring's speed shifted evenly from −0.2
to +0.2 % of its fit. The shift moves VCTRL at lock by about 2 mV, and it moves where the
DIV edges fall against the windows. Each start is judged 3 µs after cal_done, without the relock,
and counts as missed unless it shows cal_done and lock there. Figures from `make trim_spread` on
71f6d9a (model fitted to schematic block runs at each point; 65.7 and 61.6 CPU-minutes, four starts
at a time in each of the two jobs):

| M | ff, −40 °C, 0.735 V | ff, 125 °C, 0.735 V |
|---|---|---|
| 10 | 12 of 12, TRIM 8 to 10, 0.674 to 0.835 MHz, ≥ 80.9° | 12 of 12, TRIM 9 and 10, 0.784 to 0.870 MHz, ≥ 81.3° |
| 11 | 12 of 12, TRIM 9 and 10, 0.746 to 0.824 MHz, ≥ 81.0° | 12 of 12, TRIM 10 to 12, 0.778 to 0.929 MHz, ≥ 80.8° |
| 12 | 12 of 12, TRIM 8 and 9, 0.671 to 0.755 MHz, ≥ 81.8° | 12 of 12, TRIM 9 to 11, 0.689 to 0.842 MHz, ≥ 81.7° |
| 13 | 12 of 12, TRIM 9 and 10, 0.756 to 0.834 MHz, ≥ 80.9° | 12 of 12, TRIM 9 to 11, 0.702 to 0.857 MHz, ≥ 81.6° |
| 14 | 12 of 12, TRIM 9 and 10, 0.797 to 0.881 MHz, ≥ 80.3° | 12 of 12, TRIM 9 to 11, 0.710 to 0.866 MHz, ≥ 81.5° |
| 15 | 12 of 12, TRIM 8 and 9, 0.677 to 0.763 MHz, ≥ 81.7° | 12 of 12, TRIM 9 to 11, 0.654 to 0.797 MHz, ≥ 82.2° |
| 16 | 12 of 12, TRIM 9 and 10, 0.784 to 0.867 MHz, ≥ 80.5° | 12 of 12, TRIM 9 to 11, 0.721 to 0.879 MHz, ≥ 81.3° |
| all | 84 of 84, 0.6712 to 0.8810 MHz, 80.35° to 82.73° | 84 of 84, 0.6536 to 0.9288 MHz, 80.81° to 83.73° |

In four starts (M = 12 and 16 at −40 °C, M = 10 and 14 at 125 °C) an estimate below 7, taken at
TRIM 16 or 14, sent the trim to code 8, and the next pass ended them at TRIM 8 or 9. The widest
bandwidth, 0.929 MHz at M = 11 at 125 °C, comes from a start whose second pass, at TRIM 13,
computed 12 and ended there. The four starts at TRIM 8 leave the holds' common mode at 0.2222 V,
below the amplifier table, where the model holds gm1/Cc at its value at 0.25 V (pending row
`ota_input_range`).

### Temperature drift

The ring slows by about 12 % from −40 to 125 °C, while the trim is taken once, at the temperature
of the cold start. The model's oscillator takes a speed factor against its fit, and the drift case
runs M = 16 twice at each corner. Heated, the part is cold-started with the ring at its fit and,
2 µs after cal_done, the ring slows by 12 % over 16 µs and is then held for 8 µs. Cooled, it starts
12 % slow and speeds up to its fit. The ramp is far faster than any package heats, so its tracking
error bounds a real part's. VCTRL follows the ring until the window comparator holds vc_high or
vc_low for a lock window, and fll_ctrl then picks the band again among the neighbours and relocks.
The bench prints every loss of lock after the first lock and the longest stay of VCTRL within
10 mV of the amplifier's rails, and `drift_error_pct` is the worst error of any comparison that
overlaps no relock (project row `drift_error`, at most 0.5 %).

## Mismatch

The mismatch bench (`mismatch`) runs cgm_bias, ichg_dac, fvc, fvc_seq and the OTA at tt with 16
fixed seeds. Every device of the five cells, the kit gates inside fvc_seq included, gets its own
`delvtrand`, drawn in Python from the seed and written into a copy of the netlist. A device of n
fins gets vt_sigma·√(2/n) with vt_sigma = 15 mV, and a device of two fins or fewer gets 15 mV
(Pelgrom), which is why every array of identical units is drawn as one device of the summed fins.

Each seed's bias and DAC first run alone from the nominal settled state until the mean of Ic over
the last four REF periods moves by less than 0.1 % from the four before, and by less than 0.2 % in
the four before those. The second condition keeps a turning point of Ic, where the drift passes
through zero, from passing as settled. The first run lasts 16 periods and each later one as long
as the decay of the drift predicts, at most 12, restarted from every node voltage of cgm_bias at a
whole REF period. A seed that has not settled after 160 periods fails. The drift that is left
moves Ic by about 0.2 % more, and the seed's error by that share of itself. This deck alone runs
at a charge tolerance of 1e-16, which moved seed 1's settled Ic by 1e-5 of itself against 1e-17.

Every conversion run reads two redistributions. DIS leaves a residue of about 3.7 mV on C1, and
every ramp but the first of a run starts from it, so the first redistribution aims about 1 % low
and only brings the hold in. A phase's balance is the hold after the second redistribution,
extrapolated by the share that the second redistribution closes. Two nominal X runs started at
0.390 and 0.396 V give that share, the nominal balance, τ and the gain. Each seed then runs an X
phase from reset and a Y phase from the Y-phase preset, both from its settled bias and from holds
at 0.396 V scaled by its Ic, with DIV on REF's edges. Because both runs start from the same hold,
most of the extrapolation is common to X and Y, and the part that reaches dV is printed as a share
of the error. A DC servo around the OTA alone gives its offset Vos at the X balance, and the error
is (dV + Vos)/G, G being the seed's V·T/(T − τ). Each seed's error is printed and judged.

The converter runs start at a 20 ps step limit. A run that stalls is repeated at 5 ps, and the
other phase of the seed is then repeated at 5 ps as well, because the hold read at another step
limit moves by up to 0.16 mV (seed 2's Y phase, 20 ps against 5 ps). Run at 100 ps on 476b277,
the seeds that ran at one step limit in both runs gave errors within 0.018 % of those below, and
seeds 377 and 1597, repeated here at 5 ps, moved by 0.031 and 0.023 %. That is the resolution of
the figures.

On the present design (Cc of 17 pF and the ring's fixed-share copy) the mismatch bench in run R
(schematic, 955 CPU-s) gives −0.2693 to +0.2375 %, worst seed 1597 at −0.2693 % against the 1 %
limit, and every seed's error within 0.021 % of the table below. The table is from `signoff sim`
of the mismatch bench at tt on aec3644 (schematic, 1 663 CPU-seconds and 1 664 s of wall time for
the bench), where the worst seed was 1597 at −0.2684 %.
The nominal seed gives +0.0096 %, with the second redistribution closing 0.4169 of the gap and a
balance of 0.39349 V. The extrapolation beyond the second redistribution reaches at most 0.0280 %
of a seed's error.

| seed | periods | drift (%) | Ic (µA) | hold (V) | dV (mV) | Vos (mV) | extrapolation (%) | error (%) |
|---|---|---|---|---|---|---|---|---|
| 1 | 55 | +0.0798 | 8.5914 | 0.26892 | +0.0984 | −0.1834 | +0.0132 | −0.0270 |
| 2 | 32 | −0.0540 | 10.6203 | 0.32393 | +0.0072 | +0.8790 | +0.0189 | +0.2338 |
| 3 | 36 | +0.0860 | 16.3585 | 0.48698 | −0.0812 | −0.0624 | +0.0039 | −0.0252 |
| 5 | 48 | −0.0813 | 10.5368 | 0.32452 | +0.0918 | +0.7238 | +0.0280 | +0.2148 |
| 8 | 28 | +0.0378 | 13.0648 | 0.39476 | −0.0195 | −0.9751 | −0.0095 | −0.2153 |
| 13 | 35 | −0.0769 | 12.3519 | 0.37512 | −0.0563 | +0.2942 | −0.0011 | +0.0542 |
| 21 | 37 | +0.0822 | 14.8731 | 0.44465 | +0.0031 | −0.5033 | −0.0032 | −0.0961 |
| 34 | 44 | −0.0967 | 13.3265 | 0.40353 | −0.0212 | −0.8561 | −0.0024 | −0.1858 |
| 55 | 44 | +0.0798 | 15.8929 | 0.47110 | −0.0205 | −0.4953 | +0.0071 | −0.0936 |
| 89 | 40 | −0.0229 | 12.7784 | 0.38857 | +0.0015 | +0.4799 | +0.0139 | +0.1059 |
| 144 | 48 | −0.0657 | 12.8538 | 0.38866 | −0.0132 | +0.8457 | +0.0171 | +0.1831 |
| 233 | 39 | +0.0844 | 18.0054 | 0.52749 | −0.2154 | −1.2348 | −0.0116 | −0.2350 |
| 377 | 48 | +0.0868 | 13.7741 | 0.41559 | −0.0312 | −0.7079 | −0.0058 | −0.1520 |
| 610 | 29 | +0.0100 | 10.6329 | 0.32608 | +0.0244 | −0.4900 | +0.0035 | −0.1220 |
| 987 | 52 | +0.0857 | 15.4656 | 0.46318 | −0.0009 | +0.0614 | +0.0066 | +0.0112 |
| 1597 | 48 | +0.0968 | 13.1543 | 0.39666 | −0.0340 | −1.2115 | −0.0118 | −0.2684 |

The phase sweep (`make phase_sweep`) runs the converter side at the nominal seed with DIV at 8
phases against REF, reading both redistributions of each phase as the seeds are read and including
the nominal amplifier offset. Figures from `signoff sim` of the mismatch bench in its phase_sweep
mode at tt on c2f22eb (schematic, 659 CPU-seconds).

| phase (T) | 0 | 0.125 | 0.25 | 0.375 | 0.5 | 0.625 | 0.75 | 0.875 |
|---|---|---|---|---|---|---|---|---|
| static error (%) | +0.0086 | +0.0048 | +0.0183 | +0.0156 | +0.0105 | +0.0100 | +0.0077 | +0.0050 |

The spread is 0.0135 %.

### Range ends

The range_mismatch bench (`range_mismatch`) measures the two ends of the tuning range with the
16 seeds of the mismatch bench and `delvtrand` drawn in the same way, on cgm_bias, vco_bias and
each of the five vco_cell stages. A cell draws from its own stream, so cgm_bias gets the values
that it has on the mismatch bench. Every stage gets its own copy of vco_cell, so that no two stages
share their draws. At ff and 0.735 V it reads band 7 at VCTRL 0.20 V and prints the highest
frequency over the seeds (`low_worst_ghz`). At ss and 0.665 V it reads band 0 at VCTRL 0.50 V and
prints the lowest (`high_worst_ghz`). The bench runs at those two corners only.

The bias is settled once from cold without mismatch. Each seed's bias then runs on from that state
in runs of 100 ns, each from the end of the one before, until VBN and VBC move by less than 0.05 %
over the last 20 ns of a run, and a seed fails after five runs. A run costs about 4 to 10 CPU-s
against 13 to 24 for a cold start of 300 ns, and a cold start left seed 21 at ff still moving. Note
that a restart does not carry the states inside the kit cells of cgm_bias, so it can upset the
bias. Seed 610 at ss jumped to a VBC of 0.64 V in its second run and settled again by its fourth.
At ss every seed's frequency agrees within 0.23 % with a cold start of each seed (299 CPU-s). The
ring point then starts from its own operating point, as in the vco bench, and reads one whole
period.

Figures from the range_mismatch bench in run R (schematic, 279 CPU-s at ff and 233 at ss). The top
at ss holds at every seed, 5.5 % above 4.0 GHz at seed 1. The bottom at ff is missed at seed 55
alone, 3.5 % above 2.5 GHz. The spread follows each seed's settled VBN and VBC. With the fixed share
of 44 VBC units less 20.5 VBN units and no copy of the VCTRL branch the same bench (`signoff sim` on
ec3f7cd) gave 1.0093 to 3.5868 GHz at ff with 8 seeds above 2.5 GHz, and 2.9826 to 6.7165 GHz at ss
with two seeds below 4.0 GHz.

| seed | band 7 at 0.20 V, ff, 0.735 V (GHz) | band 0 at 0.50 V, ss, 0.665 V (GHz) |
|---|---|---|
| 1 | 1.3878 | 4.2212 |
| 2 | 1.2124 | 4.6652 |
| 3 | 1.6924 | 5.0783 |
| 5 | 1.3709 | 4.9965 |
| 8 | 1.7397 | 5.1213 |
| 13 | 1.9817 | 5.8184 |
| 21 | 1.8968 | 5.7230 |
| 34 | 1.6425 | 5.2323 |
| 55 | 2.5887 | 6.1468 |
| 89 | 2.0027 | 5.4000 |
| 144 | 2.3400 | 5.7635 |
| 233 | 2.4619 | 5.8364 |
| 377 | 1.8421 | 5.3061 |
| 610 | 2.1155 | 5.3650 |
| 987 | 2.1974 | 5.3770 |
| 1597 | 2.0307 | 5.5224 |

## Noise and jitter

Every jitter and phase-noise figure in this section is an estimate from simulated sensitivities
and device noise, because ngspice's devices are silent in a transient and it has no periodic noise
analysis. The noise bench (`noise`) gives the period jitter of the ring at 4.0 GHz at every corner,
from the schematic.

### Method

The bench takes cgm_bias's node voltages from the vco bench's settled bias run (33 to 39 CPU-s a
corner). Three runs of the ring at fixed VCTRL, in the band of the vco bench's 4.0 GHz point, find
the VCTRL for 4.0 GHz and K_vco. Each starts from its own operating point, as every tuning point
does, because VSN and VSP follow a step of VCTRL with a time constant of several nanoseconds.

One transient of the ring with vco_bias, cgm_bias, both fo4_buf loads and the divider's input, at
200 steps a cycle, gives the impulse sensitivity. Current pulses of 60 aC, 4 ps long, are injected
into CKP 20 times and into the top and bottom nodes (top, bot) of the stage that drives CKP 10 times
each. The kicks of a sweep come a little less than a cycle apart, so that the sweep steps back
through one cycle of phase, or through half a cycle on top and bot. The differential zero crossings
of the five stages are fitted with one period, a slow drift and a time offset after each kick,
without the 0.6 cycle that follows a kick. A kick's phase step is Δφ = −2π Δt / T, and the ISF is
used as h(x) = Δφ / Δq = Γ(x) / q_max, which needs no choice of q_max. The phase x is counted from
the rising zero crossing of CKP − CKN. The stage is symmetric, so OUTN's ISF is OUTP's half a cycle
on, and the ISFs of top and bot, which serve both halves, repeat every half cycle. A periodic
monotone cubic joins the samples. A second short run kicks CKP at the phase where |h| peaks and
again a cycle later with twice the charge, and prints the ratio of the two phase steps.

At 48 instants of the cycle before the first kick, every transistor of the stage that drives CKP is
held at its terminal voltages of that instant, and `.noise` with SPARSE (KLU breaks `.noise`) gives
its short-circuit drain current noise. The densities at 1 kHz, 10 kHz and 1 GHz split it into a
white density A and a flicker coefficient B, S_i = A + B/f. A starving stack is held at its two ends
and read at the node that it feeds. A noise current leaves a device's drain node and enters its
source node, so its effective ISF is h_eff = h_source − h_drain, and both devices of a stack have
the h of top or bot. Following *A General Theory of Phase Noise in Electrical Oscillators* and
*Jitter and Phase Noise in Ring Oscillators*, the ring's one-sided frequency noise in (rad/s)²/Hz is

    S_ω(f) = 5 Σ ⟨h_eff² A⟩ + 5 Σ ⟨h_eff √B⟩² / f

where ⟨ ⟩ averages over the 48 instants and the sums run over the stage's devices. The white term
weights the noise-modulating function inside Γ_rms, and only the cycle average converts baseband
flicker. With white noise alone the period jitter is σ_T² = Γ_rms² (i_n²/Δf) T / (2 q_max² ω0²).

vco_bias reaches all five stages through VSP and VSN. Its `.noise`, loaded by the five stages'
stacks at the cycle's mean top and bot voltages and fed by cgm_bias, is read at c_P v(VSP) +
c_N v(VSN), where
c = 5 ⟨h g⟩ / 2π is the ring's frequency change per volt, with h of top or bot and g the stack's
transconductance at the same instant. The same weights give a K_vco 5 to 40 % below the probes'.
vco_bias's devices reach VSP and VSN through the same mirrors as VCTRL, so their noise is scaled by
the square of that ratio. The five stages' weights add to a function of period T/10, so this
baseband view holds well above f0, and the noise, which CSN and CSP roll off above some tens of
megahertz, is integrated to 100 f0. cgm_bias's devices are read from the same run and booked as a source of their
own.

cgm_bias has no `.noise` operating point as built, because its resistors are capacitors switched by
REF. The noise fixtures therefore hold a copy in which every node whose channels are all switches
gated by ph1, ph2, ph1b or ph2b becomes the resistor 1/(f_ref C) between the switches' other ends,
C being every capacitor on the node (the β-multiplier's 150 fF, the servo's 37.2 fF and the fast
start's 10 fF pump). REF is held, the settled node voltages are nodesets, the operating point is
found by source stepping, and the fixture must land within 10 mV of the settled VBN and VBC. A
switched capacitor's noise is about that of its resistor.

Each stage's band units (switch, capacitor and 1 MΩ bias resistor) are held with their ring node
at its mean level, and `.noise` gives the current that they drive into it. That current rises as f²
up to the unit's corner 1/(2π R_on C), so it is not white: harmonic n of h, with power P_n (so that
Σ P_n = ⟨h²⟩), converts the noise near n f0, and the stage adds Σ P_n S(n f0) to the white rate.

fo4_buf adds its noise to every CKOUT edge after the ring. For a CKOUT rise, every node on the way
(OUT, mid, inb, and ina, which reaches inb through the latch) is taken at its threshold crossing in
the kick run's unkicked cycle. Each of its drivers is held at its input's level of that instant with
its output at VDD/2, and `.noise` gives its white current S and the op its current. A node's edge
moves by the charge that the noise delivers while the node swings from 10 % to its threshold (t_w)
over the net current i that slews it, σ² = S t_w / (2 i²). ina counts as if it drove the path, which
bounds its share from above. The nodes are independent, and each period holds two edges, so the
buffer's period jitter is √2 times its edge jitter. In the phase-noise sum it is a flat
S_φ = 2 (ω0 σ)² / f0 up to f0/2, outside the loop.

Noise at the amplifier's input reaches the ring through the locked loop, as

    S_VCTRL(f) = S_in (gm1/Cc / 2π f_L)² / (1 + (f/f_L)²),   S_ω = (2π K_vco)² S_VCTRL

which within the bandwidth is f0² S_in / G², G being the converter's gain. S_in is the OTA's own
input noise, from `.noise` of the OTA bench's fixture balanced with OUT at the ring's VCTRL, plus
the holds' noise S_conv = 4 σ_hold² T_cmp with T_cmp = 17 T_ref, s = C1 / (C1 + C2) and

    σ_ramp² = S_I T_ref / (2 C1²) + kT/C1,   σ_hold² = (s² σ_ramp² + kT/(C1 + C2)) / (1 − (1 − s)²)

where S_I is the white noise of ichg_dac's output at TRIM 16. ichg_dac is held with VBC at the settled
level, and its `.noise` from that source gives its own noise and its gain from VBC, at which
cgm_bias's noise at VBC (read in the vco_bias fixture) is added. A whole REF period bounds the ramp
from above. The charging current's flicker B/f ramps X and Y alike,
so only its change between the two phases, half a comparison apart (Δ = 8.5 T_ref), reaches the
input, as a share of the hold:

    S_flicker(f) = V_hold² (B/f) / I_c² · 4 sin²(π f Δ)

The loop removes the ring's own slow frequency noise, so those sources are weighted by
f² / (f² + f_L²). f_L is 0.70 MHz, which was the lowest bandwidth of the model bench after trim
and lets the most of every source through. In run R the lowest is 0.680 MHz at the corners (ss)
and 0.687 MHz at ss, −40 °C, so f_L lies 2 to 3 % above it (pending row `noise_loop_bandwidth`). Then S_φ = S_ω / (2π f)², L(f) = S_φ / 2 and

    σ_T² = ∫ S_φ(f) 4 sin²(π f / f0) / ω0² df

from 1 kHz to 100 f0. The sources are independent, so their variances add. The figure of merit
FoM = −L(1 MHz) + 20 log(f0 / 1 MHz) − 10 log(P / 1 mW) is taken for the ring alone, its own sources
without the loop, with P the power of its supply.

Every block in the clock path is in the budget: the ring's devices and band units, vco_bias,
cgm_bias, fo4_buf to CKOUT, the amplifier, the holds and the charging current. The divider's own
edge noise (the second fo4_buf, presc23 and divps), which the converter reads through its DIV
windows, is not in it.

### Results

Figures from the noise bench at each corner in run R (schematic, estimates).

| figure | tt | ss | ff |
|---|---|---|---|
| band, VCTRL | 2, 0.4151 V | 1, 0.3614 V | 3, 0.4300 V |
| f0 in the kick run | 3.9974 GHz | 3.9987 GHz | 3.9954 GHz |
| K_vco, probes / from the ISF | 3.960 / 2.980 GHz/V | 3.426 / 2.992 GHz/V | 4.772 / 2.696 GHz/V |
| h of CKP, rms / mean | 0.1032 / −0.0177 rad/fC | 0.1325 / −0.0058 rad/fC | 0.0987 / −0.0476 rad/fC |
| h of top / bot, rms | 0.0789 / 0.0663 rad/fC | 0.0866 / 0.0876 rad/fC | 0.0749 / 0.0558 rad/fC |
| crossing residual of the fit | 4.6 fs | 2.7 fs | 8.8 fs |
| linearity ratio (2q over q at the peak) | 1.997 | 1.961 | 1.970 |
| CKOUT edge jitter of fo4_buf | 155.4 fs | 237.1 fs | 113.3 fs |
| ring devices, thermal | 0.3499 ps | 0.3983 ps | 0.5082 ps |
| ring devices, flicker | 0.0044 ps | 0.0042 ps | 0.0069 ps |
| starving sources, thermal | 0.2942 ps | 0.3350 ps | 0.2862 ps |
| starving sources, flicker | 0.0036 ps | 0.0041 ps | 0.0024 ps |
| band units | 0.0708 ps | 0.0881 ps | 0.0570 ps |
| vco_bias | 0.2778 ps | 0.2213 ps | 0.3543 ps |
| cgm_bias | 0.1899 ps | 0.1902 ps | 0.2063 ps |
| fo4_buf | 0.2197 ps | 0.3352 ps | 0.1603 ps |
| amplifier | 0.0312 ps | 0.0288 ps | 0.0287 ps |
| converter | 0.4334 ps | 0.3277 ps | 0.5851 ps |
| charging current, slow | 0.0359 ps | 0.0217 ps | 0.0635 ps |
| period jitter | **0.7521 ps** | **0.7647 ps** | **0.9405 ps** |
| L(1 MHz), ring alone | −56.50 dBc/Hz | −56.13 dBc/Hz | −56.41 dBc/Hz |
| ring power | 0.1373 mW | 0.1121 mW | 0.1657 mW |
| FoM | 137.16 dB | 137.67 dB | 136.25 dB |
| CPU of the bench | 87 s | 92 s | 96 s |

The period jitter meets 1.5 ps at every corner and the 1.0 ps stretch as well, at ff by 0.06 ps.
Before CSN and CSP, vco_bias alone gave 1.47 ps at tt and 1.93 ps at ss (noise bench, `signoff sim`
on fb61b4c; see the failure note Bias line noise flat to 1.5 GHz). The converter's holds set the
largest share at tt and ff (33 and 39 % of the variance) and the ring's own thermal noise at ss
(27 %). The ring's fixed share hangs on VBC and VBN through 24 VBC units less 9 VBN units, and
cgm_bias's noise on those lines sets 0.19 to 0.21 ps, against 0.38 to 0.52 ps before the fixed
share took a copy of the VCTRL branch. At ff the ISF predicts a K_vco 44 % below the probes' (13 to
25 % at tt and ss), so the bias sources there are scaled up by 3.1 in variance. Within the loop's bandwidth the holds' noise makes the FLL's frequency wander,
which appears as the rise of L(f) below 1 MHz.

![phase noise by source at tt, in the loop, and of the ring alone (estimate from the schematic; noise bench at tt in run R)](phase_noise_tt.png)

## Logic

fll_ctrl's registers, sequences and timing are given in the fll_ctrl reference page. `lock` stays
low through the whole trim, rises only once cal_done is high and two lock windows agree, and is
cleared on every path into cal_fail. An accepted write of M waits for the sequencer's next
boundary, where the band is picked again, and in cal_fail it is applied at once and clears the
failure. After each on window of the trim's toggles the loop stays on for an uncounted gap of 1 to
127 REF cycles from an LFSR, so that the DIV edge errors of the window counts average out, and a new
trim code is taken one step every 16 REF cycles. A trim pass whose estimate lies more than one code
away moves halfway to it, because the lag measured at one code overshoots at the next (at ss and
M = 15 the estimates swung between 16 and 18 until the fourth pass failed). The estimate's scatter
in codes grows with the square of the code at which it is measured, so an estimate below 7 taken
above code 8 before the last pass takes the trim to code 8, where the next pass measures again;
only one taken at code 8 or in the last pass raises cal_fail. The self-checking
bench closes the loop around the Python loop model in cocotb with Icarus, and the reset test in
Icarus counts unknown outputs after reset. Both run as the bench `logic` (RTL, no corner applies).

| figure | result (logic bench in run S, RTL) |
|---|---|
| failures | 0 |
| cases | 28 |
| reset_unknowns | 0 |

## Logic implementation

fll_ctrl is taken from RTL to a routed block by the stock OpenROAD flow for asap7 in `$FLOW_HOME`,
driven by the bench `flow` (`python3 -m benches.flow`, or `make flow`) with the design settings in
`flow/config.mk` and the constraints in `flow/fll_ctrl.sdc`. Yosys reads the SystemVerilog with its
built-in `read_slang` and maps it to the slow library. Floorplan, placement, clock-tree synthesis,
global routing and detailed routing follow, and every timing repair sees the kit's slow and fast
libraries at once. The ports and registers are those of the fll_ctrl reference page.

| corner | library | supply | temperature |
|---|---|---|---|
| slow | SS, RVT | 0.63 V | 100 °C |
| fast | FF, RVT | 0.77 V | 0 °C |
| typical (power only) | TT, RVT | 0.70 V | 25 °C |

| constraint | value |
|---|---|
| REF (`clk`) | 250 MHz |
| DIV (`div`) | 440 MHz, the divided top of 4.4 GHz at M = 10, asynchronous to REF |
| derate | 0.95 early and 1.05 late on every cell and net |
| m | input delay of 20 % of REF |
| outputs | output delay of 20 % of REF, 2 fF load |
| inputs | driven by BUFx2 |
| Gray count into REF, en_core into the DIV domain | max delay of one DIV period without clock latency, no hold check |
| rst_n, en, vc_high, vc_low | max delay of one DIV period, no hold check, each into a two-flop synchroniser |
| hold repair margin | 20 ps |

The Gray count is bounded rather than cut so that its bits reach the first synchroniser flops
within one DIV period of each other. The bench reads the worst setup and hold slack from the flow's
final report and the violations from the detailed router's log and DRC report, which must agree. It
then times the final layout again at each corner from the flow's extracted parasitics, and fails if
the worse corner differs from the flow's own figure by more than 1 ps. The power is an estimate at
the typical library, with DIV at 250 MHz (its rate in lock) and every other net toggling in a tenth
of the REF cycles.

| figure | result (flow bench in run S, routed layout with the flow's extracted parasitics) |
|---|---|
| setup slack, slow / fast | 1.9135 / 2.1096 ns |
| hold slack, slow / fast | 0.0535 / 0.0239 ns |
| routing violations | 0 |
| cells | 2 843 after routing, besides tap and fill cells |
| area | 361.31 µm² of cells in a core of 842.43 µm² |
| power at 250 MHz | 0.229 mW at the typical library (estimate) |
| CPU | 486 s, wall 490 s |

The core is placed at 40 % utilisation with a placement density of 0.55, every cell is padded by
two sites in global placement and one in detailed placement, and global routing keeps half of M2
free (`flow/fastroute.tcl`). Without them most of the detailed router's conflicts were end-of-line
spacing on M2 beside the cells' pins. The flops that hold the trim's and the band table's
arithmetic are written before they are read and have no reset, and every other flop is the kit's
flop with an asynchronous reset, DFFASRHQNx1, whose unused input is tied high through a tie cell.

![fll_ctrl routed](fll_ctrl_routed.png)

The picture shows M2 (blue), M3 (orange), M4 (red) and M5 (green) of the routed block, drawn from
run S's GDS by `tools/routed_png.py` (`make routed_png`). The M2 rails and M5 stripes are the
power grid.

The flow's `make lvs` fails as installed, so the bench does not run it and the routed layout is not
compared with its netlist. The KLayout DRC of `make drc` is not run either, and the routing is
judged by the detailed router's own check. To keep the cost down, the bench turns off the steps
below with the flow's own variables.

| step | setting | saved (CPU) |
|---|---|---|
| metrics reports before the final one | `SKIP_REPORT_METRICS=1` up to routing, then `make finish` | 3 to 7 s a stage |
| the detailed router's own pin access | `-no_pin_access` in `DETAILED_ROUTE_ARGS`, which reuses global routing's | one pass of 135 to 199 s |
| timing- and routability-driven placement | `GPL_TIMING_DRIVEN=0`, `GPL_ROUTABILITY_DRIVEN=0` | about 20 s |
| repair after global routing | `SKIP_INCREMENTAL_REPAIR=1` | about 20 s |
| IR-drop analysis in the final report | `PWR_NETS_VOLTAGES`, `GND_NETS_VOLTAGES` empty | not measured |

The bench took 8.1 CPU-minutes in run S (8.0 in run N, 20.4 in run I), within the 25 that a job may take and its share of 10. The
detailed router takes about two thirds of it. The settings and the smaller controller that brought
it down from 26.9 CPU-minutes are recorded with their figures in the flow bench's CPU attempt record.

## Amplifier

The amplifier bench (`ota`) runs the OTA alone with vco_bias as its load and its inputs behind the
holds' source impedance (10 kΩ and 100 fF). It settles cgm_bias at the corner first. Then, at 0.30
and 0.55 V common mode, it sweeps the input difference for the DC transfer, takes the AC response
with OUT balanced at 0.35 V, and presets OUT to VPRE from 0.15 V either side and from both rails.

The gain is signed, as dOUT/d(INP − INN), and is the lowest slope between neighbouring points of
the transfer from OUT = 0.20 to 0.50 V at either common mode. fll_core drives INP from VY, so VCTRL
must rise when the Y hold rises above X, and a sound amplifier reads positive. The project row
amplifier_gain asks for at least 521 V/V at tt, the finite-gain share of the static-error budget.
At a 0.30 V hold the converter's gain is about 1.2·V = 0.36 V, so 0.08 % of frequency is 0.288 mV
at the input. VCTRL may settle anywhere from 0.20 to 0.50 V, which is up to 0.15 V from the level
at which the offset is taken, and 0.15 V / 0.288 mV gives 521.

| figure | tt | ss | ff |
|---|---|---|---|
| gain, lowest of both common modes | 7138.2 V/V (77.07 dB) | 1542.5 V/V (63.76 dB) | 8905.6 V/V (78.99 dB) |
| gain at 0.30 / 0.55 V common mode | 7138.2 / 7549.4 V/V | 1908.8 / 1542.5 V/V | 8905.6 / 9827.2 V/V |
| offset at OUT = 0.35 V, larger of both common modes | −0.0221 mV | −0.1204 mV | −0.0172 mV |
| gm1/Cc at the 0.42 V hold | 1.171e7 /s | 1.041e7 /s | 1.247e7 /s |
| preset error from 0.15 V away / from a rail | 7.66 / 91.01 mV | 10.22 / 32.95 mV | 6.53 / 154.06 mV |
| CPU of the bench | 90 s | 137 s | 101 s |

The figures are from the schematic with Cc of 17 pF: at tt from run O, at ss and ff from
`signoff sim` of the amplifier bench on c7b2ba1, one corner at a time. The bench costs about 5 to
7 CPU-minutes where it runs at all three corners. The trimmed holds now sit at 0.27 to 0.39 V
(model bench), below the 0.55 V common mode that the bench also reads, and the model benches read
the amplifier at 0.25 to 0.55 V in 0.05 V steps (see Model). The preset errors are several times
those recorded when the preset was mended, with Cc of 10 pF, and are not yet understood.

## Window comparator

vc_window compares VCTRL with the two ends of the oscillator's control range once a REF cycle, and
fll_ctrl re-picks the band when VC_HIGH or VC_LOW stays asserted through a lock window. Each end has
its own clocked latch comparator. VC_HIGH comes from an NMOS-input latch against a tap at 0.714·VDD,
and VC_LOW from a PMOS-input latch against a tap at 0.288·VDD, so that each input pair keeps its
gate drive at the common mode where it works (0.5 and 0.2 V). Both decide on the falling edge of
REF, half a cycle away from the rising edge that starts the converter's sequence, and reset while
REF is high. A ratioed set-reset latch behind each comparator holds the decision through the
reset, so the outputs change at most once a cycle and are steady at the rising edge where
fll_ctrl's synchroniser samples them. With EN low the clock stays in reset and the divider carries
no current, so no static current flows (not measured) and the outputs keep their last state.

The thresholds are taps of a resistor divider (100, 149 and 99 kΩ, and a 4-fin foot switch of
about 1.5 kΩ), so they follow VDD. A 5 % supply moves the top threshold by 25 mV, which leaves about
5 mV of the project's ±30 mV to the comparator at ss and ff. The taps carry 100 fF each against
the comparators' kickback. The block draws 2.7 to 3.6 µA, most of it the divider's.

| figure | tt | ss | ff |
|---|---|---|---|
| VC_HIGH threshold | 0.4994 V | 0.4753 V | 0.5254 V |
| VC_LOW threshold | 0.1994 V | 0.1913 V | 0.2094 V |
| latency, VC_HIGH / VC_LOW | 65 / 63 ps | 88 / 81 ps | 46 / 45 ps |
| supply current | 3.02 µA | 2.74 µA | 3.56 µA |
| CPU of the bench | 44 s | 35 s | 46 s |

The figures are from the schematic, by `signoff sim` of the window comparator bench (`vc_window`)
on bb4c6b9 (run W). The bench drives REF through 1 kΩ with 30 ps edges and brings VCTRL as the
amplifier presents it at the REF rate: a slow ramp through Rz (2.7 kΩ), because Cc holds the
second stage's gate, with 100 fF for the output devices' drains and vco_bias as the load. Each
output drives a kit flip-flop clocked by REF. VCTRL ramps 0.5 mV a nanosecond through 50 mV either
side of each threshold, so each threshold is the mean of the two decisions either side of the
change and is known within 1 mV. The latency runs from the deciding REF edge to the output's
mid-rail crossing. The bench starts from a supply ramp with every node at 0 V, because the
operating point at ff and −40 °C is not found reliably, and repeats a run that stalls under trap
with gear at a smaller step limit.

vc_window sits in fll_core on VCTRL, and the settling and converter decks carry it beside vco_bias
as part of the amplifier's load. VC_HIGH and VC_LOW each drive a kit INVx1, whose 3-fin gates stand
for the D input of a synchroniser flop in the logic, and their wire load. Small-signal, the
comparator in reset adds 0.15 fF to VCTRL at ff (ngspice AC run of the block alone). The loop decks
hold every net of the comparator in their operating point (see Simulation notes).

Each bench below was run by `signoff sim` with the comparator (d523d50) and without it (20a1ff5),
schematic, the loop bench with the fitted oscillator. The two runs of a pair ran side by side while
CI used the other cores, except the whole bench at ff, whose runs were made 20 minutes apart. At ss
the benches were run with the comparator alone. The settling run at ss stalled once, at 68.03 ns
(1 ns after a rising edge of REF, away from the comparator's decisions and resets), and went on
from a gear restart as the bench provides. No other run stalled, and no deck was repeated with more
iterations.

| bench, corner | figures without | figures with | CPU of the job without / with | CPU of the run without / with |
|---|---|---|---|---|
| loop, tt | locked, −0.0038 %, −39.35 dBc | locked, +0.0066 %, −39.23 dBc | 510 / 566 s | 410 / 463 s |
| loop, ff | locked, +0.0061 %, −33.96 dBc | locked, +0.0045 %, −33.92 dBc | 712 / 791 s | 569 / 643 s |
| loop, ss | not run | locked, +0.0663 %, −36.10 dBc | − / 885 s | − / 760 s |
| whole, tt | response_ok 1, 0.3976 mW, 6.38 % | response_ok 1, 0.3997 mW, 6.24 % | 542 / 572 s | 433 / 460 s |
| whole, ff | response_ok 1, 0.3832 mW, 18.56 % | response_ok 1, 0.3858 mW, 20.00 % | 674 / 676 s | 534 / 534 s |
| whole, ss | not run | response_ok 1, 0.4353 mW, 2.73 % | − / 557 s | − / 427 s |

The loop figures are locked, freq_error_pct and spur_dbc, and the whole figures response_ok,
power_mw and agreement_pct. The run is the settling run or the whole transistor run. The settling
run costs 13 % more with the comparator, while its time points rise by 1.4 to 2.2 %, so the cost
follows the 45 devices added to the deck's 650 or so (see the attempts record of the window
comparator's cost). The whole transistor run costs 0 to 6 % more. The power rises by the
comparator's own 2 to 3 µW. At ff the agreement moves to the row's limit of 20 %: the converter's
characterisation gives a 0.4 % steeper slope at lock (0.1084 against 0.1080 V/ns), which raises
the model's change of VY from 5.997 to 6.027 mV, and the transistors' change falls from 4.884 to
4.822 mV. VCTRL over each nanosecond stays within 0.1 mV of the run without the comparator.

Each decision kicks VCTRL up, by 1.7 mV at ff for about 80 ps (0.74 mV for 12 ps at tt), and each
reset kicks it down by nearly the same area (1.07e-13 against −0.99e-13 V·s at ff), read from the
difference of the two whole runs. The ring therefore gains about 0.12 ps (K_vco/f times the area)
between each falling edge of REF and the next rising edge at ff, and about 0.003 ps at tt. This
periodic error at the REF rate is not in the noise bench's jitter estimate, and no row measures a
spur at the REF rate.

At ss the ring's band 1 gives 4.0 GHz at VCTRL 0.3840 V (loop bench's ring fit in run R), 91 mV
below the comparator's top threshold there (0.4753 V), and the whole transistor and settling runs
start at 0.4081 and 0.3901 V. Before the ring's fixed-share copy the lock point there sat 4.6 mV
below the threshold, and both runs started above it.

## Crossings

`make crossings` runs each block's shortest bench once at the four crossings of process,
temperature, supply and passives that the specification's ranges allow: the bias, vco, divider,
amplifier and converter benches, with the vco bench's project row at 0.30 fF of wire as well. The
run below is `make -j4 crossings JOBS=1` on 41c8b97 (schematic).

| crossing | bias | vco | divider | amplifier | converter |
|---|---|---|---|---|---|
| ss, −40 °C, 0.665 V | no operating point (every node NaN in the first Newton iteration) | 1.8885 to 6.4130 GHz at 0.665 V with band_overlap −2.07 %; at 0.735 V the bias's settling run stalls at the end of the fast start under trap and gear | 0 miscounts | gain 8029.7 | no operating point, as the bias |
| ff, 125 °C, 0.665 V | 1.0276, ripple 0.0228 % | 1.7945 to 6.1342 GHz, overlap 28.15 % | 0 miscounts | gain 1018.8 | τ 0.457 ns, hold 0.3942 V, offset −2.39 % |
| ff, passives +15 % | 1.0259, ripple 0.0200 % | the bias's settling run stalls at 37.5 ns, under trap and gear, at both supplies | stops in the same bias run | gain 8213.1 | τ 0.463 ns, hold 0.4410 V, offset −1.09 % |
| ss, passives −15 % | 1.0053, ripple 0.0213 % | 1.5705 to 6.1685 GHz, overlap 20.11 % | 0 miscounts | gain 1881.5 | τ 0.721 ns, hold 0.3602 V, offset −1.06 % |

The bias column gives charge_current_temperature and charge_current_ripple, and the converter's
offset is its equal-period error in the converter bench, whose bias still drifts within the run.
With the wire loads doubled the top of range was 5.0319 GHz at ss and −40 °C, 5.2234 GHz at ff and
125 °C, 5.4499 GHz with the passives high and 4.6849 GHz with them low, and at ss and −40 °C the
band overlap at 0.30 fF was 0.12 %.

Three crossings stopped a block in that run. At ss and −40 °C the bias's operating point with EN
high had no solution, and the bands at 0.665 V left gaps (band_overlap −2.07 %). The vco bench
takes VCTRL to 0.50 V, above the window comparator's top threshold at that supply (0.714·VDD,
0.475 V), where fll_ctrl picks the band again. Over the span that the comparator lets the loop hold
(0.192 to 0.475 V), one gap lay inside 2.5 to 4.0 GHz, between band 4's top (3.074 GHz) and band
3's bottom (3.098 GHz), interpolated in the bench's tuning points (vco bench at ss, −40 °C and
0.665 V, `signoff sim` on 0ba575d, schematic, the same points as the crossings run). At ff with the
passives high the vco bench's bias run stalled where the fast start ends, as it did at ff before
the stacks' ties (see the failure note on the bias's stacks).

Since then the bias decks start Newton from the levels of EN low, and the ring's fixed share
carries a copy of the VCTRL branch. At ss, −40 °C and 0.665 V the vco bench on d0a0756 (schematic)
gives 1.5022 to 5.5761 GHz with band_overlap 5.14 %; the least overlap over the comparator's span
was 2.2 % on f877194, with a larger copy, and has not been read again. The model_cold
bench characterises every block there (see Model). The crossings run has not been repeated on
this design, so the crossings stand in the pending list (`crossings`).

Fast devices at 125 °C and 0.735 V are not among the four crossings. The sign-off runs that crossing
for the vco bench and the model's cold start at M = 10 (project rows range_low_hot and
calibration_hot; see Oscillator tuning), and both are met there.

## Planted faults

Each planted slip is a patch in `tests/cases/faults/` that signoff applies to a copy of the project, and
the row that its entry names must go from pass to fail.

| fault | slip | row |
|---|---|---|
| ota_inputs_swapped | the gate labels of both input pairs exchanged in the OTA's schematic | amplifier_gain (amplifier bench at tt) |
| ota_rz_high | the OTA's Rz entered as 15 kΩ for 2.7 kΩ | bandwidth_tt (model bench at tt) |
| logic_step_phase | the band pick records the wrong side of the band centre, so STEP goes into the phase that moves the oscillator away from it | logic_bench |
| ring_wire_load | the wire loads of the ring's six inner nets entered as 1.5 fF, ten times the nominal cwire | range_high_ss (vco bench at ss, 0.665 V, cwire 0.30 fF) |

In run S the faults check caught all four (931 s of wall time). The patched benches read an
amplifier gain of −8336.3 V/V, six failures of the logic bench (in the three trim-gain cases and in
trim_low_first_estimate), a top of 3.3427 GHz with the wire loads doubled at ss and 0.665 V, and
0.8676 to 2.6955 MHz with margins of 129.2° to 138.2° from the model bench at tt. The paragraphs below give the runs in which each slip was first checked.

The input-pair slip makes the amplifier invert. With the patch applied to a copy of 4d0a738 and
the netlists rebuilt, the amplifier bench at tt read −8330.6 V/V (−7934.0 at 0.30 V common mode)
in 176 CPU-seconds, so amplifier_gain fails. The slip used to be planted in fll_core and judged
on lock_tt, where the settling run took 23.4 CPU-minutes to run away (run G).

The wire-load slip slows band 0 most, because no band capacitor is switched in there. With the
patch applied to a copy of 9b3d08e and the netlists rebuilt, the vco bench at ss and 0.665 V with
the wire loads doubled read a top of 3.1959 GHz (82 CPU-s), so range_high_ss fails. The row runs at
the doubled load, which is the layout step's own check. At the nominal load the slip is not caught
by a 4.0 GHz limit on every ring: on the stronger ring of the attempt record it left 4.3838 GHz.

The Rz slip turns the amplifier's net lag at 1 MHz (an equivalent zero at −36 MHz at tt) into a
lead from a zero of Rz and Cc at about 0.7 MHz with Cc of 20 pF (0.8 MHz with 17 pF), below the loop's crossover. The amplifier then adds
a proportional path, which the trim cannot take out because it sets the integrating gain. The
patched model bench gave these figures (`signoff sim`, model, at tt on a copy of 3c11e07 with the
shared converter characterisation, at ff on a revision before it):

| corner | bandwidth | phase margin | relock | CPU |
|---|---|---|---|---|
| tt | 1.441 to 5.815 MHz, every M outside the limit | 129.4 to 145.5° | 0.899 µs | 1 001 s |
| ff | 0.924 to 1.525 MHz, 6 of 7 M outside the limit | 125.7 to 135.1° | 0.259 µs | 720 s |

At ss the amplifier characterisation refuses the patched response, which falls 19.0 dB a decade at
100 kHz where the reading needs 20 ± 1 dB, so the bench stops without figures. The fault is
therefore judged on the project row bandwidth_tt, which holds the locked bandwidth limits at tt
alone. A fault reruns its row at every corner that the row names, so on the locked row it would
also run the model bench at ss, where it stops, and at ff, for about 25 CPU-minutes in all.

The converter's characterisation takes DIV from a source, so the slip cannot move its windows. The
three-phase method that came before took DIV from the fitted oscillator, and with the slip the
proportional path dragged VCTRL within every phase, so the windows came out from 3.866 to 3.898 ns,
all short of REF's period, and the hold had to be read along the slope from up to 5 % of the period
away.

## Changes from the original design

| original | here | reason |
|---|---|---|
| folded-cascode opamp | two-stage Miller OTA with a nulling resistor | a cascode does not fit in 0.7 V |
| two converters, one per input (Section II) | one C1 and one Ic shared by both inputs (Section V) | values and mismatch of C1 and Ic cancel |
| pulses of about 2 ns | τ of 0.4 to 0.9 ns over the corners | the faster process |
| charging current from the bias | charging current from VDD·f_ref·Cs | a constant-gm current rises 1.76 times from −40 to 125 °C (bias bench), which would push the hold voltage out of the OTA's range after a cold trim |
| a comparison of 16 cycles | 17 or 18 reference cycles | each phase starts at the first edge of its input after the other phase ends |
| vco_bias without bias input | vco_bias takes VBC less a share of VBN, and a copy of its VCTRL branch with the gate at 0.7 VDD, for its fixed current | the charging-unit current follows the capacitor spread, the constant-gm share cancels the devices' spread where they are hot, and the copy shrinks where the devices are slow and cold, so the oscillator gain stays within 1.57:1 over the corners and supplies (0.75 to 1.18 /V) and at 0.80 to 0.86 /V at ss, −40 °C |
| cgm_bias with VBN, VBP, VPRE | adds VBC | the temperature-flat charging-current bias |

## Simulation notes

The kit's standard cells are used inside the sequencer and the drivers, extracted
capacitance-only by `tools/kitcells.py`: their wiring resistors (0.03 to 170 Ω) are merged and
their capacitances kept. With the resistors in place, and with ngspice's default charge tolerance,
Newton stalls at clock edges for any step above a few picoseconds. A kit inverter's delay moves by
0.2 % between the two views. Benches set `chgtol` to 1e-17 or below.

BSIM-CMG through OSDI costs about 9 µs a device evaluation here, so the simulation cost follows the
device count and the time points that the sequencer's delay lines need. Every array of identical
parallel units is drawn as one device of the same total fins, which leaves the physics unchanged
and gives each device its own threshold spread by the mismatch rule (a device of n fins gets
vt_sigma·√(2/n), vt_sigma being a two-fin device's).

| deck | first loop (tt) | before the sequencer's redraw | now |
|---|---|---|---|
| whole core (every analog block) | 44 CPU-s a nanosecond (4 ns trial) | 28 CPU-s a nanosecond (whole bench, 1 360 s for 48 ns, sign-off run of 5493c9c) | 27.5 CPU-s a nanosecond in the sign-off run of 15ee17b (1 322 s for 48 ns, eight jobs on eight cores); 21.6 in a run alone on the same tree (1 037 s) |
| converter side (bias, DAC, sequencer, converter, OTA, fitted oscillator) | 5 to 9 CPU-s a nanosecond without the OTA's arrays, 22 with them | 5.5 CPU-s a nanosecond (settling run, 1 754 s for 320 ns, same run) | 3.3 CPU-s a nanosecond in the sign-off run of 15ee17b (settling run at ss, 1 522 s for 456 ns, eight jobs on eight cores); 2.14 in a 68 ns settling deck run alone at tt against 3.72 for the sequencer before its redraw |

CPU of the sign-off's jobs in runs K and L (CPU-minutes, from the CI log's table), each the sum over
the job's corners and supplies:

| job | run K (20a1ff5) | run L (5599362) |
|---|---|---|
| settling runs (loop) | 31.6 | 42.5 |
| whole transistor runs | 29.5 | 37.4 |
| model | 18.4 | 23.1 |
| mismatch | 13.5 | 16.2 |
| vco | 8.9 | 15.6 (one run more, at 0.30 fF) |
| flow | 8.9 | 11.2 |
| divider | 6.4 | 9.7 |
| range_mismatch | not built | 9.2 |
| bias | 4.6 | 6.0 |
| noise | 3.3 | 4.6 |
| window comparator, amplifier, logic | 3.3 | 4.2 |
| planted faults | 7.2 (three) | 10.4 (four) |
| in all | 135.6 | 189.9 |

Run K had other simulations beside it on the machine and run L had none, yet every job that did not
change between the two took more CPU in run L (bias 30 %, noise 39 %, flow 26 %, logic 25 %), so the
CPU time of a run on this machine moves by about a quarter from one run to the next. Run M,
`.ci/run` again on 13fee22 (the design of run L, every row's figure the same), took 209.1
CPU-minutes, 10 % more than run L, with no job over 25. The window
comparator on VCTRL adds about 13 % to a settling run (45 devices on a deck of about 650), and the
divider bench now measures the ring's top before it divides.

Both loop decks start from an operating point in which `.ic` holds the state nodes: the settled
bias's switched-capacitor and clock-phase nodes, the holds, VCTRL, the OTA's second-stage gate and
Cc's inner plate at their balance for that VCTRL, the sequencer's nets at the start of a Y phase,
the bench's REF and DIV drivers at their levels of time zero, and in the whole run every stage
output of the ring at alternate rails and every divider node just out of reset (with one ring pair
held, the operating point at ff had no solution). The settled bias is taken 401 ns after its cold
start, a quarter period after a rising edge of REF, and every loop deck starts in that phase: REF
falls 1 ns after the start and DIV comes with it. A nanosecond's offset between the two kicked the
bias servo's output by 2.3 mV and moved VBC through the whole run, which slowed the ring at ff from
1.6 % to 1.0 % fast at constant VCTRL. A kit inverter left to the operating point can settle on a
false solution, so EN's driver is held by `.ic` as well. Every net of the window comparator is held too, at
the comparator's own operating point with REF high, EN high, VCTRL at the deck's preset and its
latches at a decision inside the window, taken from a small deck of the comparator alone (with
only its latches held, the decks at ff found no operating point). The operating point uses ngspice's default Newton limit with 200
gmin steps; a deck whose operating point is not found is repeated once with 1 000 iterations a
step (`itl1`), which lets source stepping through at ff.

REF reaches the loop decks from a source with 30 ps edges through 1 kΩ (18 ps from 20 to 80 % at
the IP's REF input), and in the settling deck DIV reaches the converter from the fitted divider
through 1 kΩ. With two kit inverters in each path, Newton stalled now and then at a DIV edge
("Timestep too small"), twelve times at ff in one settling run. ngspice names the first node that
no source holds, so the stalls were first put down to the REF driver's output, but with REF on a
resistor the ff run still stalled at the same time, and with DIV on a resistor it ran without one.
A run that still stalls (the settling runs at tt and ss once each in the sign-off run of cf2e84f) is restarted at
the last whole REF period at least half a period before the stall, from every node voltage held
there (written by linearize on a grid of one REF period, a quarter period after REF's rising
edges, where the circuit is quiet) and, in the settling run, with the oscillator's phase carried in
its phase0. The restart runs with gear to two periods past the stall and then goes on with trap at
a charge tolerance of 1e-18. The settling run itself goes in segments restarted the same way,
because ngspice 45 stalls at once when it resumes this deck after a `stop when` halt. The
converter's characterisation runs are repeated with gear where they stall. The benches print each
stall and restart.

Every job characterises its own blocks through its own corner's header and netlist, and nothing is
kept between jobs. The loop and whole jobs run the settled bias, the ring's band fit, the OTA and
the converter, the whole job takes the model's table of its one held band from its own ring fit,
and the model job runs all eight bands and the divider's delay. Within one job a result that two
steps need is computed once (`celfvc/once.py`).

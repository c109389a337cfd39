import os
import sys
from pathlib import Path

import numpy as np

from benches import bias, converter, ota, vco
from celfvc import currents, holds, measure, model, spice
from celfvc.once import once
from celfvc.spice import ic_lines, params_lines

MDIV = int(float(os.environ.get("SIGNOFF_MDIV", "16")))
TRIM = 16
START_BAND = 2
SETTLE_ERROR = 0.005
STEP_ERROR = 0.02
# the converter's slope at lock is taken between periods this far either side of REF's
SLOPE_STEP = 0.0075
# DIV windows of the converter run in SLOPE_STEP. The first redistribution, whose ramp starts from
# the preset, gives no point. C1's level also rises by about 0.018 of the holds' own rise, and the
# holds close in through the run, so the other windows pair off about its middle to keep that out
# of the slope. The last window ends VY near the lock hold.
CONVERTER_STEPS = (0, -1, 1, 1, -1, 0)
CONVERTER_TAIL = 1e-9
WINDOW_TOLERANCE = 5e-12
# a whole run that starts closer to lock than this shows no correction to judge
LEAST_START_ERROR = 0.005
RUNAWAY = 0.010
# the settling run ends once the lock condition has held at SETTLE_HELD comparisons in a row, and
# after SETTLE_CAP comparisons at most
SETTLE_HELD = 2
SETTLE_CAP = 8
LOCK_TAIL = 3
RESTARTS = 24
WHOLE_CYCLES = int(os.environ.get("CELFVC_WHOLE_CYCLES", "12"))
C1 = 120e-15
C2 = 100e-15
TAU_GUESS = 0.6e-9
BALANCE_TOLERANCE = 2e-3
# the decks start a quarter period after a rising edge of REF, as the settled bias ends, so REF
# falls at a quarter period; the fitted oscillator has counted PHASE0 of its M cycles by then and
# gives DIV on that fall, half a period from REF's rising edges
PHASE0 = 0.75 * MDIV
POWER_FROM = 2e-9
DECKS = Path(__file__).resolve().parent
CORE = ["spice/vco_ring.sp", "spice/divider.sp", "spice/fll_core.sp"]
TRAN = ".option method=trap chgtol=1e-17 gminsteps=200"
RESTART_TRAN = ".option method=trap chgtol=1e-18 gminsteps=200"
GEAR_TRAN = ".option method=gear chgtol=1e-18 gminsteps=200"
# Newton iterations a step of the operating point, where the default lets source stepping fail
ITERATIONS = " itl1=1000 itl2=1000"
# temperature of the operating point whose node voltages start Newton where the deck's own fails
WARM = 25.0


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def run_deck(corner, name, body, **options):
    """spice.run of a deck with a TRAN or GEAR_TRAN line, repeated once with more Newton iterations
    where its operating point was not found, and then from nodesets at the same deck's operating
    point at WARM.

    With every state node held by .ic, the operating point at ff now and then fails in gmin and
    source stepping alike, and succeeds in source stepping with more iterations a step. At ss,
    0.665 V and -40 C every node is NaN from Newton's first iteration on, with or without them.
    """
    try:
        return spice.run(corner, name, body, **options)
    except spice.SimulationError:
        if not no_operating_point(corner, name):
            raise
    print(f"{name}: no operating point; repeating with{ITERATIONS}")
    lines = [line + ITERATIONS if line in (TRAN, RESTART_TRAN, GEAR_TRAN) else line for line in body.split("\n")]
    body = "\n".join(lines)
    try:
        return spice.run(corner, name, body, **options)
    except spice.SimulationError:
        if not no_operating_point(corner, name):
            raise
    print(f"{name}: no operating point; repeating from nodesets at its operating point at {WARM:g} C")
    warm = spice.run(corner, f"{name}_warm", f"{body}\n.temp {WARM:g}", save=["all"],
                     includes=options.get("includes", ()), analysis="tran 1p 2p")
    start = {key: values[0] for key, values in warm.data.items()}
    body = "\n".join(spice.nodeset_lines(start, body) + [body])
    try:
        return spice.run(corner, name, body, **options)
    except spice.SimulationError as error:
        # a stall after the operating point is repeated by the caller from the same start
        error.body = body
        raise


def no_operating_point(corner, name):
    return "operating point could not be simulated" in (corner.folder / f"{name}.log").read_text()


def codes(band):
    values = dict(zip(["t4", "t3", "t2", "t1", "t0"], bits(TRIM, 5)))
    values.update(zip(["b2", "b1", "b0"], bits(band, 3)))
    values.update(zip(["p3", "p2", "p1", "p0"], bits(MDIV // 2, 4)))
    values["s"] = MDIV % 2
    return values


def points_above(points, vdd):
    """Control points past the top of the tuning range at its own spacing, up to VDD."""
    spacing = points[-1] - points[-2]
    above = []
    level = points[-1] + spacing
    while level <= vdd + 1e-9:
        above.append(round(level, 3))
        level += spacing
    if not above or vdd - above[-1] > spacing / 3:
        above.append(round(vdd, 4))
    return above


def nearest_rows(rows, vctrl, count):
    """The count rows nearest vctrl, in the order of their control voltage."""
    chosen = sorted(rows, key=lambda row: abs(row[1] - vctrl))[:count]
    return sorted(chosen, key=lambda row: row[1])


def fit_oscillator(corner, state):
    """Band that holds M*f_ref, its tuning polynomial and the band's tuning rows, from the transistor ring.

    Where even band 0 stays below M*f_ref over the tuning range, its points above the range up to
    VDD are measured too, and the polynomial is fitted to the points nearest the lock.
    """
    target = MDIV * corner.fref
    points = vco.VCTRL_POINTS
    band, tried = START_BAND, set()
    while True:
        rows = vco.tuning_table(corner, [band], points, initial=vco_initial(state))[0]
        tried.add(band)
        freqs = np.array([f for _, _, f in rows])
        step = -1 if target > freqs.max() else 1 if target < freqs.min() else 0
        if step == 0:
            break
        if step == -1 and band == 0:
            above = points_above(points, corner.vdd)
            rows = rows + vco.tuning_table(corner, [band], above, initial=vco_initial(state))[0]
            print(f"oscillator: band 0 reaches {freqs.max() / 1e9:.4f} GHz at VCTRL {points[-1]} V, the top of "
                  f"the tuning range; measured above it: "
                  + ", ".join(f"{f / 1e9:.4f} GHz at {v} V" for _, v, f in rows[len(points):]))
            break
        if band + step in tried or not 0 <= band + step <= 7:
            raise measure.MeasurementError(f"no band holds {target / 1e9:.3f} GHz at {corner.name}")
        band += step

    volts = np.array([v for _, v, _ in rows])
    freqs = np.array([f for _, _, f in rows])
    if not freqs.min() <= target <= freqs.max() or np.any(np.diff(freqs) <= 0):
        raise measure.MeasurementError(
            f"band {band} runs from {freqs.min() / 1e9:.4f} to {freqs.max() / 1e9:.4f} GHz over VCTRL "
            f"{volts.min()} to {volts.max()} V, which does not rise through {target / 1e9:.3f} GHz")
    v0 = float(np.interp(target, freqs, volts))
    near = nearest_rows(rows, v0, len(points))
    volts = np.array([v for _, v, _ in near])
    freqs = np.array([f for _, _, f in near])
    a2, a1, a0 = np.polyfit(volts - v0, freqs, 2)
    return band, {"f0": a0, "v0": v0, "kv1": a1 / a0, "kv2": a2 / a0}, rows


PORTS = ("VBN", "VBP", "VBC", "VPRE")


def bias_nodes(state):
    """Node voltages of the settled bias: ports by their net names, the rest inside cgm_bias."""
    return {key: value for key, value in state.items() if key not in ("ic_a", "cpu_s")}


def vco_initial(state):
    """The settled bias as .ic lines of the oscillator bench, whose bias instance is xcgm."""
    return "\n".join(f".ic v({node.lower() if node in PORTS else 'xcgm.' + node})={value:.6g}"
                     for node, value in bias_nodes(state).items()) + "\n"


def bias_ic(state, top, conv):
    """The settled bias as .ic values: VBN and VBC under the core's path, the rest under fll_conv's."""
    values = {}
    for node, value in bias_nodes(state).items():
        if node in ("VBN", "VBC"):
            values[f"{top}{node.lower()}"] = value
        elif node in PORTS:
            values[f"{conv}{node.lower()}"] = value
        else:
            values[f"{conv}xbias.{node}"] = value
    return values


def ring_rows(corner, state):
    """Band that holds M*f_ref, its tuning fit and its tuning rows, once a job."""
    nodes = (sorted(bias_nodes(state).items()), state["ic_a"])
    return once("loop_oscillator", lambda: fit_oscillator(corner, state), (corner.name, MDIV, nodes))


def ring(corner, state):
    """Band that holds M*f_ref and its tuning fit."""
    band, oscillator, _ = ring_rows(corner, state)
    return band, oscillator


def hold_estimate(corner, state):
    return state["ic_a"] * (1.0 / corner.fref - TAU_GUESS) / (C1 * corner.params["cscale"])


def amplifier(corner, state, estimate):
    levels = {"vbn": state["VBN"], "vbc": state["VBC"], "vpre": state["VPRE"], "cpu_s": 0.0}
    return once("loop_amplifier", lambda: ota.characterise(corner, estimate, levels), (corner.name, estimate, levels))


def converter_figures(corner, state):
    """The converter's hold, slope at lock and tau, once a job."""
    _, oscillator = ring(corner, state)
    estimate = hold_estimate(corner, state)
    nodes = (sorted(bias_nodes(state).items()), state["ic_a"])
    return once("converter", lambda: characterise_converter(corner, state, oscillator, estimate),
                (corner.name, MDIV, nodes, oscillator, estimate))


def print_converter(conv):
    points = ", ".join(f"{level * 1e3:.2f} mV at {window * 1e9:.4f} ns"
                       for window, level in zip(conv["windows_s"], conv["levels_v"]))
    print(f"converter: C1 before each redistribution after the first: {points}")
    print(f"converter: hold {conv['hold_v']:.4f} V at equal periods, slope at lock {conv['slope'] * 1e-9:.4f} V/ns "
          f"({conv['gain_v']:.4f} V per unit dT/T), tau {conv['tau_s'] * 1e9:.3f} ns; VX moved "
          f"{conv['coupling']:.3f} of VY's change over the run ({conv['cpu_s']:.0f} s CPU)")


def characterise(corner):
    """Block figures at the corner and the loop model fitted to them."""
    period = 1.0 / corner.fref
    state = bias.settled(corner, TRIM)
    print(f"bias: VBN {state['VBN']:.4f} V, VBC {state['VBC']:.4f} V, VPRE {state['VPRE']:.4f} V, "
          f"Ic {state['ic_a'] * 1e6:.3f} uA at TRIM {TRIM}, {state['cpu_s']:.0f} s CPU")

    band, oscillator = ring(corner, state)
    print(f"oscillator: band {band}, {oscillator['f0'] / 1e9:.4f} GHz at VCTRL {oscillator['v0']:.4f} V, "
          f"K_vco/f {oscillator['kv1']:.3f} /V (transistor ring, quadratic fit)")

    estimate = hold_estimate(corner, state)
    amp = amplifier(corner, state, estimate)
    print(f"ota: gain {20 * np.log10(amp['gain']):.1f} dB, offset {amp['offset_v'] * 1e3:.3f} mV at "
          f"{estimate:.3f} V, gm1/Cc {amp['gm_over_cc']:.4g} /s, zero {amp['zero_hz'] / 1e6:.1f} MHz, "
          f"{amp['cpu_s']:.0f} s CPU")

    conv = converter_figures(corner, state)
    print_converter(conv)

    # imported here because the model bench takes its blocks from this one
    from benches import model as model_bench
    poles = model_bench.line_poles(corner, state)
    pole = min(frequency for _, frequency in poles)
    print(f"bias lines: the slower of VSN and VSP lags VCTRL like a pole at {pole / 1e6:.1f} MHz or above "
          f"over VCTRL {poles[0][0]:.2f} to {poles[-1][0]:.2f} V")

    # tau here is the ramp's intercept, so that the model's hold and slope are the converter's own
    slope = conv["slope"]
    tau = period - conv["hold_v"] / slope
    c1, c2 = C1 * corner.params["cscale"], C2 * corner.params["cscale"]
    params = model.Params(
        fref=corner.fref, mdiv=MDIV, vdd=corner.vdd, c1=c1, c2=c2, ich=state["ic_a"],
        ramp_gain=slope * c1 / state["ic_a"], tau=tau, tau1=conv["tau1_s"],
        ramp_limit=corner.vdd, gm_over_cc=amp["gm_over_cc"], offset=amp["offset_v"],
        dc_gain=amp["gain"], pole_hz=pole, **oscillator)
    kv = model.loop_gain(params)
    print(f"model: K_v {kv:.4g} /s, time constant {1 / kv / period:.1f} REF cycles, bandwidth "
          f"{model.bandwidth_hz(params) / 1e6:.3f} MHz, phase margin {model.phase_margin_deg(params):.1f} deg "
          f"(fitted at TRIM {TRIM}, not trimmed)")
    return params, band, state


def amplifier_balance(corner, state, vctrl, hold):
    """Second-stage gate of the amplifier with VCTRL at vctrl and both inputs at hold.

    An operating point with VCTRL forced leaves the Miller capacitor charged to whatever the first
    stage's offset gives, and VCTRL steps by that much when it is released. Returns .ic values
    under fll_conv's path.
    """
    body = "\n".join(params_lines({"vctrl": vctrl, "hold": hold})
                     + [f".include {DECKS / 'loop_amplifier_balance.sp'}"]
                     + ic_lines(bias_ic(state, "", "")) + [TRAN])
    # .ic holds its nodes only in a transient's operating point, so the bias is held through one
    run = spice.run(corner, "amplifier_balance", body,
                    analysis="tran 1p 2p\nlet gate = v(xota.x)[0]\nlet output = v(out)[0]\nprint gate output")
    if "gate" not in run.values or "output" not in run.values:
        raise spice.SimulationError("the amplifier balance run printed no second-stage gate")
    if abs(run.values["output"] - vctrl) > BALANCE_TOLERANCE:
        raise measure.MeasurementError(f"the amplifier balance holds OUT at {run.values['output']:.4f} V, "
                                       f"not {vctrl:.4f} V")
    return {"xota.x": run.values["gate"], "xota.xc": run.values["gate"]}


def reference_delay(corner):
    """The first fall of REF in a deck that starts from the settled bias's state."""
    if abs(bias.SETTLED_PHASE * corner.fref - 0.25) > 1e-9:
        raise measure.MeasurementError("the settled bias is not taken a quarter period after REF rises")
    return 0.5 / corner.fref - bias.SETTLED_PHASE


def settle_values(oscillator, **reference):
    """.param values of the settling deck: the fitted oscillator, M, the trim code and REF's phase."""
    values = dict(oscillator, mdiv=MDIV, **reference)
    values.update((name, level) for name, level in codes(0).items() if name.startswith("t"))
    return values


def preset_lines(corner, state, oscillator, vctrl, hold):
    """Parameters and .ic lines of the settling deck from a preset Y phase."""
    values = settle_values(oscillator, phase0=PHASE0, refhigh=1, refdelay=reference_delay(corner))
    preset = converter_preset(corner, state, vctrl, hold, "", "xconv.")
    preset["div"] = 0.0
    return params_lines(values) + [f".include {DECKS / 'loop_settle.sp'}"] + ic_lines(preset) + [TRAN]


def converter_preset(corner, state, vctrl, hold, top, conv):
    """.ic values of a Y phase's start: holds, VCTRL, the settled bias, the sequencer, the window
    comparator and the OTA."""
    # EN's driver too: a kit inverter left to the operating point can settle on a false solution
    preset = {"vctrl": vctrl, f"{conv}vx": hold, f"{conv}vy": hold, "en": corner.vdd}
    preset.update(bias_ic(state, top, conv))
    preset.update({f"{conv}{node}": level for node, level in converter.y_start(corner.vdd).items()})
    preset.update(window_state(corner, vctrl, top))
    preset.update({f"{conv}{node}": level
                   for node, level in amplifier_balance(corner, state, vctrl, hold).items()})
    return preset


def window_state(corner, vctrl, top):
    """Every node of vc_window with REF high and EN high, its last decision inside the window, as
    .ic values under the path top; the outputs are vc_high and vc_low.

    With only the four latches held, Newton found no operating point of the decks at ff, so the
    tap, stack and clock nodes are held too, at the comparator's own operating point.
    """
    vdd = corner.vdd
    decision = {"xwindow.xa": vdd, "xwindow.xb": vdd, "xwindow.ya": 0.0, "xwindow.yb": 0.0,
                "vc_high": 0.0, "xwindow.hb": vdd, "vc_low": 0.0, "xwindow.lb": vdd}
    body = "\n".join(params_lines({"vctrl": vctrl}) + [f".include {DECKS / 'loop_window_state.sp'}"]
                     + ic_lines(decision) + [TRAN])
    # .ic holds its nodes only in a transient's operating point, so the state is read from one
    run = spice.run(corner, "window_state", body, save=["all"], analysis="tran 1p 2p")
    state = {}
    for name, values in run.data.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node.startswith("xwindow.") and "#" not in node:
            state[f"{top}{node}"] = float(values[0])
        elif node in ("vc_high", "vc_low"):
            state[node] = float(values[0])
    if len(state) <= len(decision):
        raise spice.SimulationError("the window state run wrote too few comparator nodes")
    return state


def div_source(corner, steps):
    """DIV's source: a rising edge where REF falls, then one a window later for each step.

    Each window is a REF period lengthened by its step in SLOPE_STEP; the pulses are 0.15 of a
    period wide with 30 ps edges, as the fitted oscillator gives them.
    """
    period = 1.0 / corner.fref
    edge, high = 30e-12, 0.15 * period
    rises = [reference_delay(corner)]
    for step in steps:
        rises.append(rises[-1] + period * (1 + step * SLOPE_STEP))
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, corner.vdd), (rise + edge + high, corner.vdd),
                   (rise + 2 * edge + high, 0.0)]
    text = " ".join(f"{time:.6e} {level:.4f}" for time, level in points)
    return f"vdivsrc divsrc 0 pwl({text})", rises


def converter_phase(corner, state, oscillator, estimate, steps, name):
    """A Y phase from its preset start with DIV from a source, windows set by steps.

    VCTRL starts at the fitted oscillator's lock level and both holds at the estimate, as in a
    settling run at lock. The amplifier and the ring's bias load VCTRL, but DIV does not follow it.
    """
    fit = model.Params(fref=corner.fref, mdiv=MDIV, vdd=corner.vdd, **oscillator)
    vctrl = fit.vctrl_for(MDIV * corner.fref)
    values = settle_values(oscillator, phase0=PHASE0, refhigh=1, refdelay=reference_delay(corner))
    preset = converter_preset(corner, state, vctrl, estimate, "", "xconv.")
    preset["div"] = 0.0
    source, rises = div_source(corner, steps)
    stop = rises[-1] + CONVERTER_TAIL
    deck = (params_lines(values) + [f".include {DECKS / 'loop_converter.sp'}", source] + ic_lines(preset)
            + [TRAN, f".tran 10p {stop:.6e} 0 50p"])
    waves = ["v(div)", "v(xconv.vx)", "v(xconv.vy)", "v(xconv.int)", "v(xconv.rdy)",
             "v(xconv.xfvc.ramp)", "v(vctrl)"]
    # Newton stalls at a DIV edge now and then under trap, as in the settling run; gear goes through
    body = "\n".join(deck)
    try:
        return run_deck(corner, name, body, save=waves, includes=["spice/fll_core.sp"])
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"{name}: stalled under trap, {error.cpu_s:.0f} s CPU; repeating with gear")
        body = getattr(error, "body", body)
    lines = [GEAR_TRAN + line[len(TRAN):] if line.startswith(TRAN) else line for line in body.split("\n")]
    return run_deck(corner, name, "\n".join(lines), save=waves, includes=["spice/fll_core.sp"])


def characterise_converter(corner, state, oscillator, estimate):
    """Hold at equal periods, slope at lock and tau, from one Y phase whose windows straddle REF's period."""
    period = 1.0 / corner.fref
    before = spice.children_cpu()
    run = converter_phase(corner, state, oscillator, estimate, CONVERTER_STEPS, "converter_windows")
    t = run["time"]
    level = corner.vdd / 2
    windows, levels = holds.ramp_points(t, run["v(xconv.xfvc.ramp)"], run["v(xconv.rdy)"], level, 0.0, t[-1])
    planned = period * (1 + np.array(CONVERTER_STEPS[1:]) * SLOPE_STEP)
    if windows.shape != planned.shape or np.max(np.abs(windows - planned)) > WINDOW_TOLERANCE:
        raise measure.MeasurementError(f"redistributions {np.round(windows * 1e9, 4)} ns apart, "
                                       f"not the {np.round(planned * 1e9, 4)} ns of DIV's source")
    hold, slope = holds.level_line(windows, levels, period)

    # the last sequence's INT rise lies after the stop
    lows = holds.pulses(t, corner.vdd - run["v(xconv.int)"], level)
    if lows.shape[0] < len(CONVERTER_STEPS) - 1:
        raise measure.MeasurementError(f"{lows.shape[0]} whole INT pulses in the run, "
                                       f"{len(CONVERTER_STEPS) - 1} expected")
    tau = float(np.mean(np.diff(lows, axis=1)))

    # the holds' moves up to the end of the last redistribution
    shares = holds.pulses(t, run["v(xconv.rdy)"], level)
    if shares.shape[0] != len(CONVERTER_STEPS):
        raise measure.MeasurementError(f"{shares.shape[0]} whole redistributions in the run, "
                                       f"{len(CONVERTER_STEPS)} expected")
    end = shares[-1, 1] + 20e-12
    moved = {node: holds.value_at(t, run[f"v(xconv.{node})"], end) - run[f"v(xconv.{node})"][0]
             for node in ("vx", "vy")}
    coupling = moved["vx"] / moved["vy"] if abs(moved["vy"]) > 1e-4 else float("nan")
    return {"hold_v": hold, "slope": slope, "gain_v": slope * period, "tau_s": tau, "tau1_s": tau / 2,
            "windows_s": list(windows), "levels_v": list(levels), "coupling": coupling,
            "cpu_s": spice.children_cpu() - before}


def settle_cycles():
    """REF cycles that SETTLE_CAP comparisons of 2n + 2 cycles take from the start."""
    return int(np.ceil(0.5 + SETTLE_CAP * (2 * model.Params.conversions + 2)))


def settle_progress(run, level, target):
    """Ends of the Y phases in a settling run, the error of each comparison and the lock count."""
    t = run.data["time"]
    ends = measure.crossings(t, run.data["v(phy)"], level, edge="fall")
    if ends.size < 2:
        return ends, np.zeros(0), 0
    errors = measure.window_error_pct(t, run.data["v(phase)"], ends, target)
    return ends, errors, measure.lock_held(errors)


def settle_done(errors, held, begun):
    """True once the lock condition has held SETTLE_HELD times over enough comparisons for the
    verdict, or at the cap."""
    return bool((held >= SETTLE_HELD and len(errors) > LOCK_TAIL) or len(errors) >= SETTLE_CAP
                or begun >= settle_cycles())


def settle_extent(ends, begun, period):
    """REF cycles to run on from cycle begun so that one more comparison ends inside the run.

    A comparison takes 2n + 1 cycles, or one more at some phases of DIV, so the run goes on to the
    first whole cycle a quarter period past 2n + 2 cycles after the last end.
    """
    if len(ends) == 0:
        raise measure.MeasurementError(f"no Y phase ended in the first {begun} REF cycles of the settling run")
    return max(int(np.ceil(ends[-1] / period + 2 * model.Params.conversions + 2.25)) - begun, 1)


def settling_run(corner, params, state):
    """Transistor converter side with the fitted oscillator, 0.5 % off lock, until the lock count.

    The run goes in segments of whole REF cycles, each long enough for one more comparison, and
    stops after the segment in which the lock condition has held SETTLE_HELD times in a row.
    """
    hold = model.lock_hold(params)
    vctrl = params.vctrl_for((1 + SETTLE_ERROR) * MDIV * params.fref)
    oscillator = {"f0": params.f0, "v0": params.v0, "kv1": params.kv1, "kv2": params.kv2,
                  "tpole": 1 / (2 * np.pi * params.pole_hz)}
    cap = settle_cycles()
    period = params.period
    level, target = params.vdd / 2, MDIV * params.fref
    print(f"settling run: until the lock condition holds at {SETTLE_HELD} comparisons in a row, at most "
          f"{SETTLE_CAP} comparisons or {cap} REF cycles ({cap * period * model.loop_gain(params):.1f} time "
          f"constants of the model), from VCTRL {vctrl:.4f} V (oscillator {SETTLE_ERROR * 100:+.1f} %), "
          f"holds {hold:.4f} V, a preset Y phase, DIV half a period from REF")
    # a settling run moves VCTRL 4 to 6 mV, towards lock; twice that away from the start means a
    # loop that is not settling, and the rest of the run would be spent for nothing
    stops = [f"stop when v(vctrl) > {vctrl + RUNAWAY:.4f}", f"stop when v(vctrl) < {vctrl - RUNAWAY:.4f}"]
    deck = preset_lines(corner, state, oscillator, vctrl, hold)
    waves = ["v(phase)", "v(phy)", "v(vctrl)", "v(xconv.vx)", "v(xconv.vy)", "v(div)", "v(ref)"]
    restart = lambda levels: restart_deck(corner, oscillator, levels)

    # the preset Y phase ends about n + 0.5 cycles in, and the first segment holds the
    # LOCK_TAIL + 1 comparisons after it that the verdict needs
    segments, begun = [], 0
    first = (model.Params.conversions + 0.5) * period
    length = settle_extent([first], 0, period) + LOCK_TAIL * (2 * model.Params.conversions + 2)
    while True:
        name = "settle" if not segments else f"settle_{len(segments) + 1}"
        segment = pieces(corner, name, deck, restart, length, period, ("50p", "20p"), waves,
                         ["spice/fll_core.sp"], stops)
        segments.append((begun * period, segment))
        begun += length
        run = joined(segments, sum(piece.cpu_s for _, piece in segments))
        run.values["vctrl_start"] = vctrl
        if run.stopped:
            return run
        ends, errors, held = settle_progress(run, level, target)
        if settle_done(errors, held, begun):
            return run
        length = min(settle_extent(ends, begun, period), cap - begun)
        print(f"settling run: {errors.size} comparisons by REF cycle {begun}, the lock condition held at the "
              f"last {held}; going on for {length} cycles from the node voltages held there")
        deck = restart(segment.values["states"][-1])


def pieces(corner, stem, deck, restart, cycles, period, limits, waves, includes, stops=()):
    """A run of cycles REF periods, restarted where Newton stalls, as one run.

    Newton stalls now and then at a DIV edge of the kit-inverter drivers ("Timestep too small").
    A stalled run is restarted at the last whole REF period of the run at least half a period
    before the stall, where the decks start in REF's phase, from every node voltage that it held
    there (restart(levels) gives the deck). The restart runs with gear to two periods past the
    stall and then goes on with trap at a charge tolerance of 1e-18, where the settling run at
    ff stalled four times in 376 ns against ten times in 226 ns at 1e-17. limits holds the step
    limits under trap and under gear.
    """
    begun, gear_until, done, cpu = 0, 0, [], 0.0
    for attempt in range(RESTARTS + 1):
        name = stem if attempt == 0 else f"{stem}_restart_{attempt}"
        option = TRAN if attempt == 0 else GEAR_TRAN if begun < gear_until else RESTART_TRAN
        upto = min(gear_until, cycles) if begun < gear_until else cycles
        run, stall = piece_run(corner, name, [option if line == TRAN else line for line in deck],
                               upto - begun, period, limits[option == GEAR_TRAN], stops, waves, includes)
        cpu += run.cpu_s
        if stall is None:
            done.append((begun * period, run))
            if run.stopped or upto == cycles:
                return joined(done, cpu)
            deck, begun = restart(run.values["states"][-1]), upto
            continue
        whole = max(int(np.floor(stall / period - 0.5)), 0)
        gear_until = begun + int(np.floor(stall / period)) + 2
        print(f"{stem}: stalled at {(begun * period + stall) * 1e9:.2f} ns ({name}); restarting from "
              f"REF cycle {begun + whole} with gear to cycle {gear_until}")
        if whole >= 1:
            inside = run.data["time"] <= whole * period * (1 + 1e-12)
            run.data = {key: values[inside] for key, values in run.data.items()}
            done.append((begun * period, run))
            deck, begun = restart(run.values["states"][whole]), begun + whole
    raise spice.SimulationError(f"{stem}: {RESTARTS} restarts did not get past the stalls")


def piece_run(corner, name, deck, cycles, period, limit, stops, waves, includes):
    """A run of a deck; on a stall, the waves and the states at whole REF periods up to it.

    The states are written after linearize on a grid of one REF period, at a quarter period after
    REF's rising edges, where the circuit is quiet; the waves keep the run's own points. Returns
    the run and the time of the stall, or None when the run went through.
    """
    folder = corner.folder
    # spice.run clears the run's own .dat and .log; the states file is this function's
    data, states = folder / f"{name}.dat", folder / f"{name}_states.dat"
    states.unlink(missing_ok=True)
    body = "\n".join(deck + [f".tran {period:.6e} {cycles * period:.6e} 0 {limit}"])
    analysis = "\n".join(list(stops) + ["run", f"wrdata {data} " + " ".join(waves), "linearize", f"wrdata {states} all"])
    stall = None
    try:
        run = run_deck(corner, name, body, includes=includes, analysis=analysis, may_stop=True)
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error) or not data.exists() or not states.exists():
            raise
        run = spice.Result(name=name, cpu_s=error.cpu_s)
        stall = True
    run.data = spice.read_wrdata(data)
    if stall:
        stall = float(run.data["time"][-1])
    if not run.stopped:
        columns = spice.read_wrdata(states)
        run.values["states"] = [{key: float(values[row]) for key, values in columns.items()}
                                for row in range(len(columns["time"]))]
    return run, stall


def held_nodes(levels, deck):
    """Node voltages for a restart's .ic, without those that the deck's sources set."""
    sources = {"time"}
    for line in deck.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "vV":
            sources.add(fields[1].lower())
    return {name: level for name, level in levels.items() if "#" not in name and name.lower() not in sources}


def restart_deck(corner, oscillator, levels):
    """Deck of a settling run that starts at a whole REF period from the node voltages held there."""
    values = settle_values(oscillator, refhigh=1, refdelay=reference_delay(corner))
    nodes = held_nodes(levels, DECKS / "loop_settle.sp")
    nodes.pop("phase", None)
    return (params_lines(values) + [f".param phase0={levels['phase']:.12g}",
                                    f".include {DECKS / 'loop_settle.sp'}"] + ic_lines(nodes) + [TRAN])


def joined(pieces, cpu):
    """The pieces' waves on one time axis, as one run."""
    data = {}
    names = set(pieces[0][1].data)
    for offset, piece in pieces:
        if set(piece.data) != names:
            raise KeyError(f"{piece.name} holds the waves {sorted(piece.data)}, not {sorted(names)}")
        skip = 1 if data else 0
        for key, values in piece.data.items():
            values = values[skip:] + (offset if key == "time" else 0.0)
            data[key] = np.concatenate((data[key], values)) if key in data else values
    result = spice.Result(name="settle", data=data, cpu_s=cpu)
    result.stopped = pieces[-1][1].stopped
    if "states" in pieces[-1][1].values:
        result.values["states"] = pieces[-1][1].values["states"]
    return result


def ran_away(run):
    """True when the run ended with VCTRL outside the RUNAWAY window around its start."""
    return bool(abs(run.data["v(vctrl)"][-1] - run.values["vctrl_start"]) >= RUNAWAY)


def runaway_figures(params, run):
    """Frequency error at the stop of a run whose VCTRL left the window, on the fitted curve."""
    t = run.data["time"]
    vctrl = float(run.data["v(vctrl)"][-1])
    error = (float(params.frequency(vctrl)) / (MDIV * params.fref) - 1.0) * 100.0
    print(f"settling run: stopped at {t[-1] * 1e9:.1f} ns of {settle_cycles() * params.period * 1e9:.0f}, "
          f"VCTRL {vctrl:.4f} V left the {RUNAWAY * 1e3:.0f} mV window around its start, "
          f"oscillator {error:+.3f} % on the fitted curve")
    return error


def settle_figures(params, run):
    data = run.data
    t = data["time"]
    target = MDIV * params.fref
    ends = measure.crossings(t, data["v(phy)"], params.vdd / 2, edge="fall")
    errors = measure.window_error_pct(t, data["v(phase)"], ends, target)
    locked, settled, drift, last = measure.lock_verdict(errors, tail=LOCK_TAIL)
    held = measure.lock_held(errors)

    # VCTRL ripple over the last three comparisons, one comparison a period
    lengths = np.diff(ends)
    period = float(np.mean(lengths[-3:]))
    tail = t >= ends[-1] - 3 * period
    amplitude = measure.ripple(t[tail], data["v(vctrl)"][tail], period, kind="fundamental")
    kvco = params.kvco(params.vctrl_for(target))
    spur = measure.spur_dbc(amplitude, kvco, 1 / period)
    return {"errors": errors, "ends": ends, "locked": locked and held >= SETTLE_HELD, "held": held,
            "settled": settled, "drift": drift,
            "last": last, "ripple_v": amplitude, "comparison_s": period, "spur": spur,
            "cycles": lengths / params.period}


def model_errors(params, ends):
    """Per-comparison errors of the model started as the settling run."""
    start = model.stepped_start(params, SETTLE_ERROR, phy=1, cycles=PHASE0)
    trace = model.simulate(params, start, int(np.ceil(ends[-1] / params.period)) + 1)
    times = np.concatenate(([0.0], trace.time))
    phase = np.concatenate(([start.cycles], trace.phase))
    inside = (ends >= times[0]) & (ends <= times[-1])
    return measure.window_error_pct(times, phase, ends[inside], MDIV * params.fref)


def settle(corner):
    params, band, state = characterise(corner)
    run = settling_run(corner, params, state)
    if ran_away(run):
        error = runaway_figures(params, run)
        print(f"settling run: {run.cpu_s:.0f} s CPU")
        print("locked = 0")
        print(f"freq_error_pct = {error:.4f}")
        return
    figures = settle_figures(params, run)
    write_lock_csv(corner.folder, run, "v(div)", params.period, "xconv.", 1e-9, params.vdd / 2)
    errors = " ".join(f"{value:+.4f}" for value in figures["errors"])
    cycles = " ".join(f"{value:.2f}" for value in figures["cycles"])
    print(f"settling run: {run.cpu_s:.0f} s CPU; comparison lengths in REF cycles: {cycles}")
    print(f"settling run: frequency error per comparison (%): {errors}")
    try:
        predicted = " ".join(f"{value:+.4f}" for value in model_errors(params, figures["ends"]))
        print(f"model from the same start (%): {predicted}")
    except (model.ModelError, measure.MeasurementError) as error:
        print(f"model from the same start: not computed ({error})")
    ending = "the lock count" if figures["held"] >= SETTLE_HELD else "the cap"
    print(f"settling run: ended by {ending} at {run.data['time'][-1] * 1e9:.1f} ns, lock condition held at the "
          f"last {figures['held']} of {figures['errors'].size} comparisons ({SETTLE_HELD} needed, "
          f"{SETTLE_CAP} at most)")
    print(f"settling run: last {figures['last']:+.4f} %, drift {figures['drift']:+.4f} % a comparison, "
          f"settled {figures['settled']:+.4f} % (extrapolated by {figures['settled'] - figures['last']:+.4f} %)")
    print(f"settling run: VCTRL ripple {figures['ripple_v'] * 1e6:.2f} uV at "
          f"{1e-6 / figures['comparison_s']:.2f} MHz")
    print(f"locked = {int(figures['locked'])}")
    print(f"freq_error_pct = {figures['settled']:.4f}")
    print(f"spur_dbc = {figures['spur']:.2f}")


def divider_state(corner):
    """Node voltages of the divider just out of reset with its clock high, under the core's path."""
    values = {name: level for name, level in codes(0).items() if name[0] in "ps"}
    body = "\n".join(params_lines(values) + [f".include {DECKS / 'loop_divider_state.sp'}", TRAN,
                                             ".tran 2p 1.5n 0 5p uic"])
    run = spice.run(corner, "divider_state", body, save=["all"], includes=["spice/divider.sp"])
    state = {}
    for name, values in run.data.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node.startswith("xdiv.") and "#" not in node:
            state[f"xdut.xclock.{node}"] = float(values[-1])
    if not state:
        raise spice.SimulationError("the divider state run wrote no divider node")
    return state, run.cpu_s


def ring_preset(vdd):
    """Every stage output of the ring at alternate rails, so that only its fifth stage fights.

    With one pair held, the other stages are left to the operating point's Newton, which at ff
    found no solution (gmin and source stepping both failed) for either pair tried.
    """
    levels = {}
    for index, (positive, negative) in enumerate((("ckp", "ckn"), ("xring.p1", "xring.n1"), ("dvp", "dvn"),
                                                  ("xring.p3", "xring.n3"), ("xring.p4", "xring.n4"))):
        high = index % 2 == 1
        levels[f"xdut.xclock.{positive}"] = vdd if high else 0.0
        levels[f"xdut.xclock.{negative}"] = 0.0 if high else vdd
    return levels


def whole_run(corner, params, band, state):
    """Every block on transistors from a preset Y phase, the oscillator 2 % fast."""
    hold = model.lock_hold(params)
    vctrl = params.vctrl_for((1 + STEP_ERROR) * MDIV * params.fref)
    values = codes(band)
    preset = converter_preset(corner, state, vctrl, hold, "xdut.", "xdut.xconv.")
    preset.update(ring_preset(corner.vdd))
    divider, divider_cpu = divider_state(corner)
    preset.update(divider)
    print(f"divider: {len(divider)} nodes preset from its state after reset, {divider_cpu:.0f} s CPU")
    print(f"whole transistor run: {WHOLE_CYCLES} REF cycles from a preset Y phase, band {band}, "
          f"VCTRL {vctrl:.4f} V (oscillator {STEP_ERROR * 100:+.0f} %), holds {hold:.4f} V")
    waves = ["v(vctrl)", "v(phy)", "v(div)", "v(ckout)", "v(xdut.xclock.ckd)", "v(xdut.xconv.vx)",
             "v(xdut.xconv.vy)", "i(vip)", "v(xdut.vbc)", "v(xdut.vbn)"]
    base = params_lines(dict(values, refdelay=reference_delay(corner))) + [f".include {DECKS / 'loop_whole.sp'}"]

    def restart(levels):
        return base + ic_lines(held_nodes(levels, DECKS / "loop_whole.sp")) + [TRAN]

    return pieces(corner, "whole", base + ic_lines(preset) + [TRAN], restart, WHOLE_CYCLES, params.period,
                  ("5p", "5p"), waves, CORE)


def initial_error(t, div, level, period):
    """The oscillator's frequency error over the run's first two whole DIV periods."""
    edges = measure.crossings(t, div, level, edge="rise")
    if edges.size < 3:
        raise measure.MeasurementError(f"{edges.size} DIV edges, three needed for the starting error")
    return float(period / np.mean(np.diff(edges[:3])) - 1.0)


def first_phase(t, phy, div, vx, vy, vctrl, level, settle=0.2e-9):
    """The first whole Y phase: from DIV's first rising edge, which starts it, to PHY's fall.

    Returns the times of both and the changes of VX, VY and VCTRL between them, with the holds read
    settle after PHY falls, once the last redistribution is done.
    """
    edges = measure.crossings(t, div, level, edge="rise")
    if edges.size == 0:
        raise measure.MeasurementError("DIV never rises: the Y phase did not start")
    begin = float(edges[0])
    ends = measure.crossings(t, phy, level, edge="fall")
    ends = ends[ends > begin]
    if ends.size == 0:
        raise measure.MeasurementError("PHY never falls: the Y phase did not end within the run")
    end = float(ends[0])
    if end + settle > t[-1]:
        raise measure.MeasurementError("the run stops before the last redistribution of the Y phase settles")

    def change(v, until):
        return float(np.interp(until, t, v) - np.interp(begin, t, v))

    return {"begin": begin, "end": end, "dvx": change(vx, end + settle), "dvy": change(vy, end + settle),
            "dvctrl": change(vctrl, end)}


def whole_figures(params, run):
    data = run.data
    t = data["time"]
    vdd = params.vdd
    counts = measure.count_periods(t, data["v(xdut.xclock.ckd)"], data["v(div)"], vdd / 2)
    f_ckout = measure.frequency(t[t >= POWER_FROM], data["v(ckout)"][t >= POWER_FROM], vdd / 2)

    vx, vy, vctrl = data["v(xdut.xconv.vx)"], data["v(xdut.xconv.vy)"], data["v(vctrl)"]
    phase = first_phase(t, data["v(phy)"], data["v(div)"], vx, vy, vctrl, vdd / 2)
    dvctrl = float(vctrl[-1] - np.interp(phase["end"], t, vctrl))
    start_error = initial_error(t, data["v(div)"], vdd / 2, params.period)
    begin = phase["begin"]
    return {"counts": counts, "f_ckout": f_ckout, "begin": begin, "end": phase["end"], "dvy": phase["dvy"],
            "dvx": phase["dvx"], "dvctrl": dvctrl, "start_error": start_error,
            "vx": float(np.interp(begin, t, vx)), "vy": float(np.interp(begin, t, vy)),
            "vctrl": float(np.interp(begin, t, vctrl)),
            "ok": measure.response_ok(counts, MDIV, dvctrl, start_error, least_error=LEAST_START_ERROR),
            "power": measure.power_mw(t, data["i(vip)"], vdd, POWER_FROM, t[-1])}


def trajectory(run, begin, model_run, model_begin, vdd):
    """VCTRL's change since the Y phase began, in the run and in the model, at the model's phase ends.

    Times count from the Y phase's first DIV edge in each.
    """
    t, vctrl = run["time"], run["v(vctrl)"]
    times, levels = model_run["time"], model_run["v(vctrl)"]
    phy = model_run["v(phy)"]
    ends = np.sort(np.concatenate([measure.crossings(times, phy, vdd / 2, edge) for edge in ("rise", "fall")]))
    ends = ends[(ends > model_begin) & (ends - model_begin <= t[-1] - begin)]
    if ends.size == 0:
        raise measure.MeasurementError("no phase of the model ends within the run")
    start, model_start = np.interp(begin, t, vctrl), np.interp(model_begin, times, levels)
    return [(float(when - model_begin), float(np.interp(when - model_begin + begin, t, vctrl) - start),
             float(np.interp(when, times, levels) - model_start)) for when in ends]


def write_lock_csv(folder, run, clock, clock_period, holds, step, level):
    """Error of each period of clock, VCTRL and the holds (under the path holds) on a grid of step."""
    data = run.data
    t = data["time"]
    edges = measure.crossings(t, data[clock], level)
    if edges.size < 3:
        raise measure.MeasurementError(f"{clock} holds fewer than three edges")
    error = 100 * (clock_period / np.diff(edges) - 1)
    grid = np.arange(edges[1], t[-1], step)
    columns = [grid * 1e9, np.interp(grid, t, data["v(vctrl)"]),
               np.interp(grid, 0.5 * (edges[1:] + edges[:-1]), error),
               np.interp(grid, t, data[f"v({holds}vx)"]), np.interp(grid, t, data[f"v({holds}vy)"])]
    np.savetxt(folder / "lock.csv", np.column_stack(columns), delimiter=",", fmt="%.6g",
               header="time_ns,vctrl_v,freq_error_pct,vx_v,vy_v", comments="")


def whole(corner):
    # imported here because the model bench takes its converter and amplifier from this one
    from benches import model as model_bench

    params, band, state = characterise(corner)
    fit = model_bench.characterise(corner, held=True)
    run = whole_run(corner, params, band, state)
    figures = whole_figures(params, run)
    write_lock_csv(corner.folder, run, "v(ckout)", 1 / (MDIV * params.fref), "xdut.xconv.", 0.1e-9,
                   params.vdd / 2)
    counts = " ".join(str(int(count)) for count in figures["counts"])
    print(f"whole transistor run: {run.cpu_s:.0f} s CPU, CKOUT {figures['f_ckout'] / 1e9:.4f} GHz, "
          f"DIV counts {counts} (expected {MDIV})")
    print(f"whole transistor run: the first two DIV periods give {figures['start_error'] * 100:+.3f} %, where the "
          f"fitted curve gives {STEP_ERROR * 100:+.0f} % at the preset VCTRL; the Y phase starts at DIV's edge at "
          f"{figures['begin'] * 1e9:.3f} ns and ends at {figures['end'] * 1e9:.2f} ns")

    # the model bench's deck and figures, started where the run starts
    start = {"error": figures["start_error"], "vx": figures["vx"], "vy": figures["vy"],
             "div_edge": figures["begin"], "ref_rise": reference_delay(corner) + 0.5 * params.period}
    held, vctrl, shift = model_bench.held_run(fit, band, start, run["time"][-1])
    data = held.data
    predicted = first_phase(data["time"], data["v(phy)"], data["v(div)"], data["v(vx)"], data["v(vy)"],
                            data["v(vctrl)"], params.vdd / 2)
    print(f"model from the run's state: the Y phase from {predicted['begin'] * 1e9:.3f} to {predicted['end'] * 1e9:.2f} ns "
          f"(the model's time {shift * 1e9:+.3f} ns from the run's), VCTRL {vctrl:.4f} V against "
          f"{figures['vctrl']:.4f} V in the run")
    print(f"whole transistor run: over the Y phase VY moved {figures['dvy'] * 1e3:+.3f} mV (model "
          f"{predicted['dvy'] * 1e3:+.3f} mV) and VX {figures['dvx'] * 1e3:+.3f} mV (model {predicted['dvx'] * 1e3:+.3f} mV); "
          f"VCTRL then moved {figures['dvctrl'] * 1e3:+.3f} mV by the end")
    t = run["time"]
    for node in ("vbc", "vbn"):
        means = currents.period_means(t, run[f"v(xdut.{node})"], params.period, 0.0, t[-1])
        print(f"whole transistor run: {node.upper()} {means[0] * 1e3:.2f} mV over the first REF period, "
              f"{means[-1] * 1e3:.2f} mV over the last (settled bias {state[node.upper()] * 1e3:.2f} mV)")
    print(f"response_ok = {int(figures['ok'])}")
    print(f"power_mw = {figures['power']:.4f}")
    print(f"power_mw: every transistor block with the oscillator at {figures['f_ckout'] / 1e9:.3f} GHz, "
          "the logic not included")
    for when, transistor, behavioural in trajectory(run, figures["begin"], data, predicted["begin"], params.vdd):
        print(f"whole transistor run: VCTRL moved {transistor * 1e3:+.3f} mV {when * 1e9:.2f} ns into the Y phase, "
              f"the model {behavioural * 1e3:+.3f} mV ({(transistor - behavioural) * 1e3:+.3f} mV)")
    print(f"agreement_pct = {measure.agreement_pct(figures['dvy'], predicted['dvy']):.2f}")


def main(argv):
    modes = {"settle": settle, "whole": whole}
    if len(argv) != 2 or argv[1] not in modes:
        raise SystemExit(f"usage: python3 -m benches.loop {{{','.join(modes)}}}")
    corner = spice.Corner.from_env()
    print(f"{argv[1]} at {corner.name}: M {MDIV}, target {MDIV * corner.fref / 1e9:.3f} GHz")
    modes[argv[1]](corner)


if __name__ == "__main__":
    try:
        with spice.timed(f"loop {sys.argv[1] if len(sys.argv) > 1 else ''}".strip()):
            main(sys.argv)
    except (spice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import bias, converter, ota
from celfvc import holds, measure, mismatch, spice
from celfvc.spice import ic_lines, params_lines

CELLS = ("cgm_bias", "ichg_dac", "fvc", "fvc_seq", "ota")
# seeds of the numpy generator that writes every device's delvtrand, one sample each
SEEDS = (1, 2, 3, 5, 8, 13, 21, 34, 55, 89, 144, 233, 377, 610, 987, 1597)
TRIM = 16
# DIV edges on REF's, so that each X and Y run see the same drift of a sample's bias; the phase
# sweep gives the error's dependence on the phase at the nominal seed
PHASE = 0.0
SWEEP_POINTS = 8
DIV_WIDTH = 0.5e-9
ENABLE = 1e-9
REF_RISE = 1.5e-9
# OUT drives the gate of vco_bias's 32-fin control device in the core, about 1 fF
VCTRL_LOAD = 1e-15
HOLD_GUARD = 0.3e-9
# a conversion run ends TAIL periods after its last window, or later where the redistributions of
# the runs before it ended later; a run whose last redistribution is cut runs again with its own
# measured lag plus LAG_MARGIN, because doubled wire loads lengthen the sequence
TAIL = 0.15
LAG_MARGIN = 0.1e-9
# near the nominal balance at tt; the nominal X runs start NOMINAL_STEP either side of it
HOLD_PRESET = 0.393
NOMINAL_STEP = 0.003
# the bias runs alone from a preset state until the mean of Ic over its last four REF periods
# moves by less than SETTLE_DRIFT from the four before, and by less than twice that in the four
# before those; each later run lasts as long as the drift's decay predicts for SETTLE_TARGET, up
# to SETTLE_LONGEST periods
SETTLE_DRIFT = 1e-3
SETTLE_TARGET = 9e-4
SETTLE_FIRST = 16
SETTLE_LONGEST = 12
SETTLE_CAP = 160
STEPS = 2
DECKS = Path(__file__).resolve().parent
TRAN = ".option method=trap chgtol=1e-17 gminsteps=200"
# the bias deck alone runs at a charge tolerance of 1e-16, which moves seed 1's settled Ic by
# 1e-5 of itself and saves two fifths of its CPU
SETTLE_TRAN = ".option method=trap chgtol=1e-16 gminsteps=200"
# a run that stalls at an edge of the kit gates is repeated at the next smaller step limit; the
# converter runs start at 20 ps, which costs about as much as 100 ps because the edges set
# their steps
STEP_LIMITS = ("100p", "20p", "5p")
CONVERTER_LIMIT = 1
WAVES = ["v(int)", "v(rdx)", "v(rdy)", "v(phy)", "v(vx)", "v(vy)", "v(xfvc.ramp)"]
PORTS = ("vbn", "vbp", "vbc", "vpre")


def trim_bits(trim):
    return {f"t{bit}": (trim >> bit) & 1 for bit in range(5)}


def node_name(vector):
    return vector[2:-1] if vector.startswith("v(") else vector


def sequencer_y_start(vdd):
    """fvc_seq's storage nodes at the start of a Y phase, as the converter bench keeps them."""
    return converter.y_start(vdd, "xseq")


def sampled(corner, seed, cells=CELLS):
    """The corner with its netlist swapped for the mismatched copy of seed."""
    text, draws = mismatch.apply(corner.netlist.read_text(), [mismatch.expanded(corner.header)],
                                 cells, corner.params["vt_sigma"], seed)
    definitions = mismatch.library([mismatch.expanded(corner.header), corner.netlist.read_text()])
    expected = sum(mismatch.expanded_devices(definitions, cell) for cell in cells)
    if len(draws) != expected:
        raise mismatch.MismatchError(f"{len(draws)} values drawn for {expected} devices")
    corner.folder.mkdir(parents=True, exist_ok=True)
    path = corner.folder / f"netlist_seed{seed}.sp"
    path.write_text(text)
    return dataclasses.replace(corner, netlist=path), draws


def transient(corner, name, lines, stop, save, option=TRAN, first=0):
    """One transient, repeated at smaller step limits while ngspice stalls at an edge.

    first is the index in STEP_LIMITS to start at, and the run's limit_index the one it ran at.
    """
    for attempt, limit in enumerate(STEP_LIMITS):
        if attempt < first:
            continue
        body = "\n".join(lines + [option, f".tran 10p {stop:.6e} 0 {limit}"])
        try:
            run = spice.run(corner, name, body, save=save)
            run.limit_index = attempt
            return run
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(STEP_LIMITS) - 1:
                raise
            print(f"{name}: stalled at a {limit} step limit, repeating at {STEP_LIMITS[attempt + 1]}")


def printed(log, name):
    match = re.search(rf"^{re.escape(name)}\s+=\s+([-+0-9.eE]+)", log, re.M | re.I)
    return float(match.group(1)) if match else None


def check_draws(corner):
    """delvtrand as ngspice reads it: two instances of one kit cell, two seeds, one seed twice."""
    probes = ["@n.xfvc.xintn.nm0[delvtrand]", "@n.xfvc.xrdxn.nm0[delvtrand]"]
    body = "\n".join(["vdd vdd 0 {vdd}", "xfvc vdd 0 vdd 0 0 0 0 vx vy fvc",
                      "cx vx 0 {100f*cscale}", "cy vy 0 {100f*cscale}"])
    read = []
    for index, seed in enumerate((SEEDS[0], SEEDS[1], SEEDS[0])):
        sample, draws = sampled(corner, seed)
        run = spice.run(sample, f"check_{index}", body, analysis="op\nprint " + " ".join(probes))
        values = [printed(run.log, probe) for probe in probes]
        expected = {draw.path: draw.value for draw in draws}
        if None in values:
            raise spice.SimulationError(f"check_{index} printed no delvtrand")
        for probe, value in zip(probes, values):
            path = f"fvc/{probe.split('.')[2].upper()}/NM0"
            if abs(value - expected[path]) > 1e-7:
                raise mismatch.MismatchError(f"{probe} reads {value} in ngspice, {expected[path]} drawn")
        read.append(values)
    if read[0][0] == read[0][1] or read[0] == read[1] or read[0] != read[2]:
        raise mismatch.MismatchError(f"delvtrand does not differ or repeat as drawn: {read}")
    return read


def bias_preset(state):
    return {name if name in PORTS else f"xbias.{name}": value for name, value in state.items()}


def settle_bias(corner, tag, state, hold):
    """cgm_bias and ichg_dac from a preset state, run whole REF periods until Ic has settled.

    The state at the end has REF REF_RISE before a rising edge, as every converter run starts.
    Returns the bias nodes, and Ic over the last four periods with its drift from the four before.
    """
    period = 1.0 / corner.fref
    values = {"ref_rise": REF_RISE, "hold": hold, **trim_bits(TRIM)}
    save = [f"v({port})" for port in PORTS] + ["i(vich)"]
    save += [f"v(xbias.{node})" for node in bias.bias_nodes(corner.netlist)]
    times, currents, begun, length, cpu = [], [], 0, SETTLE_FIRST, 0.0
    while True:
        name = f"bias_{tag}" if begun == 0 else f"bias_{tag}_from{begun}"
        lines = (params_lines(values) + [f".include {DECKS / 'mismatch_bias.sp'}"]
                 + ic_lines(bias_preset(state)))
        run = transient(corner, name, lines, length * period, save, SETTLE_TRAN)
        cpu += run.cpu_s
        t = run["time"]
        state = {}
        for vector, wave in run.data.items():
            node = node_name(vector)
            if node in PORTS:
                state[node] = float(wave[-1])
            elif node.startswith("xbias."):
                state[node[len("xbias."):]] = float(wave[-1])
        if not set(PORTS) <= state.keys():
            raise spice.SimulationError(f"{name} wrote no bias ports")
        keep = slice(1, None) if times else slice(None)
        times.append(t[keep] + begun * period)
        currents.append(run["i(vich)"][keep])
        begun += length

        drifts = [mismatch.settled_current(np.concatenate(times), np.concatenate(currents),
                                           period, periods=periods)
                  for periods in (begun - 4, begun) if periods >= 8]
        ich, drift = drifts[-1][1:]
        earlier = drifts[0][2]
        if len(drifts) == 2 and mismatch.settled(earlier, drift, SETTLE_DRIFT):
            return state, {"ich_a": ich, "drift": drift, "earlier": earlier, "periods": begun,
                           "cpu_s": cpu}
        if begun >= SETTLE_CAP:
            raise measure.MeasurementError(f"bias_{tag}: Ic still moves {drift * 100:+.4f} % over "
                                           f"four REF periods after {begun}")
        length = min(mismatch.periods_to_settle(earlier, drift, SETTLE_TARGET), SETTLE_LONGEST,
                     SETTLE_CAP - begun)


def servo(corner, tag, state, hold, vctrl):
    """Input offset of the amplifier (INN - INP at balance) and its node voltages there."""
    values = {"hold": hold, "vctrl": vctrl, "vctrl_load": VCTRL_LOAD}
    body = "\n".join(params_lines(values) + [f".include {DECKS / 'mismatch_servo.sp'}"]
                     + ic_lines(bias_preset(state)) + [TRAN])
    # .ic holds its nodes only in a transient's operating point, so the bias is held through one
    run = spice.run(corner, f"servo_{tag}", body, save=["all"], analysis="tran 1p 2p")
    first = {node_name(name): float(values[0]) for name, values in run.data.items()}
    try:
        offset = first["inn"] - first["inp"]
        out = first["vctrl"]
    except KeyError as missing:
        raise spice.SimulationError(f"servo_{tag} wrote no {missing}") from None
    amplifier = {name: value for name, value in first.items()
                 if name.startswith("xota.") and "#" not in name}
    if not amplifier:
        raise spice.SimulationError(f"servo_{tag} wrote no node inside the amplifier")
    return {"offset_v": offset, "out_v": out, "nodes": amplifier, "hold_v": hold, "cpu_s": run.cpu_s}


def conversion(corner, tag, state, amplifier, phase, phy, steps, guess=None, limit=CONVERTER_LIMIT, tail=0.0):
    """Holds before and after each redistribution of one phase, from the start of that phase.

    An X phase starts from reset (EN low for ENABLE), a Y phase from the sequencer's preset Y
    start. Every run starts from the same bias, hold and amplifier state, and its first input
    edges fall within a period of each other, so a slow drift of the bias is nearly common to
    X and Y. guess holds node voltages of a run of the same kind for the operating point, limit
    is the index in STEP_LIMITS to start at, and tail the least time that the run goes on after its
    last window before the hold guard.
    """
    period = 1.0 / corner.fref
    first = REF_RISE if phy == "x" else REF_RISE + phase * period
    tail = max(TAIL * period, tail)
    stop = first + steps * period + tail + HOLD_GUARD
    hold = amplifier["hold_v"]
    values = {"ref_rise": REF_RISE, "div_rise": REF_RISE + phase * period, "div_period": period,
              "div_width": DIV_WIDTH - 20e-12, "enable": ENABLE, "reset": int(phy == "x"),
              "vctrl_load": VCTRL_LOAD, **trim_bits(TRIM)}
    preset = {"vx": hold, "vy": hold, "vctrl": amplifier["out_v"]}
    preset.update(bias_preset(state))
    preset.update(amplifier["nodes"])
    if phy == "y":
        preset.update(sequencer_y_start(corner.vdd))
    lines = params_lines(values) + [f".include {DECKS / 'mismatch_converter.sp'}"] + ic_lines(preset)
    if guess:
        nodeset = {name: value for name, value in guess.items() if name not in preset}
        lines += [line.replace(".ic", ".nodeset", 1) for line in ic_lines(nodeset)]
    run = transient(corner, f"converter_{tag}", lines, stop, WAVES, first=limit)
    t = run["time"]
    level = corner.vdd / 2
    pulse, node = ("v(rdx)", "v(vx)") if phy == "x" else ("v(rdy)", "v(vy)")
    other = "v(rdy)" if phy == "x" else "v(rdx)"
    if np.max(run[other]) > level:
        raise measure.MeasurementError(f"converter_{tag}: a redistribution into the other hold")
    if (run["v(phy)"][0] > level) != (phy == "y") or (run["v(phy)"][-1] > level) != (phy == "y"):
        raise measure.MeasurementError(f"converter_{tag}: PHY does not hold the {phy.upper()} phase "
                                       "(for Y, the converter bench's Y-start preset may not fit fvc_seq)")
    values = mismatch.hold_steps(t, run[pulse], run[node], level, HOLD_GUARD)
    lag = mismatch.pulse_lag(t, run[pulse], level, first + period * np.arange(1, steps + 1))
    if len(values) != steps + 1:
        if lag + LAG_MARGIN <= tail:
            raise measure.MeasurementError(f"converter_{tag}: {len(values) - 1} redistributions, "
                                           f"{steps} expected")
        print(f"converter_{tag}: a redistribution ends {lag * 1e9:.3f} ns after its window, past the "
              f"run's end; repeating with {(lag + LAG_MARGIN) * 1e9:.3f} ns after the last window")
        again = conversion(corner, tag, state, amplifier, phase, phy, steps, guess, run.limit_index,
                           lag + LAG_MARGIN)
        again["cpu_s"] += run.cpu_s
        return again
    lows = holds.pulses(t, corner.vdd - run["v(int)"], level)
    if lows.size == 0:
        raise measure.MeasurementError(f"converter_{tag}: INT never falls and rises again")
    starts = holds.pulses(t, run[pulse], level)[:, 0]
    ramp = [holds.value_at(t, run["v(xfvc.ramp)"], start - 20e-12) for start in starts[:steps]]
    return {"values": values, "ramp": ramp, "tau_s": float(np.mean(np.diff(lows, axis=1))),
            "limit": run.limit_index, "tail_s": tail,
            "solution": mismatch.initial_solution(run.log), "cpu_s": run.cpu_s}


def phase_pair(corner, tag, state, amplifier, phase, guess, tail):
    """X and Y runs of one state at one step limit.

    A run that stalled went on at a smaller step limit, and the hold it reads moves with the
    limit by up to about 0.15 mV, so the other phase is repeated at the same limit.
    """
    runs = {phy: conversion(corner, f"{tag}_{phy}", state, amplifier, phase, phy, STEPS, guess[phy], tail=tail)
            for phy in ("x", "y")}
    finest = max(run["limit"] for run in runs.values())
    for phy, run in runs.items():
        if run["limit"] < finest:
            print(f"converter_{tag}_{phy}: repeated at a {STEP_LIMITS[finest]} step limit, as the "
                  f"other phase ran")
            cpu = run["cpu_s"]
            runs[phy] = conversion(corner, f"{tag}_{phy}", state, amplifier, phase, phy, STEPS,
                                   guess[phy], finest, run["tail_s"])
            runs[phy]["cpu_s"] += cpu
    return runs


def balance(run, share):
    """A phase's balance from its second redistribution, which closes share of the gap.

    The first ramp of a run starts from an empty C1 and lacks the residue that every later ramp
    carries, so the first redistribution aims about 1 % low and serves only to bring the hold in.
    """
    before, first, second = run["values"][:3]
    value = mismatch.one_step(first, second, share)
    return {"value": value, "extrapolated": value - second}


def nominal(corner, phase):
    """Bias state, amplifier, share of a redistribution, balance and gain without mismatch.

    Two X runs from either side of the balance give the share that the second redistribution
    closes near balance and the balance itself. A Y run from the upper side's start gives the
    nominal error.
    """
    period = 1.0 / corner.fref
    cold = bias.settled(corner, TRIM)
    start = {name.lower() if name.lower() in PORTS else name: value
             for name, value in cold.items() if name not in ("ic_a", "cpu_s")}
    state, current = settle_bias(corner, "nominal", start, HOLD_PRESET)
    cpu = cold["cpu_s"] + current["cpu_s"]

    sides, guess, tail = [], None, 0.0
    for name, preset in (("low", HOLD_PRESET - NOMINAL_STEP), ("high", HOLD_PRESET + NOMINAL_STEP)):
        amplifier = servo(corner, f"nominal_{name}", state, preset, ota.OUT_HELD)
        run = conversion(corner, f"nominal_x_{name}", state, amplifier, phase, "x", STEPS, guess, tail=tail)
        guess, tail = run["solution"], run["tail_s"]
        sides.append(run)
        cpu += amplifier["cpu_s"] + run["cpu_s"]
    hold, share = mismatch.balance_and_share(*(run["values"][1:3] for run in sides))
    tau = float(np.mean([run["tau_s"] for run in sides]))
    # the converter's gain V*T/(T - tau), with V and tau from these runs
    gain = hold * period / (period - tau)

    # the first redistribution aims about 4 mV low, so every run starts from the upper side and
    # begins its second redistribution near the balance
    x = sides[1]
    y = conversion(corner, "nominal_y", state, amplifier, phase, "y", STEPS, guess, tail=tail)
    vx, vy = balance(x, share), balance(y, share)
    offset = servo(corner, "nominal_balance", state, vx["value"], ota.OUT_HELD)
    cpu += y["cpu_s"] + offset["cpu_s"]
    return {"state": state, "ich_a": current["ich_a"], "drift": current["drift"],
            "earlier": current["earlier"],
            "periods": current["periods"], "amplifier": amplifier, "start_v": amplifier["hold_v"],
            "offset_v": offset["offset_v"], "hold_v": hold, "share": share, "sides": sides,
            "tau_s": tau, "gain_v": gain, "vx": vx, "vy": vy, "runs": (x, y),
            "error_pct": mismatch.frequency_error_pct(vy["value"] - vx["value"],
                                                      offset["offset_v"], gain),
            "guess": {"x": x["solution"], "y": y["solution"]}, "tail_s": max(tail, y["tail_s"]), "cpu_s": cpu}


def sample(corner, seed, base):
    """Frequency error of one seed: bias settled from the nominal state, servo, X and Y runs."""
    before = spice.children_cpu()
    sample_corner, draws = sampled(corner, seed)
    tag = f"seed{seed}"
    state, current = settle_bias(sample_corner, tag, base["state"], base["hold_v"])
    # the hold follows the charging current, so each sample starts as far from its own balance
    hold = base["start_v"] * current["ich_a"] / base["ich_a"]
    amplifier = servo(sample_corner, tag, state, hold, ota.OUT_HELD)
    runs = phase_pair(sample_corner, tag, state, amplifier, PHASE, base["guess"], base["tail_s"])
    vx, vy = (balance(runs[phy], base["share"]) for phy in ("x", "y"))
    # the amplifier's offset where the holds settle, which the preset only approaches
    offset = servo(sample_corner, f"{tag}_balance", state, vx["value"], ota.OUT_HELD)["offset_v"]
    # the gain V*T/(T - tau) follows the sample's own hold, with T/(T - tau) from the nominal runs
    gain = base["gain_v"] * vx["value"] / base["hold_v"]
    dv = vy["value"] - vx["value"]
    return {"seed": seed, "devices": len(draws), "hold_v": vx["value"], "start_v": hold,
            "gain_v": gain, "dv": dv, "offset_v": offset, "x": vx, "y": vy, "runs": runs,
            "error_pct": mismatch.frequency_error_pct(dv, offset, gain),
            "extrapolated_pct": 100.0 * (vy["extrapolated"] - vx["extrapolated"]) / gain,
            "ich_a": current["ich_a"], "drift": current["drift"], "earlier": current["earlier"],
            "periods": current["periods"],
            "cpu_s": spice.children_cpu() - before}


def holds_text(values):
    return ", ".join(f"{value * 1e3:.4f}" for value in values)


def report_nominal(base):
    print(f"nominal: bias settled in {base['periods']} REF periods from the bias bench's cold start, "
          f"Ic {base['ich_a'] * 1e6:.4f} uA (drift {base['drift'] * 100:+.4f} % over the last 4, "
          f"{base['earlier'] * 100:+.4f} % over the 4 before)")
    for name, run in zip(("low", "high"), base["sides"]):
        print(f"nominal X run from the {name} side: VX {holds_text(run['values'])} mV, "
              f"C1 {holds_text(run['ramp'])} mV before each redistribution")
    print(f"the second redistribution closes {base['share']:.4f} of the gap; balance "
          f"{base['hold_v']:.5f} V, tau {base['tau_s'] * 1e9:.3f} ns, gain V*T/(T - tau) "
          f"{base['gain_v']:.4f} V per unit dT/T")
    y = base["runs"][1]
    print(f"nominal Y run from {base['start_v'] * 1e3:.4f} mV: VY {holds_text(y['values'][1:])} mV, "
          f"C1 {holds_text(y['ramp'])} mV; balances VX {base['vx']['value']:.5f} and VY "
          f"{base['vy']['value']:.5f} V, Vos {base['offset_v'] * 1e3:+.4f} mV, error "
          f"{base['error_pct']:+.4f} %; {base['cpu_s']:.0f} s CPU")


def report_sample(result):
    x, y = result["runs"]["x"], result["runs"]["y"]
    print(f"seed {result['seed']}: {result['devices']} devices, bias settled in {result['periods']} REF "
          f"periods, Ic {result['ich_a'] * 1e6:.4f} uA (drift {result['drift'] * 100:+.4f} % over the "
          f"last 4, {result['earlier'] * 100:+.4f} % over the 4 before); holds from "
          f"{result['start_v'] * 1e3:.4f} mV, VX {holds_text(x['values'][1:])}, "
          f"VY {holds_text(y['values'][1:])} mV")
    print(f"seed {result['seed']}: balances VX {result['x']['value']:.5f} V, VY {result['y']['value']:.5f} V "
          f"({result['x']['extrapolated'] * 1e3:+.4f} and {result['y']['extrapolated'] * 1e3:+.4f} mV beyond "
          f"the second redistribution, {result['extrapolated_pct']:+.4f} % of the error), "
          f"dV {result['dv'] * 1e3:+.4f} mV, Vos {result['offset_v'] * 1e3:+.4f} mV, "
          f"gain {result['gain_v']:.4f} V, error {result['error_pct']:+.4f} %, {result['cpu_s']:.0f} s CPU")


def main_mismatch(corner):
    read = check_draws(corner)
    print(f"delvtrand read back by ngspice, xfvc.xintn.nm0 and xfvc.xrdxn.nm0: seed {SEEDS[0]} "
          f"{read[0][0] * 1e3:+.3f} and {read[0][1] * 1e3:+.3f} mV, seed {SEEDS[1]} "
          f"{read[1][0] * 1e3:+.3f} and {read[1][1] * 1e3:+.3f} mV, seed {SEEDS[0]} again "
          f"{read[2][0] * 1e3:+.3f} and {read[2][1] * 1e3:+.3f} mV")
    base = nominal(corner, PHASE)
    report_nominal(base)

    errors, total = {}, base["cpu_s"]
    for seed in SEEDS:
        result = sample(corner, seed, base)
        errors[seed] = result["error_pct"]
        total += result["cpu_s"]
        report_sample(result)
        print(f"freq_error_pct = {result['error_pct']:.4f}")
    seed, value = mismatch.worst(errors)
    print(f"worst seed {seed}: {value:+.4f} %; {total:.0f} s CPU for the nominal runs and "
          f"{len(SEEDS)} seeds")
    print(f"cpu_s = {total:.0f}")


def main_phase_sweep(corner):
    base = nominal(corner, PHASE)
    report_nominal(base)
    phases = [index / SWEEP_POINTS for index in range(SWEEP_POINTS)]
    amplifier, state = base["amplifier"], base["state"]
    runs = {}
    for index, phase in enumerate(phases):
        pair = phase_pair(corner, f"phase{index}", state, amplifier, phase, base["guess"], base["tail_s"])
        runs.update({(phase, phy): run for phy, run in pair.items()})
    errors = []
    for phase in phases:
        vx, vy = (balance(runs[(phase, phy)], base["share"])["value"] for phy in ("x", "y"))
        error = mismatch.frequency_error_pct(vy - vx, base["offset_v"], base["gain_v"])
        errors.append(error)
        print(f"phase {phase:.3f} T: VX {vx:.5f} V, VY {vy:.5f} V, static error {error:+.4f} %")
        print(f"phase_error_pct = {error:.4f}")
    cpu = base["cpu_s"] + sum(run["cpu_s"] for run in runs.values())
    print(f"phase sweep: nominal seed, amplifier offset {base['offset_v'] * 1e3:+.4f} mV "
          f"included, {cpu:.0f} s CPU")
    print(f"phase_spread_pct = {mismatch.spread(errors):.4f}")


def main(argv):
    modes = {"mismatch": main_mismatch, "phase_sweep": main_phase_sweep}
    # the make target phase_sweep selects its mode through the environment of signoff sim
    mode = argv[1] if len(argv) > 1 else os.environ.get("CELFVC_MISMATCH_MODE", "mismatch")
    if len(argv) > 2 or mode not in modes:
        raise SystemExit(f"usage: python3 -m benches.mismatch [{'|'.join(modes)}]")
    corner = spice.Corner.from_env()
    print(f"{mode} at {corner.name}: TRIM {TRIM}, vt_sigma {corner.params['vt_sigma'] * 1e3:.1f} mV "
          f"for two fins, DIV {PHASE} T after REF in the nominal and sample runs")
    modes[mode](corner)


if __name__ == "__main__":
    try:
        with spice.timed("mismatch"):
            main(sys.argv)
    except (spice.SimulationError, measure.MeasurementError, mismatch.MismatchError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)

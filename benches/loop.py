import math
import os
import sys
import time

import numpy as np

from benches import converter, divider, ota, vco
from celfvc import measure, model, spice

MDIV = int(float(os.environ.get("SIGNOFF_MDIV", "16")))
TRIM = 16
START_BAND = 1
SETTLE_CYCLES = 272
START_ERROR = 0.01
STEP_ERROR = 0.02
# REF cycles of the whole transistor run: three in CI, where they cost about ten CPU-minutes at tt,
# and 20 in the make targets loop and loop48, which hold a whole X and Y comparison
WHOLE_CYCLES = int(os.environ.get("CELFVC_LOOP_CYCLES", "3"))
PRESET_RELEASE = 2e-9
RING_START = 4e-9
BIAS_SETTLE = 0.5e-6
CORE = ["spice/vco_ring.sp", "spice/divider.sp", "spice/fll_core.sp"]

# The default charge tolerance lets a step jump a 20 ps edge of these femtofarad nodes, and Newton
# then fails, so it is set near the charge of one of them.
TRAN_OPTIONS = ".option method=gear chgtol=1e-17"


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def ties(codes):
    """Static codes from kit tie cells, as the logic's flops would hold them."""
    lines = []
    for net, level in codes.items():
        cell = "TIEHIx1_ASAP7_75t_L" if level else "TIELOx1_ASAP7_75t_L"
        lines.append(f"xtie_{net} 0 vbench {net} {cell}")
    return lines


def reference(period):
    """REF from a pulse with 20 ps edges through two kit inverters."""
    half = period / 2
    return [f"vrefsrc refsrc 0 pulse(0 {{vdd}} {half:.6e} 20p 20p {half - 20e-12:.6e} {period:.6e})",
            "xrefa 0 vbench refsrc refb INVx2_ASAP7_75t_L",
            "xrefb 0 vbench refb ref INVx4_ASAP7_75t_L"]


def preset_driver(release):
    """PRE held high from a PWL through two kit inverters until release."""
    return [f"vpresrc presrc 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 20e-12:.6e} 0)",
            "xprea 0 vbench presrc preb INVx1_ASAP7_75t_L",
            "xpreb 0 vbench preb pre INVx1_ASAP7_75t_L"]


def supplies():
    # the IP's supply is kept apart from the bench drivers' so that its current is the IP's alone
    return ["vip vdd 0 {vdd}", "vbench vbench 0 {vdd}"]


def ic_lines(values):
    cards = [f"v({name})={value:.9f}" for name, value in sorted(values.items())]
    return [".ic " + " ".join(cards[index:index + 8]) for index in range(0, len(cards), 8)]


def bias_state(corner):
    """Settled voltages of the bias nodes, named as in the whole transistor run."""
    codes = {"en": 1, "stepy": 0}
    codes.update(zip(["t4", "t3", "t2", "t1", "t0"], bits(TRIM, 5)))
    body = "\n".join(supplies() + reference(1.0 / corner.fref) + ties(codes) + [
        "xbias vdd 0 ref en vbn vbp vbc vpre cgm_bias",
        "xdac vdd 0 vbc t4 t3 t2 t1 t0 stepy ich ichg_dac",
        "rload ich 0 {33k*rscale}",
        TRAN_OPTIONS, f".tran 50p {BIAS_SETTLE:.6e} {BIAS_SETTLE - 20e-9:.6e} 50p"])
    result = spice.run(corner, "loop_bias", body, save=["all"])
    vbn = result["vbn"]
    if abs(vbn[-1] - vbn[0]) > 0.002 * abs(vbn[-1]):
        raise measure.MeasurementError(f"VBN still moves from {vbn[0]:.4f} to {vbn[-1]:.4f} V")
    outputs = {"vbn": "xdut.vbn", "vbp": "xdut.xconv.vbp", "vbc": "xdut.xconv.vbc",
               "vpre": "xdut.xconv.vpre"}
    state = {}
    for name, values in result.data.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node in outputs:
            state[outputs[node]] = float(values[-1])
        elif node.startswith("xbias.") and "#" not in node:
            state[f"xdut.xconv.{node}"] = float(values[-1])
    return state, result.cpu_s


def ring_initial(state):
    """The settled bias as the oscillator bench's initial conditions."""
    names = {"xdut.vbn": "VBN", "xdut.xconv.vbp": "vbp", "xdut.xconv.vbc": "vbc",
             "xdut.xconv.vpre": "vpre"}
    lines = []
    for node, value in state.items():
        if node in names:
            lines.append(f".ic v({names[node]})={value:.6g}")
        elif node.startswith("xdut.xconv.xbias."):
            lines.append(f".ic v(xcgm.{node[len('xdut.xconv.xbias.'):]})={value:.6g}")
    return "\n".join(lines) + "\n"


def fit_oscillator(corner, bias):
    """Band that holds the target and its tuning polynomial, from the transistor ring."""
    target = MDIV * corner.fref
    points = list(np.round(np.arange(0.20, 0.501, 0.05), 3))
    band, tried = START_BAND, set()
    while True:
        rows = vco.tuning_table(corner, [band], points, initial=ring_initial(bias))[0]
        tried.add(band)
        volts = np.array([v for _, v, _ in rows])
        freqs = np.array([f for _, _, f in rows])
        step = -1 if target > freqs.max() else 1 if target < freqs.min() else 0
        if step == 0:
            break
        if band + step in tried or not 0 <= band + step <= 7:
            raise measure.MeasurementError(f"no band holds {target / 1e9:.3f} GHz at {corner.name}")
        band += step

    v0 = float(np.interp(target, freqs, volts))
    a2, a1, a0 = np.polyfit(volts - v0, freqs, 2)
    return band, {"f0": a0, "v0": v0, "kv1": a1 / a0, "kv2": a2 / a0}


def fit_model(corner, oscillator, conv, amp):
    period = 1.0 / corner.fref
    slope = conv["gain_v"] / period
    return model.Params(
        fref=corner.fref, mdiv=MDIV, ich=slope * 100e-15, c1=100e-15, c2=100e-15,
        tau=period - conv["hold_v"] / slope, tau1=conv["tau1_s"],
        gm_over_cc=amp["gm_over_cc"], offset=amp["offset_v"], dc_gain=amp["gain"],
        vdd=corner.vdd, **oscillator)


def settling(params):
    """The fitted model from 1 % off lock, released from a preset, over the settling window."""
    target = MDIV * params.fref
    hold = model.lock_hold(params)
    start = model.State(vctrl=params.vctrl_for((1 + START_ERROR) * target), vx=hold, vy=hold)
    trace = model.simulate(params, start, SETTLE_CYCLES)

    # one error a comparison, from the oscillator phase at the starts of the X phases
    starts = trace.time[(trace.phy == 0) & (trace.step == 1)]
    phase = np.interp(starts, trace.time, trace.phase)
    errors = 100 * (np.diff(phase) / np.diff(starts) / target - 1)
    settled, drift, last = measure.static_error(errors)
    length = float(np.median(np.diff(starts)))
    tail = trace.time >= starts[-4]
    amplitude = measure.ripple(trace.time[tail], trace.vctrl[tail], length, kind="fundamental")
    spur = measure.spur_dbc(max(amplitude, 1e-9), params.kvco(float(trace.vctrl[-1])), 1 / length)
    locked = abs(settled) < 0.5 and abs(drift) < 0.05
    return {"trace": trace, "settled_pct": settled, "drift_pct": drift, "last_pct": last,
            "locked": locked, "ripple_v": amplitude, "spur_dbc": spur,
            "comparison_cycles": length * params.fref, "starts": starts, "errors": errors}


def whole_run(corner, params, band, bias, hold):
    """Every block on transistors from preset codes and voltages, the oscillator 2 % fast."""
    target = MDIV * params.fref
    vctrl = params.vctrl_for((1 + STEP_ERROR) * target)
    preset = dict(bias)
    preset.update({"xdut.xconv.vx": hold, "xdut.xconv.vy": hold, "xdut.xconv.vpre": vctrl,
                   "vctrl": vctrl, "xdut.xclock.xring.p1": params.vdd, "xdut.xclock.xring.n1": 0.0})
    codes = {"en": 1, "step": 0, "s": MDIV % 2}
    codes.update(zip(["t4", "t3", "t2", "t1", "t0"], bits(TRIM, 5)))
    codes.update(zip(["b2", "b1", "b0"], bits(band, 3)))
    codes.update(zip(["p3", "p2", "p1", "p0"], bits(MDIV // 2, 4)))

    # PRE holds VCTRL on the preset while the bias and the ring start, then the loop runs
    stop = WHOLE_CYCLES * params.period
    body = "\n".join(supplies() + reference(params.period) + preset_driver(PRESET_RELEASE) + ties(codes) + [
        "xdut vdd 0 ref en pre b2 b1 b0 t4 t3 t2 t1 t0 step p3 p2 p1 p0 s ckout div phy vctrl fll_core",
        "cload ckout 0 {20f*cscale}"] + ic_lines(preset) + [
        TRAN_OPTIONS, f".tran 1p {stop:.6e} 0 20p uic"])
    waves = ["v(vctrl)", "v(phy)", "v(div)", "v(ckout)", "v(xdut.xclock.ckd)", "v(xdut.xconv.vx)",
             "v(xdut.xconv.vy)", "i(vip)"]
    result = spice.run(corner, "whole", body, save=waves, includes=CORE)
    return {"result": result, "vctrl_start": vctrl, "hold": hold, "cpu_s": result.cpu_s}


def whole_figures(params, whole):
    data = whole["result"].data
    t = data["time"]
    vdd = params.vdd
    figures = {"cpu_s": whole["cpu_s"]}

    after = t >= RING_START
    figures["f_ckout"] = measure.frequency(t[after], data["v(ckout)"][after], vdd / 2)
    figures["power_mw"] = measure.power_mw(t, data["i(vip)"], vdd, RING_START, t[-1])
    counts = measure.count_periods(t, data["v(xdut.xclock.ckd)"], data["v(div)"], vdd / 2)[1:]
    figures["counts"] = counts

    # a whole Y phase is where PHY rises and then falls within the run
    rises = measure.crossings(t, data["v(phy)"], vdd / 2)
    falls = measure.crossings(t, data["v(phy)"], vdd / 2, edge="fall")
    rises = rises[rises > PRESET_RELEASE]
    ends = falls[falls > rises[0]] if rises.size else falls[:0]
    if ends.size:
        begin, end = rises[0], ends[0] + 0.1e-9
        vy = data["v(xdut.xconv.vy)"]
        vctrl = data["v(vctrl)"]
        figures["dvy"] = float(np.interp(end, t, vy) - np.interp(begin, t, vy))
        figures["dvctrl"] = float(np.interp(end, t, vctrl) - np.interp(begin, t, vctrl))

        # the model starts the same way: the holds, VCTRL and DIV phase at the Y phase's start
        div_edges = measure.crossings(t, data["v(div)"], vdd / 2)
        first = div_edges[div_edges > begin][0]
        v_begin = float(np.interp(begin, t, vctrl))
        cycles = (MDIV - (first - begin) * float(params.frequency(v_begin))) % MDIV
        start = model.State(vctrl=v_begin, vx=float(np.interp(begin, t, data["v(xdut.xconv.vx)"])),
                            vy=float(np.interp(begin, t, vy)), phy=1, cycles=cycles)
        predicted = model.first_correction(params, start)
        figures["dvy_model"] = predicted["dvy"]
        figures["agreement_pct"] = measure.agreement_pct(figures["dvy"], predicted["dvy"])
    return figures


def write_lock_csv(folder, params, settle):
    trace = settle["trace"]
    middle = 0.5 * (settle["starts"][1:] + settle["starts"][:-1])
    error = np.interp(trace.time, middle, settle["errors"])
    columns = [trace.time * 1e9, trace.vctrl, error, trace.vx, trace.vy]
    np.savetxt(folder / "lock.csv", np.column_stack(columns), delimiter=",", fmt="%.6g",
               header="time_ns,vctrl_v,freq_error_pct,vx_v,vy_v", comments="")


def main():
    corner = spice.Corner.from_env()
    started = time.time()
    target = MDIV * corner.fref
    print(f"loop at {corner.name}: M {MDIV}, target {target / 1e9:.3f} GHz")

    # block characterisation at the corner, on transistors
    bias, bias_cpu = bias_state(corner)
    print(f"bias: settled over {BIAS_SETTLE * 1e9:.0f} ns, VBN {bias['xdut.vbn']:.4f} V, "
          f"{bias_cpu:.0f} s CPU")
    band, oscillator = fit_oscillator(corner, bias)
    print(f"oscillator: band {band}, {oscillator['f0'] / 1e9:.4f} GHz at {oscillator['v0']:.4f} V, "
          f"K_vco/f {oscillator['kv1']:.3f} /V (transistor ring, quadratic fit)")
    conv = converter.characterise(corner)
    print(f"converter: hold {conv['hold_v']:.4f} V, gain {conv['gain_v']:.4f} V per unit dT/T, "
          f"tau1 {conv['tau1_s'] * 1e12:.0f} ps")
    amp = ota.characterise(corner)
    print(f"ota: gm/Cc {amp['gm_over_cc']:.4g} /s, offset {amp['offset_v'] * 1e3:.3f} mV, "
          f"gain {amp['gain']:.4g}")
    delay = divider.delay(corner)
    print(f"divider: delay {delay * 1e12:.1f} ps")

    # the behavioural model fitted to those figures
    params = fit_model(corner, oscillator, conv, amp)
    print(f"model: K_v {model.loop_gain(params):.4g} /s, bandwidth {model.bandwidth_hz(params) / 1e6:.3f} "
          f"MHz, phase margin {model.phase_margin_deg(params):.1f} deg (fitted model)")
    settle = settling(params)
    write_lock_csv(corner.folder, params, settle)
    print(f"settling run (fitted model): {SETTLE_CYCLES} REF cycles from {START_ERROR * 100:.0f} % off, "
          f"settled error {settle['settled_pct']:.4f} %, drift {settle['drift_pct']:.5f} % a "
          f"comparison of {settle['comparison_cycles']:.1f} REF cycles, spur {settle['spur_dbc']:.1f} dBc")

    # whole transistor run
    whole = whole_run(corner, params, band, bias, conv["hold_v"])
    figures = whole_figures(params, whole)
    counts = " ".join(str(int(count)) for count in figures["counts"])
    print(f"whole transistor run: {WHOLE_CYCLES} REF cycles, {figures['cpu_s']:.0f} s CPU, oscillator "
          f"{figures['f_ckout'] / 1e9:.4f} GHz at CKOUT, DIV counts {counts or 'none'} (expected {MDIV})")
    right_count = figures["counts"].size > 0 and bool(np.all(figures["counts"] == MDIV))

    print(f"power_mw = {figures['power_mw']:.4f}")
    print("power_mw: whole transistor run at the oscillator's preset near 4.08 GHz, every transistor "
          "block, the logic not included")
    if "agreement_pct" in figures:
        falling = figures["dvctrl"] < 0
        print(f"whole transistor run: VY corrected by {figures['dvy'] * 1e3:.3f} mV against "
              f"{figures['dvy_model'] * 1e3:.3f} mV from the fitted model, VCTRL moved "
              f"{figures['dvctrl'] * 1e3:.3f} mV")
        print(f"agreement_pct = {figures['agreement_pct']:.2f}")
        print("agreement_pct: whole transistor run against the fitted model, first VY correction")
        locked = settle["locked"] and right_count and falling
        print(f"locked = {int(locked)}")
        print("locked: fitted-model settling run and the whole transistor run (right DIV count, "
              "VCTRL falling)")
    else:
        print(f"whole transistor run: no whole Y phase in {WHOLE_CYCLES} REF cycles, so locked and "
              "agreement_pct are not given")
    print(f"loop bench: wall {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

import os
import sys

import numpy as np

from benches import divider, vco
from celfvc import measure, model, spice

MDIV = int(float(os.environ.get("SIGNOFF_MDIV", "16")))
TRIM = 16
START_BAND = 1
STEP_ERROR = 0.02
# REF cycles of the whole transistor run: three in CI, where they cost about 15 CPU-minutes at tt,
# 20 in the make target loop and 48 in loop48
WHOLE_CYCLES = int(os.environ.get("CELFVC_LOOP_CYCLES", "3"))
PRESET_RELEASE = 2e-9
ICH_NOMINAL = 12.8e-6
TAU_ESTIMATE = 0.92e-9
C1 = 100e-15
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
    return spice.run(corner, "whole", body, save=waves, includes=CORE)


def whole_figures(params, whole):
    data = whole.data
    t = data["time"]
    vdd = params.vdd
    figures = {"cpu_s": whole.cpu_s}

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

    return figures


def write_lock_csv(folder, params, whole):
    """Oscillator error, VCTRL and holds of the whole transistor run on a 0.1 ns grid."""
    data = whole.data
    t = data["time"]
    edges = measure.crossings(t, data["v(ckout)"], params.vdd / 2)
    if edges.size < 3:
        raise measure.MeasurementError("CKOUT holds fewer than three edges")
    error = 100 * (1 / np.diff(edges) / (MDIV * params.fref) - 1)
    grid = np.arange(edges[1], t[-1], 0.1e-9)
    columns = [grid * 1e9, np.interp(grid, t, data["v(vctrl)"]),
               np.interp(grid, 0.5 * (edges[1:] + edges[:-1]), error),
               np.interp(grid, t, data["v(xdut.xconv.vx)"]), np.interp(grid, t, data["v(xdut.xconv.vy)"])]
    np.savetxt(folder / "lock.csv", np.column_stack(columns), delimiter=",", fmt="%.6g",
               header="time_ns,vctrl_v,freq_error_pct,vx_v,vy_v", comments="")


def main():
    corner = spice.Corner.from_env()
    period = 1.0 / corner.fref
    target = MDIV * corner.fref
    print(f"loop at {corner.name}: M {MDIV}, target {target / 1e9:.3f} GHz")

    # block characterisation at the corner, on transistors
    bias, bias_cpu = bias_state(corner)
    print(f"bias: settled over {BIAS_SETTLE * 1e9:.0f} ns, VBN {bias['xdut.vbn']:.4f} V, "
          f"{bias_cpu:.0f} s CPU")
    band, oscillator = fit_oscillator(corner, bias)
    print(f"oscillator: band {band}, {oscillator['f0'] / 1e9:.4f} GHz at {oscillator['v0']:.4f} V, "
          f"K_vco/f {oscillator['kv1']:.3f} /V (transistor ring, quadratic fit)")
    delay = divider.delay(corner)
    print(f"divider: delay {delay * 1e12:.1f} ps")

    # The converter's characterisation gives no charging current yet, so the model is not fitted and
    # the holds start from the DAC's nominal current over an estimated window.
    hold = ICH_NOMINAL * (period - TAU_ESTIMATE) / C1
    print(f"converter: not characterised; holds preset to {hold:.4f} V from {ICH_NOMINAL * 1e6:.1f} uA "
          f"over T - {TAU_ESTIMATE * 1e9:.2f} ns (estimate)")
    params = model.Params(fref=corner.fref, mdiv=MDIV, vdd=corner.vdd, **oscillator)

    whole = whole_run(corner, params, band, bias, hold)
    figures = whole_figures(params, whole)
    write_lock_csv(corner.folder, params, whole)
    counts = " ".join(str(int(count)) for count in figures["counts"])
    print(f"whole transistor run: {WHOLE_CYCLES} REF cycles, {figures['cpu_s']:.0f} s CPU, oscillator "
          f"{figures['f_ckout'] / 1e9:.4f} GHz at CKOUT, DIV counts {counts or 'none'} (expected {MDIV})")
    data = whole.data
    print(f"whole transistor run: VX from {data['v(xdut.xconv.vx)'][0]:.4f} to "
          f"{data['v(xdut.xconv.vx)'][-1]:.4f} V, VCTRL from {data['v(vctrl)'][0]:.4f} to "
          f"{data['v(vctrl)'][-1]:.4f} V")
    if "dvy" in figures:
        print(f"whole transistor run: first whole Y phase moved VY by {figures['dvy'] * 1e3:.3f} mV and "
              f"VCTRL by {figures['dvctrl'] * 1e3:.3f} mV")
    print(f"power_mw = {figures['power_mw']:.4f}")
    print(f"power_mw: whole transistor run with the oscillator at {figures['f_ckout'] / 1e9:.3f} GHz, "
          "every transistor block, the logic not included")
    print("locked, freq_error_pct and agreement_pct are not given: the converter does not yet charge "
          "in the loop, and the transistor settling run is too slow to run")


if __name__ == "__main__":
    try:
        with spice.timed("loop"):
            main()
    except (spice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from celfvc import amplifier, measure, spice

NS = 1e-9
COMMON_MODES = (0.30, 0.55)
OUT_LOW, OUT_HELD, OUT_HIGH = 0.2, 0.35, 0.5
SPAN = 0.006

# bias run: EN rises at 10 ns and the outputs are averaged over ten REF cycles once settled
ENABLE = 10
BIAS_WINDOW = (600, 640)

# preset run in ns: PRE rises as the supplies finish their ramp, so OUT is preset from 0 V
RAMP, PRESET_HOLD, PRESET_RELEASE, RELEASE_DELAY = 5, 64, 80, 5
STOP = 100
RATE_FREQUENCY = 1e5

# The kit's extracted inverters hold 0.03 ohm drain resistors on nodes without capacitance,
# and Newton now and then stalls there at a REF edge. A run that stalls is repeated with a
# smaller step limit and a tighter charge tolerance.
ATTEMPTS = (("100p", "1e-16"), ("40p", "1e-17"), ("10p", "1e-18"))


def logic(name, node, changes, initial=False):
    """Logic level from a PWL source through two kit inverters; changes are (ns, high)."""
    level = {True: "{vdd}", False: "0"}
    points = [f"0 {level[initial]}"]
    for time, high in changes:
        points.append(f"{time}n {level[not high]} {time + 0.02}n {level[high]}")
    return (f"v{name}_drive {name}_src 0 pwl({' '.join(points)})\n"
            f"x{name}1 0 vdd {name}_src {name}_mid INVx2_ASAP7_75t_L\n"
            f"x{name}2 0 vdd {name}_mid {node} INVx2_ASAP7_75t_L\n")


def bias(corner):
    """Settled VBN and VPRE of cgm_bias at the corner, loaded by the amplifier's bias gates."""
    # supplies ramp from zero because the bias has no reliable operating point at ff and -40 C
    body = f"""
vdd vdd 0 pwl(0 0 {RAMP}n {{vdd}})
vref ref_src 0 pulse(0 {{vdd}} {RAMP + 2}n 20p 20p {{0.5/fref-20e-12}} {{1/fref}})
xref1 0 vdd ref_src ref_mid INVx2_ASAP7_75t_L
xref2 0 vdd ref_mid ref INVx2_ASAP7_75t_L
{logic("en", "en", [(ENABLE, True)])}
xbias vdd 0 ref en vbn vbp vbc vpre cgm_bias
* gates of the amplifier's VBN stacks
nload1 vdd vbn load 0 nmos_lvt l=20n nfin=24
nload2 load vbn 0 0 nmos_lvt l=20n nfin=24
cload load 0 {{cwire*cscale}}
"""
    for attempt, (limit, charge) in enumerate(ATTEMPTS):
        deck = body + f".option chgtol={charge}\n.tran 10p {BIAS_WINDOW[1]}n 0 {limit} uic\n"
        try:
            result = spice.run(corner, "ota_bias", deck, save=["v(vbn)", "v(vpre)"])
            break
        except spice.SimulationError:
            if attempt == len(ATTEMPTS) - 1:
                raise
    start, stop = (edge * NS for edge in BIAS_WINDOW)
    return {"vbn": measure.window_mean(result["time"], result["v(vbn)"], start, stop),
            "vpre": measure.window_mean(result["time"], result["v(vpre)"], start, stop),
            "cpu_s": result.cpu_s}


def fixture(levels, common_mode):
    # cgm_bias switches its resistor with REF and so has no DC solution. Its settled outputs
    # from the bias run at the same corner hold VBN and VPRE here, because a REF-clocked
    # transient of these sweeps would cost over an hour of CPU a corner.
    return f"""
vdd vdd 0 {{vdd}}
vdda vdda 0 {{vdd}}
vbn vbn 0 {levels['vbn']:.6f}
vpre vpre 0 {levels['vpre']:.6f}
vinn inn_src 0 {common_mode}
rinn inn_src inn {{10k*rscale}}
cinn inn 0 {{100f*cscale}}
rinp inp_src inp {{10k*rscale}}
cinp inp 0 {{100f*cscale}}
xota vdda 0 inp inn vbn pre vpre out ota
* vco_bias input
cload out 0 {{1f*cscale}}
"""


def transfer(corner, levels, common_mode, tag):
    """Open-loop DC transfer; the input difference is swept across the offset."""
    body = fixture(levels, common_mode) + f"vinp inp_src 0 {common_mode}\nvpre_src pre 0 0\n"
    analysis = f"dc vinp {common_mode - SPAN:.6f} {common_mode + SPAN:.6f} {SPAN / 300:.3e}"
    result = spice.run(corner, f"{tag}_dc", body,
                       save=["v(out)", "v(inp)", "v(inn)", "i(vdda)"], analysis=analysis)
    out = result["v(out)"]
    difference = result["v(inp)"] - result["v(inn)"]
    inside = (out > OUT_LOW - 0.02) & (out < OUT_HIGH + 0.02)
    if np.count_nonzero(inside) < 4:
        raise measure.MeasurementError(f"{tag}: only {np.count_nonzero(inside)} sweep points hold OUT "
                                       f"between {OUT_LOW} and {OUT_HIGH} V")
    points = list(zip(out[inside], difference[inside]))
    active = (out > 0.1) & (out < out.max() - 0.1)
    order = np.argsort(out)
    return {
        "points": points,
        "sweep": list(zip(out[active], difference[active])),
        "gain": amplifier.static_gain(points, OUT_LOW, OUT_HIGH),
        "offset_v": amplifier.offset_at(points, OUT_HELD),
        "current_a": -float(np.interp(OUT_HELD, out[order], result["i(vdda)"][order])),
        "out_low_v": float(out.min()),
        "out_high_v": float(out.max()),
        "cpu_s": result.cpu_s,
    }


def rate(corner, levels, common_mode, static, tag):
    """gm/Cc from the open-loop AC response with the inputs balanced at OUT_HELD."""
    balanced = static["offset_v"] + common_mode
    body = fixture(levels, common_mode) + f"vinp inp_src 0 dc {balanced:.7f} ac 1\nvpre_src pre 0 0\n"
    result = spice.run(corner, f"{tag}_ac", body, save=["mag(v(out))", "mag(v(inp))"],
                       analysis=f"ac dec 10 {RATE_FREQUENCY / 10:g} {RATE_FREQUENCY * 10:g}")
    gain = result["mag(v(out))"] / result["mag(v(inp))"]
    return {"gm_over_cc": amplifier.rate_from_response(result["frequency"], gain, RATE_FREQUENCY),
            "cpu_s": result.cpu_s}


def preset(corner, levels, common_mode, static, tag):
    """OUT preset from 0 V with the inputs balanced at VPRE, then released."""
    balanced = amplifier.offset_at(static["sweep"], levels["vpre"]) + common_mode
    release = RAMP + PRESET_RELEASE
    body = f"""
vdd vdd 0 pwl(0 0 {RAMP}n {{vdd}})
vdda vdda 0 pwl(0 0 {RAMP}n {{vdd}})
vbn vbn 0 pwl(0 0 {RAMP}n {levels['vbn']:.6f})
vpre vpre 0 pwl(0 0 {RAMP}n {levels['vpre']:.6f})
vinn inn_src 0 pwl(0 0 {RAMP}n {common_mode})
rinn inn_src inn {{10k*rscale}}
cinn inn 0 {{100f*cscale}}
vinp inp_src 0 pwl(0 0 {RAMP}n {balanced:.7f})
rinp inp_src inp {{10k*rscale}}
cinp inp 0 {{100f*cscale}}
xota vdda 0 inp inn vbn pre vpre out ota
cload out 0 {{1f*cscale}}
{logic("pre", "pre", [(RAMP, True), (release, False)])}
.tran 1p {STOP}n 0 100p uic
"""
    result = spice.run(corner, f"{tag}_preset", body, save=["v(out)", "v(vpre)"])
    return {"pre_error_v": amplifier.preset_error(result["time"], result["v(out)"], result["v(vpre)"],
                                                  (RAMP + PRESET_HOLD) * NS, release * NS,
                                                  RELEASE_DELAY * NS),
            "cpu_s": result.cpu_s}


def measure_at(corner, levels, common_mode):
    tag = f"ota_cm{round(common_mode * 100)}"
    static = transfer(corner, levels, common_mode, tag)
    dynamic = rate(corner, levels, common_mode, static, tag)
    figures = {**static, "gm_over_cc": dynamic["gm_over_cc"],
               "cpu_s": static["cpu_s"] + dynamic["cpu_s"]}
    # the preset run is reported after the other figures so that a stalled run hides nothing
    try:
        held = preset(corner, levels, common_mode, static, tag)
    except spice.SimulationError as error:
        figures["preset_failure"] = str(error)
    else:
        figures["pre_error_v"] = held["pre_error_v"]
        figures["cpu_s"] += held["cpu_s"]
    return figures


def characterise(corner, hold=0.42):
    """Amplifier figures at both common modes; offset and gm/Cc interpolated to the hold voltage."""
    levels = bias(corner)
    with ThreadPoolExecutor(max_workers=2) as pool:
        low, high = pool.map(lambda common_mode: measure_at(corner, levels, common_mode), COMMON_MODES)
    share = (hold - COMMON_MODES[0]) / (COMMON_MODES[1] - COMMON_MODES[0])

    def between(key):
        return low[key] + share * (high[key] - low[key])

    return {
        "gain": min(low["gain"], high["gain"]),
        "offset_v": between("offset_v"),
        "gm_over_cc": between("gm_over_cc"),
        "out_low_v": max(low["out_low_v"], high["out_low_v"]),
        "out_high_v": min(low["out_high_v"], high["out_high_v"]),
        "vbn_v": levels["vbn"],
        "vpre_v": levels["vpre"],
        "bias_cpu_s": levels["cpu_s"],
        "by_common_mode": dict(zip(COMMON_MODES, (low, high))),
    }


def main():
    corner = spice.Corner.from_env()
    figures = characterise(corner)
    runs = figures["by_common_mode"]
    print(f"bias run: VBN {figures['vbn_v']:.4f} V, VPRE {figures['vpre_v']:.4f} V, "
          f"{figures['bias_cpu_s']:.0f} s of CPU")
    for common_mode, each in runs.items():
        suffix = f"cm{round(common_mode * 100)}"
        print(f"gain_db_{suffix} = {20 * math.log10(each['gain']):.2f}")
        print(f"offset_mv_{suffix} = {each['offset_v'] * 1e3:.3f}")
        print(f"gm_over_cc_{suffix} = {each['gm_over_cc']:.4g}")
        if "pre_error_v" in each:
            print(f"pre_error_mv_{suffix} = {each['pre_error_v'] * 1e3:.2f}")
        print(f"ota_current_ua_{suffix} = {each['current_a'] * 1e6:.2f}")
        print(f"amplifier run at {common_mode} V common mode: {each['cpu_s']:.0f} s of CPU")
    print(f"gain_db = {20 * math.log10(figures['gain']):.2f}")
    print(f"offset_mv = {max((each['offset_v'] for each in runs.values()), key=abs) * 1e3:.3f}")
    print(f"gm_over_cc = {figures['gm_over_cc']:.4g}")
    failures = [each["preset_failure"] for each in runs.values() if "preset_failure" in each]
    if not failures:
        print(f"pre_error_mv = {max(each['pre_error_v'] for each in runs.values()) * 1e3:.2f}")
    print(f"ota_current_ua = {max(each['current_a'] for each in runs.values()) * 1e6:.2f}")
    print(f"out_low_v = {figures['out_low_v']:.4f}")
    print(f"out_high_v = {figures['out_high_v']:.4f}")
    for failure in failures:
        print(f"preset run failed: {failure}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()

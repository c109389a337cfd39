import math
import sys
from pathlib import Path

import numpy as np

from celfvc import amplifier, measure, spice

NS = 1e-9
HERE = Path(__file__).resolve().parent
COMMON_MODES = (0.30, 0.55)
OUT_LEVELS = np.linspace(0.20, 0.50, 7)
OUT_HELD = 0.35
SPAN = 0.003
STEP = 1e-6
RATE_FREQUENCY = 1e5
CROSSOVER = 1e6
AC = f"ac dec 20 {RATE_FREQUENCY / 10:g} {CROSSOVER * 10:g}"
TRANSFER_WAVES = ["v(out)", "v(inp)", "v(inn)", "i(vdda)"]
RESPONSE_WAVES = ["real(v(out))", "imag(v(out))", "real(v(inp))", "imag(v(inp))"]
# common modes of the model's table, over the holds that the trim can give
TABLE_MODES = tuple(round(0.25 + 0.05 * step, 2) for step in range(7))

# bias run: EN rises at 10 ns; the outputs are averaged over ten REF cycles once settled
ENABLE = 10
BIAS_WINDOW = (400, 440)
RAMP = 5

# preset runs in ns: OUT starts away from VPRE, PRE rises with the inputs balanced at VPRE's level
PRESET_SWITCH, PRESET_HOLD, RELEASE_DELAY, PRESET_STOP = 2, 64, 5, 80
# start of OUT against VPRE: a relock moves it by up to about 0.15 V, a cold start from a rail
PRESET_STARTS = {"below": -0.15, "above": 0.15, "from_0v": None, "from_vdd": None}
RAIL_STEP = 0.002

# The kit's extracted inverters hold 0.03 ohm drain resistors on nodes without capacitance,
# and Newton now and then stalls there at a REF edge. A run that stalls is repeated with a
# smaller step limit and a tighter charge tolerance.
ATTEMPTS = (("100p", "1e-16"), ("40p", "1e-17"), ("10p", "1e-18"))


def deck(name, **levels):
    lines = [f".param {key}={value:.9g}" for key, value in levels.items()]
    return "\n".join(lines) + "\n" + (HERE / name).read_text()


def bias(corner):
    """Settled VBN, VBC and VPRE of cgm_bias at the corner, loaded by the amplifier's bias gates."""
    # supplies ramp from zero because the bias has no reliable operating point at ff and -40 C
    body = f"""
vdd vdd 0 pwl(0 0 {RAMP}n {{vdd}})
vref ref_src 0 pulse(0 {{vdd}} {RAMP + 2}n 20p 20p {{0.5/fref-20e-12}} {{1/fref}})
xref1 0 vdd ref_src ref_mid INVx2_ASAP7_75t_L
xref2 0 vdd ref_mid ref INVx2_ASAP7_75t_L
ven en_src 0 pwl(0 0 {ENABLE}n 0 {ENABLE + 0.02}n {{vdd}})
xen1 0 vdd en_src en_mid INVx2_ASAP7_75t_L
xen2 0 vdd en_mid en INVx2_ASAP7_75t_L
xbias vdd 0 ref en vbn vbp vbc vpre cgm_bias
* gates of the amplifier's VBN stacks
nload1 vdd vbn load 0 nmos_lvt l=20n nfin=24
nload2 load vbn 0 0 nmos_lvt l=20n nfin=24
cload load 0 {{cwire*cscale}}
"""
    before = spice.children_cpu()
    for attempt, (limit, charge) in enumerate(ATTEMPTS):
        text = body + f".option chgtol={charge}\n.tran 10p {BIAS_WINDOW[1]}n 0 {limit} uic\n"
        try:
            result = spice.run(corner, "ota_bias", text, save=["v(vbn)", "v(vbc)", "v(vpre)"])
        except spice.SimulationError:
            if attempt == len(ATTEMPTS) - 1:
                raise
            continue
        break
    start, stop = (edge * NS for edge in BIAS_WINDOW)
    level = {name: measure.window_mean(result["time"], result[f"v({name})"], start, stop)
             for name in ("vbn", "vbc", "vpre")}
    return {**level, "cpu_s": spice.children_cpu() - before}


def levels_for(levels, common_mode):
    return {"vbn_level": levels["vbn"], "vbc_level": levels["vbc"], "vpre_level": levels["vpre"],
            "common_mode": common_mode}


def transfer(corner, levels, common_mode, tag):
    """Open-loop DC transfer with the input difference swept across the offset.

    The gain is signed, dOUT/d(INP - INN). fll_core drives INP from the Y hold, so VCTRL must
    rise when VY rises above VX and a sound amplifier reads positive.
    """
    body = deck("ota_fixture.sp", **levels_for(levels, common_mode))
    body += f"vinp inp_src 0 {common_mode}\nvpre_drive pre 0 0\n.option gminsteps=200\n"
    result = spice.run(corner, f"{tag}_dc", body, save=TRANSFER_WAVES, analysis=sweep(common_mode))
    return {**transfer_figures(result.data, tag), "cpu_s": result.cpu_s}


def sweep(common_mode):
    return f"dc vinp {common_mode - SPAN:.6f} {common_mode + SPAN:.6f} {STEP:.3e}"


def transfer_figures(data, tag):
    """Gain, offset, supply current and output range from one DC sweep of INP."""
    swept, out = measure.checked(data["v(inp)"], data["v(out)"])
    difference = swept - measure.checked(swept, data["v(inn)"])[1]
    order = np.argsort(out)
    if out.min() > OUT_LEVELS[0] or out.max() < OUT_LEVELS[-1]:
        raise measure.MeasurementError(f"{tag}: OUT spans only {out.min():.3f} to {out.max():.3f} V")
    # the held points: the input difference that holds OUT at each level
    inside = (out > OUT_LEVELS[0] - 0.05) & (out < OUT_LEVELS[-1] + 0.05)
    held = [(level, amplifier.offset_at(list(zip(out[inside], difference[inside])), level))
            for level in OUT_LEVELS]
    return {
        "held": held,
        "sweep": list(zip(out[inside], difference[inside])),
        "gain": amplifier.static_gain(held, OUT_LEVELS[0], OUT_LEVELS[-1]),
        "offset_v": amplifier.offset_at(held, OUT_HELD),
        "current_a": -float(np.interp(OUT_HELD, out[order], data["i(vdda)"][order])),
        "out_low_v": float(out.min()),
        "out_high_v": float(out.max()),
    }


def response(corner, levels, common_mode, static, tag):
    """gm1/Cc and the zero from the open-loop AC response with OUT balanced at OUT_HELD."""
    balanced = static["offset_v"] + common_mode
    body = deck("ota_fixture.sp", **levels_for(levels, common_mode))
    body += f"vinp inp_src 0 dc {balanced:.7f} ac 1\nvpre_drive pre 0 0\n.option gminsteps=200\n"
    result = spice.run(corner, f"{tag}_ac", body, save=RESPONSE_WAVES, analysis=AC)
    return {**response_figures(result.data), "cpu_s": result.cpu_s}


def response_figures(data):
    gain = ((data["real(v(out))"] + 1j * data["imag(v(out))"])
            / (data["real(v(inp))"] + 1j * data["imag(v(inp))"]))
    frequency = np.real(data["frequency"])
    # The sign is judged on the DC gain, so the zero is read with the integrator's sign taken
    # off (from the lowest frequency) and an inverting amplifier still gives its dynamics.
    polarity = -np.sign(gain[0].imag)
    return {"gm_over_cc": amplifier.rate_from_response(frequency, np.abs(gain), RATE_FREQUENCY),
            "zero_hz": amplifier.zero_from_response(frequency, polarity * gain, CROSSOVER)}


def common_mode_table(corner, levels, modes=TABLE_MODES):
    """Gain, offset, gm1/Cc and the zero at each common mode of modes.

    Two ngspice runs serve every common mode: one DC deck that sweeps INP at each in turn, and one
    AC deck that balances OUT at OUT_HELD from the DC deck's offsets.
    """
    folder = corner.folder
    body = deck("ota_fixture.sp", **levels_for(levels, modes[0]))
    body += f"vinp inp_src 0 dc {modes[0]:.6f} ac 1\nvpre_drive pre 0 0\n.option gminsteps=200\n"
    files = [folder / f"ota_table_dc{index}.dat" for index in range(len(modes))]
    lines = []
    for mode, path in zip(modes, files):
        path.unlink(missing_ok=True)
        lines += [f"alter vinn dc = {mode:.6f}", sweep(mode), f"wrdata {path} " + " ".join(TRANSFER_WAVES)]
    dc = spice.run(corner, "ota_table_dc", body, analysis="\n".join(lines))
    statics = [transfer_figures(written(path), f"ota_table at {mode:.2f} V") for mode, path in zip(modes, files)]

    files = [folder / f"ota_table_ac{index}.dat" for index in range(len(modes))]
    lines = []
    for mode, static, path in zip(modes, statics, files):
        path.unlink(missing_ok=True)
        lines += [f"alter vinn dc = {mode:.6f}", f"alter vinp dc = {mode + static['offset_v']:.7f}", AC,
                  f"wrdata {path} " + " ".join(RESPONSE_WAVES)]
    ac = spice.run(corner, "ota_table_ac", body, analysis="\n".join(lines))
    rows = []
    for mode, static, path in zip(modes, statics, files):
        rows.append({"common_mode": mode, **static, **response_figures(written(path))})
    return {"rows": rows, "cpu_s": dc.cpu_s + ac.cpu_s}


def written(path):
    if not path.exists():
        raise spice.SimulationError(f"{path.name} was not written")
    return spice.read_wrdata(path)


def preset(corner, levels, common_mode, static, tag, start):
    """OUT held at a start level, clamped to VPRE for PRESET_HOLD ns, then released."""
    balanced = amplifier.offset_at(static["sweep"], levels["vpre"]) + common_mode
    distance = PRESET_STARTS[start]
    if distance is None:
        towards = 1.0 if start == "from_vdd" else -1.0
        first = balanced + towards * math.copysign(RAIL_STEP, static["gain"])
    else:
        first = amplifier.offset_at(static["sweep"], levels["vpre"] + distance) + common_mode
    release = PRESET_SWITCH + PRESET_HOLD
    body = deck("ota_fixture.sp", **levels_for(levels, common_mode))
    body += deck("ota_preset.sp", start_level=first, balanced_level=balanced,
                 t_switch=PRESET_SWITCH * NS, t_release=release * NS, t_stop=PRESET_STOP * NS)
    result = spice.run(corner, f"{tag}_preset_{start}", body, save=["v(out)", "v(vpre)"])
    t, out, vpre = result["time"], result["v(out)"], result["v(vpre)"]
    return {"pre_error_v": amplifier.preset_error(t, out, vpre, release * NS, release * NS,
                                                  RELEASE_DELAY * NS),
            "vpre_shift_v": float(np.interp(release * NS, t, vpre)) - levels["vpre"],
            "cpu_s": result.cpu_s}


def measure_at(corner, levels, common_mode):
    tag = f"ota_cm{round(common_mode * 100)}"
    static = transfer(corner, levels, common_mode, tag)
    dynamic = response(corner, levels, common_mode, static, tag)
    return {**static, "gm_over_cc": dynamic["gm_over_cc"], "zero_hz": dynamic["zero_hz"],
            "cpu_s": static["cpu_s"] + dynamic["cpu_s"]}


def characterise(corner, hold=0.42, levels=None):
    """Amplifier figures at both common modes; offset, gm1/Cc and the zero interpolated to the hold.

    levels holds a settled bias (vbn, vbc, vpre, cpu_s) where the caller has one already.
    """
    levels = bias(corner) if levels is None else levels
    low, high = (measure_at(corner, levels, common_mode) for common_mode in COMMON_MODES)
    share = (hold - COMMON_MODES[0]) / (COMMON_MODES[1] - COMMON_MODES[0])

    def between(key):
        return low[key] + share * (high[key] - low[key])

    return {
        "gain": min(low["gain"], high["gain"]),
        "offset_v": between("offset_v"),
        "gm_over_cc": between("gm_over_cc"),
        # the zero's inverse is what adds linearly (a proportional path)
        "zero_hz": inverse(between_inverse(low["zero_hz"], high["zero_hz"], share)),
        "out_low_v": max(low["out_low_v"], high["out_low_v"]),
        "out_high_v": min(low["out_high_v"], high["out_high_v"]),
        "vbn_v": levels["vbn"],
        "vbc_v": levels["vbc"],
        "vpre_v": levels["vpre"],
        "levels": levels,
        "bias_cpu_s": levels["cpu_s"],
        "cpu_s": levels["cpu_s"] + low["cpu_s"] + high["cpu_s"],
        "by_common_mode": dict(zip(COMMON_MODES, (low, high))),
    }


def inverse(value):
    return math.inf if value == 0 else 1.0 / value


def between_inverse(low, high, share):
    return inverse(low) + share * (inverse(high) - inverse(low))


def main():
    corner = spice.Corner.from_env()
    with spice.timed("ota"):
        figures = characterise(corner)
        print(f"characterise_cpu_s = {figures['cpu_s']:.0f}")
        print(f"bias run: VBN {figures['vbn_v']:.4f} V, VBC {figures['vbc_v']:.4f} V, "
              f"VPRE {figures['vpre_v']:.4f} V, {figures['bias_cpu_s']:.0f} s of CPU")
        runs = figures["by_common_mode"]
        errors = {}
        for common_mode, each in runs.items():
            suffix = f"cm{round(common_mode * 100)}"
            print(f"gain_db_{suffix} = {20 * math.log10(abs(each['gain'])):.2f}")
            print(f"gain_{suffix} = {each['gain']:.1f}")
            print(f"offset_mv_{suffix} = {each['offset_v'] * 1e3:.4f}")
            print(f"gm_over_cc_{suffix} = {each['gm_over_cc']:.4g}")
            print(f"zero_mhz_{suffix} = {each['zero_hz'] / 1e6:.4g}")
            print(f"ota_current_ua_{suffix} = {each['current_a'] * 1e6:.2f}")
            print(f"out_low_v_{suffix} = {each['out_low_v']:.4f}")
            print(f"out_high_v_{suffix} = {each['out_high_v']:.4f}")
            for start in PRESET_STARTS:
                held = preset(corner, figures["levels"], common_mode, each, f"ota_{suffix}", start)
                errors[(common_mode, start)] = held["pre_error_v"]
                print(f"pre_error_mv_{start}_{suffix} = {held['pre_error_v'] * 1e3:.2f}")
                print(f"vpre_shift_mv_{start}_{suffix} = {held['vpre_shift_v'] * 1e3:.2f}")
                each["cpu_s"] += held["cpu_s"]
                figures["cpu_s"] += held["cpu_s"]
            print(f"amplifier runs at {common_mode} V common mode: {each['cpu_s']:.0f} s of CPU")
        print(f"gain_db = {20 * math.log10(abs(figures['gain'])):.2f}")
        print(f"gain = {figures['gain']:.1f}")
        print(f"offset_mv = {max((each['offset_v'] for each in runs.values()), key=abs) * 1e3:.4f}")
        print(f"gm_over_cc = {figures['gm_over_cc']:.4g}")
        print(f"zero_mhz = {min((each['zero_hz'] for each in runs.values()), key=abs) / 1e6:.4g}")
        print(f"ota_current_ua = {max(each['current_a'] for each in runs.values()) * 1e6:.2f}")
        print(f"out_low_v = {figures['out_low_v']:.4f}")
        print(f"out_high_v = {figures['out_high_v']:.4f}")
        relock = [value for (_, start), value in errors.items() if PRESET_STARTS[start] is not None]
        cold = [value for (_, start), value in errors.items() if PRESET_STARTS[start] is None]
        print(f"pre_error_mv = {max(relock) * 1e3:.2f}")
        print(f"pre_error_rail_mv = {max(cold) * 1e3:.2f}")
        print(f"cpu_s = {figures['cpu_s']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"ota bench failed: {error}")
        sys.exit(1)

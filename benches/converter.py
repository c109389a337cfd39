import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import bias
from celfvc import holds, spice
from celfvc.measure import MeasurementError, crossings

TRIM = 16
DELTA = 0.01
PHASE = 0.3
DIV_WIDTH = 0.5e-9
ENABLE = 1.5e-9
FIRST_EDGE = 1e-9
SWEEP_POINTS = 8
REDISTRIBUTIONS = 8
HOLD_PRESET = 0.6
# Newton is never recovered once it fails at an edge, because ngspice retries from the failed
# iterate of the OSDI devices, so the truncation check must see every femtofarad edge (chgtol).
# A run that still stalls is repeated under gear, then at a 20 ps step limit.
ATTEMPTS = (("trap", "100p"), ("gear", "100p"), ("trap", "20p"))
# The cold fast corner's operating point depends on where Newton starts, because BSIM-CMG through
# OSDI has no step limiting; a run without one is repeated with the holds preset a little away,
# which the first X phase's eight redistributions remove.
OPERATING_POINT_SHIFTS = (0.002, -0.002)
CHARGE_TOLERANCE = "1e-17"
WAVES = ["v(ref)", "v(div)", "v(int)", "v(rdx)", "v(rdy)", "v(dis)", "v(phy)", "v(vx)", "v(vy)",
         "v(xconv.ramp)", "v(vbc)", "i(vich)"]

# fvc_seq's delay line: stage numbers of the taps, every fourth stage from the fifth gated by GO
TAPS = {"d1": 2, "e2": 11, "d3": 12, "e4": 19, "e5": 21}
STAGES = TAPS["e5"] + 1
GATED = range(5, STAGES + 1, 4)

# flops of fvc_seq as (master, stored) levels: the edge flop, the five-flop counter, the phase
RESET = {"e": (1, 0), "c0": (1, 0), "c1": (0, 0), "c2": (0, 0), "c3": (0, 0), "c4": (0, 0),
         "ph": (0, 0)}
Y_START = {**RESET, "ph": (1, 1)}


def sequencer_logic(flops, en=1, ref=1, div=0):
    """Level (0 or 1) of every fvc_seq net except the stack nodes, with the line idle.

    flops gives each flop's master input and stored bit; a flop held clear stores 0.
    """
    q = {flop: stored for flop, (_, stored) in flops.items()}
    ph = q["ph"]
    clock = div if ph else ref
    go = q["e"] & en
    level = {"enn": 1 - en, "ph": ph, "phb": 1 - ph, "ckm": clock, "ckmb": 1 - clock,
             "cke": clock, "go": go}

    stage = go
    for index in range(1, STAGES + 1):
        stage = 1 - (stage & go) if index in GATED else 1 - stage
        level[f"l{index}"] = stage
    tap = {name: level[f"l{index}"] for name, index in TAPS.items()}
    end = level[f"l{STAGES}"]
    clear = 1 - (end | (1 - en))
    level.update(d5b=1 - end, d5d=end, clrn=clear, clr=1 - clear, ckb=1 - tap["d3"], ck=tap["d3"])

    for flop, (master, stored) in flops.items():
        clrn = clear if flop == "e" else en
        held = master & clrn
        kept = stored & clrn
        level.update({f"{flop}m1": master, f"{flop}m2": 1 - held, f"{flop}mf": held,
                      f"{flop}s1": 1 - kept, f"{flop}s2": kept, f"{flop}sf": 1 - kept})

    hold = 1 - (q["c0"] | q["c4"])
    last = q["c4"] & (1 - q["c3"])
    level.update(hold=hold, holdb=1 - hold, next=1 - (q["c4"] | q["c3"]), last=last,
                 lastb=1 - last, phd=(1 - ph) if last else ph,
                 rdenb=1 - (tap["d1"] & tap["e2"] & go), xselb=1 - ((1 - ph) & (1 - hold)),
                 yselb=1 - (ph & (1 - hold)), dispb=1 - (tap["d3"] & tap["e4"] & go))
    return level


def sequencer_levels(flops, vdd, instance, **inputs):
    return {f"{instance}.{node}": level * vdd
            for node, level in sequencer_logic(flops, **inputs).items()}


def y_start(vdd, instance="xseq"):
    """fvc_seq at the start of a Y phase: PHY high, count 00000 (HOLD), the edge flop clear.

    Every net but the stack nodes is listed, because the cold fast corner finds no operating
    point from the storage nodes alone. DIV must be low at the start, or the open slave of the
    edge flop takes the armed master, and EN high.
    """
    return sequencer_levels(Y_START, vdd, instance, en=1, ref=1, div=0)


def converter_lines(vdd="vdd", vss="0", ref="ref", div="div", en="en", ich="ich", vx="vx", vy="vy",
                    phy="phy", prefix=""):
    """fvc_seq driving fvc, with the wire load on the nets between them."""
    controls = [f"{prefix}{name}" for name in ("rdx", "rdy", "dis", "int")]
    lines = [f"x{prefix}seq {vdd} {vss} {ref} {div} {en} {' '.join(controls)} {phy} fvc_seq",
             f"x{prefix}conv {vdd} {vss} {ich} {' '.join(controls)} {vx} {vy} fvc"]
    lines += [f"cw{net} {net} {vss} {{cwire*cscale}}" for net in controls]
    return lines


def driven(net, wave, cell="INVx2_ASAP7_75t_L"):
    """A logic input from a source through a kit inverter, so the source is inverted."""
    return [f"v{net}src {net}src 0 {wave}", f"x{net}drv 0 vbench {net}src {net} {cell}"]


def tie(net, level):
    cell = "TIEHIx1_ASAP7_75t_L" if level else "TIELOx1_ASAP7_75t_L"
    return [f"xtie{net} 0 vbench {net} {cell}"]


def cards(kind, values):
    items = [f"v({node})={value:.5f}" for node, value in values.items()]
    return [f"{kind} " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]


def charging_lines():
    """cgm_bias and ichg_dac at TRIM, feeding ICH through a current probe."""
    lines = tie("enbias", 1) + tie("stepy", 0)
    codes = [(TRIM >> bit) & 1 for bit in reversed(range(5))]
    for bit, level in enumerate(codes):
        lines += tie(f"trim{4 - bit}", level)
    lines += ["xbias vdd 0 ref enbias vbn vbp vbc vpre cgm_bias",
              "xdac vdd 0 vbc trim4 trim3 trim2 trim1 trim0 stepy dac ichg_dac",
              "vich dac ich 0"]
    return lines


def deck(corner, delta, phase, state, enable=ENABLE, start=None, div_start=None):
    """Converter with its bias, DAC and the OTA's input on the holds.

    With start=None EN is low until enable and the sequencer starts reset; otherwise EN is high
    and start holds the sequencer's nets for the operating point.
    """
    period = 1.0 / corner.fref
    div_period = period * (1 + delta)
    if div_start is None:
        div_start = FIRST_EDGE + phase * period
    lines = ["vip vdd 0 {vdd}", "vbench vbench 0 {vdd}"]

    # clocks and enable
    lines += driven("ref", f"pulse({{vdd}} 0 {FIRST_EDGE:.6e} 20p 20p {period / 2 - 20e-12:.6e} "
                           f"{period:.6e})")
    lines += driven("div", f"pulse({{vdd}} 0 {div_start:.6e} 20p 20p {DIV_WIDTH - 20e-12:.6e} "
                           f"{div_period:.6e})")
    if start is None:
        lines += driven("en", f"pwl(0 {{vdd}} {enable:.6e} {{vdd}} {enable + 20e-12:.6e} 0)")
    else:
        lines += driven("en", "0")

    lines += charging_lines() + converter_lines()

    # the reworked ota's input (512-fin pmos and nmos a side) loads the holds
    lines += ["xload vdd 0 vy vx vbn ota_input"]
    lines += [f"cw{net} {net} 0 {{cwire*cscale}}"
              for net in ("ref", "div", "en", "ich", "dac", "vx", "vy", "phy")]

    # bias, holds, inputs and the sequencer held for the operating point only
    preset = {"vx": HOLD_PRESET * corner.vdd, "vy": HOLD_PRESET * corner.vdd}
    preset.update(state)
    if start is None:
        preset.update({"ref": 0.0, "div": 0.0, "en": 0.0})
        preset.update(sequencer_levels(RESET, corner.vdd, "xseq", en=0, ref=0, div=0))
    else:
        preset.update({"ref": 0.0, "div": 0.0, "en": corner.vdd})
        preset.update(start)
    lines += cards(".ic", preset)
    return lines


def stop_time(period, delta):
    """Through one comparison and the first ramp of the next."""
    x_end = FIRST_EDGE + (REDISTRIBUTIONS + 2) * period
    y_end = x_end + (REDISTRIBUTIONS + 2) * period * (1 + delta)
    return y_end + 2 * period + 1.5e-9


def shifted(lines, offset):
    """The deck with the holds' preset moved by offset volts."""
    hold = re.compile(r"(v\(v[xy]\)=)([-0-9.]+)")
    return [hold.sub(lambda match: f"{match.group(1)}{float(match.group(2)) + offset:.5f}", line)
            if line.startswith(".ic") else line for line in lines]


def simulate(corner, name, lines, stop, save=WAVES):
    for attempt, (method, limit) in enumerate(ATTEMPTS):
        tran = [f".option method={method} chgtol={CHARGE_TOLERANCE}",
                f".tran 10p {stop:.6e} 0 {limit}"]
        for offset in (0.0,) + OPERATING_POINT_SHIFTS:
            try:
                return spice.run(corner, name, "\n".join(shifted(lines, offset) + tran), save=save,
                                 includes=["benches/converter_load.sp"])
            except spice.SimulationError:
                log = (corner.folder / f"{name}.log").read_text()
                if "initial timepoint" in log or "could not be simulated" in log:
                    if offset == OPERATING_POINT_SHIFTS[-1]:
                        raise
                    print(f"{name}: no operating point with the holds preset {offset * 1e3:+.0f} mV "
                          f"away, repeating")
                    continue
                if "Timestep too small" not in log or attempt == len(ATTEMPTS) - 1:
                    raise
                print(f"{name}: stalled under {method} at {limit}, repeating with the next settings")
                break


def read(corner, result):
    """Holds, timing and current of one run."""
    period = 1.0 / corner.fref
    level = corner.vdd / 2
    t = result["time"]
    vx, vy = holds.holds(t, result["v(phy)"], result["v(vx)"], result["v(vy)"], level)
    cycles = holds.comparison_cycles(t, result["v(int)"], result["v(phy)"], level, period)
    timing = holds.sequence(t, result["v(int)"], result["v(rdx)"], result["v(dis)"], level)
    step = holds.share(t, result["v(xconv.ramp)"], result["v(vx)"], result["v(rdx)"], level)

    # ICH while INT is high in the middle of the X phase
    rises = crossings(t, result["v(int)"], level, "rise")
    falls = crossings(t, result["v(int)"], level, "fall")
    begin = rises[len(rises) // 4]
    end = falls[falls > begin][0]
    inside = (t > begin + 0.2e-9) & (t < end - 0.2e-9)
    ich = float(np.mean(result["i(vich)"][inside]))
    if ich < 1e-6:
        raise MeasurementError(f"ichg_dac delivers {ich * 1e6:.3f} uA while INT is high, "
                               f"VBC at {np.mean(result['v(vbc)'][inside]):.3f} V")

    # phase of DIV against REF at the start of the Y phase
    y_begin = crossings(t, result["v(phy)"], level, "rise")[0]
    ref_edges = crossings(t, result["v(ref)"], level, "rise")
    div_edges = crossings(t, result["v(div)"], level, "rise")
    first_div = div_edges[div_edges > y_begin][0]
    last_ref = ref_edges[ref_edges <= first_div][-1]
    return {"vx": vx, "vy": vy, "cycles": int(cycles[0]), "share": step, "ich_a": ich,
            "phase": (first_div - last_ref) / period, **timing}


def settled_bias(corner):
    """Bias node voltages after the bias bench's cold start at TRIM, as .ic values."""
    period = 1.0 / corner.fref
    lines = bias.common(period) + bias.charging(TRIM)
    result = bias.simulate(corner, "converter_bias", lines, bias.SETTLED_END, ["all"])
    state = {}
    for name, values in result.data.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node in ("vbn", "vbp", "vbc", "vpre") or (node.startswith("xbias.") and "#" not in node):
            state[node] = float(values[-1])
    if not {"vbn", "vbp", "vbc", "vpre"} <= state.keys():
        raise spice.SimulationError("converter_bias wrote no bias node voltages")
    return state, result.cpu_s


def characterise(corner, phase=PHASE):
    """Converter figures at the corner from runs at DIV periods T(1 + DELTA) and T(1 - DELTA)."""
    before = spice.children_cpu()
    state, bias_cpu = settled_bias(corner)
    period = 1.0 / corner.fref
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {sign: pool.submit(simulate, corner, f"converter_{name}",
                                  deck(corner, sign * DELTA, phase, state),
                                  stop_time(period, sign * DELTA))
                for sign, name in ((1, "long"), (-1, "short"))}
        runs = {sign: read(corner, job.result()) for sign, job in jobs.items()}
    long, short = runs[1], runs[-1]

    gain = holds.converter_gain(long["vy"], short["vy"], DELTA)
    hold = (long["vx"] + short["vx"]) / 2
    equal = (long["vy"] + short["vy"]) / 2
    return {
        "hold_v": hold,
        "gain_v": gain,
        "offset_pct": holds.static_error_pct(equal, hold, gain),
        "settle_pct": 100 * holds.phase_settling(long["share"], REDISTRIBUTIONS),
        "share": long["share"],
        "tau_s": long["int_low"],
        "tau1_s": long["tau1"],
        "tau2_s": long["tau2"],
        "comparison_cycles": [long["cycles"], short["cycles"]],
        "ich_a": long["ich_a"],
        "state": state,
        "runs": runs,
        "bias_cpu_s": bias_cpu,
        "cpu_s": spice.children_cpu() - before,
    }


def y_start_run(corner, state, hold):
    """From y_start, the next DIV edge must start a Y sequence without a redistribution."""
    period = 1.0 / corner.fref
    div_start = FIRST_EDGE + PHASE * period
    preset = y_start(corner.vdd)
    lines = deck(corner, 0.0, PHASE, {**state, "vx": hold, "vy": hold}, start=preset,
                 div_start=div_start)
    stop = div_start + 0.9 * period
    result = simulate(corner, "converter_ystart", lines, stop)
    t = result["time"]
    level = corner.vdd / 2
    div_edge = crossings(t, result["v(div)"], level, "rise")[0]
    int_falls = crossings(t, result["v(int)"], level, "fall")
    int_rises = crossings(t, result["v(int)"], level, "rise")
    if result["v(phy)"][0] < level or result["v(phy)"][-1] < level:
        raise MeasurementError("PHY is not high through the start of the Y phase")
    if result["v(xconv.ramp)"][0] > 0.05 * corner.vdd:
        raise MeasurementError(f"C1 starts at {result['v(xconv.ramp)'][0]:.3f} V, not discharged")
    if int_falls.size or int_rises.size != 1 or int_rises[0] < div_edge:
        raise MeasurementError("INT does not stay low until the first DIV edge and then rise")
    if np.max(result["v(rdy)"]) > level or np.max(result["v(rdx)"]) > level:
        raise MeasurementError("a redistribution pulse in the first sequence of the Y phase")
    ramp_end = float(result["v(xconv.ramp)"][-1])
    return {"div_edge_s": div_edge, "int_rise_s": int_rises[0], "ramp_end_v": ramp_end,
            "ramp_start_v": float(result["v(xconv.ramp)"][0]), "cpu_s": result.cpu_s,
            "stop_s": stop}


def phase_sweep(corner, gain, state, points=SWEEP_POINTS):
    """Static error at equal periods for DIV placed at points phases across the REF period."""
    period = 1.0 / corner.fref
    phases = [index / points for index in range(points)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate, corner, f"converter_phase{index}",
                            deck(corner, 0.0, phase, state), stop_time(period, 0.0))
                for index, phase in enumerate(phases)]
        runs = [read(corner, job.result()) for job in jobs]
    errors = [holds.static_error_pct(run["vy"], run["vx"], gain) for run in runs]
    return phases, runs, errors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true", help="also sweep the DIV phase")
    parser.add_argument("--y-start", action="store_true",
                        help="only the short run from the start of a Y phase")
    args = parser.parse_args()
    corner = spice.Corner.from_env()

    if args.y_start:
        state, bias_cpu = settled_bias(corner)
        start = y_start_run(corner, state, HOLD_PRESET * corner.vdd)
        print(f"Y start: C1 at {start['ramp_start_v'] * 1e3:.1f} mV, DIV edge at "
              f"{start['div_edge_s'] * 1e9:.3f} ns, INT rises at {start['int_rise_s'] * 1e9:.3f} ns "
              f"with no redistribution, C1 at {start['ramp_end_v']:.3f} V at "
              f"{start['stop_s'] * 1e9:.2f} ns; {bias_cpu:.0f} s CPU for the bias, "
              f"{start['cpu_s']:.0f} s for the run")
        print(f"ystart_int_rise_ns = {start['int_rise_s'] * 1e9:.4f}")
        return

    result = characterise(corner)
    print(f"bias settled in its own cold-start run, {result['bias_cpu_s']:.0f} s CPU")
    for sign, run in sorted(result["runs"].items(), reverse=True):
        print(f"run at DIV period T*(1{sign * DELTA:+.2f}): comparison of {run['cycles']} REF cycles, "
              f"DIV {run['phase']:.3f} T after REF at the Y start, VX {run['vx']:.5f} V, "
              f"VY {run['vy']:.5f} V")
    print(f"sequence: tau1 {result['tau1_s'] * 1e12:.0f} ps, tau2 {result['tau2_s'] * 1e12:.0f} ps, "
          f"INT low {result['tau_s'] * 1e12:.0f} ps in all, ICH {result['ich_a'] * 1e6:.2f} uA, "
          f"one redistribution closes {result['share'] * 100:.1f} % of the gap")
    print(f"converter bench took {result['cpu_s']:.0f} s of CPU (schematic fvc, fvc_seq, cgm_bias, "
          f"ichg_dac and the ota's input devices)")
    print(f"hold_v = {result['hold_v']:.5f}")
    print(f"gain_v = {result['gain_v']:.5f}")
    print(f"tau_ns = {result['tau_s'] * 1e9:.4f}")
    print(f"offset_pct = {result['offset_pct']:.4f}")
    print(f"settle_pct = {result['settle_pct']:.3f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")

    if args.sweep:
        phases, runs, errors = phase_sweep(corner, result["gain_v"], result["state"])
        for phase, run, error in zip(phases, runs, errors):
            print(f"phase {phase:.3f} T: static error {error:.4f} %, comparison of "
                  f"{run['cycles']} REF cycles")
        print(f"offset_spread_pct = {max(errors) - min(errors):.4f}")


if __name__ == "__main__":
    try:
        with spice.timed("converter"):
            main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"converter bench failed: {error}", file=sys.stderr)
        sys.exit(1)

import argparse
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
# Newton is never recovered once it fails at an edge, because ngspice retries from the failed
# iterate of the OSDI devices, so the truncation check must see every femtofarad edge (chgtol).
# A run that still stalls is repeated under gear, then at a 20 ps step limit.
ATTEMPTS = (("trap", "100p"), ("gear", "100p"), ("trap", "20p"))
CHARGE_TOLERANCE = "1e-17"
# 10 Gohm on every node lets the operating point converge at -40 C; it would droop a hold by about
# 10 mV over a comparison, so warmer corners take 1 Tohm.
COLD_SHUNT = "1e10"
SHUNT = "1e12"
WAVES = ["v(ref)", "v(div)", "v(int)", "v(rdx)", "v(rdy)", "v(dis)", "v(phy)", "v(vx)", "v(vy)",
         "v(xconv.ramp)", "v(vbc)", "i(vich)"]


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


def deck(corner, delta, phase, stop, state):
    period = 1.0 / corner.fref
    div_period = period * (1 + delta)
    div_start = FIRST_EDGE + phase * period
    lines = ["vip vdd 0 {vdd}", "vbench vbench 0 {vdd}"]

    # clocks and enable
    lines += driven("ref", f"pulse({{vdd}} 0 {FIRST_EDGE:.6e} 20p 20p {period / 2 - 20e-12:.6e} "
                           f"{period:.6e})")
    lines += driven("div", f"pulse({{vdd}} 0 {div_start:.6e} 20p 20p {DIV_WIDTH - 20e-12:.6e} "
                           f"{div_period:.6e})")
    lines += driven("en", f"pwl(0 {{vdd}} {ENABLE:.6e} {{vdd}} {ENABLE + 20e-12:.6e} 0)")

    # bias and charging current
    lines += tie("enbias", 1) + tie("stepy", 0) + tie("pre", 1)
    codes = [(TRIM >> bit) & 1 for bit in reversed(range(5))]
    for bit, level in enumerate(codes):
        lines += tie(f"trim{4 - bit}", level)
    lines += ["xbias vdd 0 ref enbias vbn vbp vbc vpre cgm_bias",
              "xdac vdd 0 vbc trim4 trim3 trim2 trim1 trim0 stepy dac ichg_dac",
              "vich dac ich 0"]

    # converter, loaded by the amplifier parked on VPRE
    lines += converter_lines()
    lines += ["xota vdd 0 vy vx vbn pre vpre out ota"]
    lines += [f"cw{net} {net} 0 {{cwire*cscale}}"
              for net in ("ref", "div", "en", "ich", "dac", "vx", "vy", "phy", "out")]

    # the bias nodes and holds are preset for the operating point and released at the start
    start = {"vx": corner.vdd / 2, "vy": corner.vdd / 2}
    start.update(state)
    cards = [f"v({node})={value:.5f}" for node, value in start.items()]
    lines += [".ic " + " ".join(cards[index:index + 6]) for index in range(0, len(cards), 6)]
    return lines


def stop_time(period, delta):
    """Through one comparison and the first ramp of the next."""
    x_end = FIRST_EDGE + (REDISTRIBUTIONS + 2) * period
    y_end = x_end + (REDISTRIBUTIONS + 2) * period * (1 + delta)
    return y_end + 2 * period + 1.5e-9


def simulate(corner, name, delta, phase, state):
    period = 1.0 / corner.fref
    stop = stop_time(period, delta)
    lines = deck(corner, delta, phase, stop, state)
    shunt = COLD_SHUNT if corner.temp < 0 else SHUNT
    for attempt, (method, limit) in enumerate(ATTEMPTS):
        tran = [f".option method={method} chgtol={CHARGE_TOLERANCE} rshunt={shunt}",
                f".tran 10p {stop:.6e} 0 {limit}"]
        try:
            return spice.run(corner, name, "\n".join(lines + tran), save=WAVES)
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == len(ATTEMPTS) - 1:
                raise
            print(f"{name}: stalled under {method} at {limit}, repeating with the next settings")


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
    y_start = crossings(t, result["v(phy)"], level, "rise")[0]
    ref_edges = crossings(t, result["v(ref)"], level, "rise")
    div_edges = crossings(t, result["v(div)"], level, "rise")
    first_div = div_edges[div_edges > y_start][0]
    last_ref = ref_edges[ref_edges <= first_div][-1]
    return {"vx": vx, "vy": vy, "cycles": int(cycles[0]), "share": step, "ich_a": ich,
            "phase": (first_div - last_ref) / period, **timing}


def settled_bias(corner):
    return bias.characterise(corner)["state"]


def characterise(corner, phase=PHASE):
    """Converter figures at the corner from runs at DIV periods T(1 + DELTA) and T(1 - DELTA)."""
    before = spice.children_cpu()
    state = settled_bias(corner)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {sign: pool.submit(simulate, corner, f"converter_{name}", sign * DELTA, phase, state)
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
        "tau_s": long["int_low"],
        "tau1_s": long["tau1"],
        "tau2_s": long["tau2"],
        "comparison_cycles": [long["cycles"], short["cycles"]],
        "ich_a": long["ich_a"],
        "runs": runs,
        "cpu_s": spice.children_cpu() - before,
    }


def phase_sweep(corner, gain, points=SWEEP_POINTS):
    """Static error at equal periods for DIV placed at points phases across the REF period."""
    state = settled_bias(corner)
    phases = [index / points for index in range(points)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate, corner, f"converter_phase{index}", 0.0, phase, state)
                for index, phase in enumerate(phases)]
        runs = [read(corner, job.result()) for job in jobs]
    errors = [holds.static_error_pct(run["vy"], run["vx"], gain) for run in runs]
    return phases, runs, errors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true", help="also sweep the DIV phase")
    args = parser.parse_args()
    corner = spice.Corner.from_env()
    result = characterise(corner)

    for sign, run in sorted(result["runs"].items(), reverse=True):
        print(f"run at DIV period T*(1{sign * DELTA:+.2f}): comparison of {run['cycles']} REF cycles, "
              f"DIV {run['phase']:.3f} T after REF at the Y start, VX {run['vx']:.5f} V, "
              f"VY {run['vy']:.5f} V")
    print(f"sequence: tau1 {result['tau1_s'] * 1e12:.0f} ps, tau2 {result['tau2_s'] * 1e12:.0f} ps, "
          f"INT low {(result['tau_s']) * 1e12:.0f} ps in all, ICH {result['ich_a'] * 1e6:.2f} uA")
    print(f"converter runs took {result['cpu_s']:.0f} s of CPU (schematic fvc, fvc_seq, ota, "
          f"cgm_bias and ichg_dac)")
    print(f"hold_v = {result['hold_v']:.5f}")
    print(f"gain_v = {result['gain_v']:.5f}")
    print(f"offset_pct = {result['offset_pct']:.4f}")
    print(f"settle_pct = {result['settle_pct']:.3f}")

    if args.sweep:
        phases, runs, errors = phase_sweep(corner, result["gain_v"])
        for phase, run, error in zip(phases, runs, errors):
            print(f"phase {phase:.3f} T: static error {error:.4f} %, comparison of "
                  f"{run['cycles']} REF cycles")
        print(f"offset_spread_pct = {max(errors) - min(errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"converter bench failed: {error}", file=sys.stderr)
        sys.exit(1)

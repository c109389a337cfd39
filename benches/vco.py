import re

import numpy as np

from celfvc import measure, spice
from celfvc import tuning as curves

VCTRL_POINTS = [round(0.20 + 0.075 * step, 3) for step in range(5)]
BANDS = list(range(8))
TARGET = 4.0e9
# vc_window's lower tap: VCTRL below this share of VDD sets VC_LOW, so the slowest band there is
# the lowest frequency that the loop holds (the window comparator bench measures the threshold
# within 2.5 mV of it at every corner)
WINDOW_LOW_SHARE = 0.288

# 50 trap steps a cycle of the point's fastest estimate; one whole period is measured per point,
# between rising or between falling crossings, so a window of 1.5 periods always holds one
STEPS_PER_CYCLE = 50
PERIODS = 1
SPARE = 0.5
START = 0.3e-9

# VSN and VSP carry a pole of 25 to 71 MHz, so a step of VCTRL takes tens of nanoseconds to reach
# the ring. Every control point therefore starts the ring from its own operating point, one
# transient after another in a single ngspice run per band. Direct Newton never finds that
# operating point, so it is skipped and gmin stepping starts at once (half the iterations).
OPERATING_POINT = ".option noopiter\n"
# trap stalls at REF's driver while the ring starts from its preset with a step over about 13 ps
# (band 7 at ss and VCTRL 0.2 V), so no point's step goes above this; a point that still stalls
# (band 7 at ff and 0.665 V with 9 ps) runs again under gear, which passes there
LONGEST_STEP = 10e-12
STALL = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)
# ngspice adds this when every transient of a run stalled, so it is read as part of the stall
NO_RUN = re.compile(r"^\s*error: incomplete or empty netlist\s*$", re.I | re.M)
GEAR = ".option method=gear\n"

# a ceiling on a band's top and a floor under its bottom at every corner, used only for the first
# band of a call (the loop bench fits one band); every later band takes each point's step and
# window from the same point of the band before it, which is always faster
FASTEST = 8.0e9
SLOWEST = 3.0e9
FASTEST_RATIO = 1.1
SLOWEST_RATIO = 1.2
SLOWER_NEXT = 1.3
WINDOW_RETRY = 2.5

# cgm_bias settles on REF once on its own and every ring run starts from its node voltages. VBN
# is there within 100 ns of EN, but VBC takes about 250 ns at ss. REF's edges set the step, and a
# 50 ps limit between them gives the same voltages as 5 ps to within a microvolt.
BIAS_ENABLE = 1e-9
BIAS_SETTLE = 0.3e-6
BIAS_STEP = 50e-12
BIAS_DRIFT = 0.0005
BIAS_OUTPUTS = ("vbn", "vbp", "vbc", "vpre")

# the default charge tolerance lets a step jump a 20 ps edge of these femtofarad nodes and Newton
# then fails, so it is set near the charge of one of them
CHARGE = ".option chgtol=1e-17\n"


def drivers(enable=None):
    """REF through 1 kOhm from a 30 ps source, and EN through a kit inverter, high from the start
    or rising at enable."""
    source = "0" if enable is None else f"pwl(0 {{vdd}} {enable:.4e} {{vdd}} {enable + 20e-12:.4e} 0)"
    return f"""
vref refs 0 pulse(0 {{vdd}} 1n 30p 30p 1.97n 4n)
rref refs REF {{1k*rscale}}
cwref REF 0 {{cwire*cscale}}
ven ens 0 {source}
xend 0 VDD ens EN INVx1_ASAP7_75t_L
"""


def bias_deck(start=None):
    if start is not None:
        return f"""
vdd VDD 0 {{vdd}}
{drivers()}
xcgm VDD 0 REF EN VBN vbp vbc vpre cgm_bias
{start}"""
    # The bias starts cold: the operating point is found with EN low and the outputs at their
    # disabled levels, because with EN high at ss and -40 C Newton found no solution at all.
    return f"""
vdd VDD 0 {{vdd}}
{drivers(BIAS_ENABLE)}
xcgm VDD 0 REF EN VBN vbp vbc vpre cgm_bias
.nodeset v(VBN)=0 v(vbc)={{vdd}}
"""


def ring_deck(band_nets=("B2", "B1", "B0"), vctrl="VCTRL", ring_supply="VDDR"):
    """Ring with cgm_bias and both fo4_buf loads; the caller drives VDD, REF, EN, VCTRL and the band bits."""
    b2, b1, b0 = band_nets
    lines = [
        f"vring {ring_supply} 0 {{vdd}}",
        "xcgm VDD 0 REF EN VBN vbp vbc vpre cgm_bias",
        f"xring {ring_supply} 0 {vctrl} VBN vbc EN {b2} {b1} {b0} CKP CKN DVP DVN vco_ring",
        "xbufo VDD 0 CKP CKN CKOUT fo4_buf",
        "cout CKOUT 0 {20f*cscale}",
        "xbufd VDD 0 DVP DVN DIVCK fo4_buf",
        # presc23 clock input, about the gates of an INVx2 and an INVx1
        "xpre1 0 VDD DIVCK pre1 INVx2_ASAP7_75t_L",
        "xpre2 0 VDD DIVCK pre2 INVx1_ASAP7_75t_L",
        "cwck DIVCK 0 {cwire*cscale}",
        "cwco CKOUT 0 {cwire*cscale}",
        # the ring's port nets carry their wire loads in fll_clock, so they carry them here
        "cwckp CKP 0 {cwire*cscale}",
        "cwckn CKN 0 {cwire*cscale}",
        "cwdvp DVP 0 {cwire*cscale}",
        "cwdvn DVN 0 {cwire*cscale}",
    ]
    return "\n".join(lines) + "\n"


class Unsettled(spice.SimulationError):
    pass


_settled = {}


def settled_bias(corner):
    """Node voltages of cgm_bias after it has settled on REF, as .ic lines (once per process)."""
    key = (corner.name, corner.vdd, str(corner.folder))
    if key not in _settled:
        _settled[key] = _settle(corner)
    return _settled[key]


def settled_from(corner, start, length):
    """As settled_bias(), but with EN high from a start state (.ic lines) and a run of length."""
    return _settle(corner, start, length)


def _settle(corner, start=None, length=BIAS_SETTLE):
    tail = length - 20e-9
    body = bias_deck(start) + CHARGE + f".tran {BIAS_STEP} {length:.4e} {tail:.4e} {BIAS_STEP}\n"
    name = "vco_bias_settle" if start is None else "vco_bias_resettle"
    # the end of the bias's fast start can fall on a REF edge, where trap stalls at ff; gear goes on
    try:
        result = spice.run(corner, name, body, save=["all"])
    except spice.SimulationError as error:
        log = corner.folder / f"{name}.log"
        if not (log.exists() and STALL.search(log.read_text())):
            raise
        print(f"{name}: stalled under trap, {error.cpu_s:.0f} s CPU; repeating with gear")
        result = spice.run(corner, f"{name}_gear", body + GEAR, save=["all"])
    lines = []
    for name, values in result.data.items():
        match = re.fullmatch(r"(?:v\()?(xcgm\.[\w\[\]]+|vbn|vbp|vbc|vpre)\)?", name, re.I)
        if match and "#" not in name:
            lines.append(f".ic v({match.group(1)})={values[-1]:.6g}")
    found = {line[len(".ic v("):].split(")")[0].lower() for line in lines}
    missing = [name for name in BIAS_OUTPUTS if name not in found]
    if missing:
        raise spice.SimulationError(f"bias settling run wrote no {', '.join(missing)}")
    state = "\n".join(lines) + "\n"

    for name in ("vbn", "vbc"):
        wave = result[name]
        if abs(wave[-1] - wave[0]) > BIAS_DRIFT * abs(wave[-1]):
            error = Unsettled(
                f"{name.upper()} still moves from {wave[0]:.4f} to {wave[-1]:.4f} V in the last 20 ns")
            error.state = state
            raise error
    print(f"bias settling run took {result.cpu_s:.1f} s of CPU, VBN {result['vbn'][-1]:.4f} V, "
          f"VBC {result['vbc'][-1]:.4f} V")
    return state


def band_lines(levels):
    """B2, B1 and B0 from their source levels through kit inverters, so the code is inverted."""
    sources = [f"vb{bit} b{bit}s 0 {level}" for bit, level in zip((2, 1, 0), levels)]
    return "\n".join(sources + [f"xb{bit} 0 VDD b{bit}s B{bit} INVx1_ASAP7_75t_L" for bit in (2, 1, 0)])


def band_deck(corner, band, vctrl, initial):
    level = [(corner.vdd if (band >> bit) & 1 == 0 else 0.0) for bit in (2, 1, 0)]
    return f"""
vdd VDD 0 {{vdd}}
{drivers()}
{band_lines(level)}
vctl ctl 0 {vctrl:.4f}
rctl ctl VCTRL {{20k*rscale}}
cctl VCTRL 0 {{cwire*cscale}}
{ring_deck()}
{initial}
.ic v(CKP)=0 v(CKN)={{vdd}}
{CHARGE}{OPERATING_POINT}"""


def point_plan(vctrl_points, fastest, slowest):
    """(vctrl, step limit, end of window) of each point from its fastest and slowest estimates."""
    plan = []
    for vctrl, high, low in zip(vctrl_points, fastest, slowest):
        plan.append((vctrl, min(1.0 / (STEPS_PER_CYCLE * high), LONGEST_STEP), START + (PERIODS + SPARE) / low))
    return plan


def point_analysis(folder, name, plan):
    """One transient a point, each from its own operating point, each written to its own file."""
    lines = []
    for index, (vctrl, limit, stop) in plan:
        lines += [f"alter vctl dc = {vctrl:.4f}", f"tran {limit:.4e} {stop + 2 * limit:.4e} 0 {limit:.4e}",
                  f"wrdata {folder / f'{name}_{index}.dat'} v(CKP) v(CKN) i(vring)"]
    return "\n".join(lines)


def run_points(corner, name, band, plan, initial, method=""):
    """The points of plan (index, (vctrl, limit, stop)) in one run; the data of those that ran to the end.

    A point that stalls ("Timestep too small") ends its own transient only, and is left out of
    the result; any other fault of the run fails it.
    """
    for index, _ in plan:
        (corner.folder / f"{name}_{index}.dat").unlink(missing_ok=True)
    deck = band_deck(corner, band, plan[0][1][0], initial) + method
    try:
        cpu = spice.run(corner, name, deck, includes=["spice/vco_ring.sp"],
                        analysis=point_analysis(corner.folder, name, plan)).cpu_s
    except spice.SimulationError as error:
        log = corner.folder / f"{name}.log"
        text = NO_RUN.sub("", log.read_text()) if log.exists() else ""
        problems = [match.group(0) for match in spice.FATAL.finditer(text)]
        if not problems or not all(STALL.search(problem) for problem in problems):
            raise
        cpu = error.cpu_s
    done = {}
    for index, (vctrl, limit, stop) in plan:
        path = corner.folder / f"{name}_{index}.dat"
        if path.exists():
            data = spice.read_wrdata(path)
            if data["time"][-1] >= stop:
                done[index] = data
    return done, cpu


def point_frequency(data, stop):
    """The point's frequency, or None where its window holds too few edges."""
    try:
        return curves.window_frequency(data["time"], data["v(CKP)"] - data["v(CKN)"], 0.0, START, stop,
                                       PERIODS, "either")
    except curves.MeasurementError:
        return None


def finer_points(plan, done):
    """Points whose measured frequency is too fast for their step, each with the step it asks for."""
    finer = []
    for index, (vctrl, limit, stop) in plan:
        freq = point_frequency(done[index], stop)
        if freq is not None and freq * limit > 1.0 / (0.9 * STEPS_PER_CYCLE):
            finer.append((index, (vctrl, 1.0 / (STEPS_PER_CYCLE * freq), stop)))
    return finer


def tuning_table(corner, bands=BANDS, vctrl_points=VCTRL_POINTS, initial=None, estimates=None):
    """Run every band once and return the rows (band, vctrl, freq_hz) with the ring power.

    Bands run in the order given; each one after the first takes its time steps and windows
    from the band before it, so a list should go from fast (band 0) to slow. A point that stalls
    under trap runs again under gear. estimates (fastest, slowest in Hz) narrow the first band's
    step and window where the caller knows its points better than the general bounds.
    """
    if initial is None:
        initial = settled_bias(corner)
    rows, power = [], []
    count = len(vctrl_points)
    fastest = [FASTEST / FASTEST_RATIO ** bands[0]] * count
    slowest = [SLOWEST / SLOWEST_RATIO ** bands[0]] * count
    if estimates is not None:
        fastest, slowest = [estimates[0]] * count, [estimates[1]] * count
    for band in bands:
        name = f"vco_band{band}"
        plan = list(enumerate(point_plan(vctrl_points, fastest, slowest)))
        done, cpu = run_points(corner, name, band, plan, initial)
        stalled = [(index, point) for index, point in plan if index not in done]
        if stalled:
            again, extra = run_points(corner, f"{name}g", band, stalled, initial, GEAR)
            cpu += extra
            missing = [f"{point[0]:.3f} V" for index, point in stalled if index not in again]
            if missing:
                raise spice.SimulationError(f"{name}: no whole run at VCTRL {', '.join(missing)} under trap or gear")
            print(f"band {band}: VCTRL {', '.join(f'{point[0]:.3f}' for _, point in stalled)} V stalled "
                  f"under trap and ran again under gear")
            done.update(again)
        # a point that stalled under trap stays under gear when it runs again below
        geared = {index for index, _ in stalled}

        def again(suffix, points, how):
            """Run points again; returns the plan with their new windows and steps, and the CPU."""
            method = GEAR if any(index in geared for index, _ in points) else ""
            rerun, extra = run_points(corner, f"{name}{suffix}", band, points, initial, method)
            if len(rerun) != len(points):
                raise spice.SimulationError(f"{name}: a point run again {how} did not run to its end")
            done.update(rerun)
            print(f"band {band}: VCTRL {', '.join(f'{point[0]:.3f}' for _, point in points)} V ran again {how}")
            return [(index, dict(points).get(index, point)) for index, point in plan], extra

        # a point slower than its estimate holds too few edges in its window; it runs again
        # with the window lengthened to WINDOW_RETRY times
        short = [(index, point) for index, point in plan if point_frequency(done[index], point[2]) is None]
        if short:
            longer = [(index, (vctrl, limit, START + WINDOW_RETRY * (stop - START)))
                      for index, (vctrl, limit, stop) in short]
            plan, extra = again("w", longer, f"over a window {WINDOW_RETRY:g} times as long")
            cpu += extra
        # a point faster than its estimate runs again with the step of its measured frequency
        finer = finer_points(plan, done)
        if finer:
            plan, extra = again("s", finer, "with the step of its measured frequency")
            cpu += extra
        measured = []
        for index, (vctrl, limit, stop) in plan:
            data = done[index]
            t = data["time"]
            freq = curves.window_frequency(t, data["v(CKP)"] - data["v(CKN)"], 0.0, START, stop, PERIODS,
                                           "either")
            if freq * limit > 1.0 / (0.9 * STEPS_PER_CYCLE):
                raise measure.MeasurementError(
                    f"band {band} reached {freq / 1e9:.3f} GHz at VCTRL {vctrl} V, over the "
                    f"{1e-9 / (STEPS_PER_CYCLE * limit):.3f} GHz that its time step allows")
            current = -measure.window_mean(t, data["i(vring)"], START, stop)
            rows.append((band, vctrl, freq))
            power.append((band, vctrl, current * corner.vdd))
            measured.append(freq)
        simulated = sum(stop for _, (_, _, stop) in plan)
        print(f"band {band} run took {cpu:.1f} s of CPU, {count} points from their own "
              f"operating points, {simulated * 1e9:.2f} ns in all")
        fastest, slowest = measured, [freq / SLOWER_NEXT for freq in measured]
    return rows, power


def tuning(corner, bands=BANDS, vctrl_points=VCTRL_POINTS):
    """Tuning rows (band, vctrl, freq_hz) of the ring with its loads at one corner."""
    return tuning_table(corner, bands, vctrl_points)[0]


def report(rows, power, vdd):
    """Print the band table, the 4.0 GHz point and the figures."""
    by_band = {}
    for band, vctrl, freq in rows:
        by_band.setdefault(band, []).append((vctrl, freq))
    gains = []
    for band in sorted(by_band):
        vctrl, freq = zip(*by_band[band])
        gain = curves.relative_gain(vctrl, freq)
        gains.append(gain)
        print(f"band {band}: {freq[0] / 1e9:.3f} to {freq[-1] / 1e9:.3f} GHz, kvco/f {gain:.2f} /V")
    print(f"kvco/f over the bands {min(gains):.2f} to {max(gains):.2f} /V")

    try:
        band, vctrl, margin = curves.locate(rows, TARGET)
    except curves.MeasurementError as missing:
        print(f"4.0 GHz point: {missing}")
    else:
        points = sorted((v, f, p) for (b, v, f), (_, _, p) in zip(rows, power) if b == band)
        control, frequency, watts = zip(*points)
        watts = float(np.interp(TARGET, frequency, watts))
        gain = curves.local_gain(control, frequency, vctrl)
        print(f"4.0 GHz in band {band} at vctrl {vctrl:.3f} V, {margin:.1f} % from the nearer edge, "
              f"kvco/f there {gain:.2f} /V, ring power {watts * 1e3:.3f} mW")

    print(f"fmin_ghz = {min(f for _, _, f in rows) / 1e9:.4f}")
    # at 0.665 V the threshold lies below the lowest control point, and the figure is not printed
    low = WINDOW_LOW_SHARE * vdd
    try:
        floor = curves.lowest_at(rows, low)
    except curves.MeasurementError as outside:
        print(f"fmin_window_ghz is not printed: {outside}")
    else:
        print(f"lowest frequency held: {floor / 1e9:.4f} GHz, slowest band at the window's low threshold {low:.4f} V")
        print(f"fmin_window_ghz = {floor / 1e9:.4f}")
    print(f"fmax_ghz = {max(f for _, _, f in rows) / 1e9:.4f}")
    print(f"overlap_pct = {curves.overlap_pct(rows):.2f}")


def main():
    corner = spice.Corner.from_env()
    rows, power = tuning_table(corner)
    curves.write_csv(corner.folder / "tuning.csv", rows)
    report(rows, power, corner.vdd)


if __name__ == "__main__":
    with spice.timed("vco"):
        main()

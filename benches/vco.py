import re

import numpy as np

from celfvc import measure, spice
from celfvc import tuning as curves

VCTRL_POINTS = [round(0.20 + 0.075 * step, 3) for step in range(5)]
BANDS = list(range(8))
TARGET = 4.0e9

# 50 trap steps a cycle of the fastest point of a band; one whole period is measured per point,
# between rising or between falling crossings, so a window of 1.5 periods always holds one
STEPS_PER_CYCLE = 50
PERIODS = 1
SPARE = 0.5
START = 0.3e-9
SETTLE = 0.12e-9

# a ceiling on a band's top and a floor under its bottom at every corner, used only for the first
# band of a call (the loop bench fits one band); every later band takes its step and window from
# the band before it, which is always faster
FASTEST = 8.0e9
SLOWEST = 3.5e9
FASTEST_RATIO = 1.1
SLOWEST_RATIO = 1.2
SLOWER_NEXT = 1.3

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


def bias_deck():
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


_settled = {}


def settled_bias(corner):
    """Node voltages of cgm_bias after it has settled on REF, as .ic lines (once per process)."""
    key = (corner.name, corner.vdd, str(corner.folder))
    if key not in _settled:
        _settled[key] = _settle(corner)
    return _settled[key]


def _settle(corner):
    tail = BIAS_SETTLE - 20e-9
    result = spice.run(corner, "vco_bias_settle",
                       bias_deck() + CHARGE + f".tran {BIAS_STEP} {BIAS_SETTLE} {tail} {BIAS_STEP}\n", save=["all"])
    for name in ("vbn", "vbc"):
        wave = result[name]
        if abs(wave[-1] - wave[0]) > BIAS_DRIFT * abs(wave[-1]):
            raise spice.SimulationError(
                f"{name.upper()} still moves from {wave[0]:.4f} to {wave[-1]:.4f} V in the last 20 ns")
    vbn = result["vbn"]
    print(f"bias settling run took {result.cpu_s:.1f} s of CPU, VBN {vbn[-1]:.4f} V, "
          f"VBC {result['vbc'][-1]:.4f} V")
    lines = []
    for name, values in result.data.items():
        match = re.fullmatch(r"(?:v\()?(xcgm\.[\w\[\]]+|vbn|vbp|vbc|vpre)\)?", name, re.I)
        if match and "#" not in name:
            lines.append(f".ic v({match.group(1)})={values[-1]:.6g}")
    found = {line[len(".ic v("):].split(")")[0].lower() for line in lines}
    missing = [name for name in BIAS_OUTPUTS if name not in found]
    if missing:
        raise spice.SimulationError(f"bias settling run wrote no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def schedule(vctrl_points, slowest):
    """Start and measuring window of each control point, for a band no slower than slowest."""
    window = SETTLE + (PERIODS + SPARE) / slowest
    steps = [(START + index * window, START + (index + 1) * window) for index in range(len(vctrl_points))]
    return [(0.0 if index == 0 else begin, stop) for index, (begin, stop) in enumerate(steps)]


def band_lines(levels):
    """B2, B1 and B0 from their source levels through kit inverters, so the code is inverted."""
    sources = [f"vb{bit} b{bit}s 0 {level}" for bit, level in zip((2, 1, 0), levels)]
    return "\n".join(sources + [f"xb{bit} 0 VDD b{bit}s B{bit} INVx1_ASAP7_75t_L" for bit in (2, 1, 0)])


def band_deck(corner, band, vctrl_points, initial, fastest, slowest):
    level = [(corner.vdd if (band >> bit) & 1 == 0 else 0.0) for bit in (2, 1, 0)]
    windows = schedule(vctrl_points, slowest)
    wave = [f"0 {vctrl_points[0]}"]
    for index in range(1, len(vctrl_points)):
        begin = windows[index][0]
        wave.append(f"{begin:.4e} {vctrl_points[index - 1]}")
        wave.append(f"{begin + 20e-12:.4e} {vctrl_points[index]}")
    limit = 1.0 / (STEPS_PER_CYCLE * fastest)
    return f"""
vdd VDD 0 {{vdd}}
{drivers()}
{band_lines(level)}
vctl ctl 0 pwl({' '.join(wave)})
rctl ctl VCTRL {{20k*rscale}}
cctl VCTRL 0 {{cwire*cscale}}
{ring_deck()}
{initial}
.ic v(CKP)=0 v(CKN)={{vdd}}
{CHARGE}.tran {limit:.4e} {windows[-1][1] + 2 * limit:.4e} 0 {limit:.4e}
""", windows, limit


def tuning_table(corner, bands=BANDS, vctrl_points=VCTRL_POINTS, initial=None):
    """Run every band once and return the rows (band, vctrl, freq_hz) with the ring power.

    Bands run in the order given; each one after the first takes its time step and windows
    from the band before it, so a list should go from fast (band 0) to slow.
    """
    if initial is None:
        initial = settled_bias(corner)
    rows, power = [], []
    fastest, slowest = FASTEST / FASTEST_RATIO ** bands[0], SLOWEST / SLOWEST_RATIO ** bands[0]
    for band in bands:
        body, windows, limit = band_deck(corner, band, vctrl_points, initial, fastest, slowest)
        result = spice.run(corner, f"vco_band{band}", body, includes=["spice/vco_ring.sp"],
                           save=["v(CKP)", "v(CKN)", "i(vring)"])
        t = result["time"]
        differential = result["v(CKP)"] - result["v(CKN)"]
        measured = []
        for vctrl, (begin, stop) in zip(vctrl_points, windows):
            start = begin + (SETTLE if begin else START)
            freq = curves.window_frequency(t, differential, 0.0, start, stop, PERIODS, "either")
            current = -measure.window_mean(t, result["i(vring)"], start, stop)
            rows.append((band, vctrl, freq))
            power.append((band, vctrl, current * corner.vdd))
            measured.append(freq)
        top = max(measured)
        if top * limit > 1.0 / (0.9 * STEPS_PER_CYCLE):
            raise measure.MeasurementError(
                f"band {band} reached {top / 1e9:.3f} GHz, over the {fastest / 1e9:.3f} GHz that its "
                f"time step allows")
        print(f"band {band} run took {result.cpu_s:.1f} s of CPU, "
              f"{(windows[-1][1] - windows[0][0]) * 1e9:.2f} ns at {limit * 1e12:.2f} ps")
        fastest, slowest = top, min(measured) / SLOWER_NEXT
    return rows, power


def tuning(corner, bands=BANDS, vctrl_points=VCTRL_POINTS):
    """Tuning rows (band, vctrl, freq_hz) of the ring with its loads at one corner."""
    return tuning_table(corner, bands, vctrl_points)[0]


def report(rows, power):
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
    print(f"fmax_ghz = {max(f for _, _, f in rows) / 1e9:.4f}")
    print(f"overlap_pct = {curves.overlap_pct(rows):.2f}")


def main():
    corner = spice.Corner.from_env()
    rows, power = tuning_table(corner)
    curves.write_csv(corner.folder / "tuning.csv", rows)
    report(rows, power)


if __name__ == "__main__":
    with spice.timed("vco"):
        main()

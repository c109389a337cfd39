import re

import numpy as np

from celfvc import spice
from celfvc import tuning as curves

VCTRL_POINTS = [round(0.20 + 0.05 * step, 2) for step in range(7)]
BANDS = list(range(8))
STEP = 2e-12
START = 0.6e-9
SETTLE = 0.3e-9
TARGET = 4.0e9

# cgm_bias needs about 0.4 us to settle on REF and fails with steps above 5 ps, so it settles once
# on its own and every ring run starts from its node voltages
BIAS_SETTLE = 0.5e-6
BIAS_STEP = 5e-12
BIAS_DRIFT = 0.002
# the default charge tolerance lets a step jump a 20 ps edge of these femtofarad nodes and Newton
# then fails, so it is set near the charge of one of them
CHARGE = ".option chgtol=1e-17\n"


def window(band):
    """Measurement time per control step; slower bands need more to hold three edges."""
    return 0.8e-9 + 0.15e-9 * band


def drivers():
    """REF through a kit inverter, and the enable."""
    return """
vref refs 0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)
xrefd 0 VDD refs REF INVx2_ASAP7_75t_L
ven ens 0 0
xend 0 VDD ens EN INVx1_ASAP7_75t_L
"""


def bias_deck():
    return f"""
vdd VDD 0 {{vdd}}
{drivers()}
xcgm VDD 0 REF EN VBN vbp vbc vpre cgm_bias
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
    vbn = result["vbn"]
    if abs(vbn[-1] - vbn[0]) > BIAS_DRIFT * abs(vbn[-1]):
        raise spice.SimulationError(f"VBN still moves from {vbn[0]:.4f} to {vbn[-1]:.4f} V in the last 20 ns")
    print(f"VBN settled at {vbn[-1]:.4f} V")
    lines = []
    for name, values in result.data.items():
        match = re.fullmatch(r"(?:v\()?(xcgm\.[\w\[\]]+|vbn)\)?", name, re.I)
        if match and "#" not in name:
            lines.append(f".ic v({match.group(1)})={values[-1]:.6g}")
    if not any(line.lower().startswith(".ic v(vbn)") for line in lines):
        raise spice.SimulationError("bias settling run wrote no VBN")
    return "\n".join(lines) + "\n"


def band_deck(corner, band, vctrl_points, initial):
    level = [(corner.vdd if (band >> bit) & 1 == 0 else 0.0) for bit in (2, 1, 0)]
    length = window(band) + SETTLE
    wave = []
    for index, vctrl in enumerate(vctrl_points):
        begin = START + index * length if index else 0.0
        if index:
            wave.append(f"{begin:.4e} {vctrl_points[index - 1]}")
            wave.append(f"{begin + 20e-12:.4e} {vctrl}")
        else:
            wave.append(f"0 {vctrl}")
    stop = START + len(vctrl_points) * length
    return f"""
vdd VDD 0 {{vdd}}
{drivers()}
vb2 b2s 0 {level[0]}
vb1 b1s 0 {level[1]}
vb0 b0s 0 {level[2]}
xb2 0 VDD b2s B2 INVx1_ASAP7_75t_L
xb1 0 VDD b1s B1 INVx1_ASAP7_75t_L
xb0 0 VDD b0s B0 INVx1_ASAP7_75t_L
vctl ctl 0 pwl({' '.join(wave)})
rctl ctl VCTRL {{20k*rscale}}
cctl VCTRL 0 {{cwire*cscale}}
{ring_deck()}
{initial}
.ic v(CKP)=0 v(CKN)={{vdd}}
{CHARGE}.tran {STEP} {stop:.4e} 0 {STEP}
""", length


def tuning_table(corner, bands=BANDS, vctrl_points=VCTRL_POINTS, initial=None):
    """Run every band once and return the rows (band, vctrl, freq_hz) with the ring power."""
    if initial is None:
        initial = settled_bias(corner)
    rows, power = [], []
    for band in bands:
        body, length = band_deck(corner, band, vctrl_points, initial)
        result = spice.run(corner, f"vco_band{band}", body, includes=["spice/vco_ring.sp"],
                           save=["v(CKP)", "v(CKN)", "i(vring)"])
        t = result["time"]
        differential = result["v(CKP)"] - result["v(CKN)"]
        for index, vctrl in enumerate(vctrl_points):
            begin = START + index * length if index else 0.0
            start, stop = begin + (SETTLE if index else START), START + (index + 1) * length
            freq = curves.window_frequency(t, differential, 0.0, start, stop)
            inside = (t >= start) & (t <= stop)
            current = -np.trapezoid(result["i(vring)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
            rows.append((band, vctrl, freq))
            power.append((band, vctrl, current * corner.vdd))
        print(f"band {band} run took {result.cpu_s:.1f} s of CPU")
    return rows, power


def tuning(corner, bands=BANDS, vctrl_points=VCTRL_POINTS):
    """Tuning rows (band, vctrl, freq_hz) of the ring with its loads at one corner."""
    return tuning_table(corner, bands, vctrl_points)[0]


def main():
    corner = spice.Corner.from_env()
    rows, power = tuning_table(corner)
    curves.write_csv(corner.folder / "tuning.csv", rows)

    by_band = {}
    for band, vctrl, freq in rows:
        by_band.setdefault(band, []).append((vctrl, freq))
    for band in sorted(by_band):
        vctrl, freq = zip(*by_band[band])
        print(f"band {band}: {freq[0] / 1e9:.3f} to {freq[-1] / 1e9:.3f} GHz, "
              f"kvco/f {curves.relative_gain(vctrl, freq):.2f} /V")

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


if __name__ == "__main__":
    with spice.timed("vco"):
        main()

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from celfvc import measure, model
from celfvc.spice import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = model.Params()


# fitted oscillator in ngspice

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    folder = tmp_path_factory.mktemp("fll_osc")
    library = folder / "fll_osc.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/fll_osc.va"), "-o", str(library)],
                   check=True, capture_output=True)
    return library


def run_osc(folder, library, vctrl, phase0, stop="60n"):
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {library}\n")
    deck = folder / "osc.sp"
    deck.write_text(f"""* fll_osc at constant vctrl
vc vc 0 {vctrl}
n1 vc div ph 0 osc
.model osc fll_osc f0=4e9 v0=0.35 kv1=0.9 kv2=0.6 mdiv=16 vdd=0.7 phase0={phase0}
+ width=0.15 tedge=30p rout=100
c1 div 0 1f
.tran 2p {stop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata {folder / 'osc.dat'} v(div) v(ph)
.endc
.end
""")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    assert proc.returncode == 0 and "error" not in text.lower(), text
    return read_wrdata(folder / "osc.dat")


def tuned(vctrl):
    dv = vctrl - 0.35
    return 4e9 * (1 + 0.9 * dv + 0.6 * dv * dv)


@pytest.mark.parametrize("vctrl", [0.25, 0.45])
def test_div_period_is_mdiv_over_f(tmp_path, osdi, vctrl):
    data = run_osc(tmp_path, osdi, vctrl, 3.0)
    edges = measure.crossings(data["time"], data["v(div)"], 0.35)
    periods = np.diff(edges)
    assert periods.size >= 10
    assert np.max(np.abs(periods * tuned(vctrl) / 16 - 1)) < 1e-4
    assert data["v(div)"].max() == pytest.approx(0.7, abs=1e-3)
    assert data["v(div)"].min() == pytest.approx(0.0, abs=1e-3)

    rise = measure.crossings(data["time"], data["v(div)"], 0.07)
    top = measure.crossings(data["time"], data["v(div)"], 0.63)
    assert 20e-12 < np.median(top[:5] - rise[:5]) < 40e-12
    fall = measure.crossings(data["time"], data["v(div)"], 0.35, "fall")
    assert np.median(fall[:5] - edges[:5]) == pytest.approx(0.15 * 16 / tuned(vctrl), rel=1e-3)

    slope = np.polyfit(data["time"], data["v(ph)"], 1)[0]
    assert slope == pytest.approx(tuned(vctrl), rel=1e-5)


@pytest.mark.parametrize("phase0", [4.0, 12.0])
def test_phase0_places_first_edge(tmp_path, osdi, phase0):
    data = run_osc(tmp_path, osdi, 0.35, phase0, stop="10n")
    edges = measure.crossings(data["time"], data["v(div)"], 0.35)
    assert edges[0] == pytest.approx((16 - phase0) / 4e9, abs=1e-12)
    assert data["v(ph)"][0] == pytest.approx(phase0, abs=1e-9)


# behavioural loop

def test_loop_gain_known_answer():
    assert model.loop_gain(NOMINAL) == pytest.approx(1.0 * 1e7 * 12.8e-6 / 100e-15 * 4e-9)
    steeper = model.Params(kv1=1.2, kv2=0.5, v0=0.30)
    vctrl = model.lock_vctrl(steeper)
    kvf = 4e9 * (1.2 + 2 * 0.5 * (vctrl - 0.30)) / 4e9
    assert model.loop_gain(steeper) == pytest.approx(kvf * 1e7 * 0.512, rel=1e-6)


def test_too_fast_pulls_vctrl_down():
    start = model.stepped_start(NOMINAL, 0.01, phy=0, cycles=5.0)
    trace = model.simulate(NOMINAL, start, 120)
    assert trace.vctrl[-1] < start.vctrl - 5e-3
    assert np.all(np.diff(trace.vctrl) <= 1e-12)


def test_small_step_settles_with_one_over_kv():
    start = model.stepped_start(NOMINAL, 0.002, phy=0, cycles=7.3)
    trace = model.simulate(NOMINAL, start, 500)
    ends = (trace.phy == 1) & (trace.step == 8)
    error = trace.f_osc[ends] / 4e9 - 1
    rate = -np.polyfit(trace.time[ends][2:14], np.log(np.abs(error[2:14])), 1)[0]
    assert rate == pytest.approx(model.settling_rate(NOMINAL), rel=0.01)
    assert 1 / rate == pytest.approx(1 / model.loop_gain(NOMINAL), rel=0.15)


def test_comparison_takes_17_or_18_cycles():
    mid = model.simulate(NOMINAL, model.State(0.35, 0.4224, 0.4224, 0, 8.0), 80)
    starts = mid.time[(mid.phy == 0) & (mid.step == 1)]
    assert np.diff(starts) * 250e6 == pytest.approx(17.0)

    close = model.simulate(NOMINAL, model.State(0.35, 0.4224, 0.4224, 0, 0.5), 80)
    starts = close.time[(close.phy == 0) & (close.step == 1)]
    assert np.diff(starts) * 250e6 == pytest.approx(18.0)
    assert np.all(close.window[close.phy == 1] == pytest.approx(4e-9))


def test_offset_sets_static_error():
    params = model.Params(offset=1e-3, dc_gain=1e9)
    start = model.stepped_start(params, 0.0, phy=0, cycles=8.0)
    trace = model.simulate(params, start, 800)
    settled = trace.f_osc[-1] / 4e9 - 1
    assert settled == pytest.approx(-1e-3 / 0.512, rel=0.02)


def test_vctrl_stays_inside_ota_swing():
    start = model.stepped_start(NOMINAL, -0.15, phy=1)
    trace = model.simulate(model.Params(gm_over_cc=1e9), start, 60)
    assert trace.vctrl.max() == pytest.approx(0.65)
    assert trace.vctrl.min() == pytest.approx(0.05)


def test_margin_and_bandwidth():
    kv = model.loop_gain(NOMINAL)
    assert model.bandwidth_hz(NOMINAL) == pytest.approx(kv / (2 * math.pi), rel=0.05)
    margin = model.phase_margin_deg(NOMINAL)
    assert 75.0 < margin < 88.0
    assert model.phase_margin_deg(model.Params(gm_over_cc=3e7)) < margin - 5.0
    assert model.phase_margin_deg(model.Params(gm_over_cc=3e6)) > margin


def test_margins_in_one_pass_equal_the_two_figures():
    for params in (NOMINAL, model.Params(gm_over_cc=3e7)):
        assert model.margins(params) == (model.bandwidth_hz(params), model.phase_margin_deg(params))


def test_converter_gain_at_dc():
    response = model._converter_response(NOMINAL, 1.0, 2e-9)
    assert response.real == pytest.approx(-NOMINAL.ramp_slope * 4e-9, rel=1e-6)


def test_bad_start_fails():
    with pytest.raises(model.ModelError):
        model.simulate(NOMINAL, model.State(0.35, 0.42, 0.42), 1)
    with pytest.raises(model.ModelError):
        model.Params(kv1=0.0).vctrl_for(4e9)


# the banded oscillator behind the bias lines' pole

def run_banded(folder, tpole):
    library = folder / "model_osc.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/model_osc.va"), "-o", str(library)], check=True,
                   capture_output=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {library}\n")
    deck = folder / "banded.sp"
    deck.write_text(f"""* model_osc with a VCTRL step at 10 ns
vc vc 0 pwl(0 0.35 10n 0.35 10.001n 0.45)
ven en 0 0.7
vb b 0 0
vm m 0 16
vs s 0 1
n1 vc en b b b m s rate ph fr 0 osc
.model osc model_osc vdd=0.7 tpole={tpole}
.tran 0.1n 40n 0 0.1n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata {folder / 'banded.dat'} v(fr)
.endc
.end
""")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    assert proc.returncode == 0 and "error" not in text.lower(), text
    data = read_wrdata(folder / "banded.dat")
    return data["time"], data["v(fr)"]


def test_banded_oscillator_follows_vctrl_through_its_pole(tmp_path):
    t, freq = run_banded(tmp_path, 5e-9)
    before, after = np.interp(9e-9, t, freq), freq[-1]
    assert after > before
    # one time constant after the step the frequency has gone 1 - 1/e of the way
    share = (np.interp(15e-9, t, freq) - before) / (after - before)
    assert share == pytest.approx(1 - math.exp(-1), abs=0.02)
    assert not share == pytest.approx(1 - math.exp(-0.5), abs=0.05)
    t, freq = run_banded(tmp_path, 0.0)
    assert np.interp(10.5e-9, t, freq) == pytest.approx(freq[-1], rel=1e-6)

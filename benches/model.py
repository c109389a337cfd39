import concurrent.futures
import contextlib
import io
import math
import multiprocessing
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from benches import bias, divider, loop, ota, vco
from celfvc import amplifier, counting, dynamics, measure, model, spice, tuning
from celfvc.once import once

DECKS = Path(__file__).resolve().parent
SOURCES = [DECKS / "model_logic.sv", spice.ROOT / "rtl/fll_ctrl.sv"]
RATIOS = range(10, 17)
RELOCK = (12, 13)
RELOCK_TOLERANCE = 0.005
BANDS = list(range(8))
POINTS = [0.20, 0.35, 0.50]
FITTED_TRIM = 16
C1 = loop.C1
C2 = loop.C2

# divider delay: one DIV period at 4 GHz and M = 16 after the reset's release
DIVIDER_FREQUENCY = 4.0e9
DIVIDER_RATIO = 16

# behavioural loop: the holds' full scale, the preset's pull on the integrator (5 ns), and the
# output grid
HOLD_FULL_SCALE = 1.0
PRESET_SIEMENS = 0.2e-3
GRID = 1e-9
MAX_STEP = 1e-9
HELD_GRID = 10e-12
HELD_STEP = 50e-12
# a cold start may take COLD_CYCLES REF cycles, enough for the band search, four trim passes of
# at most 12 600 cycles and the relock; M is written RELOCK_WAIT after cal_done, and the relock
# run goes on for RELOCK_RUN after the write
COLD_CYCLES = 56000
RELOCK_WAIT = 3e-6
RELOCK_RUN = 8e-6
COMPARISONS = 4
# holds' common modes far outside any hold, where the amplifier's table is held at its end rows
GUARD = (-1.0, 2.0)
BAND = ("b2", "b1", "b0")
# A margin and a transient overshoot agree when the margins or the overshoots are this close. The
# comparison errors carry the hold codes' steps and the ripple, so an overshoot under 1 % of a
# STEP release is not resolved.
CROSS_CHECK_DEG = 10
OVERSHOOT_FLOOR = 1.0
# temperature drift: the ring slows by DRIFT from -40 to 125 C, in proportion to temperature,
# and its fit is at the corner's own temperature; the part is cold-started at one end and taken
# to the other over DRIFT_RAMP from DRIFT_WAIT after cal_done, then held for DRIFT_HOLD. The ramp is far faster than any package heats, so the tracking error
# is an upper bound.
DRIFT = 0.12
COLD, HOT = -40.0, 125.0
DRIFT_RATIO = 16
DRIFT_WAIT = 2e-6
DRIFT_RAMP = 16e-6
DRIFT_HOLD = 8e-6
DRIFT_LIMIT_PCT = 0.5
# level of a code bit read from the run
BIT = 0.5
# CELFVC_MODEL_CASES: all runs the cold starts, the relock and both drift cases, and stops the
# bench on a ratio that does not calibrate; cold leaves out the drift cases and counts such a
# ratio in calibrated_ratios, the figure that its own rows judge; spread runs SPREAD_STARTS cold
# starts at each ratio, without the relock, and counts those that do not calibrate
CASES = ("all", "cold", "spread")
# The spread's starts differ only in the ring's speed, shifted evenly over SPREAD_SHIFT either way
# of its fit. The shift moves the lock by well under a band's step and VCTRL by a few mV, but it
# moves where the DIV edges fall against the trim's windows, each counted to within one edge.
SPREAD_STARTS = 12
SPREAD_SHIFT = 0.002
# CELFVC_WORKERS: spread starts run side by side in this many processes, each start in a run
# folder of its own and each ngspice run on one thread
# CELFVC_MODEL_RATIOS: the ratios M whose cold start runs, as a comma list (default every one)
# the bias lines' lag is read at this frequency against a tenth of a kilohertz, and the single pole
# that lags as much there stands for them
POLE_PROBE = 1e6
POLE_FLOOR = 1e2
# Icarus cannot step back when ngspice rejects a time step after an input event, and its shim
# says so. The digital part acts on input events only, so these lines are counted, the converter
# is checked to run on to the end, and the rest of the log is judged as usual.
REVERSAL = re.compile(r"^Error: time reversal \([-+0-9.e>]+\) in Icarus Shim VPI!\s*$", re.M)
# converter activity: a run whose last comparison ends longer ago than this has stopped
STALL_CYCLES = 40
# a pause that the deck's own stop condition asks for, and the line that each one prints
PAUSE = re.compile(r"^doAnalyses: pause requested\s*\n\s*(run )?simulation interrupted\s*$", re.M)
STOP = re.compile(r"^\s*\d+\s*:\s*condition met: stop\s+when", re.M)


class CalibrationMiss(measure.MeasurementError):
    """A cold start that the logic ends without a calibration: cal_fail, or no lock after cal_done.

    loops holds (trim, bandwidth, margin) of each trim code that the start held, the last one held
    at its end.
    """

    def __init__(self, message, loops=()):
        super().__init__(message)
        self.loops = list(loops)


@dataclass
class Fit:
    """Block figures at the corner that the behavioural loop takes."""
    corner: spice.Corner
    state: dict
    table: list
    amplifier: dict
    converter: dict
    delay: float
    poles: tuple = ()
    points: tuple = tuple(POINTS)

    @property
    def period(self):
        return 1.0 / self.corner.fref

    @property
    def c1(self):
        return C1 * self.corner.params["cscale"]

    @property
    def c2(self):
        return C2 * self.corner.params["cscale"]

    @property
    def slope(self):
        """Ramp slope at FITTED_TRIM: the converter's small-signal slope at lock."""
        return self.converter["slope"]

    @property
    def intercept(self):
        """Window at which the ramp, straight at the slope through the hold, starts."""
        return self.period - self.converter["hold_v"] / self.slope

    def hold(self, trim):
        return self.converter["hold_v"] * trim / FITTED_TRIM

    def curve(self, band):
        points = sorted((v, f) for b, v, f in self.table if b == band)
        if len(points) != len(self.points):
            raise measure.MeasurementError(f"band {band} has {len(points)} tuning points")
        return np.array([v for v, _ in points]), np.array([f for _, f in points])

    def quadratic(self, band):
        volts, freqs = self.curve(band)
        return np.polyfit(volts, freqs, 2)

    def lock_vctrl(self, band, target):
        """VCTRL at which band runs at target, on the fitted quadratic."""
        roots = np.roots(self.quadratic(band) - np.array([0, 0, target]))
        real = [root.real for root in roots if abs(root.imag) < 1e-9 and 0 < root.real < self.corner.vdd]
        if not real:
            raise measure.MeasurementError(f"band {band} does not reach {target / 1e9:.3f} GHz")
        return min(real, key=lambda root: abs(root - self.points[1]))

    def kvf(self, band, vctrl):
        poly = self.quadratic(band)
        return float(np.polyval(np.polyder(poly), vctrl) / np.polyval(poly, vctrl))

    def pole(self, vctrl):
        """The bias lines' pole at vctrl, straight between the measured points and flat beyond."""
        if not self.poles:
            raise measure.MeasurementError("the bias lines' pole was not measured")
        volts, poles = zip(*sorted(self.poles))
        return float(np.interp(vctrl, volts, poles))

    def amplifier_at(self, common_mode):
        """The amplifier's figures at the holds' common mode, from its table."""
        return amplifier.at_common_mode(self.amplifier["rows"], common_mode)

    def loop(self, band, vctrl, trim, common_mode):
        amp = self.amplifier_at(common_mode)
        base = dynamics.Loop(
            kvf=self.kvf(band, vctrl), gm_over_cc=amp["gm_over_cc"], dc_gain=amp["gain"],
            zero_hz=amp["zero_hz"], slope=self.slope, period=self.period,
            share=self.c1 / (self.c1 + self.c2), tau1=self.converter["tau_s"] / 2,
            tau=self.converter["tau_s"], delay=self.delay, pole_hz=self.pole(vctrl))
        return dynamics.with_trim(base, trim, FITTED_TRIM)

    def python_model(self, ratio, band, trim, common_mode):
        """The project's sampled-data model at the same corner, band, trim and common mode."""
        amp = self.amplifier_at(common_mode)
        target = ratio * self.corner.fref
        v0 = self.lock_vctrl(band, target)
        volts, freqs = self.curve(band)
        a2, a1, a0 = np.polyfit(volts - v0, freqs, 2)
        ich = self.slope * self.c1 * trim / FITTED_TRIM
        return model.Params(
            fref=self.corner.fref, mdiv=ratio, vdd=self.corner.vdd, c1=self.c1, c2=self.c2,
            ich=ich, ramp_gain=1.0, tau=self.intercept, tau1=self.converter["tau_s"] / 2,
            ramp_limit=self.corner.vdd, gm_over_cc=amp["gm_over_cc"],
            offset=amp["offset_v"], dc_gain=amp["gain"],
            f0=a0, v0=v0, kv1=a1 / a0, kv2=a2 / a0, pole_hz=self.pole(v0))

    def pick_band(self, ratio):
        return tuning.locate(self.table, ratio * self.corner.fref)[0]


def block(label, function, *args):
    """Run one block characterisation and log its CPU seconds."""
    before = spice.children_cpu()
    result = function(*args)
    print(f"{label}: {spice.children_cpu() - before:.0f} s CPU")
    return result


# block runs, through the benches that own them

def settled_bias(corner):
    return bias.settled(corner, FITTED_TRIM)


def band_table(corner, state):
    """The eight bands' tuning points at POINTS."""
    return vco.tuning_table(corner, BANDS, POINTS, initial=loop.vco_initial(state))[0]


def amplifier_table(corner, state):
    """The amplifier's table over the holds' common mode, and the output range over every row."""
    levels = {"vbn": state["VBN"], "vbc": state["VBC"], "vpre": state["VPRE"]}
    table = once("model_amplifier", lambda: ota.common_mode_table(corner, levels), (corner.name, levels))
    rows = table["rows"]
    amplifier.common_mode_rows(rows)
    return {"rows": rows, "out_low_v": max(row["out_low_v"] for row in rows),
            "out_high_v": min(row["out_high_v"] for row in rows), "cpu_s": table["cpu_s"]}


def print_amplifier(amp):
    print("amplifier over the holds' common mode (OUT balanced at "
          f"{ota.OUT_HELD:.2f} V, gain the lowest over OUT {ota.OUT_LEVELS[0]:.2f} to {ota.OUT_LEVELS[-1]:.2f} V):")
    print("  common mode V   gm1/Cc /s   zero MHz   offset mV   gain dB   OUT low V   OUT high V")
    for row in amp["rows"]:
        print(f"  {row['common_mode']:13.2f}   {row['gm_over_cc']:9.4g}   {row['zero_hz'] / 1e6:8.1f}   "
              f"{row['offset_v'] * 1e3:9.3f}   {20 * math.log10(abs(row['gain'])):7.1f}   "
              f"{row['out_low_v']:9.3f}   {row['out_high_v']:10.3f}")
    print(f"amplifier: output {amp['out_low_v']:.3f} to {amp['out_high_v']:.3f} V at every common mode; the "
          "model takes gm1/Cc, the offset, the zero's proportional path and the leak straight between rows "
          "at the holds' common mode, flat beyond the table")


def held_points(volts, vctrl):
    """Three of the measured control points, spaced as POINTS, that span vctrl with the middle one nearest it."""
    spacing = POINTS[1] - POINTS[0]
    volts = sorted(volts)

    def measured(level):
        near = [volt for volt in volts if abs(volt - level) < 1e-6]
        return near[0] if near else None

    spans = []
    for low in volts:
        middle, high = measured(low + spacing), measured(low + 2 * spacing)
        if middle is not None and high is not None and low <= vctrl <= high:
            spans.append((low, middle, high))
    if not spans:
        raise measure.MeasurementError(f"no three measured points {spacing:.3f} V apart span VCTRL {vctrl:.4f} V")
    return min(spans, key=lambda span: abs(span[1] - vctrl))


def held_band_table(corner, state):
    """Three tuning points of the one band that the loop benches hold, from their own ring fit.

    They are the points of POINTS where the lock lies inside the tuning range, and otherwise the
    measured points at the same spacing nearest the lock, so that the model never extrapolates there.
    """
    band, oscillator, rows = loop.ring_rows(corner, state)
    points = held_points([row[1] for row in rows], oscillator["v0"])
    table = [row for row in rows if row[1] in points]
    if len(table) != len(POINTS):
        raise measure.MeasurementError(f"the ring fit of band {band} holds {len(table)} rows at the points {points}")
    return table


def divider_delay(corner):
    return once("model_divider", lambda: chain_delay(corner), (corner.name,))


def chain_delay(corner):
    _, edges = divider.run_chain(corner, DIVIDER_FREQUENCY, DIVIDER_RATIO, 1)
    if edges["div"].size == 0:
        raise measure.MeasurementError("the divider gave no DIV edge at 4 GHz")
    return float(np.mean(counting.causal_delay([edges["ck"], edges["xdut.ckp"], edges["div"]])))


def pole_deck(state, vctrl):
    """vco_ring at its operating point with VBN and VBC held at the settled bias, for AC from VCTRL."""
    return f"""
vdd VDD 0 {{vdd}}
vbn VBN 0 {state['VBN']:.6f}
vbc vbc 0 {state['VBC']:.6f}
ven ens 0 0
xend 0 VDD ens EN INVx1_ASAP7_75t_L
{vco.band_lines(['{vdd}'] * 3)}
vctl ctl 0 dc {vctrl:.4f} ac 1
rctl ctl VCTRL {{20k*rscale}}
cctl VCTRL 0 {{cwire*cscale}}
xring VDD 0 VCTRL VBN vbc EN B2 B1 B0 CKP CKN DVP DVN vco_ring
"""


def equivalent_pole(low_phase, high_phase, probe=POLE_PROBE):
    """The single pole that lags as much at probe as the phase falls from low_phase to high_phase (rad)."""
    for value in (low_phase, high_phase):
        if not math.isfinite(value):
            raise measure.MeasurementError(f"bias line phase {value!r} is not a number")
    lag = math.remainder(low_phase - high_phase, 2 * math.pi)
    if not 0 < lag < math.pi / 2:
        raise measure.MeasurementError(f"the bias lines lag {math.degrees(lag):.2f} deg at "
                                       f"{probe / 1e6:g} MHz, not between 0 and 90")
    return probe / math.tan(lag)


def bias_poles(corner, state):
    """Equivalent pole of the bias lines at each of POINTS, from VCTRL to the slower of VSN and VSP.

    VSP follows VSN through a second diode, so its lag holds both poles, and the slower line
    bounds the ring's own lag from above.
    """
    lines = []
    for index, vctrl in enumerate(POINTS):
        lines += [f"alter vctl dc = {vctrl:.4f}", f"ac dec 1 {POLE_FLOOR:g} {POLE_PROBE:g}"]
        for line in ("vsn", "vsp"):
            lines += [f"let {line}{index} = ph(v(xring.{line})/v(VCTRL))",
                      f"let {line}{index}low = {line}{index}[0]",
                      f"let {line}{index}high = {line}{index}[length({line}{index})-1]",
                      f"print {line}{index}low {line}{index}high"]
    run = spice.run(corner, "model_bias_pole", pole_deck(state, POINTS[0]), includes=["spice/vco_ring.sp"],
                    analysis="\n".join(lines))
    poles = []
    for index, vctrl in enumerate(POINTS):
        found = {}
        for line in ("vsn", "vsp"):
            keys = (f"{line}{index}low", f"{line}{index}high")
            if not all(key in run.values for key in keys):
                raise measure.MeasurementError(f"the bias pole run printed no phase of {line.upper()} at {vctrl} V")
            found[line] = equivalent_pole(*(run.values[key] for key in keys))
        poles.append((vctrl, min(found.values())))
        print(f"bias lines at VCTRL {vctrl:.2f} V: VSN {found['vsn'] / 1e6:.1f} MHz, VSP (both poles) "
              f"{found['vsp'] / 1e6:.1f} MHz, single poles lagging as much at {POLE_PROBE / 1e6:g} MHz")
    return tuple(poles)


def line_poles(corner, state):
    """bias_poles(), once a job."""
    return once("bias_poles", lambda: bias_poles(corner, state), (corner.name, state["VBN"], state["VBC"]))


def characterise(corner, held=False):
    """Block figures at the corner; with held, the band table holds only the band of the loop benches."""
    state = block("bias (settled cgm_bias and ichg_dac at TRIM 16, bias bench)", settled_bias, corner)
    print(f"bias: VBN {state['VBN']:.4f} V, VBC {state['VBC']:.4f} V, VPRE {state['VPRE']:.4f} V, "
          f"Ic {state['ic_a'] * 1e6:.3f} uA at TRIM {FITTED_TRIM}")

    if held:
        table = block("oscillator (the held band at three points of the loop bench's ring fit)",
                      held_band_table, corner, state)
        print("held band points: " + ", ".join(f"{row[1]:.3f}" for row in table) + " V")
    else:
        table = block("oscillator (8 bands at VCTRL 0.20, 0.35 and 0.50 V, vco bench runs)", band_table, corner, state)
    for band in sorted({row[0] for row in table}):
        freqs = [f for b, _, f in table if b == band]
        print(f"band {band}: " + " ".join(f"{f / 1e9:.4f}" for f in freqs) + " GHz")

    modes = f"{ota.TABLE_MODES[0]:.2f} to {ota.TABLE_MODES[-1]:.2f} V"
    amp = block(f"amplifier (DC and AC at common modes {modes}, ota bench fixture)", amplifier_table, corner, state)
    print_amplifier(amp)

    conv = block("converter (Y phases of the settling deck either side of lock and at it, the loop benches' "
                 "characterisation)", loop.converter_figures, corner, state)
    loop.print_converter(conv)

    delay = block("divider (CK to DIV at 4 GHz, M = 16, divider bench chain)", divider_delay, corner)
    print(f"divider: delay {delay * 1e12:.1f} ps")

    poles = block("bias lines (AC from VCTRL to VSN and VSP of vco_ring at POINTS)", line_poles, corner, state)
    points = tuple(sorted({row[1] for row in table})) if held else tuple(POINTS)
    return Fit(corner=corner, state=state, table=table, amplifier=amp, converter=conv, delay=delay, poles=poles,
               points=points)


# behavioural loop

def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def named_bits(prefix, value, width):
    return {f"{prefix}{index}": bit for index, bit in zip(reversed(range(width)), bits(value, width))}


def compile_logic(fit, top, sources, start_trim, extra=None):
    """Icarus image of the digital part in the run folder, with the converter's figures."""
    corner = fit.corner
    image = corner.folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    # the ramp starts at the intercept rather than at tau, so that the slope at lock and the hold
    # are both the converter's own
    values = {"SLOPE": fit.slope / FITTED_TRIM, "TAU": fit.intercept,
              "SHARE": fit.c1 / (fit.c1 + fit.c2), "LIMIT": corner.vdd, "HOLD": fit.hold(start_trim),
              "FULL": HOLD_FULL_SCALE, **(extra or {})}
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={value:.9g}" for name, value in values.items()]
    command += [str(path) for path in sources]
    try:
        proc = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise spice.SimulationError("iverilog is not installed") from None
    if proc.returncode != 0 or not image.exists():
        raise spice.SimulationError(f"iverilog failed on {top}: {proc.stderr.strip()}")
    return image


def loop_params(fit):
    amp = fit.amplifier
    tau = fit.converter["tau_s"]
    values = {"vlow": fit.points[0], "vhigh": fit.points[-1], "vwlow": POINTS[0], "vwhigh": POINTS[-1],
              "divdelay": fit.delay, "tau1": tau / 2, "tau": tau, "holdfull": HOLD_FULL_SCALE,
              "gpre": PRESET_SIEMENS, "vpre": fit.state["VPRE"],
              "vmid": ota.OUT_HELD, "outlow": amp["out_low_v"], "outhigh": amp["out_high_v"],
              "tpole": 1 / (2 * math.pi * min(pole for _, pole in fit.poles)),
              "refphase": 180, "divphase": 180, "speed0": 1.0, "speed1": 1.0, "driftramp": DRIFT_RAMP}
    # a table of the held band alone serves a run whose band codes never change, so the deck's
    # other bands repeat that band's curve and are never selected
    present = sorted({row[0] for row in fit.table})
    for band in BANDS:
        volts, freqs = fit.curve(band if band in present else present[0])
        for name, freq in zip(("flow", "fmid", "fhigh"), freqs):
            values[f"{name}{band}"] = freq
    return values


def table_pwl(rows, key, scale=1.0):
    """A B-source pwl of one amplifier figure against the holds' common mode, flat beyond the rows."""
    points = [(GUARD[0], rows[0][key])] + [(row["common_mode"], row[key]) for row in rows]
    points.append((GUARD[1], rows[-1][key]))
    return "pwl(v(holdcm), " + ", ".join(f"{mode:.4f}, {value * scale:.9g}" for mode, value in points) + ")"


def amplifier_lines(fit):
    """Nodes of the behavioural amplifier that follow the holds' common mode: gm1/Cc and the leak in
    1/us, the input offset and the zero's proportional path."""
    rows = amplifier.common_mode_rows(fit.amplifier["rows"])
    return ["bholdcm holdcm 0 v=(v(vx)+v(vy))/2",
            f"brate rate 0 v={table_pwl(rows, 'gm_over_cc', 1e-6)}",
            f"bleak leak 0 v={table_pwl(rows, 'leak', 1e-6)}",
            f"binputoffset inputoffset 0 v={table_pwl(rows, 'offset_v')}",
            f"bproportional proportional 0 v={table_pwl(rows, 'proportional_v')}"]


def ic_lines(values):
    return [".ic " + " ".join(f"v({node})={level:.6f}" for node, level in values.items())]


def behavioural_run(fit, name, values, stop, start_trim, halt=None, after=0.0):
    """One run of the behavioural loop with fll_ctrl co-simulated.

    With halt (a condition or several), the run stops after more seconds once one first holds, or
    at stop.
    """
    corner = fit.corner
    compile_logic(fit, "model_logic", SOURCES, start_trim)
    params = {**loop_params(fit), **values}
    lines = [f".param {key}={value:.9g}" for key, value in params.items()] + amplifier_lines(fit)
    lines += [f".include {DECKS / 'model_loop.sp'}", f".include {DECKS / 'model_logic.sp'}"]
    lines += ic_lines({"vi": fit.state["VPRE"]})
    lines += [".option method=trap chgtol=1e-17", f".tran {GRID:.3e} {stop:.6e} 0 {MAX_STEP:.3e}"]
    save = ["v(vctrl)", "v(phase)", "v(freq)", "v(vx)", "v(vy)", "v(phy)", "v(pre)", "v(mdiv)",
            "v(ntrim)", "v(b2)", "v(b1)", "v(b0)", "v(lock)", "v(caldone)", "v(calfail)", "v(encore)",
            "v(step)", "v(mswitch)"]
    run = run_deck(corner, name, "\n".join(lines), save, stop, halt, after)
    t = run.data["time"]
    print(f"{name}: {t[-1] * 1e6:.2f} us ({t[-1] * corner.fref:.0f} REF cycles) in {run.cpu_s:.1f} s CPU, "
          f"{run.values['reversals']} time reversals of the Icarus shim")
    rises = measure.crossings(t, run.data["v(phy)"], corner.vdd / 2, "rise")
    if rises.size == 0 or t[-1] - rises[-1] > STALL_CYCLES / corner.fref:
        raise measure.MeasurementError(f"{name}: the converter stopped converting before the end")
    return run


def held_run(fit, band, start, stop, name="model_held"):
    """The behavioural loop with the codes held at band, TRIM 16 and M = 16 and no logic acting.

    start holds the transistor run's own state: error (the oscillator's starting frequency error),
    vx and vy (the holds), div_edge (the DIV edge that starts the Y phase) and ref_rise (REF's first
    rising edge). The converter starts inside that Y phase, and VCTRL where the band's fitted curve
    gives the error. The model's time runs ahead of the run's by the returned shift.
    """
    corner = fit.corner
    ratio = loop.MDIV
    target = (1 + start["error"]) * ratio * corner.fref
    vctrl = fit.lock_vctrl(band, target)
    # d_osc loses a first rising edge that falls within an eighth of a period of the start, so the
    # model's first DIV edge comes half a DIV period in and REF is moved with it
    div_period = ratio / target
    shift = fit.delay + 0.5 * div_period - start["div_edge"]
    values = {**loop_params(fit), "divphase": 0.0, "refphase": edge_phase(start["ref_rise"] + shift, fit.period)}
    values.update(named_bits("b", band, 3))
    values.update(named_bits("t", FITTED_TRIM, 5))
    values.update(named_bits("p", ratio // 2, 4))
    values["s"] = ratio % 2
    compile_logic(fit, "model_hold", SOURCES[:1], FITTED_TRIM,
                  {"HOLD": start["vx"], "HOLD_Y": start["vy"], "TRIM": FITTED_TRIM, "START_Y": 1})
    lines = [f".param {key}={value:.9g}" for key, value in values.items()] + amplifier_lines(fit)
    lines += [f".include {DECKS / 'model_loop.sp'}", f".include {DECKS / 'model_hold.sp'}"]
    # the zero's proportional path moves VCTRL off the integrator by the offset
    amp = fit.amplifier_at((start["vx"] + start["vy"]) / 2)
    lines += ic_lines({"vi": vctrl + amp["proportional_v"] * amp["offset_v"]})
    stop += max(shift, 0.0)
    lines += [".option method=trap chgtol=1e-17", f".tran {HELD_GRID:.3e} {stop:.6e} 0 {HELD_STEP:.3e}"]
    save = ["v(vctrl)", "v(phase)", "v(freq)", "v(vx)", "v(vy)", "v(phy)", "v(div)", "v(ntrim)", "v(mdiv)"]
    run = run_deck(corner, name, "\n".join(lines), save, stop)
    print(f"{name}: {run.data['time'][-1] * 1e9:.1f} ns in {run.cpu_s:.1f} s CPU, band {band}, VCTRL "
          f"{vctrl:.4f} V on the fitted curve for {start['error'] * 100:+.3f} %")
    return run, vctrl, shift


def edge_phase(when, period):
    """init_phase of a d_osc whose first rising edge comes at when (modulo the period)."""
    return (180.0 - 360.0 * (when / period % 1.0)) % 360.0


def run_deck(corner, name, body, save, stop, halt=None, after=0.0):
    """One ngspice run of a behavioural deck in the corner's folder.

    The deck takes the corner's header but not its netlist, because it holds no cell and the
    unused subcircuits cost about a third of the run's time.
    """
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    deck, data, log = (folder / f"{name}.{suffix}" for suffix in ("sp", "dat", "log"))
    for stale in (data, log):
        stale.unlink(missing_ok=True)
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    if halt:
        # pause at the first condition that holds, then run on for after seconds unless the stop
        # comes first
        conditions = [halt] if isinstance(halt, str) else list(halt)
        control += [f"stop when {condition}" for condition in conditions]
        control += ["run", "let tend = time[length(time)-1] + " + f"{after:.6e}",
                    f"if tend < {stop:.6e}", 'set tendv = "$&tend"', "delete all",
                    "stop when time > $tendv", "resume", "end"]
    else:
        control.append("run")
    # linearize fills the grid up to the analysis's stop unless lin-tstop is set, and the run's
    # own end is printed so that the grid is cut there
    control += ["let runend = time[length(time)-1]", "print runend", "let lin-tstop = runend",
                "linearize", f"wrdata {data} " + " ".join(save)]
    lines = [f"* celfvc {name} at {corner.name}", f".include {corner.header}", body, ".control"]
    lines += control + [".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")

    before = spice.children_cpu()
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    log.write_text(text)
    result = spice.Result(name=name, log=text, cpu_s=spice.children_cpu() - before)
    rest, reversals = REVERSAL.subn("", text)
    rest, pauses = PAUSE.subn("", rest)
    problem = spice.FATAL.search(rest)
    if proc.returncode != 0 or problem or pauses != len(STOP.findall(text)):
        where = problem.group(0).strip() if problem else f"exit {proc.returncode}"
        raise spice.SimulationError(f"{name}: ngspice failed ({where}); see {log}")
    if not data.exists():
        raise spice.SimulationError(f"{name}: no data written; see {log}")
    ends = re.findall(r"^runend\s*=\s*([-+0-9.eE]+)", text, re.M)
    if len(ends) != 1:
        raise spice.SimulationError(f"{name}: the run's end was not printed; see {log}")
    columns = spice.read_wrdata(data)
    inside = columns["time"] <= float(ends[0]) * (1 + 1e-9)
    result.data = {key: values[inside] for key, values in columns.items()}
    result.values["reversals"] = reversals
    return result


def code_at(data, when, names, vdd):
    t = data["time"]
    value = 0
    for name in names:
        value = 2 * value + int(np.interp(when, t, data[f"v({name})"]) > BIT * vdd)
    return value


def comparison_errors(data, vdd, fref, start):
    """Frequency error of DIV in % over each comparison that begins after start (at PHY rises)."""
    t = data["time"]
    rises = measure.crossings(t, data["v(phy)"], vdd / 2, "rise")
    rises = rises[rises >= start]
    if rises.size < 4:
        raise measure.MeasurementError(f"{rises.size} comparisons after {start * 1e6:.2f} us, 4 needed")
    return measure.window_error_pct(t, data["v(phase)"], rises, fref), rises


def settled_levels(data, start, stop):
    """Mean VCTRL and mean common mode of the holds from start to stop."""
    t = data["time"]
    vctrl = measure.window_mean(t, data["v(vctrl)"], start, stop)
    return vctrl, measure.window_mean(t, (data["v(vx)"] + data["v(vy)"]) / 2, start, stop)


def loop_figures(fit, ratio, band, trim, vctrl, common_mode):
    """Bandwidth and margin of the ngspice model's loop and of the Python model at one point."""
    loop = fit.loop(band, vctrl, trim, common_mode)
    bandwidth, margin = dynamics.margins(loop)
    _, unfiltered = dynamics.margins(replace(loop, pole_hz=math.inf))
    python_bandwidth, python_margin = model.margins(fit.python_model(ratio, band, trim, common_mode))
    return {"bandwidth": bandwidth, "margin": margin, "python_bandwidth": python_bandwidth,
            "python_margin": python_margin, "pole": loop.pole_hz, "unfiltered": unfiltered,
            "common_mode": common_mode, "gm_over_cc": loop.gm_over_cc}


def held_codes(t, levels, least):
    """(start, end, code) of each stretch over which the rounded levels hold one code, in time order.

    A stretch shorter than least (the codes' first levels, or a code's bits changing) is left out
    unless it is the last, which holds at the end.
    """
    t, levels = measure.checked(t, levels)
    if not least > 0:
        raise measure.MeasurementError("a code must be held for a positive time")
    codes = np.round(levels).astype(int)
    changes = np.nonzero(np.diff(codes))[0] + 1
    bounds = [0, *changes, t.size - 1]
    stretches = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        begin, end, code = float(t[first]), float(t[last]), int(codes[first])
        if end - begin < least and last < t.size - 1:
            continue
        if stretches and stretches[-1][2] == code:
            stretches[-1] = (stretches[-1][0], end, code)
        else:
            stretches.append((begin, end, code))
    if stretches:
        stretches[-1] = (stretches[-1][0], float(t[-1]), stretches[-1][2])
    return stretches


def band_levels(data, vdd):
    value = np.zeros_like(data["time"])
    for name in BAND:
        value = 2 * value + (data[f"v({name})"] > BIT * vdd)
    return value


def trajectory(fit, ratio, data, until):
    """The bands and trim codes of a cold start up to until, and the loop at the end of each trim code.

    Returns (trim, bandwidth, margin) of each code in time order, with None where the transfer
    function gives no figures.
    """
    vdd, period = fit.corner.vdd, fit.period
    inside = data["time"] <= until
    t = data["time"][inside]
    bands = held_codes(t, band_levels(data, vdd)[inside], period)
    trims = held_codes(t, data["v(ntrim)"][inside], period)
    print(f"M {ratio}: bands " + ", ".join(f"{code} from {begin * 1e6:.2f} us" for begin, _, code in bands)
          + "; TRIM " + ", ".join(f"{code} from {begin * 1e6:.2f} us" for begin, _, code in trims))
    loops = []
    for begin, end, trim in trims:
        when = max(begin, end - period)
        band = code_at(data, when, BAND, vdd)
        vctrl, vx, vy = (float(np.interp(when, data["time"], data[f"v({name})"])) for name in ("vctrl", "vx", "vy"))
        amp = fit.amplifier_at((vx + vy) / 2)
        line = (f"M {ratio}: TRIM {trim} to {end * 1e6:.2f} us: band {band}, VCTRL {vctrl:.4f} V, holds VX "
                f"{vx:.4f} V and VY {vy:.4f} V (common mode {(vx + vy) / 2:.4f} V"
                f"{'' if amp['inside'] else ', outside the table'}), gm1/Cc {amp['gm_over_cc']:.4g} /s, "
                f"K_vco/f {fit.kvf(band, vctrl):.3f} /V")
        try:
            bandwidth, margin = dynamics.margins(fit.loop(band, vctrl, trim, (vx + vy) / 2))
            line += f", transfer function {bandwidth / 1e6:.3f} MHz and {margin:.1f} deg there"
        except measure.MeasurementError as error:
            bandwidth = margin = None
            line += f", no transfer function figures there ({error})"
        loops.append((trim, bandwidth, margin))
        print(line)
    return loops


def report_ratio(ratio, band, trim, vctrl, figures, label):
    print(f"M {ratio}: {label}, band {band}, TRIM {trim}, VCTRL {vctrl:.4f} V, holds' common mode "
          f"{figures['common_mode']:.4f} V, gm1/Cc {figures['gm_over_cc']:.4g} /s; ngspice model "
          f"{figures['bandwidth'] / 1e6:.3f} MHz, {figures['margin']:.1f} deg (transfer function with "
          f"the measured tau1, divider delay, amplifier zero and bias pole of {figures['pole'] / 1e6:.1f} MHz; "
          f"{figures['unfiltered']:.1f} deg without the pole); Python model "
          f"{figures['python_bandwidth'] / 1e6:.3f} MHz, {figures['python_margin']:.1f} deg (no zero)")
    print(f"bandwidth_mhz = {figures['bandwidth'] / 1e6:.4f}")
    print(f"phase_margin_deg = {figures['margin']:.2f}")


def cross_check(errors, margin, after):
    """Transfer function's margin against the overshoot of the comparison errors after a step."""
    overshoot = dynamics.overshoot_pct(errors)
    equivalent = dynamics.second_order_margin(overshoot)
    expected = dynamics.second_order_overshoot(margin)
    agree = abs(overshoot - expected) <= OVERSHOOT_FLOOR or abs(equivalent - margin) <= CROSS_CHECK_DEG
    print(f"cross-check after {after}: transient overshoot {overshoot:.2f} % of the first comparison's "
          f"error ({errors[0]:+.3f} %), second-order equivalent margin {equivalent:.1f} deg"
          f"{' or more' if overshoot == 0 else ''}; transfer function {margin:.1f} deg, whose "
          f"second-order overshoot is {expected:.2f} %; {'consistent' if agree else 'NOT consistent'}")


def logic_values(first, second):
    values = {"mwait": RELOCK_WAIT}
    values.update(named_bits("mfirst", first, 5))
    values.update(named_bits("msecond", second, 5))
    return values


def level_at(data, name, when, vdd):
    return bool(np.interp(when, data["time"], data[f"v({name})"]) > BIT * vdd)


def cold_start(fit, ratio, speed=1.0, name=None, relock=True):
    """Cold start of fll_ctrl at M = ratio, and with relock, for the relock's first ratio, the step
    after it; speed is the ring's speed against its fit."""
    vdd, period = fit.corner.vdd, fit.period
    relock = relock and ratio == RELOCK[0]
    second = RELOCK[1] if relock else ratio
    after = RELOCK_WAIT + RELOCK_RUN if relock else RELOCK_WAIT
    # a cal_fail ends the calibration as cal_done does, so the run goes on for the same time after it
    halt = (f"v(caldone) > {BIT * vdd:.4f}", f"v(calfail) > {BIT * vdd:.4f}")
    values = {**logic_values(ratio, second), "speed0": speed, "speed1": speed}
    run = behavioural_run(fit, name or f"model_m{ratio}", values, COLD_CYCLES * period,
                          FITTED_TRIM, halt=halt, after=after)
    data = run.data
    t = data["time"]
    done = measure.crossings(t, data["v(caldone)"], BIT * vdd, "rise")
    if done.size == 0:
        loops = trajectory(fit, ratio, data, t[-1])
        codes = f"band {code_at(data, t[-1], BAND, vdd)}, TRIM {np.interp(t[-1], t, data['v(ntrim)']):.0f}"
        failed = measure.crossings(t, data["v(calfail)"], BIT * vdd, "rise")
        if failed.size:
            raise CalibrationMiss(f"M {ratio}: cal_fail at {failed[0] * 1e6:.2f} us without cal_done ({codes})",
                                  loops)
        raise measure.MeasurementError(f"M {ratio}: neither cal_done nor cal_fail within {COLD_CYCLES} REF "
                                       f"cycles ({codes})")
    check = done[0] + RELOCK_WAIT - period
    if check > t[-1]:
        raise measure.MeasurementError(f"M {ratio}: the run ends {(check - t[-1]) * 1e9:.0f} ns before "
                                       "the lock check")
    loops = trajectory(fit, ratio, data, check)
    state = {name: level_at(data, name, check, vdd) for name in ("caldone", "calfail", "lock")}
    if state["calfail"] or not state["caldone"] or not state["lock"]:
        raise CalibrationMiss(
            f"M {ratio}: {RELOCK_WAIT * 1e6:.1f} us after cal_done the logic shows cal_done "
            f"{int(state['caldone'])}, cal_fail {int(state['calfail'])} and lock {int(state['lock'])}", loops)
    band = code_at(data, check, BAND, vdd)
    trim = int(round(np.interp(check, t, data["v(ntrim)"])))
    vctrl, common_mode = settled_levels(data, check - COMPARISONS * 17 * period, check)
    error = 100 * (np.interp(check, t, data["v(freq)"]) * 1e9 / (ratio * fit.corner.fref) - 1)
    rises = measure.crossings(t, data["v(phy)"], vdd / 2, "rise")
    lengths = np.round(np.diff(rises[(rises > done[0]) & (rises <= check)]) * fit.corner.fref)
    if lengths.size == 0:
        raise measure.MeasurementError(f"M {ratio}: no whole comparison between cal_done and the check")
    figures = loop_figures(fit, ratio, band, trim, vctrl, common_mode)
    report_ratio(ratio, band, trim, vctrl, figures,
                 f"cal_done at {done[0] * 1e6:.2f} us, lock, {error:+.4f} % from M*f_ref, comparisons of "
                 f"{', '.join(str(int(n)) for n in sorted(set(lengths)))} REF cycles (mean {lengths.mean():.2f})")

    # the trim's last STEP release is a frequency step of about 1/(TRIM + 1)
    releases = measure.crossings(t, data["v(step)"], vdd / 2, "fall")
    releases = releases[releases < done[0]]
    if releases.size == 0:
        raise measure.MeasurementError(f"M {ratio}: no STEP release before cal_done to cross-check")
    errors, starts = comparison_errors(data, vdd, fit.corner.fref, float(releases[-1]))
    cross_check(errors[starts[1:] <= check], figures["margin"], "the last STEP release")
    if relock:
        relock_figures(fit, data, band, trim)
    return {**figures, "band": band, "trim": trim}


# the spread of the trim's outcome over starts that differ only in where the DIV edges fall

def spread_shifts(starts=SPREAD_STARTS, shift=SPREAD_SHIFT):
    """The ring's speed shifts of the spread's starts, evenly from -shift to +shift."""
    if starts < 2 or not shift > 0:
        raise measure.MeasurementError(f"a spread needs two starts or more and a positive shift, not {starts} and {shift}")
    return [shift * (2 * index / (starts - 1) - 1) for index in range(starts)]


def spread_start(task):
    """One start of the spread, in a run folder of its own; returns its outcome and its printed lines."""
    fit, ratio, index, shift = task
    name = f"spread_m{ratio}_s{index:02d}"
    fit = replace(fit, corner=replace(fit.corner, folder=fit.corner.folder / name))
    fit.corner.folder.mkdir(parents=True, exist_ok=True)
    outcome = {"ratio": ratio, "index": index, "shift": shift}
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        print(f"{name}: ring speed {1 + shift:.5f} of its fit")
        try:
            figures = cold_start(fit, ratio, speed=1 + shift, name=name, relock=False)
            outcome.update(calibrated=True, trim=figures["trim"], band=figures["band"],
                           bandwidth=figures["bandwidth"], margin=figures["margin"])
        except CalibrationMiss as error:
            print(f"{name}: {error}")
            trim, bandwidth, margin = error.loops[-1] if error.loops else (None, None, None)
            outcome.update(calibrated=False, reason=str(error), trim=trim, bandwidth=bandwidth, margin=margin)
        except (measure.MeasurementError, model.ModelError) as error:
            print(f"{name}: {error}")
            outcome.update(calibrated=None, reason=str(error))
        finally:
            # the start's waveforms (about 70 MB) are read; its deck and log stay
            (fit.corner.folder / f"{name}.dat").unlink(missing_ok=True)
    outcome["text"] = text.getvalue()
    return outcome


def run_spread(fit, ratios, workers):
    """Every ratio's spread starts, workers at a time, printed in order."""
    tasks = [(fit, ratio, index, shift) for ratio in ratios for index, shift in enumerate(spread_shifts())]
    if workers == 1:
        outcomes = [spread_start(task) for task in tasks]
    else:
        with concurrent.futures.ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("fork")) as pool:
            outcomes = list(pool.map(spread_start, tasks))
    for outcome in outcomes:
        print(outcome.pop("text"), end="")
    return outcomes


def spread_summary(outcomes):
    """Starts, starts that did not calibrate, and the extremes of the calibrated starts' loops.

    A start without an outcome (calibrated None) is an error, never a pass.
    """
    if not outcomes:
        raise measure.MeasurementError("the spread ran no start")
    broken = [outcome for outcome in outcomes if outcome.get("calibrated") is None]
    if broken:
        raise measure.MeasurementError(
            "spread starts without an outcome: " + ", ".join(f"M {o['ratio']} start {o['index']}" for o in broken))
    done = [outcome for outcome in outcomes if outcome["calibrated"]]
    summary = {"starts": len(outcomes), "missed": len(outcomes) - len(done)}
    if done:
        summary.update(bandwidth_low=min(o["bandwidth"] for o in done), bandwidth_high=max(o["bandwidth"] for o in done),
                       margin_low=min(o["margin"] for o in done),
                       trims=sorted({o["trim"] for o in done}))
    return summary


def print_spread(outcomes):
    """A line for each ratio, and the spread's figures."""
    print("spread: M, starts, missed, final TRIM codes of the calibrated starts, their bandwidth and margin, "
          "and each missed start's held TRIM and the transfer function there")
    for ratio in sorted({o["ratio"] for o in outcomes}):
        mine = [o for o in outcomes if o["ratio"] == ratio]
        part = spread_summary(mine)
        line = f"  M {ratio}: {part['starts']} starts, {part['missed']} missed"
        if part["missed"] < part["starts"]:
            line += (f"; TRIM {', '.join(map(str, part['trims']))}, {part['bandwidth_low'] / 1e6:.3f} to "
                     f"{part['bandwidth_high'] / 1e6:.3f} MHz, {part['margin_low']:.1f} deg or more")
        for o in mine:
            if not o["calibrated"]:
                held = (f"TRIM {o['trim']}, {o['bandwidth'] / 1e6:.3f} MHz there" if o["bandwidth"] is not None
                        else f"TRIM {o['trim']}")
                line += f"; start {o['index']} ({o['shift'] * 100:+.4f} %) missed, held at {held}"
        print(line)
    whole = spread_summary(outcomes)
    print(f"spread_starts = {whole['starts']}")
    print(f"missed_starts = {whole['missed']}")
    return whole


def relock_figures(fit, data, band_before, trim):
    vdd, period = fit.corner.vdd, fit.period
    t = data["time"]
    steps = measure.crossings(t, data["v(mswitch)"], BIT * vdd, "rise")
    if steps.size == 0:
        raise measure.MeasurementError("M was never written in the relock run")
    step = float(steps[0])
    band_after = code_at(data, t[-1], BAND, vdd)
    relock = dynamics.settle_time(t, data["v(freq)"] * 1e9, RELOCK[1] * fit.corner.fref,
                                  RELOCK_TOLERANCE, step)
    print(f"relock: M {RELOCK[0]} to {RELOCK[1]} at {step * 1e6:.2f} us, band {band_before} to "
          f"{band_after}, within {RELOCK_TOLERANCE:.1%} of {RELOCK[1] * fit.corner.fref / 1e9:.3f} GHz "
          f"{relock * 1e6:.3f} us after the write")
    print(f"relock_us = {relock * 1e6:.4f}")

    # the step response from the preset's release, or from the write where the band holds
    releases = measure.crossings(t, data["v(pre)"], vdd / 2, "fall")
    releases = releases[releases > step]
    start = float(releases[0]) if releases.size else step
    errors, _ = comparison_errors(data, vdd, fit.corner.fref, start)
    vctrl, common_mode = settled_levels(data, t[-1] - COMPARISONS * 17 * period, t[-1])
    after = loop_figures(fit, RELOCK[1], band_after, trim, vctrl, common_mode)
    cross_check(errors, after["margin"], "the relock")


def relock_spans(t, lock, vdd, start):
    """(begin, end) of every span after start where lock is low, an open one ending at t[-1]."""
    high = lock > BIT * vdd
    spans, begin = [], None
    for when, level in zip(t, high):
        if when < start:
            continue
        if not level and begin is None:
            begin = when
        elif level and begin is not None:
            spans.append((begin, when))
            begin = None
    if begin is not None:
        spans.append((begin, t[-1]))
    return spans


def outside_error(errors, starts, ends, spans):
    """Worst |error| in % of the comparisons from starts to ends that overlap no span."""
    worst = 0.0
    counted = 0
    for error, begin, end in zip(errors, starts, ends):
        if any(begin < stop and end > first for first, stop in spans):
            continue
        worst = max(worst, abs(error))
        counted += 1
    if counted == 0:
        raise measure.MeasurementError("no comparison outside a relock")
    return worst


def rail_dwell(t, vctrl, low, high, margin=10e-3):
    """Longest time VCTRL stays within margin of either of its output rails."""
    near = (vctrl < low + margin) | (vctrl > high - margin)
    longest, begin = 0.0, None
    for when, flag in zip(t, near):
        if flag and begin is None:
            begin = when
        elif not flag and begin is not None:
            longest, begin = max(longest, when - begin), None
    if begin is not None:
        longest = max(longest, t[-1] - begin)
    return longest


def drift_speeds(temp):
    """The ring's speed against its fit at the corner's temperature, at -40 and at 125 C."""
    span = HOT - COLD
    return 1.0 + DRIFT * (temp - COLD) / span, 1.0 - DRIFT * (HOT - temp) / span


def drift_case(fit, heat):
    """Cold start and trim at one end of the temperature range, then the ring taken to the other."""
    vdd, period = fit.corner.vdd, fit.period
    speeds = drift_speeds(fit.corner.temp)
    speeds = speeds if heat else speeds[::-1]
    label = "heated" if heat else "cooled"
    values = {**logic_values(DRIFT_RATIO, DRIFT_RATIO), "mwait": DRIFT_WAIT, "speed0": speeds[0],
              "speed1": speeds[1]}
    run = behavioural_run(fit, f"model_drift_{label}", values, COLD_CYCLES * period, FITTED_TRIM,
                          halt=f"v(caldone) > {BIT * vdd:.4f}", after=DRIFT_WAIT + DRIFT_RAMP + DRIFT_HOLD)
    data = run.data
    t = data["time"]
    done = measure.crossings(t, data["v(caldone)"], BIT * vdd, "rise")
    if done.size == 0:
        raise measure.MeasurementError(f"drift {label}: no cal_done within {COLD_CYCLES} REF cycles")
    begin = float(done[0]) + DRIFT_WAIT
    if t[-1] < begin + DRIFT_RAMP + DRIFT_HOLD - period:
        raise measure.MeasurementError(f"drift {label}: the run ends at {t[-1] * 1e6:.2f} us, before the hold")

    # lock follows cal_done by two lock windows; relocks are the losses after that
    locked = measure.crossings(t, data["v(lock)"], BIT * vdd, "rise")
    locked = locked[locked >= done[0]]
    if locked.size == 0:
        raise measure.MeasurementError(f"drift {label}: no lock after cal_done")
    spans = relock_spans(t, data["v(lock)"], vdd, float(locked[0]))
    # a loss that has not ended by the end of the run is no relock, so its comparisons count
    if spans and spans[-1][1] >= t[-1]:
        print(f"drift {label}: lock lost at {spans[-1][0] * 1e6:.2f} us and not regained by the end")
        spans = spans[:-1]
    errors, starts = comparison_errors(data, vdd, fit.corner.fref, float(locked[0]))
    worst = outside_error(errors, starts[:-1], starts[1:], spans)
    after = t >= done[0]
    dwell = rail_dwell(t[after], data["v(vctrl)"][after], fit.amplifier["out_low_v"], fit.amplifier["out_high_v"])
    bands = sorted({code_at(data, when, BAND, vdd) for when in t[t >= done[0]]})
    for first, stop in spans:
        print(f"drift {label}: lock low from {first * 1e6:.2f} to {stop * 1e6:.2f} us "
              f"({(stop - first) * 1e6:.2f} us)")
    print(f"drift {label}: cal_done at {done[0] * 1e6:.2f} us, lock at {locked[0] * 1e6:.2f} us")
    print(f"drift {label}: ring speed {speeds[0]:.2f} to {speeds[1]:.2f} of its fit from {begin * 1e6:.2f} to "
          f"{(begin + DRIFT_RAMP) * 1e6:.2f} us; bands {bands}, {len(spans)} relocks, worst error outside "
          f"relocks {worst:.4f} %, longest stay of VCTRL within 10 mV of a rail {dwell * 1e9:.0f} ns")
    return worst, dwell


def ratios_from(text):
    """The ratios M named in a comma list, each one of RATIOS, in the order given."""
    if text is None:
        return list(RATIOS)
    chosen = []
    for item in text.split(","):
        item = item.strip()
        if not item.isdigit() or int(item) not in RATIOS or int(item) in chosen:
            raise measure.MeasurementError(
                f"CELFVC_MODEL_RATIOS is {text!r}: each item must be a ratio from {RATIOS[0]} to {RATIOS[-1]}, once")
        chosen.append(int(item))
    return chosen


def workers_from(text):
    """The number of spread starts run side by side (default 1)."""
    if text is None:
        return 1
    if not text.strip().isdigit() or not 1 <= int(text) <= 64:
        raise measure.MeasurementError(f"CELFVC_WORKERS is {text!r}, not a count from 1 to 64")
    return int(text)


def main():
    corner = spice.Corner.from_env()
    print(f"model at {corner.name}: the oscillator is a phase-domain Verilog-A model fitted per band "
          "that drives a behavioural divider emitting DIV edges, so the time points follow REF and DIV, "
          "not the ring; fll_ctrl and the converter's arithmetic run in Icarus")
    # the bench runs its own band table, because a job whose every block figure came from the other
    # jobs of the corner would simulate none of this corner's netlist itself
    cases = os.environ.get("CELFVC_MODEL_CASES", "all")
    if cases not in CASES:
        raise measure.MeasurementError(f"CELFVC_MODEL_CASES is {cases!r}, not one of {', '.join(CASES)}")
    ratios = ratios_from(os.environ.get("CELFVC_MODEL_RATIOS"))
    workers = workers_from(os.environ.get("CELFVC_WORKERS"))
    fit = characterise(corner)
    if cases == "spread":
        print(f"spread: {SPREAD_STARTS} cold starts at each M, the ring's speed shifted evenly from "
              f"{-SPREAD_SHIFT:+.2%} to {SPREAD_SHIFT:+.2%} of its fit, {workers} at a time")
        print_spread(run_spread(fit, ratios, workers))
        return
    calibrated, missed, failures = 0, [], []
    for ratio in ratios:
        try:
            cold_start(fit, ratio)
            calibrated += 1
        except CalibrationMiss as error:
            print(f"M {ratio}: {error}")
            missed.append(f"M {ratio}")
        except (measure.MeasurementError, model.ModelError) as error:
            print(f"M {ratio}: {error}")
            failures.append(f"M {ratio}")
    print(f"calibrated_ratios = {calibrated}")
    if cases == "all":
        # a drift case that gives no figure leaves drift_error without a value, which fails that
        # row alone, so the loop's other rows keep theirs
        worst = []
        for heat in (True, False):
            try:
                worst.append(drift_case(fit, heat)[0])
            except (measure.MeasurementError, model.ModelError) as error:
                print(f"drift: {error}; drift_error_pct is not printed")
        if len(worst) == 2:
            print(f"drift_error_pct = {max(worst):.4f}")
        failures += missed
    if failures:
        raise measure.MeasurementError(f"no figures at {', '.join(map(str, failures))}")


if __name__ == "__main__":
    try:
        with spice.timed("model"):
            main()
    except (spice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Sampled-data behavioural model of the celfvc loop."""
import math
from dataclasses import dataclass

import numpy as np

GAUSS_X, GAUSS_W = np.polynomial.legendre.leggauss(8)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Params:
    fref: float = 250e6
    mdiv: int = 16

    # converter
    c1: float = 100e-15
    c2: float = 100e-15
    ich: float = 12.8e-6
    tau: float = 0.7e-9
    tau1: float = 0.35e-9
    ramp_gain: float = 1.0
    ramp_limit: float = 0.6
    conversions: int = 8

    # ota
    gm_over_cc: float = 1.0e7
    offset: float = 0.0
    dc_gain: float = 1000.0
    vctrl_mid: float = 0.35
    vdd: float = 0.7
    headroom: float = 0.05

    # oscillator, as in fll_osc.va
    f0: float = 4.0e9
    v0: float = 0.35
    kv1: float = 1.0
    kv2: float = 0.0
    # single pole of the bias lines VSN and VSP between VCTRL and the ring, inf for none; the
    # transfer function carries it, and simulate and comparison_map, whose comparisons last 17 REF
    # cycles against the pole's few nanoseconds, leave it out
    pole_hz: float = math.inf

    @property
    def period(self):
        return 1.0 / self.fref

    @property
    def ramp_slope(self):
        return self.ramp_gain * self.ich / self.c1

    @property
    def share(self):
        return self.c1 / (self.c1 + self.c2)

    @property
    def vctrl_min(self):
        return self.headroom

    @property
    def vctrl_max(self):
        return self.vdd - self.headroom

    def ramp(self, window):
        return min(self.ramp_slope * (window - self.tau), self.ramp_limit)

    def frequency(self, vctrl):
        dv = np.asarray(vctrl, dtype=float) - self.v0
        poly = self.f0 * (1.0 + self.kv1 * dv + self.kv2 * dv * dv)
        floor = 0.05 * self.f0
        return 0.5 * (poly + floor + np.sqrt((poly - floor) ** 2 + 1e-6 * self.f0 ** 2))

    def kvco(self, vctrl):
        """Oscillator gain in Hz/V."""
        dv = vctrl - self.v0
        return self.f0 * (self.kv1 + 2.0 * self.kv2 * dv)

    def vctrl_for(self, freq):
        """VCTRL at which the tuning polynomial gives freq, on the branch through v0."""
        c = 1.0 - freq / self.f0
        if self.kv2 == 0.0:
            if self.kv1 == 0.0:
                raise ModelError("the oscillator does not tune")
            return self.v0 - c / self.kv1
        disc = self.kv1 ** 2 - 4.0 * self.kv2 * c
        if disc < 0.0:
            raise ModelError(f"{freq:.4g} Hz is outside the tuning polynomial")
        return self.v0 + 2.0 * (-c) / (self.kv1 + math.copysign(math.sqrt(disc), self.kv1))


@dataclass(frozen=True)
class State:
    vctrl: float
    vx: float
    vy: float
    phy: int = 0
    cycles: float = 0.0


@dataclass
class Trace:
    time: np.ndarray
    vctrl: np.ndarray
    vx: np.ndarray
    vy: np.ndarray
    f_osc: np.ndarray
    phase: np.ndarray
    phy: np.ndarray
    step: np.ndarray
    window: np.ndarray

    def __getitem__(self, key):
        return getattr(self, key)

    def __len__(self):
        return self.time.size


def lock_vctrl(params):
    return params.vctrl_for(params.mdiv * params.fref)


def lock_hold(params):
    return params.ramp(params.period)


def stepped_start(params, error, phy=1, cycles=0.0):
    """Settled holds with the oscillator moved by a fractional frequency error."""
    hold = lock_hold(params)
    vctrl = params.vctrl_for((1.0 + error) * params.mdiv * params.fref)
    return State(vctrl=vctrl, vx=hold, vy=hold, phy=phy, cycles=cycles)


class _Loop:
    def __init__(self, params, state):
        self.p = params
        self.t = 0.0
        self.vctrl = float(state.vctrl)
        self.cycles = float(state.cycles)
        self.vx = float(state.vx)
        self.vy = float(state.vy)

    def _rate(self, vctrl):
        p = self.p
        return p.gm_over_cc * ((self.vy - self.vx - p.offset) - (vctrl - p.vctrl_mid) / p.dc_gain)

    def _free(self, vstart, rate, dt):
        leak = self.p.gm_over_cc / self.p.dc_gain
        if leak == 0.0:
            return vstart + rate * dt
        return vstart - rate * np.expm1(-leak * dt) / leak

    def _clamp_time(self, vstart, rate):
        p = self.p
        if rate > 0.0:
            limit = p.vctrl_max
        elif rate < 0.0:
            limit = p.vctrl_min
        else:
            return math.inf, vstart
        if (limit - vstart) * rate <= 0.0:
            return 0.0, limit
        leak = p.gm_over_cc / p.dc_gain
        reach = leak * (limit - vstart) / rate
        if reach >= 1.0:
            return math.inf, limit
        return -math.log1p(-reach) / leak if leak > 0 else (limit - vstart) / rate, limit

    def _step(self, dt):
        """VCTRL and oscillator cycles after dt with the holds fixed."""
        vstart = self.vctrl
        rate = self._rate(vstart)
        hit, limit = self._clamp_time(vstart, rate)
        free = min(dt, hit)
        cycles = 0.0
        if free > 0.0:
            times = 0.5 * free * (GAUSS_X + 1.0)
            cycles += 0.5 * free * float(np.dot(GAUSS_W, self.p.frequency(self._free(vstart, rate, times))))
        if dt <= hit:
            return float(self._free(vstart, rate, dt)), cycles
        return limit, cycles + float(self.p.frequency(limit)) * (dt - hit)

    def advance(self, until):
        if until < self.t:
            raise ModelError("events out of order")
        self.vctrl, gained = self._step(until - self.t)
        self.cycles += gained
        self.t = until

    def run_to_cycles(self, target):
        """Advance to the time at which the oscillator phase reaches target."""
        need = target - self.cycles
        if need <= 0.0:
            raise ModelError("target phase already passed")
        low, high = 0.0, math.inf
        dt = need / float(self.p.frequency(self.vctrl))
        for _ in range(100):
            vctrl, gained = self._step(dt)
            miss = gained - need
            if abs(miss) < 1e-11 * max(1.0, need):
                break
            if miss > 0.0:
                high = dt
            else:
                low = dt
            dt -= miss / float(self.p.frequency(vctrl))
            if not low < dt < high:
                dt = 0.5 * (low + high) if math.isfinite(high) else 2.0 * low
        else:
            raise ModelError("DIV edge search did not converge")
        self.t += dt
        self.vctrl = vctrl
        self.cycles = target
        return self.t


def simulate(params, start, ref_cycles):
    """Hold updates of the loop over ref_cycles REF periods from start."""
    p = params
    loop = _Loop(p, start)
    period = p.period
    stop = ref_cycles * period
    share = p.share
    rows = []
    phy = start.phy
    first = True

    def record(window, step):
        rows.append((loop.t, loop.vctrl, loop.vx, loop.vy, float(p.frequency(loop.vctrl)),
                     loop.cycles, phy, step, window))

    done = False
    while not done:
        if phy == 0:
            # phase x on REF edges
            index = math.ceil(loop.t / period - 1e-9) if first else math.floor(loop.t / period) + 1
            edge = index * period
            for step in range(1, p.conversions + 1):
                if edge + period + p.tau1 > stop:
                    done = True
                    break
                loop.advance(edge + period + p.tau1)
                loop.vx = (1.0 - share) * loop.vx + share * p.ramp(period)
                record(period, step)
                edge += period
        else:
            # phase y on DIV edges
            index = math.floor(loop.cycles / p.mdiv) + 1
            if first and loop.cycles % p.mdiv == 0.0:
                index -= 1
                edge = loop.t
            else:
                edge = loop.run_to_cycles(index * p.mdiv)
            for step in range(1, p.conversions + 1):
                index += 1
                following = loop.run_to_cycles(index * p.mdiv)
                if following + p.tau1 > stop:
                    done = True
                    break
                loop.advance(following + p.tau1)
                loop.vy = (1.0 - share) * loop.vy + share * p.ramp(following - edge)
                record(following - edge, step)
                edge = following
        phy = 1 - phy
        first = False

    if not rows:
        raise ModelError(f"no hold update within {ref_cycles} REF cycles")
    columns = [np.array(column) for column in zip(*rows)]
    names = ("time", "vctrl", "vx", "vy", "f_osc", "phase", "phy", "step", "window")
    return Trace(**dict(zip(names, columns)))


def loop_gain(params):
    """K_v in 1/s: K_vco/f times gm/Cc times the converter gain dV/d(dT/T)."""
    vctrl = lock_vctrl(params)
    kvf = params.kvco(vctrl) / float(params.frequency(vctrl))
    return kvf * params.gm_over_cc * params.ramp_slope * params.period


def _timing(params, lag):
    """Y windows, Y update times and comparison length in lock for a DIV lag after REF."""
    period, tau1, steps = params.period, params.tau1, params.conversions
    x_end = steps * period + tau1
    first = steps * period + lag
    if first <= x_end:
        first += period
    edges = first + period * np.arange(steps + 1)
    updates = edges[1:] + tau1
    comparison = (math.floor(updates[-1] / period) + 1) * period
    return edges, updates, comparison


def _converter_response(params, omega, lag):
    """Baseband harmonic transfer function from DIV frequency error to VY."""
    edges, updates, comparison = _timing(params, lag)
    share = params.share
    jw = 1j * omega
    repeats = 1 + int(math.ceil(60.0 / (params.conversions * -math.log2(1.0 - share))))
    later = (updates[None, :] + comparison * np.arange(repeats)[:, None]).ravel()
    total = 0.0
    for i in range(params.conversions):
        window = (np.exp(jw * edges[i + 1]) - np.exp(jw * edges[i])) / jw
        times = later[i:]
        levels = -params.ramp_slope * share * (1.0 - share) ** np.arange(times.size - 1)
        held = np.sum(levels * (np.exp(-jw * times[:-1]) - np.exp(-jw * times[1:]))) / jw
        total += window * held
    return total / comparison


def open_loop(params, freq_hz, lag=None):
    """Return ratio of the linearised loop at freq_hz (negative feedback gives L = K_v/s)."""
    lag = 0.5 * params.period if lag is None else lag
    omega = 2.0 * math.pi * freq_hz
    vctrl = lock_vctrl(params)
    kvf = params.kvco(vctrl) / float(params.frequency(vctrl))
    integrator = params.gm_over_cc / (1j * omega + params.gm_over_cc / params.dc_gain)
    bias = 1.0 / (1.0 + 1j * freq_hz / params.pole_hz)
    return -kvf * integrator * bias * _converter_response(params, omega, lag)


def _margin(params, lag):
    kv = loop_gain(params)
    if kv <= 0.0:
        raise ModelError("loop gain is not positive")
    low, high = kv / (2.0 * math.pi) / 20.0, kv / (2.0 * math.pi) * 20.0
    if abs(open_loop(params, low, lag)) < 1.0 or abs(open_loop(params, high, lag)) > 1.0:
        raise ModelError("no unity-gain crossover near K_v")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(open_loop(params, middle, lag)) > 1.0:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    margin = 180.0 + math.degrees(np.angle(open_loop(params, crossover, lag)))
    return crossover, margin


def _lags(params):
    return params.period * (np.arange(16) + 0.5) / 16.0


def margins(params):
    """Unity-gain crossover in Hz and phase margin in degrees at the DIV lag that gives the lowest margin."""
    return min((_margin(params, lag) for lag in _lags(params)), key=lambda pair: pair[1])


def phase_margin_deg(params):
    """Lowest phase margin over the DIV lag in lock."""
    return margins(params)[1]


def bandwidth_hz(params):
    """Unity-gain crossover at the DIV lag that gives the lowest phase margin."""
    return margins(params)[0]


def _expm(matrix):
    scale = max(0, int(math.ceil(math.log2(max(np.abs(matrix).sum(axis=1).max(), 1e-300)))) + 1)
    small = matrix / 2.0 ** scale
    term = np.eye(len(matrix))
    total = term.copy()
    for n in range(1, 20):
        term = term @ small / n
        total = total + term
    for _ in range(scale):
        total = total @ total
    return total


def comparison_map(params, lag=None):
    """State transition of (VCTRL, VY, window integral, finished window) over one comparison.

    The linearised loop in the z domain: its eigenvalues are the closed-loop poles
    at the comparison rate, with every hold update and sampling instant in place.
    Returns the matrix and the comparison length in seconds.
    """
    lag = 0.5 * params.period if lag is None else lag
    edges, updates, comparison = _timing(params, lag)
    vctrl = lock_vctrl(params)
    kvf = params.kvco(vctrl) / float(params.frequency(vctrl))
    g, leak, share = params.gm_over_cc, params.gm_over_cc / params.dc_gain, params.share

    def flow(dt, counting):
        rates = np.zeros((4, 4))
        rates[0, 0], rates[0, 1] = -leak, g
        if counting:
            rates[2, 0] = 1.0
        return _expm(rates * dt)

    events = [(t, "edge") for t in edges] + [(t, "update") for t in updates]
    events.sort()
    state = np.eye(4)
    now, counting = 0.0, False
    for time, kind in events:
        state = flow(time - now, counting) @ state
        now = time
        if kind == "edge":
            capture = np.eye(4)
            capture[3, :] = capture[2, :]
            capture[2, :] = 0.0
            state = capture @ state
            counting = time < edges[-1]
        else:
            update = np.eye(4)
            update[1, 1] = 1.0 - share
            update[1, 3] = -share * params.ramp_slope * kvf
            state = update @ state
    state = flow(comparison - now, False) @ state
    return state, comparison


def settling_rate(params, lag=None):
    """Decay rate in 1/s of the slowest closed-loop pole of the sampled loop."""
    state, comparison = comparison_map(params, lag)
    poles = np.linalg.eigvals(state)
    slowest = max(abs(pole) for pole in poles)
    return -math.log(slowest) / comparison


@dataclass(frozen=True)
class Ring:
    """Banded ring of the logic bench's plant, band 0 the fastest."""
    top: float = 5.16e9
    spacing: float = 1.15
    kvf: float = 0.9
    vpre: float = 0.35
    tune_low: float = 0.18
    tune_high: float = 0.52
    window_low: float = 0.2
    window_high: float = 0.5
    slowdown: float = 0.12
    scale: float = 1.0

    def centre(self, band, temp=25.0):
        # the ring slows by slowdown from -40 to 125 C
        drift = 1.0 - self.slowdown * (temp - 25.0) / 165.0
        return self.scale * drift * self.top / self.spacing ** band

    def frequency(self, band, vctrl, temp=25.0):
        tuned = min(max(vctrl, self.tune_low), self.tune_high)
        return self.centre(band, temp) * (1.0 + self.kvf * (tuned - self.vpre))


class LogicPlant:
    """The loop around fll_ctrl, stepped one REF cycle at a time.

    The converter, amplifier and charging current follow Params, and the oscillator is a Ring.
    The divider mode is "normal", "stopped", "fixed" (edges at ratio*f_ref whatever the loop
    does) or "drop" (every other DIV edge lost while the ring runs above drop_above).
    """

    BIAS_READY = 150
    PRESET_TAU = 2e-9
    TIMEOUT = 24

    def __init__(self, params=None, ring=None, error=0.0, unit=None):
        self.p = params or Params(ich=9.12e-6, ramp_limit=0.65, gm_over_cc=1.44e7, tau=0.7e-9)
        self.ring = ring or Ring()
        self.unit = unit if unit is not None else self.p.ich / 16.0
        # amplifier offset that moves lock by error at TRIM 16
        slope = 16 * self.unit / self.p.c1
        self.offset = slope * self.p.period * (1.0 / (1.0 + error) - 1.0)
        self.temp = 25.0
        self.divider = "normal"
        self.ratio = 1.0
        self.drop_above = math.inf
        self.vctrl = self.ring.vpre
        self.vx = self.vy = 0.0
        self.time = 0.0
        self.enabled = 0
        self.phase = 0.0
        self.next_edge = None
        self.fixed_phase = 0.0
        self.phy = 0
        self.updates = 0
        self.y_started = False
        self.last_edge = 0.0
        self.idle_cycles = 0
        self.x_pending = False

    def frequency(self, band, vctrl):
        return self.ring.frequency(band, vctrl, self.temp)

    def _ramp(self, window, current):
        return min(current / self.p.c1 * max(window - self.p.tau, 0.0), self.p.ramp_limit)

    def _hold(self, hold, window, current):
        share = self.p.share
        return (1.0 - share) * hold + share * self._ramp(window, current)

    def _rate(self):
        return self.p.gm_over_cc * (self.vy - self.vx - self.offset)

    def _vctrl_after(self, codes, dt):
        if codes["pre"]:
            target = self.ring.vpre
            return target + (self.vctrl - target) * math.exp(-dt / self.PRESET_TAU)
        value = self.vctrl + self._rate() * dt
        return min(max(value, self.p.vctrl_min), self.p.vctrl_max)

    def _currents(self, codes):
        step = codes["step"]
        y_unit = step and codes["step_y"]
        x_unit = step and not codes["step_y"]
        return self.unit * (codes["trim"] + x_unit), self.unit * (codes["trim"] + y_unit)

    def _div_edge(self, when, codes):
        """Converter action at a DIV edge."""
        if self.phy != 1:
            return
        if not self.y_started:
            self.y_started = True
        else:
            self.vy = self._hold(self.vy, when - self.last_edge, self._currents(codes)[1])
            self.updates += 1
        self.last_edge = when
        self.idle_cycles = 0
        if self.updates == self.p.conversions:
            self.phy, self.updates, self.x_pending = 0, 0, True

    def _ref_edge(self, codes):
        if self.phy == 0:
            if self.x_pending:
                self.x_pending = False
            else:
                self.vx = self._hold(self.vx, self.p.period, self._currents(codes)[0])
                self.updates += 1
            if self.updates == self.p.conversions:
                self.phy, self.updates, self.y_started = 1, 0, False
                self.idle_cycles = 0
        else:
            self.idle_cycles += 1
            if self.idle_cycles >= self.TIMEOUT:
                # c1 clips high, which reads as too slow
                self.vy = (1.0 - self.p.share) * self.vy + self.p.share * self.p.ramp_limit
                self.phy, self.updates, self.x_pending = 0, 0, True

    def _modulus(self, codes, frequency):
        modulus = 2 * codes["p"] + codes["s"]
        if self.divider == "drop" and frequency > self.drop_above:
            return 2 * modulus
        return modulus

    def step(self, codes):
        """Advance one REF period with the logic's codes; return the DIV edge times in it."""
        period = self.p.period
        start, end = self.time, self.time + period
        edges = []
        if not codes["en_core"]:
            self.enabled = 0
            self.vx = self.vy = 0.0
            self.vctrl = self.p.vctrl_min
            self.time = end
            return edges
        self.enabled += 1
        if self.enabled < self.BIAS_READY:
            self.time = end
            return edges
        if self.enabled == self.BIAS_READY:
            self.phase, self.next_edge = 0.0, None
            self.phy, self.updates, self.x_pending = 0, 0, True

        self._ref_edge(codes)
        band = codes["band"]
        if self.divider == "fixed":
            rate = self.ratio * self.p.fref
            now_phase = self.fixed_phase
            count = math.floor(now_phase + rate * period) - math.floor(now_phase)
            for index in range(1, count + 1):
                edges.append(start + (math.floor(now_phase) + index - now_phase) / rate)
            self.fixed_phase = now_phase + rate * period

        t = start
        while True:
            span = end - t
            v_end = self._vctrl_after(codes, span)
            f_start = self.frequency(band, self.vctrl)
            f_end = self.frequency(band, v_end)
            if self.next_edge is None:
                self.next_edge = self.phase + self._modulus(codes, f_start)
            need = self.next_edge - self.phase
            gain = 0.5 * (f_start + f_end) * span
            if self.divider == "fixed" or gain < need:
                self.phase += gain
                self.vctrl = v_end
                break
            slope = (f_end - f_start) / span
            if abs(slope) * need < 1e-9 * f_start * f_start:
                dt = need / f_start
            else:
                dt = (math.sqrt(f_start * f_start + 2.0 * slope * need) - f_start) / slope
            dt = min(max(dt, 0.0), span)
            self.vctrl = self._vctrl_after(codes, dt)
            t += dt
            self.phase = self.next_edge
            self.next_edge = self.phase + self._modulus(codes, self.frequency(band, self.vctrl))
            if self.divider != "stopped":
                edges.append(t)
                self._div_edge(t, codes)

        if self.divider == "fixed":
            for when in edges:
                self._div_edge(when, codes)
        self.time = end
        return edges

    def window_flags(self):
        return int(self.vctrl > self.ring.window_high), int(self.vctrl < self.ring.window_low)

    def loop_gain(self, trim):
        """K_v in 1/s at a trim code."""
        slope = trim * self.unit / self.p.c1
        return self.ring.kvf * self.p.gm_over_cc * slope * self.p.period

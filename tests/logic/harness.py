import json
import math
import os

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from celfvc.model import LogicPlant, Params, Ring

PERIOD_PS = 4000
SAMPLE_PS = 200
# plant time zero sits this far after a REF edge, so every DIV edge of a cycle follows its sample
DIV_DELAY_PS = 400
OUTPUTS = ("band", "trim", "step", "step_y", "p", "s", "pre", "en_core", "lock", "cal_done",
           "cal_fail")
F_REF = 250e6
# state_t of fll_ctrl, in its order
STATES = ("IDLE", "BIAS", "SEARCH_SET", "SEARCH_COUNT", "SEARCH_STORE", "PICK", "PICK_DONE", "PRESET",
          "TRACK", "TRIM_OFF", "TRIM_ON_SETTLE", "TRIM_ON", "TRIM_TOGGLE", "TRIM_GAP", "TRIM_LAG",
          "TRIM_PRODUCT", "TRIM_RANGE", "TRIM_DIVIDE", "TRIM_APPLY", "TRIM_RAMP", "TRIM_SETTLE", "FAIL")


def plant(gain=1.0, tau=0.7e-9, error=0.0, **ring):
    """Plant whose loop gain at TRIM 16 is gain times 2*pi*0.75 MHz."""
    # keep the hold at TRIM 16 where tau = 0.7 ns puts it
    params = Params(ich=9.12e-6 * 3.3e-9 / (4e-9 - tau), ramp_limit=0.65,
                    gm_over_cc=1.44e7 * gain * (4e-9 - tau) / 3.3e-9, tau=tau)
    return LogicPlant(params, Ring(**ring), error=error)


def nearest_band(ring, modulus, temp=25.0):
    target = modulus * F_REF
    return min(range(8), key=lambda band: abs(ring.centre(band, temp) - target))


def bandwidth_mhz(loop, trim):
    return loop.loop_gain(trim) / (2.0 * math.pi) / 1e6


class Case:
    """Checks of one case, written to the results file when the case ends."""

    def __init__(self, name, log):
        self.name = name
        self.log = log
        self.checks = []

    def check(self, label, ok, detail=""):
        self.checks.append((label, bool(ok), detail))
        (self.log.info if ok else self.log.error)(f"{self.name}: {label}: "
                                                 f"{'pass' if ok else 'FAIL'} {detail}")

    def finish(self):
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            failed = [label for label, ok, _ in self.checks if not ok]
            with open(path, "a") as handle:
                handle.write(json.dumps({"case": self.name, "checks": len(self.checks),
                                         "failed": failed}) + "\n")
        misses = [f"{label} ({detail})" for label, ok, detail in self.checks if not ok]
        assert self.checks, f"{self.name} made no check"
        assert not misses, f"{self.name}: " + "; ".join(misses)


class Bench:
    """Drives fll_ctrl_tb from the plant, one REF cycle at a time."""

    def __init__(self, dut, loop):
        self.dut = dut
        self.ctrl = dut.u_ctrl
        self.loop = loop
        self.go = 0
        self.cycle = 0
        self.start = 0
        self.trace = []
        self.edges = []
        self.vctrl = []
        self.window_comparators = True
        self.flags = (0, 0)
        # what the plant sees of the codes, for a broken path between the logic and the core
        self.plant_view = None

    async def begin(self, modulus, cycles_in_reset=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.en.value = 0
        dut.m.value = modulus
        dut.vc_high.value = 0
        dut.vc_low.value = 0
        # the testbench clock rises at every multiple of 4 ns
        now = round(get_sim_time("ps"))
        self.start = (now // PERIOD_PS + 1) * PERIOD_PS
        await self.run(cycles_in_reset)
        dut.rst_n.value = 1
        dut.en.value = 1

    async def _until(self, when):
        now = round(get_sim_time("ps"))
        if when > now:
            await Timer(when - now, unit="ps")

    def read(self):
        text = str(self.dut.observe.value)
        if not set(text) <= {"0", "1"}:
            return None
        word = int(text, 2)
        return {"band": word & 7, "trim": (word >> 3) & 31, "step": (word >> 8) & 1,
                "step_y": (word >> 9) & 1, "p": (word >> 10) & 15, "s": (word >> 14) & 1,
                "pre": (word >> 15) & 1, "en_core": (word >> 16) & 1, "lock": (word >> 17) & 1,
                "cal_done": (word >> 18) & 1, "cal_fail": (word >> 19) & 1}

    async def run(self, cycles, hook=None, stop=None):
        """Run cycles REF cycles; hook(bench, codes) may act each cycle, stop(bench, codes) ends early."""
        dut = self.dut
        for _ in range(cycles):
            sample = self.start + self.cycle * PERIOD_PS + SAMPLE_PS
            await self._until(sample)
            codes = self.read()
            if codes is None:
                codes = {name: 0 for name in OUTPUTS}
                codes["unknown"] = 1
            self.trace.append(codes)
            if hook is not None:
                hook(self, codes)
            edges = self.loop.step(codes if self.plant_view is None else self.plant_view(dict(codes)))
            self.edges.append(len(edges))
            self.vctrl.append(self.loop.vctrl)
            if edges:
                if len(edges) > 4:
                    raise RuntimeError(f"{len(edges)} DIV edges in one REF cycle")
                origin = self.start + DIV_DELAY_PS - sample
                self.go ^= 1 << 15
                word = 0
                for index, when in enumerate(edges):
                    word |= (origin + round(when * 1e12) | self.go) << (16 * index)
                dut.div_at.value = word
            flags = self.loop.window_flags() if self.window_comparators else (0, 0)
            if flags != self.flags:
                self.flags = flags
                dut.vc_high.value = flags[0]
                dut.vc_low.value = flags[1]
            self.cycle += 1
            if stop is not None and stop(self, codes):
                return True
        return False

    async def reset_pulse(self, cycles):
        """rst_n low for cycles, asserted and released between REF edges."""
        dut = self.dut
        edge = self.start + self.cycle * PERIOD_PS
        await self._until(edge + 1700)
        dut.rst_n.value = 0
        await self._until(edge + 1800)
        during = self.read()
        await self.run(cycles)
        edge = self.start + self.cycle * PERIOD_PS
        await self._until(edge + 1700)
        dut.rst_n.value = 1
        return during

    # trace queries

    def series(self, name, first=0, last=None):
        return [codes[name] for codes in self.trace[first:last]]

    def count(self, first, last):
        return sum(self.edges[first:last])

    def first(self, name, value, after=0):
        for index in range(after, len(self.trace)):
            if self.trace[index][name] == value:
                return index
        return None

    def state(self):
        value = str(self.ctrl.state.value)
        return STATES[int(value, 2)] if set(value) <= {"0", "1"} else None

    def table(self):
        """Band table entries in band order; band_table[0] holds band table_head."""
        head = int(self.ctrl.table_head.value)
        return [int(self.ctrl.band_table[(band - head) % 8].value) for band in range(8)]

    def rises(self, name, first=0, last=None):
        values = self.series(name, first, last)
        return sum(1 for a, b in zip(values, values[1:]) if b and not a)


def until_locked_and_trimmed(bench, codes):
    return (codes["lock"] and codes["cal_done"]) or codes["cal_fail"]


def until_fail(bench, codes):
    return codes["cal_fail"]

"""ngspice runs inside a signoff bench folder."""
import os
import re
import resource
import subprocess
import time
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BSIMCMG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

# lines that mean a run cannot be trusted even when ngspice exits 0
FATAL = re.compile(
    r"^\s*(error\b|.*\berror:|.*simulation interrupted|.*timestep too small"
    r"|.*aborted|.*no such (device|model)|.*could not find|.*unknown (parameter|subckt))",
    re.I | re.M)
STOPPED = re.compile(r"^\s*\d+\s*:\s*condition met: stop\s+when", re.M)
INTERRUPTED = re.compile(r"^\s*run simulation interrupted\s*$", re.M)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict
    header: Path
    netlist: Path
    folder: Path
    seed: str = ""

    @classmethod
    def from_env(cls):
        env = os.environ
        try:
            params = {key[len("SIGNOFF_"):].lower(): float(env[key])
                      for key in ("SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_CWIRE",
                                  "SIGNOFF_VT_SIGMA", "SIGNOFF_FREF")}
            return cls(name=env["SIGNOFF_CORNER"], process=env["SIGNOFF_PROCESS"],
                       vdd=float(env["SIGNOFF_VDD"]), temp=float(env["SIGNOFF_TEMP"]),
                       params=params, header=Path(env["SIGNOFF_HEADER"]),
                       netlist=Path(env["SIGNOFF_NETLIST"]), folder=Path(env["SIGNOFF_DIR"]),
                       seed=env.get("SIGNOFF_SEED", ""))
        except KeyError as missing:
            raise SimulationError(f"not run by signoff: {missing} is not set") from None

    @property
    def fref(self):
        return self.params["fref"]


@dataclass
class Result:
    name: str
    data: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    cpu_s: float = 0.0
    log: str = ""
    stopped: bool = False

    def __getitem__(self, key):
        return self.data[key]


def osdi_files():
    return [BSIMCMG] + sorted((ROOT / "build/osdi").glob("*.osdi"))


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi_files()]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def params_lines(values):
    """.param lines, one a value."""
    return [f".param {name}={value:.9g}" for name, value in values.items()]


def ic_lines(values):
    """.ic lines of six node voltages each, in node order."""
    cards = [f"v({name})={value:.9f}" for name, value in sorted(values.items())]
    return [".ic " + " ".join(cards[index:index + 6]) for index in range(0, len(cards), 6)]


def read_wrdata(path):
    """Columns written by wrdata with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[0] == 0 or rows.shape[1] != len(names):
        raise SimulationError(f"{path}: {rows.shape} values for {len(names)} names")
    return {name: rows[:, index] for index, name in enumerate(names)}


def run(corner, name, body, save=(), includes=(), analysis=None, may_stop=False):
    """Run one deck in the corner's folder.

    body holds the circuit; analysis is the line that the control block runs
    (default: the deck's own .tran), and save lists the vectors written out.
    Values printed by meas come back in Result.values. With may_stop, a run
    halted by one of the analysis's own `stop when` conditions is not a failure,
    and Result.stopped says so.
    """
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.dat"
    log = folder / f"{name}.log"
    for stale in (data, log):
        stale.unlink(missing_ok=True)

    lines = [f"* celfvc {name} at {corner.name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {ROOT / path}" for path in includes]
    lines += [body, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    lines.append(analysis or "run")
    if save:
        lines.append(f"wrdata {data} " + " ".join(save))
    lines += [".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")

    span = simulated_span(body, analysis)
    print(f"{name}: ngspice started" + (f", {span * 1e9:.4g} ns to simulate" if span else ""), flush=True)
    before = children_cpu()
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    cpu_s = children_cpu() - before
    print(f"{name}: ngspice ended, {cpu_s:.1f} s CPU", flush=True)
    text = proc.stdout + proc.stderr
    log.write_text(text)

    result = Result(name=name, log=text,
                    cpu_s=cpu_s)
    result.stopped = may_stop and bool(STOPPED.search(text))
    problem = FATAL.search(INTERRUPTED.sub("", text) if result.stopped else text)
    if proc.returncode != 0 or problem:
        where = problem.group(0).strip() if problem else f"exit {proc.returncode}"
        error = SimulationError(f"{name}: ngspice failed ({where}); see {log}")
        error.cpu_s = cpu_s
        raise error
    for match in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", text, re.M):
        result.values[match.group(1).lower()] = float(match.group(2))
    if save:
        if not data.exists():
            raise SimulationError(f"{name}: no data written; see {log}")
        result.data = read_wrdata(data)
    return result


HELD = re.compile(r"v\(([^()\s]+)\)", re.I)


def nodeset_lines(values, body):
    """.nodeset lines of six node voltages each, for every node of a run's values (a "save all" run at
    its first time point) that no .ic line of body holds; device internals and branches are left out."""
    held = set()
    for line in body.splitlines():
        if line.lower().startswith(".ic "):
            held.update(node.lower() for node in HELD.findall(line))
    levels = {}
    for name, value in values.items():
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        if name == "time" or "#" in node or node.lower() in held:
            continue
        if not np.isfinite(value):
            raise SimulationError(f"node {node} is {value} in the run that gives the nodesets")
        levels[node] = float(value)
    if not levels:
        raise SimulationError("the run that gives the nodesets holds no free node")
    return [line.replace(".ic", ".nodeset", 1) for line in ic_lines(levels)]


TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.I | re.M)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def simulated_span(body, analysis=None):
    """Stop time in seconds of the last transient that the deck or its control block asks for, or None."""
    found = TRAN.findall(body + "\n" + (analysis or ""))
    if not found:
        return None
    text = found[-1][1].lower().rstrip("s")
    scale = SUFFIXES.get(text[-1], 1.0) if text and text[-1].isalpha() else 1.0
    try:
        return float(text[:-1] if scale != 1.0 else text) * scale
    except ValueError:
        return None


def children_cpu():
    """CPU seconds of every finished child process, ngspice runs above all."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@contextmanager
def timed(bench):
    """Print a bench's wall and CPU time when it ends, also when it fails."""
    started = time.time()
    before = children_cpu()
    try:
        yield
    finally:
        own = resource.getrusage(resource.RUSAGE_SELF)
        cpu = children_cpu() - before + own.ru_utime + own.ru_stime
        print(f"{bench} bench: wall {time.time() - started:.0f} s, CPU {cpu:.0f} s")

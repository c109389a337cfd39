"""Threshold mismatch on a netlist, and the frequency error that it leaves."""
import math
import re
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from celfvc import holds, measure

BSIMCMG = {"nmos_lvt", "pmos_lvt", "nmos_rvt", "pmos_rvt", "nmos_slvt", "pmos_slvt",
           "nmos_sram", "pmos_sram"}
PARAMETER = re.compile(r"^([a-z_][a-z0-9_]*)=(\S+)$", re.I)


class MismatchError(ValueError):
    pass


@dataclass
class Draw:
    path: str
    model: str
    nfin: int
    sigma: float
    value: float


def sigma(nfin, vt_sigma):
    """Threshold sigma of a device of nfin fins; vt_sigma belongs to a device of two fins or fewer."""
    if nfin < 1:
        raise MismatchError(f"a device of {nfin} fins")
    return vt_sigma * math.sqrt(2.0 / max(nfin, 2))


def logical_lines(text):
    """Lines with continuations joined and inline $ comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def library(texts):
    """Subcircuits of the texts in the order ngspice reads them; the first definition wins."""
    found = {}
    for text in texts:
        name = None
        for line in logical_lines(text):
            fields = line.split()
            if not fields:
                continue
            key = fields[0].lower()
            if key == ".subckt":
                name, header, body = fields[1], line, []
            elif key.startswith(".ends"):
                if name is not None and name.lower() not in found:
                    found[name.lower()] = (header, body)
                name = None
            elif name is not None:
                body.append(line)
    return found


def expanded(path, seen=()):
    """A deck file with every .include replaced by the included text, as ngspice reads it."""
    path = Path(path)
    if path in seen:
        raise MismatchError(f"{path} includes itself")
    if not path.is_file():
        raise MismatchError(f"{path} does not exist")
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            target = Path(fields[1].strip("\"'"))
            lines.append(expanded(target if target.is_absolute() else path.parent / target,
                                  seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def device(line, where):
    """Model and fin count of a BSIM-CMG instance line, checked for a prior delvtrand."""
    fields = line.split()
    if len(fields) < 6:
        raise MismatchError(f"{where}: device line too short: {line}")
    model = fields[5].lower()
    if model not in BSIMCMG:
        raise MismatchError(f"{where}: {model} is not a BSIM-CMG model of the kit: {line}")
    params = {}
    for field in fields[6:]:
        match = PARAMETER.match(field)
        if not match:
            raise MismatchError(f"{where}: unreadable parameter {field}: {line}")
        params[match.group(1).lower()] = match.group(2)
    if "delvtrand" in params:
        raise MismatchError(f"{where}: already carries delvtrand: {line}")
    if "m" in params:
        raise MismatchError(f"{where}: m= on a device: {line}")
    try:
        nfin = int(float(params["nfin"]))
    except (KeyError, ValueError):
        raise MismatchError(f"{where}: no whole nfin: {line}") from None
    return model, nfin


class Transform:
    """Copies of cells in which every BSIM-CMG instance carries its own delvtrand.

    Every subcircuit below a cell is written once for each instance, under a new name, so
    two instances of one kit gate get different values. The cells keep their names and must
    be instantiated once in a deck.
    """

    def __init__(self, definitions, vt_sigma, seed):
        self.definitions = definitions
        self.vt_sigma = vt_sigma
        self.rng = np.random.default_rng(seed)
        self.draws = []
        self.written = []
        self.copies = 0
        self.device_cache = {}

    def holds_devices(self, name):
        key = name.lower()
        if key not in self.device_cache:
            if key not in self.definitions:
                raise MismatchError(f"no subcircuit {name}")
            _, body = self.definitions[key]
            found = False
            for line in body:
                fields = line.split()
                if not fields:
                    continue
                if fields[0][0] in "Nn":
                    found = True
                elif fields[0][0] in "Xx" and self.holds_devices(fields[-1]):
                    found = True
            self.device_cache[key] = found
        return self.device_cache[key]

    def copy(self, name, new_name, path):
        header, body = self.definitions[name.lower()]
        fields = header.split()
        lines = [" ".join([".subckt", new_name] + fields[2:])]
        for line in body:
            lines.append(self.line(line, f"{path}/{line.split()[0]}" if line.split() else path))
        lines.append(f".ends {new_name}")
        self.written.append("\n".join(lines))

    def line(self, line, where):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            return line
        kind = fields[0][0].lower()
        if kind == "n":
            model, nfin = device(line, where)
            spread = sigma(nfin, self.vt_sigma)
            value = float(self.rng.normal(0.0, spread))
            self.draws.append(Draw(where, model, nfin, spread, value))
            return f"{line} delvtrand={value:.6e}"
        if kind == "x":
            if any("=" in field for field in fields[1:]):
                raise MismatchError(f"{where}: parameters on an instance: {line}")
            child = fields[-1]
            if not self.holds_devices(child):
                return line
            self.copies += 1
            new_name = f"{child}_mm{self.copies}"
            self.copy(child, new_name, where)
            return " ".join(fields[:-1] + [new_name])
        if kind in "cr" and len(fields) >= 4:
            return line
        raise MismatchError(f"{where}: line of an unknown shape: {line}")


def apply(netlist_text, library_texts, cells, vt_sigma, seed):
    """The netlist with the cells replaced by mismatched copies, and the values drawn.

    library_texts are the files that ngspice reads before the netlist (the corner's header
    and what it includes), because a kit cell's first definition is the one simulated.
    """
    definitions = library(list(library_texts) + [netlist_text])
    replaced, written, draws, copies = {}, [], [], 0
    for cell in cells:
        if cell.lower() not in definitions:
            raise MismatchError(f"no subcircuit {cell} in the netlist")
        # each cell draws from its own stream, so a change in one cell leaves the others' values
        transform = Transform(definitions, vt_sigma, [seed, zlib.crc32(cell.lower().encode())])
        transform.copies = copies
        transform.copy(cell, cell, cell)
        replaced[cell.lower()] = transform.written.pop()
        written += transform.written
        draws += transform.draws
        copies = transform.copies

    # the cells' own definitions are swapped in place, the per-instance copies follow
    out, skipping = [], False
    for line in logical_lines(netlist_text):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1].lower() in replaced:
            out.append(replaced.pop(fields[1].lower()))
            skipping = True
        elif skipping:
            skipping = not (fields and fields[0].lower().startswith(".ends"))
        else:
            out.append(line)
    if replaced:
        raise MismatchError(f"cells defined outside the netlist: {', '.join(replaced)}")
    text = "\n".join(out + written) + "\n"
    return text, draws


def expanded_devices(definitions, cell):
    """Number of BSIM-CMG instances under one instance of cell, hierarchy expanded."""
    _, body = definitions[cell.lower()]
    count = 0
    for line in body:
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Nn":
            count += 1
        elif fields[0][0] in "Xx":
            count += expanded_devices(definitions, fields[-1])
    return count


def frequency_error_pct(hold_difference, offset, gain):
    """Static frequency error in % from the X/Y hold difference and the amplifier's offset.

    hold_difference is VY - VX at equal periods and offset the input offset as a source in
    series with INP, so the loop settles where VY - VX + offset = 0. A positive error is a
    fast oscillator.
    """
    if not gain > 0:
        raise MismatchError(f"the converter's gain must be positive, got {gain}")
    return 100.0 * (hold_difference + offset) / gain


def worst(errors):
    """The error of largest magnitude, with its key."""
    if not errors:
        raise MismatchError("no seed gave an error")
    key = max(errors, key=lambda item: abs(errors[item]))
    return key, errors[key]


def hold_steps(t, pulse, hold, level, guard=0.3e-9):
    """The hold guard before the first complete pulse and guard after the end of each.

    Each pulse is one redistribution, so the values are the hold's geometric approach to its
    balance, starting from where it was.
    """
    pairs = holds.pulses(t, pulse, level)
    ends = [end for _, end in pairs if end + guard <= t[-1]]
    if not ends or pairs[0][0] - guard < t[0]:
        raise MismatchError("no complete redistribution pulse inside the waveform")
    return ([holds.value_at(t, hold, pairs[0][0] - guard)]
            + [holds.value_at(t, hold, end + guard) for end in ends])


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MismatchError(f"a spread needs two or more finite values, got {values}")
    return float(values.max() - values.min())


def initial_solution(log):
    """Node voltages of the operating point that ngspice prints before a transient."""
    if "Initial Transient Solution" not in log:
        raise MismatchError("the log holds no initial transient solution")
    lines = log.split("Initial Transient Solution", 1)[1].splitlines()
    values = {}
    started = False
    for line in lines:
        fields = line.split()
        if not started:
            started = fields[:2] == ["Node", "Voltage"]
            continue
        if fields and set(fields[0]) == {"-"}:
            continue
        if len(fields) != 2:
            break
        try:
            value = float(fields[1])
        except ValueError:
            raise MismatchError(f"unreadable operating point line: {line}") from None
        if not math.isfinite(value):
            raise MismatchError(f"operating point line is not finite: {line}")
        if "#" not in fields[0]:
            values[fields[0]] = value
    if not values:
        raise MismatchError("the initial transient solution lists no node")
    return values


def balance_and_share(first, second):
    """Balance of a hold and the share of the gap that one redistribution closes near it.

    first and second are (before, after) of one redistribution each, started on either side
    of the balance; the step is taken as linear in the gap.
    """
    (before_a, after_a), (before_b, after_b) = first, second
    values = np.array([before_a, after_a, before_b, after_b], dtype=float)
    if not np.all(np.isfinite(values)) or before_a == before_b:
        raise MismatchError(f"two runs from distinct starts are needed, got {first} and {second}")
    share = ((after_a - before_a) - (after_b - before_b)) / (before_b - before_a)
    if not 0 < share < 1:
        raise MismatchError(f"one redistribution closes {share:.3f} of the gap")
    return before_a + (after_a - before_a) / share, share


def one_step(before, after, share):
    """Balance from the hold before and after one redistribution, which closes share of the gap."""
    if not 0 < share < 1 or not np.all(np.isfinite([before, after])):
        raise MismatchError(f"no balance from {before} and {after} at a share of {share}")
    return before + (after - before) / share


def settled_current(t, current, period, window=4, periods=None):
    """Whole periods in the waveform, the mean over the last window of them and its drift.

    The drift is the change of that mean from the window before, as a share of it. periods
    ends the reading at an earlier whole period.
    """
    t = np.asarray(t, dtype=float)
    if t.size < 2 or not period > 0:
        raise MismatchError("a settling needs a waveform and a positive period")
    whole = int(np.floor(t[-1] / period * (1 + 1e-9)))
    periods = whole if periods is None else periods
    if not 2 * window <= periods <= whole:
        raise MismatchError(f"{periods} periods hold no two windows of {window} inside {whole}")
    end = min(periods * period, t[-1])
    last = measure.window_mean(t, current, end - window * period, end)
    prior = measure.window_mean(t, current, end - 2 * window * period, end - window * period)
    if last == 0:
        raise MismatchError("no current over the last window")
    return periods, last, (last - prior) / last


def settled(earlier, later, bound):
    """A drift below bound, after one below twice the bound a window earlier.

    The drift passes through zero where Ic turns, so the window before must be small as well.
    """
    if not np.all(np.isfinite([earlier, later, bound])) or not bound > 0:
        raise MismatchError(f"no settling from drifts {earlier} and {later} at {bound}")
    return abs(later) < bound and abs(earlier) < 2 * bound


def periods_to_settle(earlier, later, target, spacing=4, fallback=8):
    """Periods more until a drift that went from earlier to later in spacing periods reaches target.

    The drift is taken to decay geometrically. Before it does (a change of sign or growth),
    fallback periods are run, and a drift already at target waits one spacing for the window
    before it.
    """
    if not np.all(np.isfinite([earlier, later, target])) or not target > 0:
        raise MismatchError(f"no prediction from drifts {earlier} and {later} to {target}")
    if abs(later) <= target:
        return spacing
    ratio = later / earlier if earlier else 0.0
    if not 0 < ratio < 1:
        return fallback
    return max(1, int(np.ceil(spacing * np.log(abs(later) / target) / -np.log(ratio))))


def current_error_pct(current, nominal):
    """Magnitude of a charging current's departure from the nominal one, in %."""
    if not np.all(np.isfinite([current, nominal])) or not current > 0 or not nominal > 0:
        raise MismatchError(f"no current error from {current} and {nominal}")
    return 100.0 * abs(current / nominal - 1.0)


def trimmed_code(current, nominal, trim, lowest=8, highest=31):
    """The code that the bandwidth trim would take for a part whose current at trim is current.

    The loop gain follows the charging current, so the trim scales the code by nominal/current
    and rounds it. A code outside lowest to highest is a calibration failure.
    """
    if not np.all(np.isfinite([current, nominal])) or not current > 0 or not nominal > 0:
        raise MismatchError(f"no trim code from {current} and {nominal}")
    code = int(np.floor(trim * nominal / current + 0.5))
    if not lowest <= code <= highest:
        raise MismatchError(f"the trim would need code {code}, outside {lowest} to {highest}")
    return code

import math
import re
import sys
from pathlib import Path

import numpy as np

from benches import loop, ota, vco
from celfvc import isf, measure, spice
from celfvc import tuning as curves
from celfvc import noise as budget

ROOT = Path(__file__).resolve().parent.parent
TARGET = 4.0e9
# the vco bench's 4.0 GHz band at each process and the corner's supply; the search steps to the
# next band when the target's VCTRL falls outside the tuning range
START_BAND = {"tt": 2, "ss": 0, "ff": 3}
VCTRL_RANGE = (0.20, 0.50)
PROBE_START = 0.35
PROBE_STEP = 0.05
# runs that step VCTRL read the ring before VSP and VSN settle (1 % slow at ss 0.12 ns after a
# step), so each probe starts from its own operating point and reads a period from WINDOW_START
PROBE_PERIODS = 1
# the window holds a whole period at either edge down to TARGET / PROBE_SLOWEST
PROBE_SLOWEST = 1.3
STEPS_PER_CYCLE = 200
STAGES = 5
TRIM = 16

# 60 aC moves the ring node's phase by at most 26 mrad at ss; runs with and without one kick on
# the falling edge's peak there read 15.26 and 15.18 fs/aC at 15 and 60 aC. A sweep spans one
# cycle of phase, or half a cycle on the top and bottom nodes, whose ISF repeats every half cycle;
# its kicks come 1 - span/count of a cycle apart, so the phase steps back by span/count each time.
CHARGE = 60e-18
RING_KICKS = 20
RAIL_KICKS = 10
SPANS = {"ring": 1.0, "top": 0.5, "bot": 0.5}
PULSE_RISE = 1e-12
PULSE_FLAT = 2e-12
# the ring leaves its preset within two cycles at tt but only by 0.5 ns at ss (249.39 ps over its
# second cycle against 249.97 after), so every fit reads crossings from 0.55 ns
WINDOW_START = 0.55e-9
FIRST_KICK = 1.1e-9
SETTLE = 0.6
TAIL = 1.0
INSTANTS = 48
DELTA_GATE = 1e-3

# closed-loop bandwidth: the lowest of the model bench's range after trim (0.7031 to 0.9061 MHz
# over M and corners), which passes the most of every source
LOOP_BANDWIDTH = 0.70e6
OFFSET = 1e6
NOISE_POINTS = "dec 10 1e3 1e11"
FLICKER_LOW, FLICKER_HIGH, WHITE = 1e3, 1e4, 1e9
# the balance sweep of the amplifier: OUT at the ring's VCTRL within a few mV
BALANCE_SPAN = 3e-3
BALANCE_STEP = 10e-6
HOLD_LEVEL = 0.40
TAU_GUESS = loop.TAU_GUESS
COMPARISON_CYCLES = 17
CHARGE_OPTION = ".option chgtol=1e-17"
NOISE_OPTION = ".option sparse gminsteps=200"
# cgm_bias's switched capacitors run on these phases of REF; .noise needs a DC path, so each one
# becomes the resistor that it stands for, 1/(f_ref C), and the held bias must land within
# HELD_TOLERANCE of the settled one
CLOCK_PHASES = ("ph1", "ph2", "ph1b", "ph2b")
RAILS = ("VDD", "VSS")
HELD_TOLERANCE = 0.01
# direct Newton and gmin stepping can fail on the held bias (at tt with ichg_dac behind it), and
# source stepping then finds it, so the fixture goes straight there
HELD_OPTION = ".option noopiter"
# fo4_buf's edge: CKOUT rises; each node on the way counts from its 10 % point to its threshold
BUFFER = "xbufo"
BUFFER_PORTS = {"INP": "CKP", "INN": "CKN", "OUT": "CKOUT"}
EDGE_START = 0.1
HELD_PRINT = "let vbnheld=v(vbn)\nlet vbcheld=v(vbc)\nprint vbnheld vbcheld"


class NoiseError(measure.MeasurementError):
    pass


# ring structure

def subckt(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise NoiseError(f"no .subckt {name}")
    return match.group(1).split(), match.group(2)


def ring_nets():
    """Each vco_cell stage's ports as nets of the bench, the stage that drives CKP first."""
    ring_ports, body = subckt((ROOT / "spice/vco_ring.sp").read_text(), "vco_ring")
    instance = next(line.split() for line in vco.ring_deck().splitlines() if line.startswith("xring "))
    outside = dict(zip(ring_ports, instance[1:-1]))
    cell_ports = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VSP", "VSN", "B2", "B1", "B0"]
    stages = []
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[-1] == "vco_cell":
            nets = {port: outside.get(net, f"xring.{net}") for port, net in zip(cell_ports, fields[1:-1])}
            stages.append((f"xring.{fields[0]}", nets))
    if len(stages) != STAGES:
        raise NoiseError(f"vco_ring holds {len(stages)} vco_cell stages, not {STAGES}")
    first = [index for index, (_, nets) in enumerate(stages) if nets["OUTP"] == "CKP"]
    if not first:
        raise NoiseError("no stage of vco_ring drives CKP")
    return stages[first[0]:] + stages[:first[0]]


def cell_devices(netlist, cell):
    """(name, drain, gate, source, bulk, model, parameters) of every transistor of a cell."""
    _, body = subckt(netlist, cell)
    devices = []
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Nn":
            devices.append((fields[0].lower(), *fields[1:6], " ".join(fields[6:])))
    return devices


# transient decks

def band_levels(band):
    return ["{vdd}" if (band >> bit) & 1 == 0 else "0" for bit in (2, 1, 0)]


def pulse(start, charge):
    current = charge / (PULSE_RISE + PULSE_FLAT)
    corners = [(start, 0.0), (start + PULSE_RISE, current), (start + PULSE_RISE + PULSE_FLAT, current),
               (start + 2 * PULSE_RISE + PULSE_FLAT, 0.0)]
    return " ".join(f"{time:.7e} {value:.6e}" for time, value in corners)


def ring_run(corner, name, band, vctrl, bias_lines, kicks, stop, period, save):
    """The ring with its bias, buffers and loads at a fixed VCTRL, with current pulses into ring nodes.

    kicks lists (time, node, charge). The pulses are a bench stimulus, not part of the IP.
    """
    levels = band_levels(band)
    pulses = {}
    for start, node, charge in kicks:
        pulses.setdefault(node, []).append(pulse(start, charge))
    sources = [f"ikick{index} 0 {node} pwl(0 0 {' '.join(parts)})" for index, (node, parts) in enumerate(pulses.items())]
    limit = period / STEPS_PER_CYCLE
    body = f"""
vdd VDD 0 {{vdd}}
{vco.drivers()}
{vco.band_lines(levels)}
vctl ctl 0 {vctrl:.6f}
rctl ctl VCTRL {{20k*rscale}}
cctl VCTRL 0 {{cwire*cscale}}
{vco.ring_deck()}
{bias_lines}
.ic v(CKP)=0 v(CKN)={{vdd}}
{chr(10).join(sources)}
{CHARGE_OPTION}
.tran {limit:.4e} {stop:.6e} 0 {limit:.4e}
"""
    return spice.run(corner, name, body, includes=["spice/vco_ring.sp"], save=save)


def probe(corner, band, vctrl, bias_lines, name):
    """Frequency of the ring at a fixed VCTRL, from its operating point there."""
    stop = WINDOW_START + PROBE_SLOWEST * (PROBE_PERIODS + 0.5) / TARGET
    run = ring_run(corner, name, band, vctrl, bias_lines, [], stop, 1.0 / TARGET, ["v(CKP)", "v(CKN)"])
    frequency = curves.window_frequency(run["time"], run["v(CKP)"] - run["v(CKN)"], 0.0, WINDOW_START, stop,
                                        PROBE_PERIODS, "either")
    print(f"probe: band {band}, VCTRL {vctrl:.4f} V, {frequency / 1e9:.4f} GHz, {run.cpu_s:.1f} s of CPU")
    return frequency


def operating_point(corner, bias_lines):
    """Band, VCTRL and K_vco of the ring at 4.0 GHz from three runs at fixed VCTRL.

    Two probes a step apart give ln f's slope, a third at the VCTRL that they point to checks it,
    and the secant of the third and the nearer of the first two sets VCTRL and K_vco.
    """
    band = START_BAND.get(corner.process)
    if band is None:
        raise NoiseError(f"no start band for process {corner.process!r}")
    tried = set()
    while True:
        tried.add(band)
        first = probe(corner, band, PROBE_START, bias_lines, f"noise_probe{band}a")
        step = PROBE_STEP if first < TARGET else -PROBE_STEP
        second = probe(corner, band, PROBE_START + step, bias_lines, f"noise_probe{band}b")
        if second <= first if step > 0 else second >= first:
            raise NoiseError(f"band {band} does not speed up with VCTRL: {first:.4g} and {second:.4g} Hz")
        slope = math.log(second / first) / step
        guess = PROBE_START + math.log(TARGET / first) / slope
        if VCTRL_RANGE[0] <= guess <= VCTRL_RANGE[1]:
            break
        move = -1 if guess > VCTRL_RANGE[1] else 1
        if band + move in tried or not 0 <= band + move <= 7:
            raise NoiseError(f"no band holds {TARGET / 1e9:.1f} GHz at {corner.name}")
        band += move
    third = probe(corner, band, guess, bias_lines, f"noise_probe{band}c")
    nearer = (PROBE_START, first) if abs(guess - PROBE_START) < abs(guess - PROBE_START - step) else \
        (PROBE_START + step, second)
    if abs(guess - nearer[0]) < 1e-4:
        raise NoiseError("the third probe sits on an earlier one")
    slope = math.log(third / nearer[1]) / (guess - nearer[0])
    vctrl = guess + math.log(TARGET / third) / slope
    return band, vctrl, slope * TARGET


def stage_save(stages, buffer=()):
    _, nets = stages[0]
    pairs = [(nets["OUTP"], nets["OUTN"]) for _, nets in stages]
    stage = stages[0][0]
    extra = [nets["INP"], nets["INN"], f"{stage}.top", f"{stage}.bot", nets["VSP"], nets["VSN"]]
    extra += [net for net in buffer if net not in extra + [net for pair in pairs for net in pair]]
    return pairs, [f"v({net})" for pair in pairs for net in pair] + [f"v({net})" for net in extra] + ["i(vring)"]


def kick_plan(period, stages):
    stage = stages[0][0]
    sweeps = (("ring", stages[0][1]["OUTP"], RING_KICKS), ("top", f"{stage}.top", RAIL_KICKS),
              ("bot", f"{stage}.bot", RAIL_KICKS))
    kicks, labels, start = [], [], FIRST_KICK
    for label, node, count in sweeps:
        stride = (1.0 - SPANS[label] / count) * period
        for index in range(count):
            kicks.append((start + index * stride, node, CHARGE))
            labels.append(label)
        start += count * stride
    return kicks, labels, kicks[-1][0] + TAIL * period


def crossings_of(run, pairs):
    waves = [(run[f"v({positive})"], run[f"v({negative})"]) for positive, negative in pairs]
    return isf.differential_crossings(run["time"], waves)


def measure_isf(corner, band, vctrl, bias_lines, stages):
    period = 1.0 / TARGET
    pairs, save = stage_save(stages, buffer_nets(corner.netlist.read_text()).values())
    kicks, labels, stop = kick_plan(period, stages)
    run = ring_run(corner, "noise_kicks", band, vctrl, bias_lines, kicks, stop, period, save)
    times, series = crossings_of(run, pairs)
    fit = isf.fit_kicks(times, series, [kick[0] for kick in kicks], period, WINDOW_START, SETTLE)
    labels = np.array(labels)
    sensitivity = {}
    for label, span in SPANS.items():
        mine = labels == label
        # the half-cycle ISFs are kept on a cycle of their own, x -> 2 (x mod 1/2)
        phases = np.mod(fit.phases[mine], span) / span
        ordered = np.sort(phases)
        gap = float(np.max(np.diff(np.concatenate((ordered, ordered[:1] + 1.0))))) * span
        if gap > 2.0 * span / mine.sum():
            raise NoiseError(f"the kicks on {label} leave a gap of {gap:.3f} cycles in the ISF; the period "
                             f"is {fit.period * 1e12:.2f} ps against the {period * 1e12:.2f} ps they were placed for")
        sensitivity[label] = (phases, fit.shifts[mine] / CHARGE)
    print(f"kick run: {len(kicks)} kicks of {CHARGE * 1e18:.0f} aC ({RING_KICKS} on {pairs[0][0]}, "
          f"{RAIL_KICKS} each on {stages[0][0]}.top and .bot), {stop * 1e9:.2f} ns at "
          f"{period / STEPS_PER_CYCLE * 1e12:.2f} ps, {run.cpu_s:.1f} s of CPU")
    print(f"kick run: period {fit.period * 1e12:.3f} ps, crossing residual {fit.residual * 1e15:.1f} fs")
    return run, fit, sensitivity


def linearity(corner, band, vctrl, bias_lines, stages, fit, phases, values):
    """A kick at the ring node's most sensitive phase and one of twice the charge a cycle later."""
    peak = isf.peak_phase(phases, values)
    # the run is the kick run's own start up to its first kick, so its phase is the fit's; a
    # cycle after the fit's first crossing leaves the first window a cycle or more
    first = fit.reference + fit.period * (1.0 + peak)
    second = first + fit.period
    pairs, save = stage_save(stages)
    node = stages[0][1]["OUTP"]
    kicks = [(first, node, CHARGE), (second, node, 2 * CHARGE)]
    run = ring_run(corner, "noise_linearity", band, vctrl, bias_lines, kicks,
                   second + TAIL * fit.period, fit.period, save[:2 * len(pairs)])
    times, series = crossings_of(run, pairs)
    check = isf.fit_kicks(times, series, [first, second], fit.period, WINDOW_START, SETTLE)
    ratio = check.shifts[1] / check.shifts[0]
    print(f"linearity run: kicks at phase {check.phases[0]:.3f} and {check.phases[1]:.3f}, "
          f"{check.shifts[0] * 1e3:+.3f} and {check.shifts[1] * 1e3:+.3f} mrad, {run.cpu_s:.1f} s of CPU")
    return ratio


# device noise at the cycle's instants

def stage_levels(run, stages, reference, period):
    """Stage ports' voltages at INSTANTS evenly spaced instants of the unkicked cycle."""
    stage, nets = stages[0]
    nodes = {"OUTP": nets["OUTP"], "OUTN": nets["OUTN"], "INP": nets["INP"], "INN": nets["INN"],
             "top": f"{stage}.top", "bot": f"{stage}.bot", "VSP": nets["VSP"], "VSN": nets["VSN"]}
    instants = reference + period * np.arange(INSTANTS) / INSTANTS
    if instants[-1] + period / INSTANTS > FIRST_KICK:
        raise NoiseError("the unkicked cycle does not end before the first kick")
    t = run["time"]
    return {port: np.interp(instants, t, run[f"v({net})"]) for port, net in nodes.items()}


def noise_columns(path):
    columns = spice.read_wrdata(path)
    if "frequency" not in columns:
        raise NoiseError(f"{path}: no frequency column")
    return columns


def summed_noise(columns, pattern):
    """Sum of the squared output noise of the devices whose noise vector matches pattern."""
    total = None
    for name, values in columns.items():
        if re.fullmatch(pattern, name):
            total = values ** 2 if total is None else total + values ** 2
    if total is None:
        raise NoiseError(f"no device noise matches {pattern}")
    return total


def device_fixtures(corner, levels, devices):
    """Short-circuit noise of every stage device, and the starving stacks' transconductance.

    Each device is a copy held at its terminal voltages of one instant, its drain current sensed
    into a noiseless sum. The stacks (the devices with an inside node) are sensed at their ring
    end. Band switches are left out: their noise current closes through their own channel and
    the unit capacitor, and reaches the ring node only through the small share that R_on bears
    against 1/(w C).
    """
    ring_nodes = ("OUTP", "OUTN", "top", "bot")
    fixed = ("OUTP", "OUTN", "INP", "INN", "top", "bot", "VSP", "VSN")
    inside = {"pmid", "nmid"}
    chosen = [device for device in devices if device[1] in ring_nodes + tuple(inside)]
    lines = ["vdd vdd 0 {vdd}", "vin nin 0 dc 0 ac 1", "rin nin 0 1k noisy=0"]
    senses, stacks, names = [], [], []
    for instant in range(INSTANTS):
        for port in fixed:
            lines.append(f"v{port}{instant} {port}{instant} 0 {levels[port][instant]:.6f}")
            if port in ("VSP", "VSN"):
                lines.append(f"v{port}{instant}d {port}{instant}d 0 {levels[port][instant] + DELTA_GATE:.6f}")

        def net(port, shifted=False):
            if port == "VDD":
                return "vdd"
            if port == "VSS":
                return "0"
            if port in inside:
                return f"{port}{instant}{'d' if shifted else ''}"
            return f"{port}{instant}{'d' if shifted and port in ('VSP', 'VSN') else ''}"

        for name, drain, gate, source, bulk, model, parameters in chosen:
            device = f"n{name}x{instant}"
            names.append((device, name, instant))
            terminal = net(drain)
            if drain in ring_nodes:
                sense = f"vs{name}x{instant}"
                lines.append(f"{sense} {net(drain)} d{name}x{instant} 0")
                senses.append(sense)
                terminal = f"d{name}x{instant}"
            lines.append(f"{device} {terminal} {net(gate)} {net(source)} {net(bulk)} {model} {parameters}")
            if gate in ("VSP", "VSN"):
                # the same stack with its gate DELTA_GATE higher, for its transconductance
                shifted = f"n{name}x{instant}d"
                terminal = net(drain, True)
                if drain in ring_nodes:
                    sense = f"vs{name}x{instant}d"
                    lines.append(f"{sense} {net(drain)} d{name}x{instant}d 0")
                    stacks.append((name, instant, f"vs{name}x{instant}", sense))
                    terminal = f"d{name}x{instant}d"
                lines.append(f"{shifted} {terminal} {net(gate, True)} {net(source, True)} {net(bulk)} {model} {parameters}")
    previous = "0"
    for index, sense in enumerate(senses):
        lines.append(f"hsum{index} sum{index} {previous} {sense} 1")
        previous = f"sum{index}"
    lines.append(NOISE_OPTION)
    data = corner.folder / "noise_devices.dat"
    prints = []
    for index, (name, instant, base, shifted) in enumerate(stacks):
        prints.append(f"let stack{index}={shifted}#branch-{base}#branch")
    analysis = "\n".join(["op"] + prints + [f"print {' '.join(f'stack{index}' for index in range(len(stacks)))}",
                                           f"noise v({previous}) vin {NOISE_POINTS} 1", "setplot noise1",
                                           f"wrdata {data} all"])
    run = spice.run(corner, "noise_devices", "\n".join(lines), analysis=analysis)
    columns = noise_columns(data)
    frequency = columns["frequency"]
    white, flicker = {}, {}
    for device, name, instant in names:
        key = f"onoise_{device}"
        if key not in columns:
            raise NoiseError(f"the device fixture wrote no noise for {device}")
        a, b = budget.split_flicker(frequency, columns[key] ** 2, FLICKER_LOW, FLICKER_HIGH, WHITE)
        white.setdefault(name, np.zeros(INSTANTS))[instant] = a
        flicker.setdefault(name, np.zeros(INSTANTS))[instant] = b
    # a sense source's current flows from the ring node into the device, so a stack that feeds
    # the node reads negative and its conductance to the node is minus the change
    conductance = {}
    for index, (name, instant, _, _) in enumerate(stacks):
        key = f"stack{index}"
        if key not in run.values:
            raise NoiseError(f"the device fixture printed no {key}")
        conductance.setdefault(name, np.zeros(INSTANTS))[instant] = -run.values[key] / DELTA_GATE
    return white, flicker, conductance, run.cpu_s


# the ring's effective ISF

def node_isf(sensitivity):
    """h of OUTP, OUTN, top and bot at the instants.

    The stage is symmetric, so OUTN's ISF is OUTP's half a cycle on, and top and bot, which serve
    both halves, repeat every half cycle.
    """
    at = np.arange(INSTANTS) / INSTANTS
    nodes = {"OUTP": isf.hermite(*sensitivity["ring"], at),
             "OUTN": isf.hermite(*sensitivity["ring"], at + 0.5),
             "VDD": np.zeros(INSTANTS), "VSS": np.zeros(INSTANTS)}
    for label in ("top", "bot"):
        nodes[label] = isf.hermite(*sensitivity[label], np.mod(at, SPANS[label]) / SPANS[label])
    return nodes


def effective_isf(devices, nodes):
    """h_eff of each device: a noise current leaves its drain node and enters its source node.

    A stack's two devices reach the ring only through the node that the stack feeds.
    """
    out = {}
    for name, drain, _, source, *_ in devices:
        if drain in ("pmid", "nmid"):
            continue
        if source in ("pmid", "nmid"):
            out[name] = nodes[drain]
            continue
        if drain not in nodes or source not in nodes:
            continue
        out[name] = nodes[source] - nodes[drain]
    for name, drain, _, source, *_ in devices:
        if drain in ("pmid", "nmid"):
            partner = [other for other, other_drain, _, other_source, *_ in devices if other_source == drain]
            if partner:
                out[name] = out[partner[0]]
    return out


def is_stack(device):
    return device[1] in ("pmid", "nmid") or device[3] in ("pmid", "nmid")


# blocks around the ring

def bias_levels(bias_lines):
    levels = {}
    for name in ("vbn", "vbc", "vpre"):
        match = re.search(rf"^\.ic v\({name}\)=([-+0-9.eE]+)$", bias_lines, re.M)
        if not match:
            raise NoiseError(f"the settled bias holds no {name}")
        levels[name] = float(match.group(1))
    return levels


def switched_resistors(body, fref_expression="fref"):
    """A subcircuit body with every switched capacitor replaced by its resistor 1/(f_ref C).

    A switched capacitor is a node whose every channel connection is a switch gated by one of
    CLOCK_PHASES. Its switches and capacitors go, and a resistor joins the two other ends of the
    switches. Returns the new body and the nodes that went.
    """
    lines = body.strip().splitlines()
    switches, capacitors, others = {}, {}, set()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].upper()
        if kind == "N":
            drain, gate, source = fields[1:4]
            for node, other in ((drain, source), (source, drain)):
                if gate in CLOCK_PHASES:
                    switches.setdefault(node, []).append((index, other))
                else:
                    others.add(node)
        elif kind == "C":
            for node in fields[1:3]:
                capacitors.setdefault(node, []).append(index)
        elif kind in "RX":
            others.update(fields[1:3] if kind == "R" else fields[1:-1])
    if not switches:
        raise NoiseError(f"no switch gated by {', '.join(CLOCK_PHASES)}: the switched capacitors are not found")
    removed, resistors, gone = [], [], set()
    for node, attached in switches.items():
        if node in others or node in RAILS or node not in capacitors:
            continue
        ends = sorted({other for _, other in attached})
        if len(ends) != 2:
            raise NoiseError(f"switched node {node} reaches {len(ends)} nodes, not two")
        values = []
        for index in capacitors[node]:
            fields = lines[index].split()
            value = " ".join(fields[3:]).strip("{}")
            values.append(f"({value})")
            gone.add(index)
        gone.update(index for index, _ in attached)
        resistors.append(f"rsc{node} {ends[0]} {ends[1]} {{1/({fref_expression}*({'+'.join(values)}))}}")
        removed.append(node)
    if not removed:
        raise NoiseError("no switched capacitor found")
    kept = [line for index, line in enumerate(lines) if index not in gone]
    return "\n".join(kept + resistors), removed


def held_bias(corner, bias_lines):
    """cgm_bias as instance xcgm with its switched capacitors as resistors, at the settled state.

    REF and EN are held, and the settled node voltages are nodesets, so the fast start's latch
    comes up off as it is in operation.
    """
    ports, body = subckt(corner.netlist.read_text(), "cgm_bias")
    held, removed = switched_resistors(body)
    lines = [f".subckt cgm_bias_held {' '.join(ports)}", held, ".ends cgm_bias_held",
             "vref ref 0 0", "xcgm vdd 0 ref en vbn vbp vbc vpre cgm_bias_held"]
    for match in re.finditer(r"^\.ic v\(([\w.\[\]]+)\)=([-+0-9.eE]+)$", bias_lines, re.M):
        node = match.group(1)
        if node.lower().startswith("xcgm.") and node.split(".", 1)[1] in removed:
            continue
        lines.append(f".nodeset v({node})={match.group(2)}")
    return "\n".join(lines), removed


def held_levels(run, levels):
    """VBN and VBC of the held bias, checked against the settled ones."""
    held = {}
    for name in ("vbn", "vbc"):
        if f"{name}held" not in run.values:
            raise NoiseError(f"the held bias printed no {name}")
        held[name] = run.values[f"{name}held"]
        if abs(held[name] - levels[name]) > HELD_TOLERANCE:
            raise NoiseError(f"the held bias gives {name.upper()} {held[name]:.4f} V against the settled "
                             f"{levels[name]:.4f} V")
    return held


def buffer_nets(netlist):
    """Every node of fo4_buf between the ring and CKOUT, as nets of the bench."""
    _, body = subckt(netlist, "fo4_buf")
    return {node: BUFFER_PORTS.get(node, f"{BUFFER}.{node}") for node in buffer_directions(buffer_cells(body))}


def buffer_cells(body):
    """(instance, input, output, cell) of every kit inverter of fo4_buf."""
    cells = []
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and fields[-1].upper().startswith("INV"):
            if len(fields) != 6:
                raise NoiseError(f"fo4_buf line {line!r} is not an inverter VSS VDD A Y")
            cells.append((fields[0].lower(), fields[3], fields[4], fields[5]))
    if not cells:
        raise NoiseError("fo4_buf holds no kit inverter")
    return cells


def buffer_directions(cells):
    """Each node on the way to OUT, with the way it moves when OUT rises (+1 rise, -1 fall)."""
    directions = {"OUT": 1}
    waiting = ["OUT"]
    while waiting:
        node = waiting.pop()
        for _, source, output, _ in cells:
            if output == node and source not in BUFFER_PORTS and source not in directions:
                directions[source] = -directions[node]
                waiting.append(source)
    if len(directions) < 2:
        raise NoiseError("no inverter of fo4_buf drives OUT")
    return directions


def buffer_edges(run, netlist, reference, period, vdd):
    """Threshold time, slewing window and drivers' input levels of every buffer node at one CKOUT rise.

    The rise is the first after reference, which comes before any kick.
    """
    _, body = subckt(netlist, "fo4_buf")
    cells = buffer_cells(body)
    directions = buffer_directions(cells)
    nets = buffer_nets(netlist)
    t = run["time"]
    rises = measure.crossings(t, run[f"v({nets['OUT']})"], vdd / 2, "rise")
    rises = rises[rises > reference]
    if rises.size == 0 or rises[0] > FIRST_KICK:
        raise NoiseError("CKOUT does not rise in the unkicked cycle")
    edge = rises[0]
    found = {}
    for node, direction in directions.items():
        wave = run[f"v({nets[node]})"]
        kind = "rise" if direction > 0 else "fall"
        middle = measure.crossings(t, wave, vdd / 2, kind)
        middle = middle[middle <= edge + 1e-15]
        start = measure.crossings(t, wave, vdd * (EDGE_START if direction > 0 else 1 - EDGE_START), kind)
        if middle.size == 0 or start.size == 0:
            raise NoiseError(f"buffer node {node} does not cross before CKOUT rises")
        start = start[start <= middle[-1]]
        if start.size == 0 or middle[-1] - start[-1] > period / 2:
            raise NoiseError(f"buffer node {node} has no edge before its threshold")
        drivers = []
        for instance, source, output, cell in cells:
            if output == node:
                level = float(np.interp(middle[-1], t, run[f"v({nets.get(source, BUFFER_PORTS.get(source))})"]))
                drivers.append((instance, cell, level))
        found[node] = {"time": middle[-1], "window": middle[-1] - start[-1], "drivers": drivers}
    return found


def buffer_noise(corner, edges, vdd):
    """Edge jitter of CKOUT's rise from fo4_buf's own devices.

    Each driver of a node is a copy held at its input's level and with its output at the threshold,
    its current sensed into a noiseless sum; the node's edge moves by the charge of their white noise
    over its window, over the net current that slews it.
    """
    lines = ["vdd vdd 0 {vdd}", "vin nin 0 dc 0 ac 1", "rin nin 0 1k noisy=0"]
    senses, owners = [], []
    for node, edge in edges.items():
        for instance, cell, level in edge["drivers"]:
            index = len(senses)
            lines += [f"va{index} a{index} 0 {level:.6f}", f"vy{index} y{index} 0 {vdd / 2:.6f}",
                      f"vs{index} y{index} o{index} 0", f"xcell{index} 0 vdd a{index} o{index} {cell}"]
            senses.append(f"vs{index}")
            owners.append(node)
    previous = "0"
    for index, sense in enumerate(senses):
        lines.append(f"hsum{index} sum{index} {previous} {sense} 1")
        previous = f"sum{index}"
    lines.append(NOISE_OPTION)
    data = corner.folder / "noise_buffer.dat"
    prints = [f"let drive{index}={sense}#branch" for index, sense in enumerate(senses)]
    analysis = "\n".join(["op"] + prints + [f"print {' '.join(f'drive{index}' for index in range(len(senses)))}",
                                           f"noise v({previous}) vin {NOISE_POINTS} 1", "setplot noise1",
                                           f"wrdata {data} all"])
    run = spice.run(corner, "noise_buffer", "\n".join(lines), analysis=analysis)
    columns = noise_columns(data)
    frequency = columns["frequency"]
    variance, rows = 0.0, []
    for node in edges:
        density, current = 0.0, 0.0
        for index, owner in enumerate(owners):
            if owner != node:
                continue
            key = f"drive{index}"
            if key not in run.values:
                raise NoiseError(f"the buffer fixture printed no {key}")
            # the sense current flows from the held output into the cell
            current -= run.values[key]
            white, _ = budget.split_flicker(frequency, summed_noise(columns, rf"onoise_[a-z]\.xcell{index}\.[a-z0-9]+"),
                                            FLICKER_LOW, FLICKER_HIGH, WHITE)
            density += white
        sigma = budget.edge_jitter(density, edges[node]["window"], current)
        variance += sigma ** 2
        rows.append((node, sigma, edges[node]["window"], current))
    return math.sqrt(variance), rows, run.cpu_s


def band_switch_noise(corner, band, level, devices):
    """Noise current that each band unit (switch, capacitor and bias resistor) drives into its ring node.

    The ring node is held at level and the unit's current sensed; a unit whose switch is off still
    carries its resistor's noise.
    """
    _, body = subckt(corner.netlist.read_text(), "vco_cell")
    switches = [device for device in devices if device[2].upper().startswith("B[")]
    if not switches:
        raise NoiseError("vco_cell holds no band switch")
    lines = ["vdd vdd 0 {vdd}", f"vnode node 0 {level:.6f}", "vin nin 0 dc 0 ac 1", "rin nin 0 1k noisy=0"]
    senses = []
    for name, drain, gate, source, bulk, model, parameters in switches:
        bit = int(gate[2:-1])
        on = (band >> bit) & 1
        index = len(senses)
        ring = None
        for line in body.splitlines():
            fields = line.split()
            if len(fields) >= 4 and fields[0][0] in "CR" and drain in fields[1:3]:
                other = fields[2] if fields[1] == drain else fields[1]
                if other in ("OUTP", "OUTN"):
                    ring = other
                    lines.append(f"{fields[0]}u{index} o{index} x{index} {' '.join(fields[3:])}")
                elif other == "VSS":
                    lines.append(f"{fields[0]}u{index} x{index} 0 {' '.join(fields[3:])}")
        if ring is None:
            raise NoiseError(f"band switch {name} reaches no ring node")
        lines += [f"vs{index} node o{index} 0", f"vg{index} g{index} 0 {'{vdd}' if on else '0'}",
                  f"n{name}u{index} x{index} g{index} 0 0 {model} {parameters}"]
        senses.append(f"vs{index}")
    previous = "0"
    for index, sense in enumerate(senses):
        lines.append(f"hsum{index} sum{index} {previous} {sense} 1")
        previous = f"sum{index}"
    lines.append(NOISE_OPTION)
    data = corner.folder / "noise_band.dat"
    run = spice.run(corner, "noise_band", "\n".join(lines),
                    analysis=f"noise v({previous}) vin {NOISE_POINTS} 1\nsetplot noise1\nwrdata {data} all")
    columns = noise_columns(data)
    density = summed_noise(columns, r"onoise_[a-z0-9.]+u[0-9]+")
    return columns["frequency"], density, len(senses), run.cpu_s


def vco_bias_noise(corner, levels, bias_lines, vctrl, devices, means, sensitivity_p, sensitivity_n):
    """Frequency noise of vco_bias and of cgm_bias through VSP and VSN, and the K_vco that the ISF predicts.

    vco_bias sits at its operating point with the ring's starving stacks as its load and the held
    cgm_bias behind VBN and VBC, and a noiseless output sums sensitivity_p v(VSP) +
    sensitivity_n v(VSN) in Hz/V. The stacks' noise is the ring's and is left out.
    """
    stacks = [device for device in devices if device[2] in ("VSP", "VSN")]
    held, _ = held_bias(corner, bias_lines)
    lines = ["vdd vdd 0 {vdd}", held,
             f"vctl vctrl 0 dc {vctrl:.6f} ac 1", "ven_src en_src 0 0", "xen 0 vdd en_src en INVx2_ASAP7_75t_L",
             "xbias vdd 0 vctrl vbn vbc en vsp vsn vco_bias",
             "cwsp vsp 0 {cwire*cscale}", "cwsn vsn 0 {cwire*cscale}",
             f"vtop top 0 {means['top']:.6f}", f"vbot bot 0 {means['bot']:.6f}"]
    for stage in range(STAGES):
        for name, drain, gate, source, bulk, model, parameters in stacks:
            terminals = []
            for port in (drain, gate, source, bulk):
                terminals.append({"VDD": "vdd", "VSS": "0", "VSP": "vsp", "VSN": "vsn", "top": "top",
                                  "bot": "bot"}.get(port, f"{port}{stage}"))
            lines.append(f"n{name}s{stage} {' '.join(terminals)} {model} {parameters}")
    lines.append(f"eout out 0 poly(2) vsp 0 vsn 0 0 {sensitivity_p:.6e} {sensitivity_n:.6e}")
    lines += [NOISE_OPTION, HELD_OPTION]
    data = corner.folder / "noise_vco_bias.dat"
    line = corner.folder / "noise_vbc.dat"
    analysis = (f"op\n{HELD_PRINT}\nnoise v(out) vctl {NOISE_POINTS} 1\nsetplot noise1\nwrdata {data} all\n"
                f"noise v(vbc) vctl {NOISE_POINTS} 1\nsetplot noise3\nwrdata {line} all")
    try:
        run = spice.run(corner, "noise_vco_bias", "\n".join(lines), analysis=analysis)
    except spice.SimulationError:
        if not loop.no_operating_point(corner, "noise_vco_bias"):
            raise
        # At tt the held bias with this load has no operating point from source stepping alone, and
        # it has one from the levels that vco_bias and the stacks take with VBN and VBC held.
        print("noise_vco_bias: no operating point; repeating from vco_bias's levels with VBN and VBC held")
        start = vco_bias_levels(corner, levels, lines[2:])
        run = spice.run(corner, "noise_vco_bias", "\n".join(lines[:2] + start + lines[2:]), analysis=analysis)
    held_levels(run, levels)
    columns = noise_columns(data)
    own = summed_noise(columns, r"onoise_[a-z]\.xbias\.[a-z0-9]+")
    behind = summed_noise(columns, r"onoise_[a-z]\.xcgm\.[a-z0-9]+")
    gain = columns["onoise_spectrum"][0] / columns["inoise_spectrum"][0]
    vbc = noise_columns(line)
    if not np.array_equal(vbc["frequency"], columns["frequency"]):
        raise NoiseError("the VBC noise run has its own frequencies")
    vbc_noise = summed_noise(vbc, r"onoise_[a-z]\.xcgm\.[a-z0-9]+")
    return columns["frequency"], own, behind, vbc_noise, gain, run.cpu_s


def vco_bias_levels(corner, levels, load):
    """Nodesets of vco_bias's nodes and its load's, from an operating point with VBN and VBC held by
    sources at the settled levels."""
    body = [f"vbnsrc vbn 0 {levels['vbn']:.6f}", f"vbcsrc vbc 0 {levels['vbc']:.6f}", "vdd vdd 0 {vdd}"]
    body += [line for line in load if line not in (NOISE_OPTION, HELD_OPTION) and not line.startswith("eout ")]
    run = spice.run(corner, "noise_vco_bias_levels", "\n".join(body), save=["all"], analysis="tran 1p 2p")
    start = {}
    for name, values in run.data.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if node.startswith("xbias.") or node in ("vsp", "vsn") or re.fullmatch(r"[pn]mid\d+", node):
            start[node] = values[0]
    if not any(node.startswith("xbias.") for node in start):
        raise NoiseError("the vco_bias operating point gave no node of vco_bias")
    return spice.nodeset_lines(start, "")


def charging_noise(corner, levels, vbc_frequency, vbc_noise):
    """Charging current at TRIM, its white noise and its noise above that level.

    ichg_dac drives a held hold voltage from VBC held at the settled level, and `.noise` from that
    source gives both its own noise and its gain from VBC. cgm_bias's noise at VBC, read in the
    vco_bias fixture (where VBC carries vco_bias's gates, not the DAC's), passes at that gain.
    The held cgm_bias with ichg_dac behind it finds no operating point at ff.
    """
    lines = ["vip vdd 0 {vdd}", "vbench vbench 0 {vdd}", f"vbc vbc 0 dc {levels['vbc']:.6f} ac 1"]
    for net, bit in zip(["t4", "t3", "t2", "t1", "t0", "stepy"], loop.bits(TRIM, 5) + [0]):
        lines += [f"v{net}src {net}src 0 {'0' if bit else '{vdd}'}",
                  f"x{net}drv 0 vbench {net}src {net} INVx1_ASAP7_75t_L"]
    # The DAC's off stacks leave middle nodes with no DC path, and at ff the operating point then
    # has no solution. 1 Tohm on every node draws picoamps against the charging current's 13 uA
    # and adds no noise that the budget could see.
    lines += ["xdac vdd 0 vbc t4 t3 t2 t1 t0 stepy ich ichg_dac", "vic ich hold 0", f"vhold hold 0 {HOLD_LEVEL}",
              "hout out 0 vic 1", NOISE_OPTION, ".option rshunt=1e12"]
    data = corner.folder / "noise_dac.dat"
    analysis = (f"op\nlet charging=vic#branch\nprint charging\nnoise v(out) vbc {NOISE_POINTS} 1\n"
                f"setplot noise1\nwrdata {data} all")
    run = spice.run(corner, "noise_dac", "\n".join(lines), analysis=analysis)
    if "charging" not in run.values:
        raise NoiseError("the charging-current fixture printed no current")
    columns = noise_columns(data)
    frequency = columns["frequency"]
    if not np.array_equal(frequency, vbc_frequency):
        raise NoiseError("the charging-current fixture and the VBC noise have different frequencies")
    own = summed_noise(columns, r"onoise_[a-z]\.xdac\.[a-z0-9]+")
    gain = columns["onoise_spectrum"] / columns["inoise_spectrum"]
    behind = gain ** 2 * vbc_noise
    # cgm_bias's servo shapes the slow part, which is not A + B/f, so the part above the white
    # level is kept as a table
    total = own + behind
    white = float(np.interp(WHITE, frequency, total))
    slow = np.maximum(total - white, 0.0)
    share = float(np.interp(OFFSET, frequency, behind / total))
    return abs(run.values["charging"]), white, (frequency, slow), share, run.cpu_s


def amplifier_noise(corner, levels, common_mode, vctrl):
    """Input-referred noise of the OTA and its gm1/Cc, balanced with OUT at the ring's VCTRL."""
    amp_levels = {"vbn": levels["vbn"], "vbc": levels["vbc"], "vpre": levels["vpre"]}
    body = ota.deck("ota_fixture.sp", **ota.levels_for(amp_levels, common_mode))
    sweep = spice.run(corner, "noise_ota_dc", body + f"vinp inp_src 0 {common_mode}\nvpre_drive pre 0 0\n"
                      f"{NOISE_OPTION}\n", save=["v(out)", "v(inp)"],
                      analysis=f"dc vinp {common_mode - BALANCE_SPAN:.6f} {common_mode + BALANCE_SPAN:.6f} "
                               f"{BALANCE_STEP:.3e}")
    out, drive = sweep["v(out)"], sweep["v(inp)"]
    if not out.min() < vctrl < out.max():
        raise NoiseError(f"the amplifier's OUT spans {out.min():.3f} to {out.max():.3f} V, not {vctrl:.3f} V")
    # no DC current flows into the input's capacitor, so INP follows its source
    order = np.argsort(out)
    balanced = float(np.interp(vctrl, out[order], drive[order]))
    static = {"offset_v": balanced - common_mode}
    response = ota.response(corner, amp_levels, common_mode, static, "noise_ota")
    data = corner.folder / "noise_ota.dat"
    noisy = body + f"vinp inp_src 0 dc {balanced:.7f} ac 1\nvpre_drive pre 0 0\n{NOISE_OPTION}\n"
    run = spice.run(corner, "noise_ota", noisy, analysis=f"noise v(out) vinp {NOISE_POINTS} 1\n"
                                                       f"setplot noise1\nwrdata {data} all")
    columns = noise_columns(data)
    density = summed_noise(columns, r"onoise_[a-z]\.xota\.[a-z0-9]+")
    gain = columns["onoise_spectrum"] / columns["inoise_spectrum"]
    return (columns["frequency"], density / gain ** 2, response["gm_over_cc"],
            sweep.cpu_s + response["cpu_s"] + run.cpu_s)


# the budget

SOURCES = ("ring devices, thermal", "ring devices, flicker", "starving sources, thermal",
           "starving sources, flicker", "band switches", "vco_bias", "cgm_bias", "fo4_buf", "amplifier",
           "converter", "charging current, slow")


def write_spectra(folder, grid, spectra, free_running):
    """L(f) in dBc/Hz of every source in the loop, their sum and the ring alone, 10 kHz to 100 MHz."""
    keep = np.nonzero((grid >= 1e4) & (grid <= 1e8))[0][::20]
    columns = dict(spectra)
    columns["total"] = sum(spectra.values())
    columns["ring alone"] = free_running
    with open(folder / "phase_noise.csv", "w") as handle:
        handle.write("offset_hz," + ",".join(name.replace(",", "") for name in columns) + "\n")
        for index in keep:
            levels = [budget.single_sideband_dbc(values[index:index + 1])[0] for values in columns.values()]
            handle.write(f"{grid[index]:.6e}," + ",".join(f"{level:.3f}" for level in levels) + "\n")


def main():
    corner = spice.Corner.from_env()
    print(f"noise at {corner.name}: the ring at {TARGET / 1e9:.1f} GHz; every jitter and phase noise "
          "below is an estimate from simulated sensitivities and device noise (schematic)")
    bias_lines = vco.settled_bias(corner)
    levels = bias_levels(bias_lines)

    band, vctrl, kvco = operating_point(corner, bias_lines)
    print(f"operating point: band {band}, VCTRL {vctrl:.4f} V for {TARGET / 1e9:.1f} GHz, "
          f"K_vco {kvco / 1e9:.3f} GHz/V (probe runs, schematic)")

    stages = ring_nets()
    run, fit, sensitivity = measure_isf(corner, band, vctrl, bias_lines, stages)
    f0 = 1.0 / fit.period
    ratio = linearity(corner, band, vctrl, bias_lines, stages, fit, *sensitivity["ring"])
    ring_phases, ring_values = sensitivity["ring"]
    for label, (phases, values) in sensitivity.items():
        print(f"isf of {label}: mean {isf.mean(phases, values) * 1e-15:+.5f}, rms "
              f"{isf.rms(phases, values) * 1e-15:.5f} rad/fC over {phases.size} kicks")

    t = run["time"]
    start = fit.reference
    whole = start + fit.period * math.floor((FIRST_KICK - start) / fit.period)
    power = measure.power_mw(t, run["i(vring)"], corner.vdd, start, whole) * 1e-3

    devices = cell_devices(corner.netlist.read_text(), "vco_cell")
    levels_at = stage_levels(run, stages, fit.reference, fit.period)
    white, flicker, conductance, fixture_cpu = device_fixtures(corner, levels_at, devices)
    nodes = node_isf(sensitivity)
    effective = effective_isf(devices, nodes)
    missing = [name for name in white if name not in effective]
    if missing:
        raise NoiseError(f"no effective ISF for {', '.join(missing)}")

    rates = {source: 0.0 for source in SOURCES[:4]}
    for device in devices:
        name = device[0]
        if name not in white:
            continue
        group = "starving sources" if is_stack(device) else "ring devices"
        rates[f"{group}, thermal"] += STAGES * budget.white_rate(effective[name], white[name])
        rates[f"{group}, flicker"] += STAGES * budget.flicker_rate(effective[name], flicker[name])
    print(f"device fixtures: {len(white)} devices at {INSTANTS} instants, {fixture_cpu:.1f} s of CPU")

    # a change of VSP or VSN moves every stage's stack current, and its charge into top or bot.
    # These weights set the mix of VSP and VSN, and they predict a K_vco 10 to 16 % below the
    # probes'. vco_bias's devices reach VSP and VSN through the same mirrors as VCTRL, so their
    # noise is scaled by the ratio of the two.
    sensitivity_p = sensitivity_n = 0.0
    for name, drain, gate, *_ in devices:
        if name in conductance:
            share = STAGES * float(np.mean(nodes[drain] * conductance[name])) / (2.0 * math.pi)
            if gate == "VSP":
                sensitivity_p += share
            else:
                sensitivity_n += share
    means = {port: float(np.mean(levels_at[port])) for port in ("top", "bot", "OUTP")}
    bias_frequency, bias_density, behind_density, vbc_noise, kvco_isf, bias_cpu = vco_bias_noise(
        corner, levels, bias_lines, vctrl, devices, means, sensitivity_p, sensitivity_n)
    print(f"vco_bias fixture: VSP moves the ring by {sensitivity_p / 1e9:+.3f} GHz/V and VSN by "
          f"{sensitivity_n / 1e9:+.3f} GHz/V; K_vco from the ISF {kvco_isf / 1e9:.3f} GHz/V against "
          f"{kvco / 1e9:.3f} GHz/V from the probes; cgm_bias held behind VBN and VBC with its switched "
          f"capacitors as resistors; {bias_cpu:.1f} s of CPU")

    band_frequency, band_density, units, band_cpu = band_switch_noise(corner, band, means["OUTP"], devices)
    band_rate = STAGES * budget.coloured_rate(nodes["OUTP"], band_frequency, band_density, 1.0 / fit.period)
    print(f"band switch fixture: {units} units a stage (switch, capacitor and bias resistor) at band {band}, "
          f"{math.sqrt(float(np.interp(1.0 / fit.period, band_frequency, band_density))) * 1e12:.3f} pA/rtHz "
          f"a stage at f0, {band_cpu:.1f} s of CPU")

    edges = buffer_edges(run, corner.netlist.read_text(), fit.reference, fit.period, corner.vdd)
    buffer_sigma, buffer_rows, buffer_cpu = buffer_noise(corner, edges, corner.vdd)
    for node, sigma, window, current in buffer_rows:
        print(f"fo4_buf node {node}: {window * 1e12:.2f} ps from {EDGE_START:.0%} to threshold, "
              f"{current * 1e6:+.2f} uA slewing it, edge jitter {sigma * 1e15:.1f} fs")
    print(f"fo4_buf: CKOUT edge jitter {buffer_sigma * 1e15:.1f} fs, {buffer_cpu:.1f} s of CPU")

    charging, charging_density, (slow_frequency, slow_density), behind_share, dac_cpu = charging_noise(
        corner, levels, bias_frequency, vbc_noise)
    period_ref = 1.0 / corner.fref
    hold = charging * (period_ref - TAU_GUESS) / (loop.C1 * corner.params["cscale"])
    amp_frequency, amp_density, gm_over_cc, amp_cpu = amplifier_noise(corner, levels, hold, vctrl)
    print(f"charging current {charging * 1e6:.3f} uA at TRIM {TRIM}, white noise "
          f"{math.sqrt(charging_density) * 1e12:.3f} pA/rtHz, above it "
          f"{math.sqrt(float(np.interp(FLICKER_LOW, slow_frequency, slow_density))) * 1e12:.3f} pA/rtHz at 1 kHz "
          f"and {math.sqrt(float(np.interp(OFFSET, slow_frequency, slow_density))) * 1e12:.3f} at 1 MHz "
          f"({behind_share:.0%} of the noise at 1 MHz from cgm_bias), {dac_cpu:.1f} s of CPU; "
          f"amplifier at "
          f"{hold:.3f} V common mode, gm1/Cc {gm_over_cc:.4g} /s, input noise "
          f"{math.sqrt(float(np.interp(1e6, amp_frequency, amp_density))) * 1e9:.2f} nV/rtHz at 1 MHz, "
          f"{amp_cpu:.1f} s of CPU")

    grid = budget.frequency_grid(f0)
    highpass = budget.loop_highpass(grid, LOOP_BANDWIDTH)
    own = {
        "ring devices, thermal": budget.ring_spectrum(grid, rates["ring devices, thermal"], 0.0),
        "ring devices, flicker": budget.ring_spectrum(grid, 0.0, rates["ring devices, flicker"]),
        "starving sources, thermal": budget.ring_spectrum(grid, rates["starving sources, thermal"], 0.0),
        "starving sources, flicker": budget.ring_spectrum(grid, 0.0, rates["starving sources, flicker"]),
        "band switches": budget.ring_spectrum(grid, band_rate, 0.0),
        "vco_bias": (2.0 * math.pi * kvco / kvco_isf) ** 2 * budget.tabulated(grid, bias_frequency, bias_density,
                                                                              grid[-1]),
        "cgm_bias": (2.0 * math.pi * kvco / kvco_isf) ** 2 * budget.tabulated(grid, bias_frequency, behind_density,
                                                                              grid[-1]),
    }
    converter = budget.converter_density(charging_density, period_ref, loop.C1 * corner.params["cscale"],
                                         loop.C2 * corner.params["cscale"], COMPARISON_CYCLES * period_ref,
                                         corner.temp + 273.15)
    control = {
        "amplifier": budget.tabulated(grid, amp_frequency, amp_density, f0 / 2),
        "converter": np.full(grid.size, converter),
        "charging current, slow": budget.charging_slow_density(
            grid, budget.tabulated(grid, slow_frequency, slow_density, grid[-1]), charging, hold,
            COMPARISON_CYCLES / 2 * period_ref),
    }
    spectra = {name: budget.phase_spectrum(grid, values * highpass) for name, values in own.items()}
    spectra.update({name: budget.phase_spectrum(grid, budget.control_spectrum(
        grid, values, gm_over_cc, kvco, LOOP_BANDWIDTH)) for name, values in control.items()})
    # the output buffer sits after the ring, outside the loop, and adds its jitter to every edge
    spectra["fo4_buf"] = budget.edge_phase_noise(grid, buffer_sigma, f0)
    if set(spectra) != set(SOURCES):
        raise NoiseError(f"the budget holds {sorted(spectra)}, not {sorted(SOURCES)}")
    jitters = {name: budget.period_jitter(grid, values, f0) for name, values in spectra.items()}
    # the white rates' closed form, as a check of the integral
    closed = budget.white_period_jitter(rates["ring devices, thermal"], f0)

    free_running = budget.phase_spectrum(grid, sum(own.values()))
    at = int(np.argmin(np.abs(grid - OFFSET)))
    level = float(budget.single_sideband_dbc(free_running[at:at + 1])[0])
    merit = budget.figure_of_merit(level, f0, grid[at], power)
    write_spectra(corner.folder, grid, spectra, free_running)

    total = budget.total_jitter(jitters)
    print("period jitter by source (estimate):")
    print(f"  {'source':28s} {'jitter (ps)':>12s} {'share (%)':>10s}")
    for name, sigma, share in budget.shares(jitters):
        print(f"  {name:28s} {sigma * 1e12:12.4f} {share * 100:10.1f}")
    print(f"  {'total':28s} {total * 1e12:12.4f} {100.0:10.1f}")
    print(f"ring thermal by the closed form {closed * 1e12:.4f} ps against {jitters['ring devices, thermal'] * 1e12:.4f} ps "
          "by the integral")
    print("every block of the clock path is in the budget: the ring's devices and band switches, vco_bias, "
          "cgm_bias (held, its switched capacitors as resistors), fo4_buf to CKOUT, the amplifier, the "
          "converter's holds and the charging current's slow noise between the X and Y phases")
    print(f"f0_ghz = {f0 / 1e9:.4f}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"band = {band}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"kvco_isf_ghz_per_v = {kvco_isf / 1e9:.4f}")
    print(f"isf_rms_per_fc = {isf.rms(ring_phases, ring_values) * 1e-15:.5f}")
    print(f"isf_dc_per_fc = {isf.mean(ring_phases, ring_values) * 1e-15:.5f}")
    print(f"linearity_ratio = {ratio:.4f}")
    print(f"ring_power_mw = {power * 1e3:.4f}")
    print(f"phase_noise_1mhz_dbc = {level:.2f}")
    print(f"fom_db = {merit:.2f}")
    for name, sigma in jitters.items():
        key = re.sub(r"[^a-z]+", "_", name.lower()).strip("_")
        print(f"jitter_{key}_ps = {sigma * 1e12:.4f}")
    print(f"period_jitter_ps = {total * 1e12:.4f}")


if __name__ == "__main__":
    try:
        with spice.timed("noise"):
            main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)

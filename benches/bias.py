import sys

from celfvc import currents, measure, spice
from celfvc.once import once

TRIM = 16
ENABLE = 1e-9
SETTLE_LIMIT = 50e-9
SETTLE_TOLERANCE = 0.002
# windows of the characterisation run, whole REF periods after EN
FIRST = (201e-9, 241e-9)
STEP_ON = 242e-9
SECOND = (249e-9, 261e-9)
HOLD_HIGH = 262e-9
THIRD = (269e-9, 281e-9)
END = 281e-9
# the temperature runs and settled() start cold as well and read their last periods. settled()
# ends SETTLED_PHASE, a quarter period, after a rising edge of REF, and the decks that take its
# state start in that phase of REF. At 241 ns Ic was still 0.36 % below its final value at tt,
# and at 401 ns 0.005 %.
SETTLED_PHASE = 1e-9
SETTLED_END = 400e-9 + SETTLED_PHASE
SETTLED_DRIFT = 5e-4
# At ss, 0.665 V and -40 C the servo slews VBC from VDD more slowly, and Ic still moved 0.65 % over
# the last ten periods at 401 ns. A settled run that has not settled is repeated once this long.
SETTLED_LONGER = 800e-9 + SETTLED_PHASE
TEMPERATURE_END = 241e-9
HEADROOM = 0.125
LOAD_OHMS = 1e3
STATE = ("vbn", "vbp", "vbc", "vpre")
COLD = -40.0
HOT = 125.0

# Newton now and then stalls at a fast edge of the kit inverters. A run that stalls is repeated
# with a smaller step limit and a tighter charge tolerance, in this order.
ATTEMPTS = (("20p", "1e-17"), ("10p", "1e-17"), ("5p", "1e-18"))
# the temperature runs read a mean current only, and a longer step limit halves their cost
COARSE = (("40p", "1e-17"),) + ATTEMPTS
# With EN low at -40 C the off unit stacks leave nodes set by leakage alone, and the
# operating point needs more Newton iterations than the default to find them.
ITERATIONS = ".option itl1=2000 itl2=2000"


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def driven(net, wave):
    """A logic input from a source through a kit inverter, so the source is inverted."""
    return [f"v{net}src {net}src 0 {wave}",
            f"x{net}drv 0 vbench {net}src {net} INVx1_ASAP7_75t_L"]


def static(net, level):
    return driven(net, "0" if level else "{vdd}")


def common(period):
    """Supplies, REF, EN rising at ENABLE, cgm_bias and its loads."""
    half = period / 2
    lines = ["vip vdd 0 {vdd}",
             "vbench vbench 0 {vdd}",
             f"vrefsrc refsrc 0 pulse(0 {{vdd}} {half:.6e} 20p 20p {half - 20e-12:.6e} {period:.6e})",
             "xrefdrv 0 vbench refsrc ref INVx2_ASAP7_75t_L"]
    lines += driven("en", f"pwl(0 {{vdd}} {ENABLE:.6e} {{vdd}} {ENABLE + 20e-12:.6e} 0)")
    lines.append("xbias vdd 0 ref en vbn vbp vbc vpre cgm_bias")

    # Newton starts from the levels of time zero, EN low and the bias off. Without them the
    # operating point at ss, 0.665 V and -40 C with ichg_dac in the deck is NaN at every node after
    # gmin and source stepping, and REF's levels alone do not help.
    lines.append(".nodeset v(en)=0 v(ref)={vdd} v(refsrc)=0 v(vbn)=0 v(vbp)={vdd} v(vbc)={vdd}")

    # consumers: unit stacks on VBN and VBP, one of each held at mid-rail and measured
    lines += ["vib ibd 0 {vdd/2}", "nibt ibd vbn ibm 0 nmos_lvt l=20n nfin=2",
              "nibb ibm vbn 0 0 nmos_lvt l=20n nfin=2", "cibm ibm 0 {cwire*cscale}",
              "vipb ipd 0 {vdd/2}", "nipb ipd vbp ipm vdd pmos_lvt l=20n nfin=2",
              "nipt ipm vbp vdd vdd pmos_lvt l=20n nfin=2", "cipm ipm 0 {cwire*cscale}",
              "nlnt vdd vbn lnm 0 nmos_lvt l=20n nfin=6", "nlnb lnm vbn 0 0 nmos_lvt l=20n nfin=6",
              "clnm lnm 0 {cwire*cscale}",
              "nlpb 0 vbp lpm vdd pmos_lvt l=20n nfin=6", "nlpt lpm vbp vdd vdd pmos_lvt l=20n nfin=6",
              "clpm lpm 0 {cwire*cscale}"]

    # one PMOS unit stack on VBC into 0.42 V gives Iu. With EN low its middle is tied to VDD,
    # because at -40 C the operating point finds no solution with the middle between two off devices.
    lines += ["viu iud 0 0.42", "niub iud vbc ium vdd pmos_lvt l=20n nfin=2",
              "niut ium vbc vdd vdd pmos_lvt l=20n nfin=2", "cium ium 0 {cwire*cscale}",
              "nizt ium en vdd vdd pmos_lvt l=20n nfin=1"]
    return lines


def charging(trim, step_on=None, hold_high=None, vdd=None):
    """ichg_dac into an RC load at 0.42 V, with STEPY and a hold at HEADROOM below vdd where given."""
    lines = []
    for net, level in zip(["t4", "t3", "t2", "t1", "t0"], bits(trim, 5)):
        lines += static(net, level)
    if step_on is None:
        lines += static("stepy", 0)
    else:
        lines += driven("stepy", f"pwl(0 {{vdd}} {step_on:.6e} {{vdd}} {step_on + 20e-12:.6e} 0 "
                                 f"{hold_high:.6e} 0 {hold_high + 20e-12:.6e} {{vdd}})")
    drop = trim * 0.8e-6 * LOAD_OHMS
    low = 0.42 - drop
    hold = f"{low:.4f}"
    if hold_high is not None:
        high = vdd - HEADROOM - drop
        hold = f"pwl(0 {low:.4f} {hold_high:.6e} {low:.4f} {hold_high + 1e-9:.6e} {high:.4f})"
    lines += ["xdac vdd 0 vbc t4 t3 t2 t1 t0 stepy ich ichg_dac",
              "vic ich load 0",
              "cload load 0 {1p*cscale}",
              f"rload load hold {{{LOAD_OHMS:g}*rscale}}",
              f"vhold hold 0 {hold}"]
    return lines


def simulate(corner, name, lines, stop, save, temp=None, attempts=ATTEMPTS):
    body = list(lines)
    if temp is not None:
        body.append(f".temp {temp:g}")
    before = spice.children_cpu()
    for attempt, (step, charge) in enumerate(attempts):
        deck = body + [ITERATIONS, f".option chgtol={charge}", f".tran 10p {stop:.6e} 0 {step}"]
        try:
            result = spice.run(corner, name, "\n".join(deck), save=save)
        except spice.SimulationError:
            log = (corner.folder / f"{name}.log").read_text()
            stalled = "TRAN:  Timestep too small" in log and "initial timepoint" not in log
            if not stalled or attempt == len(attempts) - 1:
                raise
            print(f"{name}: Newton stalled at step limit {step}, repeating with a smaller one")
            continue
        result.cpu_s = spice.children_cpu() - before
        return result


def settling(t, result, period, final):
    """Settling times after EN of VBN, VBC, VPRE and the charging current.

    A time that reaches into the final window means that the signal still moves by more than
    the tolerance there, and the bench says so next to the figure.
    """
    names = {"vbn": "v(vbn)", "vbc": "v(vbc)", "vpre": "v(vpre)", "ic": "i(vic)"}
    return {name: currents.settling_time(t, result[vector], period, ENABLE, final, SETTLE_TOLERANCE,
                                         inside=True)
            for name, vector in names.items()}


def characterise(corner, trim=TRIM):
    """Cold start, then ICH at trim into 0.42 V, with STEPY, and HEADROOM below VDD."""
    period = 1.0 / corner.fref
    lines = common(period) + charging(trim, STEP_ON, HOLD_HIGH, corner.vdd)
    save = ["i(vib)", "i(vipb)", "i(viu)", "i(vic)"] + [f"v({node})" for node in STATE]
    result = simulate(corner, "bias", lines, END, save)
    t = result["time"]

    def mean(vector, window):
        return measure.window_mean(t, result[vector], *window)

    ic = mean("i(vic)", FIRST)
    return {
        "trim": trim,
        "settling_s": settling(t, result, period, FIRST),
        "ib_a": -mean("i(vib)", FIRST),
        "ibp_a": mean("i(vipb)", FIRST),
        "iu_a": mean("i(viu)", FIRST),
        "ic_a": ic,
        "ic_step_a": mean("i(vic)", SECOND),
        "ic_high_a": mean("i(vic)", THIRD),
        "ripple": currents.folded_ripple(t, result["i(vic)"], period, *FIRST),
        "levels": {node: mean(f"v({node})", FIRST) for node in STATE},
        "cpu_s": result.cpu_s,
    }


def at_temperature(corner, temp, name):
    """Iu after a cold start at temp, with the corner's process and supply."""
    period = 1.0 / corner.fref
    result = simulate(corner, name, common(period), TEMPERATURE_END, ["i(vib)", "i(viu)"], temp, COARSE)
    t = result["time"]
    window = (TEMPERATURE_END - 5 * period, TEMPERATURE_END)
    early = (window[0] - 5 * period, window[0])
    iu = measure.window_mean(t, result["i(viu)"], *window)
    return {"ib_a": -measure.window_mean(t, result["i(vib)"], *window), "iu_a": iu,
            "iu_drift": (iu - measure.window_mean(t, result["i(viu)"], *early)) / iu,
            "cpu_s": result.cpu_s}


def bias_nodes(netlist):
    """Names of the nodes inside cgm_bias, read from the corner's netlist."""
    nodes, ports, inside = set(), set(), False
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "cgm_bias"
            if inside:
                ports = {port.lower() for port in fields[2:]}
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "NnCcRr":
            count = 4 if fields[0][0] in "Nn" else 2
            nodes.update(node.lower() for node in fields[1:1 + count])
    nodes -= ports
    if not nodes:
        raise spice.SimulationError(f"no cgm_bias subcircuit in {netlist}")
    return sorted(nodes)


def settled(corner, trim=16):
    """settled_run(), once a job."""
    return once("bias_settled", lambda: settled_run(corner, trim), (corner.name, trim))


def settled_run(corner, trim):
    """Settled node voltages of cgm_bias and the charging current at trim, after a cold start.

    Ports come as VBN, VBP, VBC and VPRE, the nodes inside cgm_bias by their own names
    (xs, x2, vbci, ...), and the current into 0.42 V as ic_a. The run ends SETTLED_PHASE after
    a rising edge of REF, so a deck that starts with REF high and lets it fall SETTLED_PHASE
    before half a period takes the switched-capacitor nodes at their own phase.
    """
    try:
        return settled_for(corner, trim, SETTLED_END)
    except measure.MeasurementError as error:
        print(f"bias_settled: {error} at {SETTLED_END * 1e9:.0f} ns; repeating to {SETTLED_LONGER * 1e9:.0f} ns")
    return settled_for(corner, trim, SETTLED_LONGER)


def settled_for(corner, trim, end):
    period = 1.0 / corner.fref
    save = ["i(vic)"] + [f"v({node})" for node in STATE]
    save += [f"v(xbias.{node})" for node in bias_nodes(corner.netlist)]
    run_name = "bias_settled" if end == SETTLED_END else "bias_settled_longer"
    result = simulate(corner, run_name, common(period) + charging(trim), end, save)
    t = result["time"]
    state = {}
    for name, values in result.data.items():
        node = name[2:-1]
        if node in STATE:
            state[node.upper()] = float(values[-1])
        elif node.startswith("xbias."):
            state[node[len("xbias."):]] = float(values[-1])
    if not {"VBN", "VBP", "VBC", "VPRE", "xs", "x2"} <= state.keys() or "i(vic)" not in result.data:
        raise spice.SimulationError("bias_settled wrote no bias node voltages or no charging current")

    # the last ten periods must agree, or the bias has not settled in the run
    window = (end - 10 * period, end)
    state["ic_a"] = measure.window_mean(t, result["i(vic)"], *window)
    means = currents.period_means(t, result["v(vbc)"], period, *window)
    if abs(means[-1] - means[0]) > SETTLE_TOLERANCE * abs(means[-1]):
        raise measure.MeasurementError(f"VBC still moves from {means[0]:.4f} to {means[-1]:.4f} V")
    means = currents.period_means(t, result["i(vic)"], period, *window)
    if abs(means[-1] - means[0]) > SETTLED_DRIFT * abs(means[-1]):
        raise measure.MeasurementError(f"Ic still moves from {means[0] * 1e6:.4f} to {means[-1] * 1e6:.4f} uA")
    state["cpu_s"] = result.cpu_s
    return state


def main():
    corner = spice.Corner.from_env()
    run = characterise(corner)
    name, slowest = currents.slowest(run["settling_s"])
    print(f"bias run at {corner.name}: cold start, EN rises at {ENABLE * 1e9:.0f} ns, TRIM {TRIM}, "
          f"{run['cpu_s']:.0f} s CPU for {END * 1e9:.0f} ns, {run['cpu_s'] / (END * 1e9):.3f} s/ns (schematic)")
    print("settling to 0.2 % of the values over the first window, after EN: " +
          ", ".join(f"{key} {value * 1e9:.0f} ns" for key, value in run["settling_s"].items()) +
          f"; limit {SETTLE_LIMIT * 1e9:.0f} ns")
    moving = [key for key, value in run["settling_s"].items() if ENABLE + value > FIRST[0]]
    if moving:
        print(f"not settled: {', '.join(moving)} (period means leave {SETTLE_TOLERANCE:.1%} of the "
              f"final value inside the window from {FIRST[0] * 1e9:.0f} to {FIRST[1] * 1e9:.0f} ns, "
              "where Ic and the ripple are read)")

    points = {}
    for temp, label in ((COLD, "bias_cold"), (HOT, "bias_hot")):
        points[temp] = at_temperature(corner, temp, label)
        print(f"temperature run at {temp:g} C, cold start: Iu {points[temp]['iu_drift'] * 100:+.3f} % "
              f"over its last 10 periods, {points[temp]['cpu_s']:.0f} s CPU (schematic)")

    ic = run["ic_a"]
    print(f"settle_ns = {slowest * 1e9:.1f}")
    for key, value in run["settling_s"].items():
        print(f"settle_{key}_ns = {value * 1e9:.1f}")
    print(f"ib_ua = {run['ib_a'] * 1e6:.4f}")
    print(f"ibp_ua = {run['ibp_a'] * 1e6:.4f}")
    print(f"iu_ua = {run['iu_a'] * 1e6:.4f}")
    print(f"ic_ua = {ic * 1e6:.4f}")
    print(f"ic_sag_pct = {100 * (ic - run['ic_high_a']) / ic:.3f}")
    print(f"headroom_v = {HEADROOM:.3f}")
    print(f"step_pct = {100 * (run['ic_step_a'] - ic) / ic:.3f}")
    print(f"ripple_pct = {100 * run['ripple']:.4f}")
    for node, value in run["levels"].items():
        print(f"{node}_v = {value:.4f}")
    print(f"iu_temp_ratio = {points[HOT]['iu_a'] / points[COLD]['iu_a']:.4f}")
    print(f"ib_temp_ratio = {points[HOT]['ib_a'] / points[COLD]['ib_a']:.4f}")


if __name__ == "__main__":
    try:
        with spice.timed("bias"):
            main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)

import sys

from celfvc import currents, measure, spice

TRIM = 16
ENABLE = 10e-9
SETTLED = 400e-9
STEP_ON = 460e-9
HOLD_HIGH = 530e-9
END = 600e-9
REPEAT = 400e-9
# bias nodes that hold state on capacitors; the temperature runs start from them
STATE = ("vbn", "vbp", "vbc", "vpre", "xbias.vbci", "xbias.cz", "xbias.x2", "xbias.xs", "xbias.vr")
LOAD_OHMS = 1e3
COLD = -40.0
HOT = 125.0

# The kit's extracted inverters hold 0.03 ohm drain resistors on nodes without capacitance,
# and Newton now and then stalls there at a REF edge. A run that stalls is repeated with a
# smaller step limit and a tighter charge tolerance, in this order.
ATTEMPTS = (("100p", "3e-17"), ("40p", "1e-17"), ("10p", "1e-18"))
# Nodes between two off devices (unused DAC units, stacks with EN low) are set by leakage
# alone, and at -40 C the operating point fails without a shunt. 10 Gohm draws at most 70 pA.
SHUNT = ".option rshunt=1e10"


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def driven(net, wave):
    """A logic input from a source through a kit inverter, so the source is inverted."""
    return [f"v{net}src {net}src 0 {wave}",
            f"x{net}drv 0 vbench {net}src {net} INVx1_ASAP7_75t_L"]


def static(net, level):
    return driven(net, "0" if level else "{vdd}")


def common(period, enable=True):
    half = period / 2
    lines = ["vip vdd 0 {vdd}",
             "vbench vbench 0 {vdd}",
             f"vrefsrc refsrc 0 pulse(0 {{vdd}} {half:.6e} 20p 20p {half - 20e-12:.6e} {period:.6e})",
             "xrefdrv 0 vbench refsrc ref INVx2_ASAP7_75t_L"]
    if enable:
        lines += driven("en", f"pwl(0 {{vdd}} {ENABLE:.6e} {{vdd}} {ENABLE + 20e-12:.6e} 0)")
    else:
        lines += static("en", 1)
    lines.append("xbias vdd 0 ref en vbn vbp vbc vpre cgm_bias")

    # consumers: unit stacks on VBN and VBP, one of each held at mid-rail and measured
    lines += ["vib ibd 0 {vdd/2}", "nibt ibd vbn ibm 0 nmos_lvt l=20n nfin=2",
              "nibb ibm vbn 0 0 nmos_lvt l=20n nfin=2", "cibm ibm 0 {cwire*cscale}",
              "vipb ipd 0 {vdd/2}", "nipb ipd vbp ipm vdd pmos_lvt l=20n nfin=2",
              "nipt ipm vbp vdd vdd pmos_lvt l=20n nfin=2", "cipm ipm 0 {cwire*cscale}"]
    for index in range(3):
        lines += [f"nlnt{index} vdd vbn lnm{index} 0 nmos_lvt l=20n nfin=2",
                  f"nlnb{index} lnm{index} vbn 0 0 nmos_lvt l=20n nfin=2",
                  f"clnm{index} lnm{index} 0 {{cwire*cscale}}",
                  f"nlpb{index} 0 vbp lpm{index} vdd pmos_lvt l=20n nfin=2",
                  f"nlpt{index} lpm{index} vbp vdd vdd pmos_lvt l=20n nfin=2",
                  f"clpm{index} lpm{index} 0 {{cwire*cscale}}"]

    # one PMOS unit stack on VBC into 0.42 V gives Iu
    lines += ["viu iud 0 0.42", "niub iud vbc ium vdd pmos_lvt l=20n nfin=2",
              "niut ium vbc vdd vdd pmos_lvt l=20n nfin=2", "cium ium 0 {cwire*cscale}"]
    return lines


def charging(trim):
    """ichg_dac into 0.42 V, then with STEPY, then into 0.55 V, each node held by an RC load."""
    lines = []
    for net, level in zip(["t4", "t3", "t2", "t1", "t0"], bits(trim, 5)):
        lines += static(net, level)
    lines += driven("stepy", f"pwl(0 {{vdd}} {STEP_ON:.6e} {{vdd}} {STEP_ON + 20e-12:.6e} 0 "
                             f"{HOLD_HIGH:.6e} 0 {HOLD_HIGH + 20e-12:.6e} {{vdd}})")
    drop = trim * 0.8e-6 * LOAD_OHMS
    low, high = 0.42 - drop, 0.55 - drop
    lines += ["xdac vdd 0 vbc t4 t3 t2 t1 t0 stepy ich ichg_dac",
              "vic ich load 0",
              "cload load 0 {1p*cscale}",
              f"rload load hold {{{LOAD_OHMS:g}*rscale}}",
              f"vhold hold 0 pwl(0 {low:.4f} {HOLD_HIGH:.6e} {low:.4f} {HOLD_HIGH + 1e-9:.6e} {high:.4f})"]
    return lines


def simulate(corner, name, lines, stop, save, temp=None):
    body = list(lines)
    if temp is not None:
        body.append(f".temp {temp:g}")
    before = spice.children_cpu()
    for attempt, (step, charge) in enumerate(ATTEMPTS):
        deck = body + [SHUNT, f".option chgtol={charge}", f".tran 10p {stop:.6e} 0 {step}"]
        try:
            result = spice.run(corner, name, "\n".join(deck), save=save)
        except spice.SimulationError:
            log = (corner.folder / f"{name}.log").read_text()
            stalled = "TRAN:  Timestep too small" in log and "initial timepoint" not in log
            if not stalled or attempt == len(ATTEMPTS) - 1:
                raise
            print(f"{name}: Newton stalled at step limit {step}, repeating with a smaller one")
            continue
        result.cpu_s = spice.children_cpu() - before
        return result


def characterise(corner, trim=TRIM):
    """Start-up, then ICH at trim into 0.42 V, with STEPY, and into 0.55 V."""
    period = 1.0 / corner.fref
    save = ["i(vib)", "i(vipb)", "i(viu)", "i(vic)", "v(vpre)", "v(load)"]
    save += [f"v({node})" for node in STATE]
    result = simulate(corner, "bias", common(period) + charging(trim), END, save)
    t = result["time"]
    first = (SETTLED, STEP_ON)
    second = (STEP_ON + 20e-9, HOLD_HIGH)
    third = (HOLD_HIGH + 20e-9, END)

    def mean(vector, window):
        return measure.window_mean(t, result[vector], *window)

    iu = mean("i(viu)", first)
    early = mean("i(viu)", (SETTLED - 100e-9, SETTLED - 50e-9))
    return {
        "trim": trim,
        "ib_a": -mean("i(vib)", first),
        "ibp_a": mean("i(vipb)", first),
        "iu_a": iu,
        "iu_drift": (iu - early) / iu,
        "ic_a": mean("i(vic)", first),
        "ic_step_a": mean("i(vic)", second),
        "ic_high_a": mean("i(vic)", third),
        "ripple": currents.folded_ripple(t, result["i(vic)"], period, *first),
        "vpre_v": mean("v(vpre)", first),
        "load_low_v": mean("v(load)", first),
        "load_high_v": mean("v(load)", third),
        "state": {node: mean(f"v({node})", first) for node in STATE},
        "cpu_s": result.cpu_s,
    }


def at_temperature(corner, temp, name, state):
    """Enabled from the start, with the bias capacitors preset to the settled state."""
    period = 1.0 / corner.fref
    lines = common(period, enable=False)
    lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in state.items()))
    result = simulate(corner, name, lines, REPEAT, ["i(vib)", "i(viu)"], temp)
    t = result["time"]
    window = (REPEAT - 100e-9, REPEAT)
    iu = measure.window_mean(t, result["i(viu)"], *window)
    early = measure.window_mean(t, result["i(viu)"], REPEAT - 150e-9, REPEAT - 100e-9)
    return {"ib_a": -measure.window_mean(t, result["i(vib)"], *window),
            "iu_a": iu, "iu_drift": (iu - early) / iu, "cpu_s": result.cpu_s}


def main():
    corner = spice.Corner.from_env()
    run = characterise(corner)
    print(f"bias run at {corner.name}: EN rises at {ENABLE * 1e9:.0f} ns, TRIM {TRIM}, loads at "
          f"{run['load_low_v']:.3f} V and {run['load_high_v']:.3f} V, Iu {run['iu_drift'] * 100:+.3f} % "
          f"from {(SETTLED - 100e-9) * 1e9:.0f} ns to the first window, {run['cpu_s']:.0f} s CPU (schematic)")

    points = {}
    for temp, name in ((COLD, "bias_cold"), (HOT, "bias_hot")):
        points[temp] = at_temperature(corner, temp, name, run["state"])
        print(f"temperature run at {temp:g} C from the settled state: Iu "
              f"{points[temp]['iu_drift'] * 100:+.3f} % over its last 150 ns, "
              f"{points[temp]['cpu_s']:.0f} s CPU (schematic)")

    ic = run["ic_a"]
    print(f"ib_ua = {run['ib_a'] * 1e6:.4f}")
    print(f"ibp_ua = {run['ibp_a'] * 1e6:.4f}")
    print(f"iu_ua = {run['iu_a'] * 1e6:.4f}")
    print(f"ic_ua = {ic * 1e6:.4f}")
    print(f"ic_sag_pct = {100 * (ic - run['ic_high_a']) / ic:.3f}")
    print(f"step_pct = {100 * (run['ic_step_a'] - ic) / ic:.3f}")
    print(f"ripple_pct = {100 * run['ripple']:.4f}")
    print(f"vpre_v = {run['vpre_v']:.4f}")
    print(f"iu_temp_ratio = {points[HOT]['iu_a'] / points[COLD]['iu_a']:.4f}")
    print(f"ib_temp_ratio = {points[HOT]['ib_a'] / points[COLD]['ib_a']:.4f}")


if __name__ == "__main__":
    try:
        with spice.timed("bias"):
            main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)

import numpy as np

from benches import vco
from celfvc import counting, measure, spice

MODULI = range(10, 17)
PERIODS = 4
MARGIN = 1.1
DELAY_FREQUENCY = 4.0e9
DELAY_MODULUS = 16
EDGE = 20e-12
RAMP = 50e-12
RELEASE = 0.3e-9
STEP = 3e-12
INCLUDES = ["spice/divider.sp"]


def codes(modulus):
    """P[3:0] and S for one modulus, P = floor(M/2) and S = M mod 2."""
    program, swallow = divmod(modulus, 2)
    return [(program >> bit) & 1 for bit in (3, 2, 1, 0)] + [swallow]


def instance(name, supply, clock, modulus, enable, output):
    """One divider with its codes tied to the rails of its own supply."""
    levels = " ".join(supply if level else "0" for level in codes(modulus))
    return f"{name} {supply} 0 {clock} {levels} {enable} {output} divider"


def clock_drive(frequency, positive, negative, supply="vbench"):
    """Complementary clock from pulses with real edges through kit inverters."""
    period = 1.0 / frequency
    width = period / 2 - EDGE
    return [f"vclkp clkp 0 pulse(0 {{vdd}} 0 {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})",
            f"vclkn clkn 0 pulse({{vdd}} 0 0 {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})",
            f"xdrvp 0 {supply} clkp {negative} INVx2_ASAP7_75t_L",
            f"xdrvn 0 {supply} clkn {positive} INVx2_ASAP7_75t_L"]


def enable_drive(net, rise=None, supply="vbench"):
    """Enable through a kit inverter, rising at rise or high from the start."""
    source = "0" if rise is None else f"pwl(0 {{vdd}} {rise:.6e} {{vdd}} {rise + EDGE:.6e} 0)"
    return [f"v{net}src {net}src 0 {source}",
            f"x{net}drv 0 {supply} {net}src {net} INVx1_ASAP7_75t_L"]


def wires(nets):
    return [f"cw{net} {net} 0 {{cwire*cscale}}" for net in nets]


def chain(frequency, modulus, stop):
    """fo4_buf, presc23 and divps from a clock, with DIV loaded by a kit gate."""
    ramp = f"pwl(0 0 {RAMP:.3e} {{vdd}})"
    lines = [f"vdiv vdiv 0 {ramp}", f"vbuf vbuf 0 {ramp}", f"vbench vbench 0 {ramp}"]
    lines += clock_drive(frequency, "inp", "inn")
    lines += enable_drive("en", RELEASE)
    lines += ["xbuf vbuf 0 inp inn ck fo4_buf",
              instance("xdut", "vdiv", "ck", modulus, "en", "div"),
              "xload 0 vbench div divload INVx2_ASAP7_75t_L"]
    lines += wires(["inp", "inn", "ck", "div", "divload"])
    # the operating point does not converge at ff with the prescaler's dynamic nodes, so
    # every run starts from a supply ramp instead; the default charge tolerance lets a step jump
    # a 20 ps edge of these femtofarad nodes, so it is set near the charge of one of them
    lines.append(".option chgtol=1e-17")
    lines.append(f".tran {STEP:.3e} {stop:.6e} uic")
    return "\n".join(lines)


def run_chain(corner, frequency, modulus, periods):
    # reset release, a prescaler cycle to the first DIV edge, the periods and a margin
    stop = RELEASE + (periods * modulus + 8) / frequency
    result = spice.run(corner, f"divider_m{modulus}_{frequency / 1e9:.2f}g", chain(frequency, modulus, stop),
                       save=["v(ck)", "v(xdut.ckp)", "v(div)", "i(vdiv)", "i(vbuf)"], includes=INCLUDES)
    level = corner.vdd / 2
    t = result["time"]
    edges = {name: measure.crossings(t, result[f"v({name})"], level) for name in ("ck", "xdut.ckp", "div")}
    edges = {name: times[times > RELEASE] for name, times in edges.items()}
    return result, edges


def miscounts(corner, frequency):
    wrong = 0
    for modulus in MODULI:
        _, edges = run_chain(corner, frequency, modulus, PERIODS)
        if edges["div"].size < 2:
            counts = []
        else:
            counts = counting.cycle_counts(edges["ck"], edges["div"])
        print(f"M {modulus}: input cycles per DIV period {[int(count) for count in counts]}")
        wrong += counting.miscounts(counts, modulus, PERIODS)
    return wrong


def delay_and_power(corner):
    """CK to DIV delay and supply power at 4 GHz, M = 16, over whole DIV periods."""
    result, edges = run_chain(corner, DELAY_FREQUENCY, DELAY_MODULUS, 2)
    div = edges["div"]
    if div.size < 3:
        raise measure.MeasurementError(f"{div.size} DIV edges at {DELAY_FREQUENCY / 1e9:g} GHz; three are needed")
    delays = counting.causal_delay([edges["ck"], edges["xdut.ckp"], div[1:]])
    t = result["time"]
    divider = -corner.vdd * measure.window_mean(t, result["i(vdiv)"], div[1], div[2])
    buffer = -corner.vdd * measure.window_mean(t, result["i(vbuf)"], div[1], div[2])
    return float(np.mean(delays)), divider, buffer


def delay(corner):
    """CK edge at the prescaler to DIV rising edge at 4 GHz and M = 16, in seconds."""
    return delay_and_power(corner)[0]


def ring_top(corner):
    """The ring's highest frequency: band 0 with VCTRL at VDD, from the vco bench's settled bias."""
    rows, _ = vco.tuning_table(corner, [0], [round(corner.vdd, 4)])
    return rows[0][2]


def main():
    corner = spice.Corner.from_env()
    top = ring_top(corner)
    test = MARGIN * top
    print(f"ring top: {top / 1e9:.4f} GHz in band 0 with VCTRL at VDD ({corner.vdd} V), vco bench deck")
    wrong = miscounts(corner, test)
    div_delay, divider_power, buffer_power = delay_and_power(corner)
    print(f"miscounts = {wrong}")
    print(f"top_ghz = {top / 1e9:.4f}")
    print(f"test_ghz = {test / 1e9:.4f}")
    print(f"div_delay_ps = {div_delay * 1e12:.2f}")
    print(f"divider_power_uw = {divider_power * 1e6:.2f}")
    print(f"buffer_power_uw = {buffer_power * 1e6:.2f}")


if __name__ == "__main__":
    with spice.timed("divider"):
        main()

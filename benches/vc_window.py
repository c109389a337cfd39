import numpy as np

from celfvc import measure, spice, window

NS = 1e-9
# VCTRL ramps 0.5 mV a nanosecond, 2 mV a REF cycle, through 50 mV either side of each threshold
LOW_RAMP = (0.15, 0.25, 40, 240)
HIGH_RAMP = (0.45, 0.55, 260, 460)
STOP = 464
ENABLE = 10

# Newton stalls now and then at a REF edge at ff; a run that stalls is repeated with gear and a
# smaller step limit
ATTEMPTS = (("trap", "50p", "1e-17"), ("gear", "20p", "1e-17"), ("gear", "10p", "1e-18"))


def vctrl_source():
    low_from, low_to, low_start, low_stop = LOW_RAMP
    high_from, high_to, high_start, high_stop = HIGH_RAMP
    points = [(0, low_from), (low_start, low_from), (low_stop, low_to), (low_stop + 10, high_from),
              (high_start, high_from), (high_stop, high_to)]
    return "pwl(" + " ".join(f"{time}n {level}" for time, level in points) + ")"


def deck(method, limit, charge):
    return f"""
* supplies ramp from zero with every node at 0 V, because the operating point at ff and -40 C
* is not found reliably
vip vdd 0 pwl(0 0 50p {{vdd}})
vbench vbench 0 pwl(0 0 50p {{vdd}})

* reference through a 1 kohm source resistance with 30 ps edges, falling first at 1 ns
vrefsrc refsrc 0 pulse({{vdd}} 0 1n 30p 30p {{0.5/fref-30p}} {{1/fref}})
rref refsrc ref {{1k*rscale}}
cwref ref 0 {{cwire*cscale}}

* enable as the logic's flop drives it, low for the first {ENABLE} ns
vensrc ensrc 0 pwl(0 {{vdd}} {ENABLE}n {{vdd}} {ENABLE + 0.03}n 0)
xen 0 vbench ensrc en INVx1_ASAP7_75t_L
cwen en 0 {{cwire*cscale}}

* VCTRL as the amplifier's output presents it at the REF rate: Cc holds the second stage's gate,
* so a slow ramp comes through Rz, and 100 fF stands for the output devices' drains
vvctrl vctrlsrc 0 {vctrl_source()}
rvctrl vctrlsrc vctrl {{2.7k*rscale}}
cdrains vctrl 0 {{100f*cscale}}
cwvctrl vctrl 0 {{cwire*cscale}}

* the ring's bias block on VCTRL as in the core
xload vbench 0 vctrl vbn vbc en vsp vsn vco_bias
rbn1 vbench vbn {{63k*rscale}}
rbn2 vbn 0 {{37k*rscale}}
rbc1 vbench vbc {{37k*rscale}}
rbc2 vbc 0 {{63k*rscale}}
cwvsp vsp 0 {{cwire*cscale}}
cwvsn vsn 0 {{cwire*cscale}}

xdut vdd 0 ref en vctrl high low vc_window
cwhigh high 0 {{cwire*cscale}}
cwlow low 0 {{cwire*cscale}}

* each output into a kit flop clocked by REF, as in the logic's synchroniser
xflophigh 0 vbench ref high highq DFFHQNx1_ASAP7_75t_L
xfloplow 0 vbench ref low lowq DFFHQNx1_ASAP7_75t_L
cwhighq highq 0 {{cwire*cscale}}
cwlowq lowq 0 {{cwire*cscale}}

.option method={method} chgtol={charge}
.tran 10p {STOP}n 0 {limit} uic
"""


def run(corner):
    cpu = 0.0
    for attempt, (method, limit, charge) in enumerate(ATTEMPTS):
        try:
            result = spice.run(corner, "vc_window", deck(method, limit, charge),
                               save=["v(ref)", "v(vctrl)", "v(high)", "v(low)", "i(vip)"])
        except spice.SimulationError as error:
            cpu += getattr(error, "cpu_s", 0.0)
            if attempt == len(ATTEMPTS) - 1:
                raise
            print(f"vc_window: stalled under {method} at a {limit} step limit; repeating with "
                  f"{ATTEMPTS[attempt + 1][0]} at {ATTEMPTS[attempt + 1][1]}")
            continue
        result.cpu_s += cpu
        return result


def main():
    corner = spice.Corner.from_env()
    result = run(corner)
    t = result["time"]
    level = corner.vdd / 2
    edges = window.decisions(t, result["v(ref)"], level)
    high_v, high_latency = window.threshold(t, result["v(vctrl)"], result["v(high)"], edges, level, True,
                                            HIGH_RAMP[2] * NS, HIGH_RAMP[3] * NS)
    low_v, low_latency = window.threshold(t, result["v(vctrl)"], result["v(low)"], edges, level, False,
                                          LOW_RAMP[2] * NS, LOW_RAMP[3] * NS)
    active = -measure.window_mean(t, result["i(vip)"], HIGH_RAMP[2] * NS, HIGH_RAMP[3] * NS)
    print(f"ramp 0.5 mV/ns: each threshold is known to within 1 mV (half of one REF cycle's step)")
    print(f"high_v = {high_v:.4f}")
    print(f"low_v = {low_v:.4f}")
    print(f"high_latency_ns = {high_latency / NS:.4f}")
    print(f"low_latency_ns = {low_latency / NS:.4f}")
    print(f"latency_ns = {window.worst_latency([high_latency, low_latency]) / NS:.4f}")
    print(f"supply_current_ua = {active * 1e6:.3f}")
    print(f"simulation_cpu_s = {result.cpu_s:.1f}")


if __name__ == "__main__":
    with spice.timed("vc_window"):
        main()

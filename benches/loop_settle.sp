* celfvc settling run: transistor converter side, fitted oscillator and divider
* the script sets the .param lines above this file and the .ic lines below it

vip vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference through a 1 kohm source resistance with 30 ps edges: from the start it is high until
* refdelay, because the bias run whose state the .ic lines carry ends just after a rising edge, and
* a run restarted at a whole period starts in the same phase (refhigh 1 in both)
vrefsrc refsrc 0 pulse({vdd*refhigh} {vdd*(1-refhigh)} {refdelay} 30p 30p {0.5/fref-30p} {1/fref})
rref refsrc ref {1k*rscale}
cwref ref 0 {cwire*cscale}

* enabled from the start, because the sequencer starts from a preset Y phase
vensrc ens 0 0
xen 0 vbench ens en INVx1_ASAP7_75t_L

* codes as the logic's flops hold them, each from a level through a kit inverter
vt4 t4s 0 {vdd*(1-t4)}
vt3 t3s 0 {vdd*(1-t3)}
vt2 t2s 0 {vdd*(1-t2)}
vt1 t1s 0 {vdd*(1-t1)}
vt0 t0s 0 {vdd*(1-t0)}
vstep steps 0 {vdd}
vpre pres 0 {vdd}
xt4 0 vbench t4s t4 INVx1_ASAP7_75t_L
xt3 0 vbench t3s t3 INVx1_ASAP7_75t_L
xt2 0 vbench t2s t2 INVx1_ASAP7_75t_L
xt1 0 vbench t1s t1 INVx1_ASAP7_75t_L
xt0 0 vbench t0s t0 INVx1_ASAP7_75t_L
xstep 0 vbench steps step INVx1_ASAP7_75t_L
xstepy 0 vbench steps stepy INVx1_ASAP7_75t_L
xpre 0 vbench pres pre INVx1_ASAP7_75t_L

xconv vdd 0 ref en pre t4 t3 t2 t1 t0 step stepy div vctrl vbn vbc phy fll_conv

* the ring's bias and the window comparator stand on VCTRL as the amplifier's load
xload vdd 0 vctrl vbn vbc en vsp vsn vco_bias
xwindow vdd 0 ref en vctrl vc_high vc_low vc_window
cwvc vctrl 0 {cwire*cscale}
cwhigh vc_high 0 {cwire*cscale}
cwlow vc_low 0 {cwire*cscale}
xhighin 0 vbench vc_high vc_high_in INVx1_ASAP7_75t_L
xlowin 0 vbench vc_low vc_low_in INVx1_ASAP7_75t_L

* fitted oscillator and divider; its phase node counts oscillator cycles
nosc vctrl divraw phase 0 osc
.model osc fll_osc f0={f0} v0={v0} kv1={kv1} kv2={kv2} mdiv={mdiv} vdd={vdd} phase0={phase0} tpole={tpole}
+ width=0.15 tedge=30p rout=100
* DIV comes through a resistor and not through kit inverters, because Newton stalled at DIV
* edges behind the inverters under trap
rdiv divraw div {1k*rscale}
cwdiv div 0 {cwire*cscale}

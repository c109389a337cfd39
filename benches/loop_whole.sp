* celfvc whole transistor run: every analog block on transistors, started at a Y phase
* the script sets the .param lines above this file and the .ic lines below it

* the IP's supply apart from the bench drivers', so that its current is the IP's alone
vip vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference through a 1 kohm source resistance with 30 ps edges, high until refdelay because the
* bias run whose state the .ic lines carry ends just after a rising edge
vrefsrc refsrc 0 pulse({vdd} 0 {refdelay} 30p 30p {0.5/fref-30p} {1/fref})
rref refsrc ref {1k*rscale}
cwref ref 0 {cwire*cscale}

* codes as the logic's flops hold them, each from a level through a kit inverter
ven ens 0 0
vpre pres 0 {vdd}
vstep steps 0 {vdd}
vb2 b2s 0 {vdd*(1-b2)}
vb1 b1s 0 {vdd*(1-b1)}
vb0 b0s 0 {vdd*(1-b0)}
vt4 t4s 0 {vdd*(1-t4)}
vt3 t3s 0 {vdd*(1-t3)}
vt2 t2s 0 {vdd*(1-t2)}
vt1 t1s 0 {vdd*(1-t1)}
vt0 t0s 0 {vdd*(1-t0)}
vp3 p3s 0 {vdd*(1-p3)}
vp2 p2s 0 {vdd*(1-p2)}
vp1 p1s 0 {vdd*(1-p1)}
vp0 p0s 0 {vdd*(1-p0)}
vs ss 0 {vdd*(1-s)}
xen 0 vbench ens en INVx1_ASAP7_75t_L
xpre 0 vbench pres pre INVx1_ASAP7_75t_L
xstep 0 vbench steps step INVx1_ASAP7_75t_L
xstepy 0 vbench steps stepy INVx1_ASAP7_75t_L
xb2 0 vbench b2s b2 INVx1_ASAP7_75t_L
xb1 0 vbench b1s b1 INVx1_ASAP7_75t_L
xb0 0 vbench b0s b0 INVx1_ASAP7_75t_L
xt4 0 vbench t4s t4 INVx1_ASAP7_75t_L
xt3 0 vbench t3s t3 INVx1_ASAP7_75t_L
xt2 0 vbench t2s t2 INVx1_ASAP7_75t_L
xt1 0 vbench t1s t1 INVx1_ASAP7_75t_L
xt0 0 vbench t0s t0 INVx1_ASAP7_75t_L
xp3 0 vbench p3s p3 INVx1_ASAP7_75t_L
xp2 0 vbench p2s p2 INVx1_ASAP7_75t_L
xp1 0 vbench p1s p1 INVx1_ASAP7_75t_L
xp0 0 vbench p0s p0 INVx1_ASAP7_75t_L
xs 0 vbench ss s INVx1_ASAP7_75t_L

xdut vdd 0 ref en pre b2 b1 b0 t4 t3 t2 t1 t0 step stepy p3 p2 p1 p0 s ckout div phy vctrl vc_high vc_low fll_core
cload ckout 0 {20f*cscale}

* window outputs into gates like the D inputs of the logic's synchroniser flops
xhighin 0 vbench vc_high vc_high_in INVx1_ASAP7_75t_L
xlowin 0 vbench vc_low vc_low_in INVx1_ASAP7_75t_L

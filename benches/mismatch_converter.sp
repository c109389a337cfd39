* celfvc mismatch: converter, bias, DAC and amplifier at equal REF and DIV periods
* the script sets the .param lines above this file and the .ic lines below it

vip vdd 0 {vdd}
vbench vbench 0 {vdd}

* REF rises at ref_rise, the phase at which the settled bias of the .ic lines was taken
vrefsrc refsrc 0 pulse(0 {vdd} {ref_rise} 20p 20p {0.5/fref-20p} {1/fref})
xrefa 0 vbench refsrc refb INVx2_ASAP7_75t_L
xrefb 0 vbench refb ref INVx4_ASAP7_75t_L

vdivsrc divsrc 0 pulse(0 {vdd} {div_rise} 20p 20p {div_width} {div_period})
xdiva 0 vbench divsrc divb INVx1_ASAP7_75t_L
xdivb 0 vbench divb div INVx2_ASAP7_75t_L

* sequencer in reset until enable when reset is 1, enabled from the start when it is 0
vensrc ensrc 0 pwl(0 {vdd*reset} {enable} {vdd*reset} {enable+20p} 0)
xen 0 vbench ensrc en INVx1_ASAP7_75t_L
xenbias 0 vbench enbias TIEHIx1_ASAP7_75t_L
xstepy 0 vbench stepy TIELOx1_ASAP7_75t_L
vpre pres 0 {vdd}
xpre 0 vbench pres pre INVx1_ASAP7_75t_L

* TRIM from levels through kit inverters
vt4 t4s 0 {vdd*(1-t4)}
vt3 t3s 0 {vdd*(1-t3)}
vt2 t2s 0 {vdd*(1-t2)}
vt1 t1s 0 {vdd*(1-t1)}
vt0 t0s 0 {vdd*(1-t0)}
xt4 0 vbench t4s t4 INVx1_ASAP7_75t_L
xt3 0 vbench t3s t3 INVx1_ASAP7_75t_L
xt2 0 vbench t2s t2 INVx1_ASAP7_75t_L
xt1 0 vbench t1s t1 INVx1_ASAP7_75t_L
xt0 0 vbench t0s t0 INVx1_ASAP7_75t_L

xbias vdd 0 ref enbias vbn vbp vbc vpre cgm_bias
xdac vdd 0 vbc t4 t3 t2 t1 t0 stepy dac ichg_dac
vich dac ich 0
xseq vdd 0 ref div en rdx rdy dis int phy fvc_seq
xfvc vdd 0 ich rdx rdy dis int vx vy fvc
xota vdd 0 vy vx vbn pre vpre vctrl ota

* gate of the oscillator bias's control device in place of vco_bias
cvctrl vctrl 0 {vctrl_load*cscale}

cw1 ref 0 {cwire*cscale}
cw2 div 0 {cwire*cscale}
cw3 en 0 {cwire*cscale}
cw4 vbn 0 {cwire*cscale}
cw5 vbp 0 {cwire*cscale}
cw6 vbc 0 {cwire*cscale}
cw7 vpre 0 {cwire*cscale}
cw8 ich 0 {cwire*cscale}
cw9 dac 0 {cwire*cscale}
cw10 rdx 0 {cwire*cscale}
cw11 rdy 0 {cwire*cscale}
cw12 dis 0 {cwire*cscale}
cw13 int 0 {cwire*cscale}
cw14 phy 0 {cwire*cscale}
cw15 vx 0 {cwire*cscale}
cw16 vy 0 {cwire*cscale}
cw17 vctrl 0 {cwire*cscale}
cw18 stepy 0 {cwire*cscale}
cw19 pre 0 {cwire*cscale}

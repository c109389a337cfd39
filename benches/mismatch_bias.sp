* celfvc mismatch: bias and DAC alone, settling their own mismatch from a preset state
* the script sets the .param lines above this file and the .ic lines below it

vip vdd 0 {vdd}
vbench vbench 0 {vdd}

vrefsrc refsrc 0 pulse(0 {vdd} {ref_rise} 20p 20p {0.5/fref-20p} {1/fref})
xrefa 0 vbench refsrc refb INVx2_ASAP7_75t_L
xrefb 0 vbench refb ref INVx4_ASAP7_75t_L
xenbias 0 vbench enbias TIEHIx1_ASAP7_75t_L
xstepy 0 vbench stepy TIELOx1_ASAP7_75t_L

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
xdac vdd 0 vbc t4 t3 t2 t1 t0 stepy ich ichg_dac

* the charging current into the hold level, where the ramp ends
vich ich ramp 0
vramp ramp 0 {hold}

cw1 ref 0 {cwire*cscale}
cw2 vbn 0 {cwire*cscale}
cw3 vbp 0 {cwire*cscale}
cw4 vbc 0 {cwire*cscale}
cw5 vpre 0 {cwire*cscale}
cw6 stepy 0 {cwire*cscale}

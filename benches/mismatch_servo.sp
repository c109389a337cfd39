* celfvc mismatch: the amplifier in a DC servo that holds OUT at vctrl with INP at hold
* the script sets the .param lines above this file and the .ic lines below it

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* REF stopped low, the phase at which the bias state is preset
vrefsrc refsrc 0 {vdd}
xref 0 vbench refsrc ref INVx2_ASAP7_75t_L
xenbias 0 vbench enbias TIEHIx1_ASAP7_75t_L
vpre pres 0 {vdd}
xpre 0 vbench pres pre INVx1_ASAP7_75t_L
xbias vdd 0 ref enbias vbn vbp vbc vpre cgm_bias

* INN is the mean of OUT and a level that puts it at the hold when OUT is at vctrl
vin inp 0 {hold}
vshift shift 0 {2*hold-vctrl}
rfa vctrl inn {10meg*rscale}
rfb inn shift {10meg*rscale}
xota vdd 0 inp inn vbn pre vpre vctrl ota
cvctrl vctrl 0 {vctrl_load*cscale}

cw1 ref 0 {cwire*cscale}
cw2 vbn 0 {cwire*cscale}
cw3 vbp 0 {cwire*cscale}
cw4 vbc 0 {cwire*cscale}
cw5 vpre 0 {cwire*cscale}
cw6 inn 0 {cwire*cscale}
cw7 vctrl 0 {cwire*cscale}
cw8 pre 0 {cwire*cscale}

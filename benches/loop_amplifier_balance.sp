* celfvc amplifier balance: feedback through a divider holds OUT at the loop's preset with both
* inputs at the hold voltage, so the second stage's gate and the replica take their loop levels

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrefsrc refsrc 0 {vdd}
rref refsrc ref {1k*rscale}
ven ens 0 0
xen 0 vbench ens en INVx1_ASAP7_75t_L
vpre pres 0 {vdd}
xpre 0 vbench pres pre INVx1_ASAP7_75t_L
xbias vdd 0 ref en vbn vbp vbc vpre cgm_bias

* INN is the mean of OUT and a level that puts it at the hold when OUT is at vctrl
vin inp 0 {hold}
vshift shift 0 {2*hold-vctrl}
rfa out inn 10meg
rfb inn shift 10meg
xota vdd 0 inp inn vbn pre vpre out ota
xload vdd 0 out vbn vbc en vsp vsn vco_bias

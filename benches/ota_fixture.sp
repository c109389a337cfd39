* amplifier fixture: bias levels from a settled cgm_bias run, inputs through the holds' source
* impedance, OUT loaded by the oscillator's bias block
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vbn vbn 0 {vbn_level}
vbc vbc 0 {vbc_level}
* VPRE as cgm_bias drives it: 10k/10k divider and 25 pF to each rail
vpre_src vpre_src 0 {vpre_level}
rpre vpre_src vpre {5k*rscale}
cpre_low vpre 0 {25p*cscale}
cpre_high vdd vpre {25p*cscale}
vinn inn_src 0 {common_mode}
rinn inn_src inn {10k*rscale}
cinn inn 0 {100f*cscale}
rinp inp_src inp {10k*rscale}
cinp inp 0 {100f*cscale}
xota vdda 0 inp inn vbn pre vpre out ota
cout out 0 {cwire*cscale}
* oscillator bias enabled through a kit inverter
ven_src en_src 0 0
xen 0 vdd en_src en INVx2_ASAP7_75t_L
xload vdd 0 out vbn vbc en vsp vsn vco_bias
cvsp vsp 0 {cwire*cscale}
cvsn vsn 0 {cwire*cscale}

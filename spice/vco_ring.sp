* vco_ring: vco_bias and five vco_cell stages in a ring
.subckt vco_ring VDD VSS VCTRL VBN VBC EN B2 B1 B0 CKP CKN DVP DVN
xbias VDD VSS VCTRL VBN VBC EN vsp vsn vco_bias

* stages, tap on stage 5 for the output buffer and on stage 2 for the divider
xs1 VDD VSS CKP CKN p1 n1 vsp vsn B2 B1 B0 vco_cell
xs2 VDD VSS p1 n1 DVP DVN vsp vsn B2 B1 B0 vco_cell
xs3 VDD VSS DVP DVN p3 n3 vsp vsn B2 B1 B0 vco_cell
xs4 VDD VSS p3 n3 p4 n4 vsp vsn B2 B1 B0 vco_cell
xs5 VDD VSS p4 n4 CKP CKN vsp vsn B2 B1 B0 vco_cell

* dummy buffer inputs on the untapped stages
xd1p VSS VDD p1 d1p INVx1_ASAP7_75t_L
xd1n VSS VDD n1 d1n INVx1_ASAP7_75t_L
xd3p VSS VDD p3 d3p INVx1_ASAP7_75t_L
xd3n VSS VDD n3 d3n INVx1_ASAP7_75t_L
xd4p VSS VDD p4 d4p INVx1_ASAP7_75t_L
xd4n VSS VDD n4 d4n INVx1_ASAP7_75t_L
cw1 vsp VSS {cwire*cscale}
cw2 vsn VSS {cwire*cscale}
cw3 p1 VSS {cwire*cscale}
cw4 n1 VSS {cwire*cscale}
cw5 p3 VSS {cwire*cscale}
cw6 n3 VSS {cwire*cscale}
cw7 p4 VSS {cwire*cscale}
cw8 n4 VSS {cwire*cscale}
cw9 d1p VSS {cwire*cscale}
cw10 d1n VSS {cwire*cscale}
cw11 d3p VSS {cwire*cscale}
cw12 d3n VSS {cwire*cscale}
cw13 d4p VSS {cwire*cscale}
cw14 d4n VSS {cwire*cscale}
.ends vco_ring

* celfvc analog core: converter side, clock side and the whole core

.subckt fll_conv VDD VSS REF EN PRE T4 T3 T2 T1 T0 STEP STEP_Y DIV VCTRL VBN VBC PHY
xbias VDD VSS REF EN VBN VBP VBC VPRE cgm_bias
xdac VDD VSS VBC T4 T3 T2 T1 T0 STEPY ICH ichg_dac
* STEP adds its unit in Y when STEP_Y is high, in X when it is low
xsel VSS VDD PHY STEP_Y STEPPH XNOR2xp5_ASAP7_75t_L
xstep VSS VDD STEPPH STEP STEPY AND2x2_ASAP7_75t_L
xseq VDD VSS REF DIV EN RDX RDY DIS INT PHY fvc_seq
xfvc VDD VSS ICH RDX RDY DIS INT VX VY fvc
* DIV hold on the non-inverting input: a slow oscillator raises VCTRL
xota VDD VSS VY VX VBN PRE VPRE VCTRL ota
cw1 VBP VSS {cwire*cscale}
cw3 VPRE VSS {cwire*cscale}
cw4 ICH VSS {cwire*cscale}
cw5 STEPY VSS {cwire*cscale}
cw12 STEPPH VSS {cwire*cscale}
cw6 RDX VSS {cwire*cscale}
cw7 RDY VSS {cwire*cscale}
cw8 DIS VSS {cwire*cscale}
cw9 INT VSS {cwire*cscale}
cw10 VX VSS {cwire*cscale}
cw11 VY VSS {cwire*cscale}
.ends fll_conv

.subckt fll_clock VDD VSS VCTRL VBN VBC EN B2 B1 B0 P3 P2 P1 P0 S CKOUT DIV
xring VDD VSS VCTRL VBN VBC EN B2 B1 B0 CKP CKN DVP DVN vco_ring
xbufo VDD VSS CKP CKN CKOUT fo4_buf
xbufd VDD VSS DVP DVN CKD fo4_buf
xdiv VDD VSS CKD P3 P2 P1 P0 S EN DIV divider
cw1 CKP VSS {cwire*cscale}
cw2 CKN VSS {cwire*cscale}
cw3 DVP VSS {cwire*cscale}
cw4 DVN VSS {cwire*cscale}
cw5 CKD VSS {cwire*cscale}
.ends fll_clock

.subckt fll_core VDD VSS REF EN PRE B2 B1 B0 T4 T3 T2 T1 T0 STEP STEP_Y P3 P2 P1 P0 S CKOUT DIV PHY VCTRL VC_HIGH VC_LOW
xconv VDD VSS REF EN PRE T4 T3 T2 T1 T0 STEP STEP_Y DIV VCTRL VBN VBC PHY fll_conv
xclock VDD VSS VCTRL VBN VBC EN B2 B1 B0 P3 P2 P1 P0 S CKOUT DIV fll_clock
xwindow VDD VSS REF EN VCTRL VC_HIGH VC_LOW vc_window
cw1 VCTRL VSS {cwire*cscale}
cw2 VBN VSS {cwire*cscale}
cw5 VBC VSS {cwire*cscale}
cw3 DIV VSS {cwire*cscale}
cw4 PHY VSS {cwire*cscale}
cw6 VC_HIGH VSS {cwire*cscale}
cw7 VC_LOW VSS {cwire*cscale}
.ends fll_core

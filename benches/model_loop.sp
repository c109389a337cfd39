* celfvc behavioural loop: fitted oscillator and divider, amplifier, the converter's holds and
* the bridges; the script sets the .param lines and the amplifier's table nodes above this file
* and includes the digital part (fll_ctrl and the converter in Icarus) below it

vip vdd 0 {vdd}

* The reference is a digital clock. An analog copy would add time points at every edge and buys
* nothing in a behavioural loop. d_osc rises where its phase passes 180 degrees, so refphase 180
* gives the first rising edge one period in.
vfref reflevel 0 0
aref reflevel dref reference
.model reference d_osc cntl_array=[-1 1] freq_array=[{fref} {fref}] duty_cycle=0.5 init_phase={refphase}

* window comparator on VCTRL
bvch vch 0 v={vdd}*(0.5+0.5*tanh((v(vctrl)-{vwhigh})/2m))
bvcl vcl 0 v={vdd}*(0.5-0.5*tanh((v(vctrl)-{vwlow})/2m))
aclk [vch vcl] [dvch dvcl] toevent
.model toevent adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model tolevel dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p

* converter timing: act delayed by tau1 is the redistribution, by tau the end of the discharge
adelay1 dact dshared redistribution
.model redistribution d_buffer rise_delay={tau1} fall_delay={tau1}
adelay2 dact demptied discharge
.model discharge d_buffer rise_delay={tau} fall_delay={tau}

* the holds, 16-bit codes of holdfull volts
aholds [dx15 dx14 dx13 dx12 dx11 dx10 dx9 dx8 dx7 dx6 dx5 dx4 dx3 dx2 dx1 dx0 dy15 dy14 dy13 dy12 dy11 dy10 dy9 dy8 dy7 dy6 dy5 dy4 dy3 dy2 dy1 dy0]
+ [x15 x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0 y15 y14 y13 y12 y11 y10 y9 y8 y7 y6 y5 y4 y3 y2 y1 y0] tolevel
bvx vx 0 v={holdfull}/65535/{vdd}*(
+ 32768*v(x15)+16384*v(x14)+8192*v(x13)+4096*v(x12)
+ +2048*v(x11)+1024*v(x10)+512*v(x9)+256*v(x8)
+ +128*v(x7)+64*v(x6)+32*v(x5)+16*v(x4)
+ +8*v(x3)+4*v(x2)+2*v(x1)+1*v(x0))
bvy vy 0 v={holdfull}/65535/{vdd}*(
+ 32768*v(y15)+16384*v(y14)+8192*v(y13)+4096*v(y12)
+ +2048*v(y11)+1024*v(y10)+512*v(y9)+256*v(y8)
+ +128*v(y7)+64*v(y6)+32*v(y5)+16*v(y4)
+ +8*v(y3)+4*v(y2)+2*v(y1)+1*v(y0))
acodes [dphy] [phy] tolevel

* levels of the codes for the record
btrim ntrim 0 v=(16*v(t4)+8*v(t3)+4*v(t2)+2*v(t1)+v(t0))/{vdd}
bratio mdiv 0 v=(16*v(p3)+8*v(p2)+4*v(p1)+2*v(p0)+v(s))/{vdd}

* amplifier: gm1/Cc integrator with the leak of its finite gain and the zero as a proportional
* path, each at the holds' common mode (rate, leak, inputoffset and proportional come from the
* script's table); PRE parks the integrator and pulls it to VPRE; the output stops at its
* measured rails
cint vi 0 1p
bint 0 vi i=1u*(v(rate)*(v(vy)-v(vx)-v(inputoffset))*(1-v(pre)/{vdd})-v(leak)*(v(vi)-{vmid}))
+ +{gpre}*v(pre)/{vdd}*({vpre}-v(vi))
+ +1m*(max({outlow}-v(vi),0)-max(v(vi)-{outhigh},0))
bout vo 0 v=min(max(v(vi)+v(proportional)*(v(vy)-v(vx)-v(inputoffset))*(1-v(pre)/{vdd}),{outlow}),{outhigh})
rout vo vctrl 100
cvc vctrl 0 {cwire*cscale}

* fitted ring behind the bias lines' pole: phase counts DIV cycles, freq is the ring's frequency in GHz and divrate the
* divided one, which the behavioural divider integrates into DIV edges after its delay
nosc vctrl encore b2 b1 b0 mdiv speed divrate phase freq 0 osc
.model osc model_osc vdd={vdd} phase0=0.5 vlow={vlow} vhigh={vhigh} tpole={tpole}
+ flow0={flow0} flow1={flow1} flow2={flow2} flow3={flow3} flow4={flow4} flow5={flow5} flow6={flow6} flow7={flow7}
+ fmid0={fmid0} fmid1={fmid1} fmid2={fmid2} fmid3={fmid3} fmid4={fmid4} fmid5={fmid5} fmid6={fmid6} fmid7={fmid7}
+ fhigh0={fhigh0} fhigh1={fhigh1} fhigh2={fhigh2} fhigh3={fhigh3} fhigh4={fhigh4} fhigh5={fhigh5} fhigh6={fhigh6} fhigh7={fhigh7}
* d_osc takes no notice of its rise and fall delays, so the divider's delay is a buffer after it
adivider divrate dcount divider
.model divider d_osc cntl_array=[0 1] freq_array=[1e3 1e9] duty_cycle=0.5 init_phase={divphase}
adivdelay dcount ddiv divdelay
.model divdelay d_buffer rise_delay={divdelay} fall_delay={divdelay}

* fll_ctrl and the converter in Icarus, with M written once the first calibration is done

* Reset is asserted after time zero, because outputs that Icarus sets at time zero do not reach
* the bridges.
vrst rsts 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0 2n 0 2.02n {vdd})
ven ens 0 pwl(0 0 3n 0 3.02n {vdd})

* M takes its second value mwait after cal_done first rises, and keeps it
bm4 m4s 0 v={vdd}*mfirst4+(msecond4-mfirst4)*v(mswitch)
bm3 m3s 0 v={vdd}*mfirst3+(msecond3-mfirst3)*v(mswitch)
bm2 m2s 0 v={vdd}*mfirst2+(msecond2-mfirst2)*v(mswitch)
bm1 m1s 0 v={vdd}*mfirst1+(msecond1-mfirst1)*v(mswitch)
bm0 m0s 0 v={vdd}*mfirst0+(msecond0-mfirst0)*v(mswitch)
adone dcaldone ddonelate donedelay
.model donedelay d_buffer rise_delay={mwait} fall_delay=1e-12
ahigh dhigh high
.model high d_pullup
amlatch dhigh ddonelate null null dmswitch null mlatch
.model mlatch d_dff ic=0
* an unknown latch would read as half a level, so it reads low instead
amswitch [dmswitch] [mswitch] switchlevel
.model switchlevel dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=5p t_fall=5p

* the ring's speed moves from speed0 to speed1 over driftramp once M is written, and stays at
* speed0 where the two are equal
bdrift 0 drift i=1p*v(mswitch)/{vdd}/{driftramp}
cdrift drift 0 1p
.ic v(drift)=0
bspeed speed 0 v={speed0}+({speed1}-{speed0})*min(max(v(drift),0),1)

acontrol [rsts ens m4s m3s m2s m1s m0s] [drst den dm4 dm3 dm2 dm1 dm0] toevent

alogic [dref drst dm4 dm3 dm2 dm1 dm0 den ddiv dvch dvcl dshared demptied]
+ [db2 db1 db0 dt4 dt3 dt2 dt1 dt0 dstep dstepy dp3 dp2 dp1 dp0 ds dpre dencore dlock dcaldone
+ dcalfail dphy dact dx15 dx14 dx13 dx12 dx11 dx10 dx9 dx8 dx7 dx6 dx5 dx4 dx3 dx2 dx1 dx0 dy15 dy14 dy13 dy12 dy11 dy10 dy9 dy8 dy7 dy6 dy5 dy4 dy3 dy2 dy1 dy0] logic
.model logic d_cosim simulation="ivlng" sim_args=["model_logic.vvp"] delay=1e-12

aoutputs [db2 db1 db0 dt4 dt3 dt2 dt1 dt0 dstep dstepy dp3 dp2 dp1 dp0 ds dpre dencore dlock
+ dcaldone dcalfail]
+ [b2 b1 b0 t4 t3 t2 t1 t0 step stepy p3 p2 p1 p0 s pre encore lock caldone calfail] tolevel

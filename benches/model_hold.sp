* the converter in Icarus with fll_ctrl's codes held as levels

ven ens 0 pwl(0 0 1p 0 2p {vdd})
vencore encore 0 {vdd}
vpre pre 0 0
vstep step 0 0
vb2 b2 0 {vdd*b2}
vb1 b1 0 {vdd*b1}
vb0 b0 0 {vdd*b0}
vt4 t4 0 {vdd*t4}
vt3 t3 0 {vdd*t3}
vt2 t2 0 {vdd*t2}
vt1 t1 0 {vdd*t1}
vt0 t0 0 {vdd*t0}
vp3 p3 0 {vdd*p3}
vp2 p2 0 {vdd*p2}
vp1 p1 0 {vdd*p1}
vp0 p0 0 {vdd*p0}
vs s 0 {vdd*s}
vspeed speed 0 1

aenable [ens] [den] toevent
alogic [dref den ddiv dshared demptied] [dphy dact dx15 dx14 dx13 dx12 dx11 dx10 dx9 dx8 dx7 dx6 dx5
+ dx4 dx3 dx2 dx1 dx0 dy15 dy14 dy13 dy12 dy11 dy10 dy9 dy8 dy7 dy6 dy5 dy4 dy3 dy2 dy1 dy0] logic
.model logic d_cosim simulation="ivlng" sim_args=["model_hold.vvp"] delay=1e-12
adiv [ddiv] [div] tolevel

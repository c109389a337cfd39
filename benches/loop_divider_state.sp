* celfvc divider state after reset, with its clock held high as the preset ring leaves it
* the supplies ramp from zero, so every node of this small deck starts from a power-up

vdd vdd 0 pwl(0 0 50p {vdd})
vck cks 0 0
xck 0 vdd cks ck INVx2_ASAP7_75t_L
ven ens 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)
xen 0 vdd ens en INVx1_ASAP7_75t_L
vp3 p3s 0 {vdd*(1-p3)}
vp2 p2s 0 {vdd*(1-p2)}
vp1 p1s 0 {vdd*(1-p1)}
vp0 p0s 0 {vdd*(1-p0)}
vs ss 0 {vdd*(1-s)}
xp3 0 vdd p3s p3 INVx1_ASAP7_75t_L
xp2 0 vdd p2s p2 INVx1_ASAP7_75t_L
xp1 0 vdd p1s p1 INVx1_ASAP7_75t_L
xp0 0 vdd p0s p0 INVx1_ASAP7_75t_L
xs 0 vdd ss s INVx1_ASAP7_75t_L

xdiv vdd 0 ck p3 p2 p1 p0 s en div divider
cwdiv div 0 {cwire*cscale}

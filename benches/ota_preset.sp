* preset: OUT starts away from VPRE, PRE clamps it there, then releases it with the inputs balanced
vinp inp_src 0 pwl(0 {start_level} {t_switch} {start_level} {t_switch + 1e-10} {balanced_level})
vpre_drive pre_src 0 pwl(0 0 {t_switch} 0 {t_switch + 2e-11} {vdd} {t_release} {vdd} {t_release + 2e-11} 0)
xpre1 0 vdd pre_src pre_mid INVx2_ASAP7_75t_L
xpre2 0 vdd pre_mid pre INVx2_ASAP7_75t_L
.option chgtol=1e-17 gminsteps=200
.tran 1p {t_stop} 0 20p

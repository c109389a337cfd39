v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 90 0 0 {name=p4 lab=INN}
C {opin.sym} -200 120 0 0 {name=p5 lab=OUT}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 100 0 0 0 {name=XI1}
C {lab_pin.sym} 100 -20 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 20 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 1 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 130 0 0 0 {name=l4 sig_type=std_logic lab=inb}
T {equal load on both ring nodes} 110 45 0 0 0.2 0.2 {}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 320 0 0 0 {name=XI2}
C {lab_pin.sym} 320 -20 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 20 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 0 0 1 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} 350 0 0 0 {name=l8 sig_type=std_logic lab=ina}
C {sym/kit/INVxp33_ASAP7_75t_L.sym} 540 0 0 0 {name=XL1}
C {lab_pin.sym} 540 -20 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 20 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l11 sig_type=std_logic lab=inb}
C {lab_pin.sym} 570 0 0 0 {name=l12 sig_type=std_logic lab=ina}
T {weak latch ties the two halves together} 550 45 0 0 0.2 0.2 {}
C {sym/kit/INVxp33_ASAP7_75t_L.sym} 760 0 0 0 {name=XL2}
C {lab_pin.sym} 760 -20 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 20 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 0 0 1 {name=l15 sig_type=std_logic lab=ina}
C {lab_pin.sym} 790 0 0 0 {name=l16 sig_type=std_logic lab=inb}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 980 0 0 0 {name=XT1}
C {lab_pin.sym} 980 -20 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 20 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 0 0 1 {name=l19 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1010 0 0 0 {name=l20 sig_type=std_logic lab=mid}
T {taper by four} 990 45 0 0 0.2 0.2 {}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 1200 0 0 0 {name=XT2}
C {lab_pin.sym} 1200 -20 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 20 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 1 {name=l23 sig_type=std_logic lab=ina}
C {lab_pin.sym} 1230 0 0 0 {name=l24 sig_type=std_logic lab=spare}
T {dummy keeps the latch balanced} 1210 45 0 0 0.2 0.2 {}
C {sym/kit/INVx4_ASAP7_75t_L.sym} 1420 0 0 0 {name=XT3}
C {lab_pin.sym} 1420 -20 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 20 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 0 0 1 {name=l27 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1450 0 0 0 {name=l28 sig_type=std_logic lab=OUT}
C {sym/cwire.sym} 100 220 0 0 {name=CW1}
C {lab_pin.sym} 100 220 0 0 {name=l29 sig_type=std_logic lab=inb}
C {sym/cwire.sym} 220 220 0 0 {name=CW2}
C {lab_pin.sym} 220 220 0 0 {name=l30 sig_type=std_logic lab=ina}
C {sym/cwire.sym} 340 220 0 0 {name=CW3}
C {lab_pin.sym} 340 220 0 0 {name=l31 sig_type=std_logic lab=mid}
C {sym/cwire.sym} 460 220 0 0 {name=CW4}
C {lab_pin.sym} 460 220 0 0 {name=l32 sig_type=std_logic lab=spare}
T {wire load} 100 180 0 0 0.2 0.2 {}

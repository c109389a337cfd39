v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p2 lab=ICH}
C {ipin.sym} -200 120 0 0 {name=p3 lab=RDX}
C {ipin.sym} -200 160 0 0 {name=p4 lab=RDY}
C {ipin.sym} -200 200 0 0 {name=p5 lab=DIS}
C {ipin.sym} -200 240 0 0 {name=p6 lab=INT}
C {opin.sym} -200 280 0 0 {name=p7 lab=VX}
C {opin.sym} -200 320 0 0 {name=p8 lab=VY}
T {gate complements} 0 -80 0 0 0.2 0.2 {}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 0 0 0 0 {name=XINTN}
C {lab_pin.sym} 0 -20 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 0 20 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=INT}
C {lab_pin.sym} 30 0 0 0 {name=l4 lab=INTN}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 140 0 0 0 {name=XRDXN}
C {lab_pin.sym} 140 -20 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 140 20 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 120 0 0 0 {name=l7 lab=RDX}
C {lab_pin.sym} 170 0 0 0 {name=l8 lab=RDXN}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 280 0 0 0 {name=XRDYN}
C {lab_pin.sym} 280 -20 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 280 20 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 260 0 0 0 {name=l11 lab=RDY}
C {lab_pin.sym} 310 0 0 0 {name=l12 lab=RDYN}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 420 0 0 0 {name=XDISN}
C {lab_pin.sym} 420 -20 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 420 20 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l15 lab=DIS}
C {lab_pin.sym} 450 0 0 0 {name=l16 lab=DISN}
T {charge steering} 0 100 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 180 0 0 {name=NNINT model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 150 0 0 {name=l17 lab=ICH}
C {lab_pin.sym} -20 180 0 0 {name=l18 lab=INT}
C {lab_pin.sym} 20 210 0 0 {name=l19 lab=RAMP}
C {lab_pin.sym} 20 180 0 0 {name=l20 lab=VSS}
T {4 fins keep the drop small at full trim} -20 230 0 0 0.2 0.2 {}
C {sym/pfet.sym} 160 180 0 0 {name=NPINT model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 180 210 0 0 {name=l21 lab=ICH}
C {lab_pin.sym} 140 180 0 0 {name=l22 lab=INTN}
C {lab_pin.sym} 180 150 0 0 {name=l23 lab=RAMP}
C {lab_pin.sym} 180 180 0 0 {name=l24 lab=VDD}
C {sym/nfet.sym} 320 180 0 0 {name=NNINTD model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 150 0 0 {name=l25 lab=RAMP}
C {lab_pin.sym} 300 180 0 0 {name=l26 lab=INTN}
C {lab_pin.sym} 340 210 0 0 {name=l27 lab=RAMP}
C {lab_pin.sym} 340 180 0 0 {name=l28 lab=VSS}
T {half-size dummies} 300 230 0 0 0.2 0.2 {}
C {sym/pfet.sym} 480 180 0 0 {name=NPINTD model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 500 210 0 0 {name=l29 lab=RAMP}
C {lab_pin.sym} 460 180 0 0 {name=l30 lab=INT}
C {lab_pin.sym} 500 150 0 0 {name=l31 lab=RAMP}
C {lab_pin.sym} 500 180 0 0 {name=l32 lab=VDD}
C {sym/nfet.sym} 640 180 0 0 {name=NNDMP model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 660 150 0 0 {name=l33 lab=ICH}
C {lab_pin.sym} 620 180 0 0 {name=l34 lab=INTN}
C {lab_pin.sym} 660 210 0 0 {name=l35 lab=DUMP}
C {lab_pin.sym} 660 180 0 0 {name=l36 lab=VSS}
T {keeps ICH in saturation while INT is low} 620 230 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 180 0 0 {name=NPDMP model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 210 0 0 {name=l37 lab=ICH}
C {lab_pin.sym} 780 180 0 0 {name=l38 lab=INT}
C {lab_pin.sym} 820 150 0 0 {name=l39 lab=DUMP}
C {lab_pin.sym} 820 180 0 0 {name=l40 lab=VDD}
C {sym/nfet.sym} 960 180 0 0 {name=NNSINK model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 150 0 0 {name=l41 lab=DUMP}
C {lab_pin.sym} 940 180 0 0 {name=l42 lab=DUMP}
C {lab_pin.sym} 980 210 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 980 180 0 0 {name=l44 lab=VSS}
T {diode holds DUMP near mid-ramp} 940 230 0 0 0.2 0.2 {}
C {sym/cap.sym} 1120 180 0 0 {name=CDMP value=20f}
C {lab_pin.sym} 1120 150 0 0 {name=l45 lab=DUMP}
C {lab_pin.sym} 1120 210 0 0 {name=l46 lab=VSS}
T {holds DUMP through the ramp} 1100 230 0 0 0.2 0.2 {}
T {integrating capacitor and reset} 0 280 0 0 0.2 0.2 {}
C {sym/cap.sym} 0 360 0 0 {name=C1 value=120f}
C {lab_pin.sym} 0 330 0 0 {name=l47 lab=RAMP}
C {lab_pin.sym} 0 390 0 0 {name=l48 lab=VSS}
T {120 fF keeps the hold at TRIM 16 under 0.45 V at ff, where tau is shortest} -20 410 0 0 0.2 0.2 {}
C {sym/nfet.sym} 100 360 0 0 {name=NNDIS model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 120 330 0 0 {name=l49 lab=RAMP}
C {lab_pin.sym} 80 360 0 0 {name=l50 lab=DIS}
C {lab_pin.sym} 120 390 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 120 360 0 0 {name=l52 lab=VSS}
T {16 fins: C1 from 0.45 V to a few mV within tau2 at ss} 80 410 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 360 0 0 {name=NNDISD model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 280 330 0 0 {name=l53 lab=RAMP}
C {lab_pin.sym} 240 360 0 0 {name=l54 lab=DISN}
C {lab_pin.sym} 280 390 0 0 {name=l55 lab=RAMP}
C {lab_pin.sym} 280 360 0 0 {name=l56 lab=VSS}
T {half-size dummy} 240 410 0 0 0.2 0.2 {}
T {redistribution into the hold capacitors} 0 460 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 540 0 0 {name=NNRDX model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 510 0 0 {name=l57 lab=RAMP}
C {lab_pin.sym} -20 540 0 0 {name=l58 lab=RDX}
C {lab_pin.sym} 20 570 0 0 {name=l59 lab=VX}
C {lab_pin.sym} 20 540 0 0 {name=l60 lab=VSS}
T {8 fins: C1 into C2x within tau1 at 0.55 V} -20 590 0 0 0.2 0.2 {}
C {sym/pfet.sym} 160 540 0 0 {name=NPRDX model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 180 570 0 0 {name=l61 lab=RAMP}
C {lab_pin.sym} 140 540 0 0 {name=l62 lab=RDXN}
C {lab_pin.sym} 180 510 0 0 {name=l63 lab=VX}
C {lab_pin.sym} 180 540 0 0 {name=l64 lab=VDD}
C {sym/nfet.sym} 320 540 0 0 {name=NNRDXD model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 340 510 0 0 {name=l65 lab=VX}
C {lab_pin.sym} 300 540 0 0 {name=l66 lab=RDXN}
C {lab_pin.sym} 340 570 0 0 {name=l67 lab=VX}
C {lab_pin.sym} 340 540 0 0 {name=l68 lab=VSS}
T {half-size dummies} 300 590 0 0 0.2 0.2 {}
C {sym/pfet.sym} 480 540 0 0 {name=NPRDXD model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 500 570 0 0 {name=l69 lab=VX}
C {lab_pin.sym} 460 540 0 0 {name=l70 lab=RDX}
C {lab_pin.sym} 500 510 0 0 {name=l71 lab=VX}
C {lab_pin.sym} 500 540 0 0 {name=l72 lab=VDD}
C {sym/cap.sym} 640 540 0 0 {name=C2x value=100f}
T {with the ota's input, one redistribution closes about half the gap} 600 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 510 0 0 {name=l73 lab=VX}
C {lab_pin.sym} 640 570 0 0 {name=l74 lab=VSS}
C {sym/nfet.sym} 0 720 0 0 {name=NNRDY model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 690 0 0 {name=l75 lab=RAMP}
C {lab_pin.sym} -20 720 0 0 {name=l76 lab=RDY}
C {lab_pin.sym} 20 750 0 0 {name=l77 lab=VY}
C {lab_pin.sym} 20 720 0 0 {name=l78 lab=VSS}
C {sym/pfet.sym} 160 720 0 0 {name=NPRDY model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 180 750 0 0 {name=l79 lab=RAMP}
C {lab_pin.sym} 140 720 0 0 {name=l80 lab=RDYN}
C {lab_pin.sym} 180 690 0 0 {name=l81 lab=VY}
C {lab_pin.sym} 180 720 0 0 {name=l82 lab=VDD}
C {sym/nfet.sym} 320 720 0 0 {name=NNRDYD model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 340 690 0 0 {name=l83 lab=VY}
C {lab_pin.sym} 300 720 0 0 {name=l84 lab=RDYN}
C {lab_pin.sym} 340 750 0 0 {name=l85 lab=VY}
C {lab_pin.sym} 340 720 0 0 {name=l86 lab=VSS}
C {sym/pfet.sym} 480 720 0 0 {name=NPRDYD model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 500 750 0 0 {name=l87 lab=VY}
C {lab_pin.sym} 460 720 0 0 {name=l88 lab=RDY}
C {lab_pin.sym} 500 690 0 0 {name=l89 lab=VY}
C {lab_pin.sym} 500 720 0 0 {name=l90 lab=VDD}
C {sym/cap.sym} 640 720 0 0 {name=C2y value=100f}
C {lab_pin.sym} 640 690 0 0 {name=l91 lab=VY}
C {lab_pin.sym} 640 750 0 0 {name=l92 lab=VSS}
T {wire load} 0 840 0 0 0.2 0.2 {}
C {sym/cwire.sym} 0 900 0 0 {name=CWRAMP}
C {lab_pin.sym} 0 900 0 0 {name=l93 lab=RAMP}
C {sym/cwire.sym} 60 900 0 0 {name=CWDUMP}
C {lab_pin.sym} 60 900 0 0 {name=l94 lab=DUMP}
C {sym/cwire.sym} 120 900 0 0 {name=CWINTN}
C {lab_pin.sym} 120 900 0 0 {name=l95 lab=INTN}
C {sym/cwire.sym} 180 900 0 0 {name=CWRDXN}
C {lab_pin.sym} 180 900 0 0 {name=l96 lab=RDXN}
C {sym/cwire.sym} 240 900 0 0 {name=CWRDYN}
C {lab_pin.sym} 240 900 0 0 {name=l97 lab=RDYN}
C {sym/cwire.sym} 300 900 0 0 {name=CWDISN}
C {lab_pin.sym} 300 900 0 0 {name=l98 lab=DISN}

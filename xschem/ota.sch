v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p2 lab=INP}
C {ipin.sym} -300 120 0 0 {name=p3 lab=INN}
C {ipin.sym} -300 160 0 0 {name=p4 lab=VBN}
C {ipin.sym} -300 200 0 0 {name=p5 lab=PRE}
C {ipin.sym} -300 240 0 0 {name=p6 lab=VPRE}
C {opin.sym} -300 280 0 0 {name=p7 lab=OUT}
T {pmos bias} 0 -160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 -60 0 0 {name=NB1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=bn}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VSS}
C {sym/nfet.sym} 0 40 0 0 {name=NB2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=bn}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=VSS}
C {sym/pfet.sym} 160 -60 0 0 {name=NB3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 180 -30 0 0 {name=l9 lab=bp}
C {lab_pin.sym} 140 -60 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 180 -90 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l12 lab=VDD}
C {sym/pfet.sym} 160 40 0 0 {name=NB4 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 180 70 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 140 40 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 180 10 0 0 {name=l15 lab=bp}
C {lab_pin.sym} 180 40 0 0 {name=l16 lab=VDD}
T {two VBN unit stacks, 2 uA} -20 100 0 0 0.15 0.15 {}
T {8x unit width keeps the tails in weak inversion} 140 100 0 0 0.15 0.15 {}
T {pmos input pair} 0 200 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 260 0 0 {name=NT1 model=pmos_lvt l=20n nfin=80}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=tp}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=VDD}
C {sym/pfet.sym} 0 360 0 0 {name=NT2 model=pmos_lvt l=20n nfin=80}
C {lab_pin.sym} 20 390 0 0 {name=l21 lab=sp}
C {lab_pin.sym} -20 360 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=tp}
C {lab_pin.sym} 20 360 0 0 {name=l24 lab=VDD}
C {sym/pfet.sym} 160 460 0 0 {name=NPA[255:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 490 0 0 {name=l25 lab=x}
C {lab_pin.sym} 140 460 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 180 430 0 0 {name=l27 lab=sp}
C {lab_pin.sym} 180 460 0 0 {name=l28 lab=VDD}
C {sym/pfet.sym} 320 460 0 0 {name=NPB[255:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 490 0 0 {name=l29 lab=nd}
C {lab_pin.sym} 300 460 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 340 430 0 0 {name=l31 lab=sp}
C {lab_pin.sym} 340 460 0 0 {name=l32 lab=VDD}
T {10 uA tail} -20 420 0 0 0.15 0.15 {}
T {256 units a side set the offset spread} 140 520 0 0 0.15 0.15 {}
C {sym/nfet.sym} 320 620 0 0 {name=NND[23:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 590 0 0 {name=l33 lab=nd}
C {lab_pin.sym} 300 620 0 0 {name=l34 lab=nd}
C {lab_pin.sym} 340 650 0 0 {name=l35 lab=rnd}
C {lab_pin.sym} 340 620 0 0 {name=l36 lab=VSS}
C {sym/nfet.sym} 160 620 0 0 {name=NNX[23:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 590 0 0 {name=l37 lab=x}
C {lab_pin.sym} 140 620 0 0 {name=l38 lab=nd}
C {lab_pin.sym} 180 650 0 0 {name=l39 lab=rnx}
C {lab_pin.sym} 180 620 0 0 {name=l40 lab=VSS}
C {sym/res.sym} 320 720 0 0 {name=R1 value=6.7k}
C {lab_pin.sym} 320 690 0 0 {name=l41 lab=rnd}
C {lab_pin.sym} 320 750 0 0 {name=l42 lab=VSS}
C {sym/res.sym} 160 720 0 0 {name=R2 value=6.7k}
C {lab_pin.sym} 160 690 0 0 {name=l43 lab=rnx}
C {lab_pin.sym} 160 750 0 0 {name=l44 lab=VSS}
T {24 units and 50 mV of degeneration hold nd near 0.2 V at ss,} 140 770 0 0 0.15 0.15 {}
T {which the pmos pair needs at 0.30 V common mode} 140 790 0 0 0.15 0.15 {}
T {nmos input pair} 600 200 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 720 0 0 {name=NT3 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 620 690 0 0 {name=l45 lab=tn}
C {lab_pin.sym} 580 720 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 620 750 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 720 0 0 {name=l48 lab=VSS}
C {sym/nfet.sym} 600 620 0 0 {name=NT4 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 620 590 0 0 {name=l49 lab=sn}
C {lab_pin.sym} 580 620 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 620 650 0 0 {name=l51 lab=tn}
C {lab_pin.sym} 620 620 0 0 {name=l52 lab=VSS}
C {sym/nfet.sym} 760 520 0 0 {name=NNA[255:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 490 0 0 {name=l53 lab=pa}
C {lab_pin.sym} 740 520 0 0 {name=l54 lab=INP}
C {lab_pin.sym} 780 550 0 0 {name=l55 lab=sn}
C {lab_pin.sym} 780 520 0 0 {name=l56 lab=VSS}
C {sym/nfet.sym} 920 520 0 0 {name=NNB[255:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 490 0 0 {name=l57 lab=pb}
C {lab_pin.sym} 900 520 0 0 {name=l58 lab=INN}
C {lab_pin.sym} 940 550 0 0 {name=l59 lab=sn}
C {lab_pin.sym} 940 520 0 0 {name=l60 lab=VSS}
T {ten VBN unit stacks} 580 780 0 0 0.15 0.15 {}
T {carries the signal where the pmos tail runs out} 740 580 0 0 0.15 0.15 {}
C {sym/res.sym} 760 260 0 0 {name=R3 value=10k}
C {lab_pin.sym} 760 230 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 760 290 0 0 {name=l62 lab=rpa}
C {sym/res.sym} 920 260 0 0 {name=R4 value=10k}
C {lab_pin.sym} 920 230 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 920 290 0 0 {name=l64 lab=rpb}
C {sym/pfet.sym} 760 360 0 0 {name=NDA[15:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 390 0 0 {name=l65 lab=pa}
C {lab_pin.sym} 740 360 0 0 {name=l66 lab=pa}
C {lab_pin.sym} 780 330 0 0 {name=l67 lab=rpa}
C {lab_pin.sym} 780 360 0 0 {name=l68 lab=VDD}
C {sym/pfet.sym} 920 360 0 0 {name=NDB[15:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 390 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 900 360 0 0 {name=l70 lab=pb}
C {lab_pin.sym} 940 330 0 0 {name=l71 lab=rpb}
C {lab_pin.sym} 940 360 0 0 {name=l72 lab=VDD}
C {sym/res.sym} 1080 260 0 0 {name=R5 value=20k}
C {lab_pin.sym} 1080 230 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1080 290 0 0 {name=l74 lab=rma}
C {sym/res.sym} 1240 260 0 0 {name=R6 value=20k}
C {lab_pin.sym} 1240 230 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1240 290 0 0 {name=l76 lab=rmb}
C {sym/pfet.sym} 1080 360 0 0 {name=NMA[7:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 390 0 0 {name=l77 lab=nd}
C {lab_pin.sym} 1060 360 0 0 {name=l78 lab=pa}
C {lab_pin.sym} 1100 330 0 0 {name=l79 lab=rma}
C {lab_pin.sym} 1100 360 0 0 {name=l80 lab=VDD}
C {sym/pfet.sym} 1240 360 0 0 {name=NMB[7:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 390 0 0 {name=l81 lab=x}
C {lab_pin.sym} 1220 360 0 0 {name=l82 lab=pb}
C {lab_pin.sym} 1260 330 0 0 {name=l83 lab=rmb}
C {lab_pin.sym} 1260 360 0 0 {name=l84 lab=VDD}
T {half-ratio mirrors add half the nmos pair gm} 1060 420 0 0 0.15 0.15 {}
T {second stage} 1500 200 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 260 0 0 {name=NL1 model=pmos_lvt l=20n nfin=480}
C {lab_pin.sym} 1520 290 0 0 {name=l85 lab=l1}
C {lab_pin.sym} 1480 260 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 1520 230 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1520 260 0 0 {name=l88 lab=VDD}
C {sym/pfet.sym} 1500 360 0 0 {name=NL2 model=pmos_lvt l=20n nfin=480}
C {lab_pin.sym} 1520 390 0 0 {name=l89 lab=l2}
C {lab_pin.sym} 1480 360 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 1520 330 0 0 {name=l91 lab=l1}
C {lab_pin.sym} 1520 360 0 0 {name=l92 lab=VDD}
C {sym/pfet.sym} 1500 460 0 0 {name=NL3 model=pmos_lvt l=20n nfin=480}
C {lab_pin.sym} 1520 490 0 0 {name=l93 lab=l3}
C {lab_pin.sym} 1480 460 0 0 {name=l94 lab=vbp}
C {lab_pin.sym} 1520 430 0 0 {name=l95 lab=l2}
C {lab_pin.sym} 1520 460 0 0 {name=l96 lab=VDD}
C {sym/pfet.sym} 1500 560 0 0 {name=NL4 model=pmos_lvt l=20n nfin=480}
C {lab_pin.sym} 1520 590 0 0 {name=l97 lab=d2}
C {lab_pin.sym} 1480 560 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} 1520 530 0 0 {name=l99 lab=l3}
C {lab_pin.sym} 1520 560 0 0 {name=l100 lab=VDD}
C {sym/nfet.sym} 1500 660 0 0 {name=NM1 model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} 1520 630 0 0 {name=l101 lab=d2}
C {lab_pin.sym} 1480 660 0 0 {name=l102 lab=x}
C {lab_pin.sym} 1520 690 0 0 {name=l103 lab=m1}
C {lab_pin.sym} 1520 660 0 0 {name=l104 lab=VSS}
C {sym/nfet.sym} 1500 760 0 0 {name=NM2 model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} 1520 730 0 0 {name=l105 lab=m1}
C {lab_pin.sym} 1480 760 0 0 {name=l106 lab=x}
C {lab_pin.sym} 1520 790 0 0 {name=l107 lab=m2}
C {lab_pin.sym} 1520 760 0 0 {name=l108 lab=VSS}
C {sym/nfet.sym} 1500 860 0 0 {name=NM3 model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} 1520 830 0 0 {name=l109 lab=m2}
C {lab_pin.sym} 1480 860 0 0 {name=l110 lab=x}
C {lab_pin.sym} 1520 890 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 860 0 0 {name=l112 lab=VSS}
T {four in series for output resistance, about 30 uA} 1560 400 0 0 0.15 0.15 {}
T {three in series set x just below nd} 1560 760 0 0 0.15 0.15 {}
C {sym/res.sym} 1700 660 0 0 {name=RZ value=1k}
C {lab_pin.sym} 1700 630 0 0 {name=l113 lab=x}
C {lab_pin.sym} 1700 690 0 0 {name=l114 lab=xc}
C {sym/cap.sym} 1700 800 0 0 {name=CC value=20p}
C {lab_pin.sym} 1700 770 0 0 {name=l115 lab=xc}
C {lab_pin.sym} 1700 830 0 0 {name=l116 lab=OUT}
T {about 1/gm2} 1740 660 0 0 0.15 0.15 {}
T {both pairs give about 220 uS, so 20 pF for 1e7 /s} 1740 800 0 0 0.15 0.15 {}
T {preset} 1900 200 0 0 0.2 0.2 {}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 1900 280 0 0 {name=X1}
C {lab_pin.sym} 1900 260 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1900 300 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 1880 280 0 0 {name=l119 lab=PRE}
C {lab_pin.sym} 1930 280 0 0 {name=l120 lab=preb}
C {sym/nfet.sym} 1900 400 0 0 {name=NS1 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1920 370 0 0 {name=l121 lab=OUT}
C {lab_pin.sym} 1880 400 0 0 {name=l122 lab=PRE}
C {lab_pin.sym} 1920 430 0 0 {name=l123 lab=VPRE}
C {lab_pin.sym} 1920 400 0 0 {name=l124 lab=VSS}
C {sym/pfet.sym} 2060 400 0 0 {name=NS2 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2080 430 0 0 {name=l125 lab=OUT}
C {lab_pin.sym} 2040 400 0 0 {name=l126 lab=preb}
C {lab_pin.sym} 2080 370 0 0 {name=l127 lab=VPRE}
C {lab_pin.sym} 2080 400 0 0 {name=l128 lab=VDD}
C {sym/nfet.sym} 1900 540 0 0 {name=NS3 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1920 510 0 0 {name=l129 lab=xc}
C {lab_pin.sym} 1880 540 0 0 {name=l130 lab=PRE}
C {lab_pin.sym} 1920 570 0 0 {name=l131 lab=d2}
C {lab_pin.sym} 1920 540 0 0 {name=l132 lab=VSS}
C {sym/pfet.sym} 2060 540 0 0 {name=NS4 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2080 570 0 0 {name=l133 lab=xc}
C {lab_pin.sym} 2040 540 0 0 {name=l134 lab=preb}
C {lab_pin.sym} 2080 510 0 0 {name=l135 lab=d2}
C {lab_pin.sym} 2080 540 0 0 {name=l136 lab=VDD}
C {sym/nfet.sym} 1900 680 0 0 {name=NS5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1920 650 0 0 {name=l137 lab=d2}
C {lab_pin.sym} 1880 680 0 0 {name=l138 lab=preb}
C {lab_pin.sym} 1920 710 0 0 {name=l139 lab=OUT}
C {lab_pin.sym} 1920 680 0 0 {name=l140 lab=VSS}
C {sym/pfet.sym} 2060 680 0 0 {name=NS6 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2080 710 0 0 {name=l141 lab=d2}
C {lab_pin.sym} 2040 680 0 0 {name=l142 lab=PRE}
C {lab_pin.sym} 2080 650 0 0 {name=l143 lab=OUT}
C {lab_pin.sym} 2080 680 0 0 {name=l144 lab=VDD}
T {24 fins keep the Cc charging path short} 2120 400 0 0 0.15 0.15 {}
T {carries only the second stage error current} 2120 680 0 0 0.15 0.15 {}
T {in preset the second stage is diode connected through Cc,} 1880 740 0 0 0.15 0.15 {}
T {so Cc charges to VPRE minus its own balance point} 1880 760 0 0 0.15 0.15 {}
T {wire load} 0 920 0 0 0.2 0.2 {}
C {sym/cwire.sym} 0 980 0 0 {name=CW1}
C {lab_pin.sym} 0 980 0 0 {name=l145 lab=vbp}
C {sym/cwire.sym} 80 980 0 0 {name=CW2}
C {lab_pin.sym} 80 980 0 0 {name=l146 lab=bn}
C {sym/cwire.sym} 160 980 0 0 {name=CW3}
C {lab_pin.sym} 160 980 0 0 {name=l147 lab=bp}
C {sym/cwire.sym} 240 980 0 0 {name=CW4}
C {lab_pin.sym} 240 980 0 0 {name=l148 lab=tp}
C {sym/cwire.sym} 320 980 0 0 {name=CW5}
C {lab_pin.sym} 320 980 0 0 {name=l149 lab=sp}
C {sym/cwire.sym} 400 980 0 0 {name=CW6}
C {lab_pin.sym} 400 980 0 0 {name=l150 lab=x}
C {sym/cwire.sym} 480 980 0 0 {name=CW7}
C {lab_pin.sym} 480 980 0 0 {name=l151 lab=nd}
C {sym/cwire.sym} 560 980 0 0 {name=CW8}
C {lab_pin.sym} 560 980 0 0 {name=l152 lab=rnd}
C {sym/cwire.sym} 640 980 0 0 {name=CW9}
C {lab_pin.sym} 640 980 0 0 {name=l153 lab=rnx}
C {sym/cwire.sym} 720 980 0 0 {name=CW10}
C {lab_pin.sym} 720 980 0 0 {name=l154 lab=tn}
C {sym/cwire.sym} 800 980 0 0 {name=CW11}
C {lab_pin.sym} 800 980 0 0 {name=l155 lab=sn}
C {sym/cwire.sym} 880 980 0 0 {name=CW12}
C {lab_pin.sym} 880 980 0 0 {name=l156 lab=pa}
C {sym/cwire.sym} 960 980 0 0 {name=CW13}
C {lab_pin.sym} 960 980 0 0 {name=l157 lab=pb}
C {sym/cwire.sym} 0 1060 0 0 {name=CW14}
C {lab_pin.sym} 0 1060 0 0 {name=l158 lab=rpa}
C {sym/cwire.sym} 80 1060 0 0 {name=CW15}
C {lab_pin.sym} 80 1060 0 0 {name=l159 lab=rpb}
C {sym/cwire.sym} 160 1060 0 0 {name=CW16}
C {lab_pin.sym} 160 1060 0 0 {name=l160 lab=rma}
C {sym/cwire.sym} 240 1060 0 0 {name=CW17}
C {lab_pin.sym} 240 1060 0 0 {name=l161 lab=rmb}
C {sym/cwire.sym} 320 1060 0 0 {name=CW18}
C {lab_pin.sym} 320 1060 0 0 {name=l162 lab=l1}
C {sym/cwire.sym} 400 1060 0 0 {name=CW19}
C {lab_pin.sym} 400 1060 0 0 {name=l163 lab=l2}
C {sym/cwire.sym} 480 1060 0 0 {name=CW20}
C {lab_pin.sym} 480 1060 0 0 {name=l164 lab=l3}
C {sym/cwire.sym} 560 1060 0 0 {name=CW21}
C {lab_pin.sym} 560 1060 0 0 {name=l165 lab=d2}
C {sym/cwire.sym} 640 1060 0 0 {name=CW22}
C {lab_pin.sym} 640 1060 0 0 {name=l166 lab=m1}
C {sym/cwire.sym} 720 1060 0 0 {name=CW23}
C {lab_pin.sym} 720 1060 0 0 {name=l167 lab=m2}
C {sym/cwire.sym} 800 1060 0 0 {name=CW24}
C {lab_pin.sym} 800 1060 0 0 {name=l168 lab=xc}
C {sym/cwire.sym} 880 1060 0 0 {name=CW25}
C {lab_pin.sym} 880 1060 0 0 {name=l169 lab=preb}

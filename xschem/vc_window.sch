v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 60 0 0 {name=p3 lab=REF}
C {ipin.sym} 0 90 0 0 {name=p4 lab=EN}
C {ipin.sym} 0 120 0 0 {name=p5 lab=VCTRL}
C {opin.sym} 0 150 0 0 {name=p6 lab=HIGH}
C {opin.sym} 0 180 0 0 {name=p7 lab=LOW}
T {one decision a cycle on the falling edge of REF, half a cycle from the converter's sequence} 0 300 0 0 0.2 0.2 {}
T {REF sees one small gate only; EN low holds both comparators in reset and opens the divider} 0 330 0 0 0.2 0.2 {}
C {sym/kit/INVxp33_ASAP7_75t_L.sym} 100 400 0 0 {name=XREF}
C {lab_pin.sym} 100 380 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 420 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 400 0 0 {name=l3 sig_type=std_logic lab=REF}
C {lab_pin.sym} 130 400 0 0 {name=l4 sig_type=std_logic lab=refb}
C {sym/kit/NAND2xp5_ASAP7_75t_L.sym} 300 400 0 0 {name=XCKB}
C {lab_pin.sym} 300 360 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 440 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 390 0 0 {name=l7 sig_type=std_logic lab=refb}
C {lab_pin.sym} 260 410 0 0 {name=l8 sig_type=std_logic lab=EN}
C {lab_pin.sym} 340 400 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 500 400 0 0 {name=XCK}
C {lab_pin.sym} 500 380 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 420 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l12 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 530 400 0 0 {name=l13 sig_type=std_logic lab=ck}
T {taps at 0.714 and 0.288 of VDD with the foot switch (about 1.5 kohm) in the lower leg} 0 560 0 0 0.2 0.2 {}
C {sym/res.sym} 100 650 0 0 {name=RT value=100k}
C {lab_pin.sym} 100 620 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 680 0 1 {name=l15 sig_type=std_logic lab=th}
C {sym/res.sym} 250 650 0 0 {name=RM value=149k}
C {lab_pin.sym} 250 620 0 1 {name=l16 sig_type=std_logic lab=th}
C {lab_pin.sym} 250 680 0 1 {name=l17 sig_type=std_logic lab=tl}
C {sym/res.sym} 400 650 0 0 {name=RB value=99k}
C {lab_pin.sym} 400 620 0 1 {name=l18 sig_type=std_logic lab=tl}
C {lab_pin.sym} 400 680 0 1 {name=l19 sig_type=std_logic lab=foot}
C {sym/nfet.sym} 550 650 0 0 {name=NF model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 570 620 0 1 {name=l20 sig_type=std_logic lab=foot}
C {lab_pin.sym} 530 650 0 0 {name=l21 sig_type=std_logic lab=EN}
C {lab_pin.sym} 570 680 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 650 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {100 fF holds each tap against the comparators' kickback} 0 700 0 0 0.2 0.2 {}
C {sym/cap.sym} 700 650 0 0 {name=CTH value=100f}
C {lab_pin.sym} 700 620 0 1 {name=l24 sig_type=std_logic lab=th}
C {lab_pin.sym} 700 680 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sym/cap.sym} 850 650 0 0 {name=CTL value=100f}
C {lab_pin.sym} 850 620 0 1 {name=l26 sig_type=std_logic lab=tl}
C {lab_pin.sym} 850 680 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {HIGH: NMOS-input latch against th, 4-fin inputs for speed at 0.5 V common mode} 0 860 0 0 0.2 0.2 {}
C {sym/nfet.sym} 100 950 0 0 {name=NHT model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 120 920 0 1 {name=l28 sig_type=std_logic lab=t}
C {lab_pin.sym} 80 950 0 0 {name=l29 sig_type=std_logic lab=ck}
C {lab_pin.sym} 120 980 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 950 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 300 950 0 0 {name=NH1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 920 0 1 {name=l32 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 950 0 0 {name=l33 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 320 980 0 1 {name=l34 sig_type=std_logic lab=t}
C {lab_pin.sym} 320 950 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 500 950 0 0 {name=NH2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 920 0 1 {name=l36 sig_type=std_logic lab=b}
C {lab_pin.sym} 480 950 0 0 {name=l37 sig_type=std_logic lab=th}
C {lab_pin.sym} 520 980 0 1 {name=l38 sig_type=std_logic lab=t}
C {lab_pin.sym} 520 950 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 700 950 0 0 {name=NH3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 920 0 1 {name=l40 sig_type=std_logic lab=xa}
C {lab_pin.sym} 680 950 0 0 {name=l41 sig_type=std_logic lab=xb}
C {lab_pin.sym} 720 980 0 1 {name=l42 sig_type=std_logic lab=a}
C {lab_pin.sym} 720 950 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 900 950 0 0 {name=NH4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 920 0 1 {name=l44 sig_type=std_logic lab=xb}
C {lab_pin.sym} 880 950 0 0 {name=l45 sig_type=std_logic lab=xa}
C {lab_pin.sym} 920 980 0 1 {name=l46 sig_type=std_logic lab=b}
C {lab_pin.sym} 920 950 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1100 950 0 0 {name=NH5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 920 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 950 0 0 {name=l49 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1120 980 0 1 {name=l50 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1120 950 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1300 950 0 0 {name=NH6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 920 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 950 0 0 {name=l53 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1320 980 0 1 {name=l54 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1320 950 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1500 950 0 0 {name=NH7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 920 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 950 0 0 {name=l57 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1520 980 0 1 {name=l58 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1520 950 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1700 950 0 0 {name=NH8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1720 920 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 950 0 0 {name=l61 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1720 980 0 1 {name=l62 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1720 950 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {set-reset latch: 2-fin set devices overpower the 1-fin keepers} 0 1060 0 0 0.2 0.2 {}
C {sym/pfet.sym} 100 1150 0 0 {name=NHS model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 1120 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1150 0 0 {name=l65 sig_type=std_logic lab=xa}
C {lab_pin.sym} 120 1180 0 1 {name=l66 sig_type=std_logic lab=HIGH}
C {lab_pin.sym} 120 1150 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 300 1150 0 0 {name=NHR model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 1120 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1150 0 0 {name=l69 sig_type=std_logic lab=xb}
C {lab_pin.sym} 320 1180 0 1 {name=l70 sig_type=std_logic lab=hb}
C {lab_pin.sym} 320 1150 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 500 1150 0 0 {name=NHK1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 1120 0 1 {name=l72 sig_type=std_logic lab=HIGH}
C {lab_pin.sym} 480 1150 0 0 {name=l73 sig_type=std_logic lab=hb}
C {lab_pin.sym} 520 1180 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1150 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 700 1150 0 0 {name=NHK2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 1120 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1150 0 0 {name=l77 sig_type=std_logic lab=hb}
C {lab_pin.sym} 720 1180 0 1 {name=l78 sig_type=std_logic lab=HIGH}
C {lab_pin.sym} 720 1150 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 900 1150 0 0 {name=NHK3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 1120 0 1 {name=l80 sig_type=std_logic lab=hb}
C {lab_pin.sym} 880 1150 0 0 {name=l81 sig_type=std_logic lab=HIGH}
C {lab_pin.sym} 920 1180 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1150 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1100 1150 0 0 {name=NHK4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 1120 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 1150 0 0 {name=l85 sig_type=std_logic lab=HIGH}
C {lab_pin.sym} 1120 1180 0 1 {name=l86 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1120 1150 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {LOW: PMOS-input latch against tl, 4-fin inputs for speed at 0.2 V common mode} 0 1260 0 0 0.2 0.2 {}
C {sym/pfet.sym} 100 1350 0 0 {name=NLT model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 120 1320 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1350 0 0 {name=l89 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 120 1380 0 1 {name=l90 sig_type=std_logic lab=u}
C {lab_pin.sym} 120 1350 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 300 1350 0 0 {name=NL1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 1320 0 1 {name=l92 sig_type=std_logic lab=u}
C {lab_pin.sym} 280 1350 0 0 {name=l93 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 320 1380 0 1 {name=l94 sig_type=std_logic lab=c}
C {lab_pin.sym} 320 1350 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 500 1350 0 0 {name=NL2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 1320 0 1 {name=l96 sig_type=std_logic lab=u}
C {lab_pin.sym} 480 1350 0 0 {name=l97 sig_type=std_logic lab=tl}
C {lab_pin.sym} 520 1380 0 1 {name=l98 sig_type=std_logic lab=d}
C {lab_pin.sym} 520 1350 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 700 1350 0 0 {name=NL3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 1320 0 1 {name=l100 sig_type=std_logic lab=c}
C {lab_pin.sym} 680 1350 0 0 {name=l101 sig_type=std_logic lab=yb}
C {lab_pin.sym} 720 1380 0 1 {name=l102 sig_type=std_logic lab=ya}
C {lab_pin.sym} 720 1350 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 900 1350 0 0 {name=NL4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 1320 0 1 {name=l104 sig_type=std_logic lab=d}
C {lab_pin.sym} 880 1350 0 0 {name=l105 sig_type=std_logic lab=ya}
C {lab_pin.sym} 920 1380 0 1 {name=l106 sig_type=std_logic lab=yb}
C {lab_pin.sym} 920 1350 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1100 1350 0 0 {name=NL5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 1320 0 1 {name=l108 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1080 1350 0 0 {name=l109 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1120 1380 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1350 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1300 1350 0 0 {name=NL6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 1320 0 1 {name=l112 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1280 1350 0 0 {name=l113 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1320 1380 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1350 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1500 1350 0 0 {name=NL7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 1320 0 1 {name=l116 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1480 1350 0 0 {name=l117 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1520 1380 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1350 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1700 1350 0 0 {name=NL8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1720 1320 0 1 {name=l120 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1680 1350 0 0 {name=l121 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1720 1380 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1350 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 100 1550 0 0 {name=NLS model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 1520 0 1 {name=l124 sig_type=std_logic lab=lb}
C {lab_pin.sym} 80 1550 0 0 {name=l125 sig_type=std_logic lab=ya}
C {lab_pin.sym} 120 1580 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1550 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 300 1550 0 0 {name=NLR model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 1520 0 1 {name=l128 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 280 1550 0 0 {name=l129 sig_type=std_logic lab=yb}
C {lab_pin.sym} 320 1580 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1550 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 500 1550 0 0 {name=NLK1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 1520 0 1 {name=l132 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 480 1550 0 0 {name=l133 sig_type=std_logic lab=lb}
C {lab_pin.sym} 520 1580 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1550 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 700 1550 0 0 {name=NLK2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 1520 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1550 0 0 {name=l137 sig_type=std_logic lab=lb}
C {lab_pin.sym} 720 1580 0 1 {name=l138 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 720 1550 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 900 1550 0 0 {name=NLK3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 1520 0 1 {name=l140 sig_type=std_logic lab=lb}
C {lab_pin.sym} 880 1550 0 0 {name=l141 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 920 1580 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1550 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1100 1550 0 0 {name=NLK4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 1520 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 1550 0 0 {name=l145 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 1120 1580 0 1 {name=l146 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1120 1550 0 1 {name=l147 sig_type=std_logic lab=VDD}
T {wire load} 0 1700 0 0 0.2 0.2 {}
C {sym/cwire.sym} 100 1760 0 0 {name=CW1}
C {lab_pin.sym} 100 1760 0 0 {name=l148 sig_type=std_logic lab=refb}
C {sym/cwire.sym} 200 1760 0 0 {name=CW2}
C {lab_pin.sym} 200 1760 0 0 {name=l149 sig_type=std_logic lab=ckb}
C {sym/cwire.sym} 300 1760 0 0 {name=CW3}
C {lab_pin.sym} 300 1760 0 0 {name=l150 sig_type=std_logic lab=ck}
C {sym/cwire.sym} 400 1760 0 0 {name=CW4}
C {lab_pin.sym} 400 1760 0 0 {name=l151 sig_type=std_logic lab=th}
C {sym/cwire.sym} 500 1760 0 0 {name=CW5}
C {lab_pin.sym} 500 1760 0 0 {name=l152 sig_type=std_logic lab=tl}
C {sym/cwire.sym} 600 1760 0 0 {name=CW6}
C {lab_pin.sym} 600 1760 0 0 {name=l153 sig_type=std_logic lab=foot}
C {sym/cwire.sym} 700 1760 0 0 {name=CW7}
C {lab_pin.sym} 700 1760 0 0 {name=l154 sig_type=std_logic lab=t}
C {sym/cwire.sym} 800 1760 0 0 {name=CW8}
C {lab_pin.sym} 800 1760 0 0 {name=l155 sig_type=std_logic lab=a}
C {sym/cwire.sym} 900 1760 0 0 {name=CW9}
C {lab_pin.sym} 900 1760 0 0 {name=l156 sig_type=std_logic lab=b}
C {sym/cwire.sym} 1000 1760 0 0 {name=CW10}
C {lab_pin.sym} 1000 1760 0 0 {name=l157 sig_type=std_logic lab=xa}
C {sym/cwire.sym} 1100 1760 0 0 {name=CW11}
C {lab_pin.sym} 1100 1760 0 0 {name=l158 sig_type=std_logic lab=xb}
C {sym/cwire.sym} 1200 1760 0 0 {name=CW12}
C {lab_pin.sym} 1200 1760 0 0 {name=l159 sig_type=std_logic lab=hb}
C {sym/cwire.sym} 1300 1760 0 0 {name=CW13}
C {lab_pin.sym} 1300 1760 0 0 {name=l160 sig_type=std_logic lab=u}
C {sym/cwire.sym} 1400 1760 0 0 {name=CW14}
C {lab_pin.sym} 1400 1760 0 0 {name=l161 sig_type=std_logic lab=c}
C {sym/cwire.sym} 1500 1760 0 0 {name=CW15}
C {lab_pin.sym} 1500 1760 0 0 {name=l162 sig_type=std_logic lab=d}
C {sym/cwire.sym} 1600 1760 0 0 {name=CW16}
C {lab_pin.sym} 1600 1760 0 0 {name=l163 sig_type=std_logic lab=ya}
C {sym/cwire.sym} 1700 1760 0 0 {name=CW17}
C {lab_pin.sym} 1700 1760 0 0 {name=l164 sig_type=std_logic lab=yb}
C {sym/cwire.sym} 1800 1760 0 0 {name=CW18}
C {lab_pin.sym} 1800 1760 0 0 {name=l165 sig_type=std_logic lab=lb}

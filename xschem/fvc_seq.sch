v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=REF}
C {ipin.sym} -200 120 0 0 {name=p3 lab=DIV}
C {ipin.sym} -200 160 0 0 {name=p4 lab=EN}
C {opin.sym} -200 200 0 0 {name=p5 lab=RDX}
C {opin.sym} -200 240 0 0 {name=p6 lab=RDY}
C {opin.sym} -200 280 0 0 {name=p7 lab=DIS}
C {opin.sym} -200 320 0 0 {name=p8 lab=INT}
C {opin.sym} -200 360 0 0 {name=p9 lab=PHY}
T {edge capture, one flop per input} 0 -80 0 0 0.2 0.2 {}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 0 0 0 0 {name=XENN}
C {lab_pin.sym} 0 -20 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 0 20 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 30 0 0 0 {name=l4 lab=ENN}
C {sym/kit/NOR2xp33_ASAP7_75t_L.sym} 140 0 0 0 {name=XARMX}
C {lab_pin.sym} 140 -20 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 140 20 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 120 -10 0 0 {name=l7 lab=PHY_Q}
C {lab_pin.sym} 120 10 0 0 {name=l8 lab=ENN}
C {lab_pin.sym} 170 0 0 0 {name=l9 lab=ARMX}
C {sym/kit/NOR2xp33_ASAP7_75t_L.sym} 280 0 0 0 {name=XARMY}
C {lab_pin.sym} 280 -20 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 280 20 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 260 -10 0 0 {name=l12 lab=PHYN}
C {lab_pin.sym} 260 10 0 0 {name=l13 lab=ENN}
C {lab_pin.sym} 310 0 0 0 {name=l14 lab=ARMY}
C {sym/kit/NOR2xp33_ASAP7_75t_L.sym} 420 0 0 0 {name=XCLR}
C {lab_pin.sym} 420 -20 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 20 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 400 -10 0 0 {name=l17 lab=D5}
C {lab_pin.sym} 400 10 0 0 {name=l18 lab=ENN}
C {lab_pin.sym} 450 0 0 0 {name=l19 lab=CLRN}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 560 0 0 0 {name=XEDGEX}
C {lab_pin.sym} 560 -40 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 560 40 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 520 -30 0 0 {name=l22 lab=REF}
C {lab_pin.sym} 520 -10 0 0 {name=l23 lab=ARMX}
C {lab_pin.sym} 520 10 0 0 {name=l24 lab=CLRN}
C {lab_pin.sym} 520 30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 600 0 0 0 {name=l26 lab=EDGEXN}
T {ARMX and ARMY change only while CLRN holds both flops clear, so a change of phase makes no edge} 540 50 0 0 0.2 0.2 {}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 700 0 0 0 {name=XEDGEY}
C {lab_pin.sym} 700 -40 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 700 40 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 660 -30 0 0 {name=l29 lab=DIV}
C {lab_pin.sym} 660 -10 0 0 {name=l30 lab=ARMY}
C {lab_pin.sym} 660 10 0 0 {name=l31 lab=CLRN}
C {lab_pin.sym} 660 30 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 740 0 0 0 {name=l33 lab=EDGEYN}
C {sym/kit/NAND2xp5_ASAP7_75t_L.sym} 840 0 0 0 {name=XMERGE}
C {lab_pin.sym} 840 -40 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 840 40 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 800 -10 0 0 {name=l36 lab=EDGEXN}
C {lab_pin.sym} 800 10 0 0 {name=l37 lab=EDGEYN}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=GO}
T {shared delay line} 0 100 0 0 0.2 0.2 {}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 0 180 0 0 {name=XD1A}
C {lab_pin.sym} 0 160 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 0 200 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} -20 180 0 0 {name=l41 lab=GO}
C {lab_pin.sym} 30 180 0 0 {name=l42 lab=D1M}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 140 180 0 0 {name=XD1B}
C {lab_pin.sym} 140 160 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 140 200 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 120 180 0 0 {name=l45 lab=D1M}
C {lab_pin.sym} 170 180 0 0 {name=l46 lab=D1}
C {sym/pfet.sym} 280 180 0 0 {name=NPTA1_1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 300 210 0 0 {name=l47 lab=TA1}
C {lab_pin.sym} 260 180 0 0 {name=l48 lab=D1}
C {lab_pin.sym} 300 150 0 0 {name=l49 lab=TA1P1}
C {lab_pin.sym} 300 180 0 0 {name=l50 lab=VDD}
T {3 fins in series starve the stage} 260 230 0 0 0.2 0.2 {}
C {sym/nfet.sym} 440 180 0 0 {name=NNTA1_1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 150 0 0 {name=l51 lab=TA1}
C {lab_pin.sym} 420 180 0 0 {name=l52 lab=D1}
C {lab_pin.sym} 460 210 0 0 {name=l53 lab=TA1N1}
C {lab_pin.sym} 460 180 0 0 {name=l54 lab=VSS}
C {sym/pfet.sym} 600 180 0 0 {name=NPTA1_2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 210 0 0 {name=l55 lab=TA1P1}
C {lab_pin.sym} 580 180 0 0 {name=l56 lab=D1}
C {lab_pin.sym} 620 150 0 0 {name=l57 lab=TA1P2}
C {lab_pin.sym} 620 180 0 0 {name=l58 lab=VDD}
C {sym/nfet.sym} 760 180 0 0 {name=NNTA1_2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 780 150 0 0 {name=l59 lab=TA1N1}
C {lab_pin.sym} 740 180 0 0 {name=l60 lab=D1}
C {lab_pin.sym} 780 210 0 0 {name=l61 lab=TA1N2}
C {lab_pin.sym} 780 180 0 0 {name=l62 lab=VSS}
C {sym/pfet.sym} 920 180 0 0 {name=NPTA1_3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 210 0 0 {name=l63 lab=TA1P2}
C {lab_pin.sym} 900 180 0 0 {name=l64 lab=D1}
C {lab_pin.sym} 940 150 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 940 180 0 0 {name=l66 lab=VDD}
C {sym/nfet.sym} 1080 180 0 0 {name=NNTA1_3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 150 0 0 {name=l67 lab=TA1N2}
C {lab_pin.sym} 1060 180 0 0 {name=l68 lab=D1}
C {lab_pin.sym} 1100 210 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1100 180 0 0 {name=l70 lab=VSS}
C {sym/cap.sym} 1240 180 0 0 {name=CTA1 value=1f}
C {lab_pin.sym} 1240 150 0 0 {name=l71 lab=TA1}
C {lab_pin.sym} 1240 210 0 0 {name=l72 lab=VSS}
T {sets about 60 ps a stage} 1220 230 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1340 180 0 0 {name=NPTA2_1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1360 210 0 0 {name=l73 lab=TA2}
C {lab_pin.sym} 1320 180 0 0 {name=l74 lab=TA1}
C {lab_pin.sym} 1360 150 0 0 {name=l75 lab=TA2P1}
C {lab_pin.sym} 1360 180 0 0 {name=l76 lab=VDD}
C {sym/nfet.sym} 1500 180 0 0 {name=NNTA2_1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 150 0 0 {name=l77 lab=TA2}
C {lab_pin.sym} 1480 180 0 0 {name=l78 lab=TA1}
C {lab_pin.sym} 1520 210 0 0 {name=l79 lab=TA2N1}
C {lab_pin.sym} 1520 180 0 0 {name=l80 lab=VSS}
C {sym/pfet.sym} 0 360 0 0 {name=NPTA2_2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 390 0 0 {name=l81 lab=TA2P1}
C {lab_pin.sym} -20 360 0 0 {name=l82 lab=TA1}
C {lab_pin.sym} 20 330 0 0 {name=l83 lab=TA2P2}
C {lab_pin.sym} 20 360 0 0 {name=l84 lab=VDD}
C {sym/nfet.sym} 160 360 0 0 {name=NNTA2_2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 180 330 0 0 {name=l85 lab=TA2N1}
C {lab_pin.sym} 140 360 0 0 {name=l86 lab=TA1}
C {lab_pin.sym} 180 390 0 0 {name=l87 lab=TA2N2}
C {lab_pin.sym} 180 360 0 0 {name=l88 lab=VSS}
C {sym/pfet.sym} 320 360 0 0 {name=NPTA2_3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 390 0 0 {name=l89 lab=TA2P2}
C {lab_pin.sym} 300 360 0 0 {name=l90 lab=TA1}
C {lab_pin.sym} 340 330 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 340 360 0 0 {name=l92 lab=VDD}
C {sym/nfet.sym} 480 360 0 0 {name=NNTA2_3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 330 0 0 {name=l93 lab=TA2N2}
C {lab_pin.sym} 460 360 0 0 {name=l94 lab=TA1}
C {lab_pin.sym} 500 390 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 500 360 0 0 {name=l96 lab=VSS}
C {sym/cap.sym} 640 360 0 0 {name=CTA2 value=1f}
C {lab_pin.sym} 640 330 0 0 {name=l97 lab=TA2}
C {lab_pin.sym} 640 390 0 0 {name=l98 lab=VSS}
C {sym/pfet.sym} 740 360 0 0 {name=NPTA3_1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 760 390 0 0 {name=l99 lab=TA3}
C {lab_pin.sym} 720 360 0 0 {name=l100 lab=TA2}
C {lab_pin.sym} 760 330 0 0 {name=l101 lab=TA3P1}
C {lab_pin.sym} 760 360 0 0 {name=l102 lab=VDD}
C {sym/nfet.sym} 900 360 0 0 {name=NNTA3_1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 330 0 0 {name=l103 lab=TA3}
C {lab_pin.sym} 880 360 0 0 {name=l104 lab=TA2}
C {lab_pin.sym} 920 390 0 0 {name=l105 lab=TA3N1}
C {lab_pin.sym} 920 360 0 0 {name=l106 lab=VSS}
C {sym/pfet.sym} 1060 360 0 0 {name=NPTA3_2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1080 390 0 0 {name=l107 lab=TA3P1}
C {lab_pin.sym} 1040 360 0 0 {name=l108 lab=TA2}
C {lab_pin.sym} 1080 330 0 0 {name=l109 lab=TA3P2}
C {lab_pin.sym} 1080 360 0 0 {name=l110 lab=VDD}
C {sym/nfet.sym} 1220 360 0 0 {name=NNTA3_2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1240 330 0 0 {name=l111 lab=TA3N1}
C {lab_pin.sym} 1200 360 0 0 {name=l112 lab=TA2}
C {lab_pin.sym} 1240 390 0 0 {name=l113 lab=TA3N2}
C {lab_pin.sym} 1240 360 0 0 {name=l114 lab=VSS}
C {sym/pfet.sym} 1380 360 0 0 {name=NPTA3_3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 390 0 0 {name=l115 lab=TA3P2}
C {lab_pin.sym} 1360 360 0 0 {name=l116 lab=TA2}
C {lab_pin.sym} 1400 330 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1400 360 0 0 {name=l118 lab=VDD}
C {sym/nfet.sym} 1540 360 0 0 {name=NNTA3_3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 330 0 0 {name=l119 lab=TA3N2}
C {lab_pin.sym} 1520 360 0 0 {name=l120 lab=TA2}
C {lab_pin.sym} 1560 390 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1560 360 0 0 {name=l122 lab=VSS}
C {sym/cap.sym} 0 540 0 0 {name=CTA3 value=1f}
C {lab_pin.sym} 0 510 0 0 {name=l123 lab=TA3}
C {lab_pin.sym} 0 570 0 0 {name=l124 lab=VSS}
C {sym/pfet.sym} 100 540 0 0 {name=NPTA4_1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 570 0 0 {name=l125 lab=TA4}
C {lab_pin.sym} 80 540 0 0 {name=l126 lab=TA3}
C {lab_pin.sym} 120 510 0 0 {name=l127 lab=TA4P1}
C {lab_pin.sym} 120 540 0 0 {name=l128 lab=VDD}
C {sym/nfet.sym} 260 540 0 0 {name=NNTA4_1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 510 0 0 {name=l129 lab=TA4}
C {lab_pin.sym} 240 540 0 0 {name=l130 lab=TA3}
C {lab_pin.sym} 280 570 0 0 {name=l131 lab=TA4N1}
C {lab_pin.sym} 280 540 0 0 {name=l132 lab=VSS}
C {sym/pfet.sym} 420 540 0 0 {name=NPTA4_2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 570 0 0 {name=l133 lab=TA4P1}
C {lab_pin.sym} 400 540 0 0 {name=l134 lab=TA3}
C {lab_pin.sym} 440 510 0 0 {name=l135 lab=TA4P2}
C {lab_pin.sym} 440 540 0 0 {name=l136 lab=VDD}
C {sym/nfet.sym} 580 540 0 0 {name=NNTA4_2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 600 510 0 0 {name=l137 lab=TA4N1}
C {lab_pin.sym} 560 540 0 0 {name=l138 lab=TA3}
C {lab_pin.sym} 600 570 0 0 {name=l139 lab=TA4N2}
C {lab_pin.sym} 600 540 0 0 {name=l140 lab=VSS}
C {sym/pfet.sym} 740 540 0 0 {name=NPTA4_3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 760 570 0 0 {name=l141 lab=TA4P2}
C {lab_pin.sym} 720 540 0 0 {name=l142 lab=TA3}
C {lab_pin.sym} 760 510 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 760 540 0 0 {name=l144 lab=VDD}
C {sym/nfet.sym} 900 540 0 0 {name=NNTA4_3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 510 0 0 {name=l145 lab=TA4N2}
C {lab_pin.sym} 880 540 0 0 {name=l146 lab=TA3}
C {lab_pin.sym} 920 570 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 920 540 0 0 {name=l148 lab=VSS}
C {sym/cap.sym} 1060 540 0 0 {name=CTA4 value=1f}
C {lab_pin.sym} 1060 510 0 0 {name=l149 lab=TA4}
C {lab_pin.sym} 1060 570 0 0 {name=l150 lab=VSS}
C {sym/pfet.sym} 1160 540 0 0 {name=NPTA5_1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1180 570 0 0 {name=l151 lab=TA5}
C {lab_pin.sym} 1140 540 0 0 {name=l152 lab=TA4}
C {lab_pin.sym} 1180 510 0 0 {name=l153 lab=TA5P1}
C {lab_pin.sym} 1180 540 0 0 {name=l154 lab=VDD}
C {sym/nfet.sym} 1320 540 0 0 {name=NNTA5_1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 510 0 0 {name=l155 lab=TA5}
C {lab_pin.sym} 1300 540 0 0 {name=l156 lab=TA4}
C {lab_pin.sym} 1340 570 0 0 {name=l157 lab=TA5N1}
C {lab_pin.sym} 1340 540 0 0 {name=l158 lab=VSS}
C {sym/pfet.sym} 1480 540 0 0 {name=NPTA5_2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1500 570 0 0 {name=l159 lab=TA5P1}
C {lab_pin.sym} 1460 540 0 0 {name=l160 lab=TA4}
C {lab_pin.sym} 1500 510 0 0 {name=l161 lab=TA5P2}
C {lab_pin.sym} 1500 540 0 0 {name=l162 lab=VDD}
C {sym/nfet.sym} 0 720 0 0 {name=NNTA5_2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 690 0 0 {name=l163 lab=TA5N1}
C {lab_pin.sym} -20 720 0 0 {name=l164 lab=TA4}
C {lab_pin.sym} 20 750 0 0 {name=l165 lab=TA5N2}
C {lab_pin.sym} 20 720 0 0 {name=l166 lab=VSS}
C {sym/pfet.sym} 160 720 0 0 {name=NPTA5_3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 180 750 0 0 {name=l167 lab=TA5P2}
C {lab_pin.sym} 140 720 0 0 {name=l168 lab=TA4}
C {lab_pin.sym} 180 690 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 180 720 0 0 {name=l170 lab=VDD}
C {sym/nfet.sym} 320 720 0 0 {name=NNTA5_3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 690 0 0 {name=l171 lab=TA5N2}
C {lab_pin.sym} 300 720 0 0 {name=l172 lab=TA4}
C {lab_pin.sym} 340 750 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 340 720 0 0 {name=l174 lab=VSS}
C {sym/cap.sym} 480 720 0 0 {name=CTA5 value=1f}
C {lab_pin.sym} 480 690 0 0 {name=l175 lab=TA5}
C {lab_pin.sym} 480 750 0 0 {name=l176 lab=VSS}
C {sym/pfet.sym} 580 720 0 0 {name=NPTA6_1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 600 750 0 0 {name=l177 lab=TA}
C {lab_pin.sym} 560 720 0 0 {name=l178 lab=TA5}
C {lab_pin.sym} 600 690 0 0 {name=l179 lab=TA6P1}
C {lab_pin.sym} 600 720 0 0 {name=l180 lab=VDD}
C {sym/nfet.sym} 740 720 0 0 {name=NNTA6_1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 760 690 0 0 {name=l181 lab=TA}
C {lab_pin.sym} 720 720 0 0 {name=l182 lab=TA5}
C {lab_pin.sym} 760 750 0 0 {name=l183 lab=TA6N1}
C {lab_pin.sym} 760 720 0 0 {name=l184 lab=VSS}
C {sym/pfet.sym} 900 720 0 0 {name=NPTA6_2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 750 0 0 {name=l185 lab=TA6P1}
C {lab_pin.sym} 880 720 0 0 {name=l186 lab=TA5}
C {lab_pin.sym} 920 690 0 0 {name=l187 lab=TA6P2}
C {lab_pin.sym} 920 720 0 0 {name=l188 lab=VDD}
C {sym/nfet.sym} 1060 720 0 0 {name=NNTA6_2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1080 690 0 0 {name=l189 lab=TA6N1}
C {lab_pin.sym} 1040 720 0 0 {name=l190 lab=TA5}
C {lab_pin.sym} 1080 750 0 0 {name=l191 lab=TA6N2}
C {lab_pin.sym} 1080 720 0 0 {name=l192 lab=VSS}
C {sym/pfet.sym} 1220 720 0 0 {name=NPTA6_3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1240 750 0 0 {name=l193 lab=TA6P2}
C {lab_pin.sym} 1200 720 0 0 {name=l194 lab=TA5}
C {lab_pin.sym} 1240 690 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 1240 720 0 0 {name=l196 lab=VDD}
C {sym/nfet.sym} 1380 720 0 0 {name=NNTA6_3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 690 0 0 {name=l197 lab=TA6N2}
C {lab_pin.sym} 1360 720 0 0 {name=l198 lab=TA5}
C {lab_pin.sym} 1400 750 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 1400 720 0 0 {name=l200 lab=VSS}
C {sym/cap.sym} 1540 720 0 0 {name=CTA6 value=1f}
C {lab_pin.sym} 1540 690 0 0 {name=l201 lab=TA}
C {lab_pin.sym} 1540 750 0 0 {name=l202 lab=VSS}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 0 1080 0 0 {name=XD2A}
C {lab_pin.sym} 0 1060 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 0 1100 0 0 {name=l204 lab=VDD}
C {lab_pin.sym} -20 1080 0 0 {name=l205 lab=TA}
C {lab_pin.sym} 30 1080 0 0 {name=l206 lab=D2M}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 140 1080 0 0 {name=XD2B}
C {lab_pin.sym} 140 1060 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 140 1100 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 120 1080 0 0 {name=l209 lab=D2M}
C {lab_pin.sym} 170 1080 0 0 {name=l210 lab=D2}
C {sym/kit/INVxp33_ASAP7_75t_L.sym} 280 1080 0 0 {name=XD3A}
C {lab_pin.sym} 280 1060 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 280 1100 0 0 {name=l212 lab=VDD}
C {lab_pin.sym} 260 1080 0 0 {name=l213 lab=D2}
C {lab_pin.sym} 310 1080 0 0 {name=l214 lab=D3M}
T {sets the RD to DIS gap} 260 1130 0 0 0.2 0.2 {}
C {sym/kit/INVxp33_ASAP7_75t_L.sym} 420 1080 0 0 {name=XD3B}
C {lab_pin.sym} 420 1060 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 420 1100 0 0 {name=l216 lab=VDD}
C {lab_pin.sym} 400 1080 0 0 {name=l217 lab=D3M}
C {lab_pin.sym} 450 1080 0 0 {name=l218 lab=D3}
C {sym/pfet.sym} 560 1080 0 0 {name=NPTB1_1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 580 1110 0 0 {name=l219 lab=TB1}
C {lab_pin.sym} 540 1080 0 0 {name=l220 lab=D3}
C {lab_pin.sym} 580 1050 0 0 {name=l221 lab=TB1P1}
C {lab_pin.sym} 580 1080 0 0 {name=l222 lab=VDD}
T {3 fins in series starve the stage} 540 1130 0 0 0.2 0.2 {}
C {sym/nfet.sym} 720 1080 0 0 {name=NNTB1_1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 1050 0 0 {name=l223 lab=TB1}
C {lab_pin.sym} 700 1080 0 0 {name=l224 lab=D3}
C {lab_pin.sym} 740 1110 0 0 {name=l225 lab=TB1N1}
C {lab_pin.sym} 740 1080 0 0 {name=l226 lab=VSS}
C {sym/pfet.sym} 880 1080 0 0 {name=NPTB1_2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 1110 0 0 {name=l227 lab=TB1P1}
C {lab_pin.sym} 860 1080 0 0 {name=l228 lab=D3}
C {lab_pin.sym} 900 1050 0 0 {name=l229 lab=TB1P2}
C {lab_pin.sym} 900 1080 0 0 {name=l230 lab=VDD}
C {sym/nfet.sym} 1040 1080 0 0 {name=NNTB1_2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1050 0 0 {name=l231 lab=TB1N1}
C {lab_pin.sym} 1020 1080 0 0 {name=l232 lab=D3}
C {lab_pin.sym} 1060 1110 0 0 {name=l233 lab=TB1N2}
C {lab_pin.sym} 1060 1080 0 0 {name=l234 lab=VSS}
C {sym/pfet.sym} 1200 1080 0 0 {name=NPTB1_3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1110 0 0 {name=l235 lab=TB1P2}
C {lab_pin.sym} 1180 1080 0 0 {name=l236 lab=D3}
C {lab_pin.sym} 1220 1050 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 1220 1080 0 0 {name=l238 lab=VDD}
C {sym/nfet.sym} 1360 1080 0 0 {name=NNTB1_3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1380 1050 0 0 {name=l239 lab=TB1N2}
C {lab_pin.sym} 1340 1080 0 0 {name=l240 lab=D3}
C {lab_pin.sym} 1380 1110 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 1380 1080 0 0 {name=l242 lab=VSS}
C {sym/cap.sym} 1520 1080 0 0 {name=CTB1 value=1f}
C {lab_pin.sym} 1520 1050 0 0 {name=l243 lab=TB1}
C {lab_pin.sym} 1520 1110 0 0 {name=l244 lab=VSS}
T {sets about 60 ps a stage} 1500 1130 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1260 0 0 {name=NPTB2_1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1290 0 0 {name=l245 lab=TB2}
C {lab_pin.sym} -20 1260 0 0 {name=l246 lab=TB1}
C {lab_pin.sym} 20 1230 0 0 {name=l247 lab=TB2P1}
C {lab_pin.sym} 20 1260 0 0 {name=l248 lab=VDD}
C {sym/nfet.sym} 160 1260 0 0 {name=NNTB2_1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 180 1230 0 0 {name=l249 lab=TB2}
C {lab_pin.sym} 140 1260 0 0 {name=l250 lab=TB1}
C {lab_pin.sym} 180 1290 0 0 {name=l251 lab=TB2N1}
C {lab_pin.sym} 180 1260 0 0 {name=l252 lab=VSS}
C {sym/pfet.sym} 320 1260 0 0 {name=NPTB2_2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 1290 0 0 {name=l253 lab=TB2P1}
C {lab_pin.sym} 300 1260 0 0 {name=l254 lab=TB1}
C {lab_pin.sym} 340 1230 0 0 {name=l255 lab=TB2P2}
C {lab_pin.sym} 340 1260 0 0 {name=l256 lab=VDD}
C {sym/nfet.sym} 480 1260 0 0 {name=NNTB2_2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 1230 0 0 {name=l257 lab=TB2N1}
C {lab_pin.sym} 460 1260 0 0 {name=l258 lab=TB1}
C {lab_pin.sym} 500 1290 0 0 {name=l259 lab=TB2N2}
C {lab_pin.sym} 500 1260 0 0 {name=l260 lab=VSS}
C {sym/pfet.sym} 640 1260 0 0 {name=NPTB2_3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 1290 0 0 {name=l261 lab=TB2P2}
C {lab_pin.sym} 620 1260 0 0 {name=l262 lab=TB1}
C {lab_pin.sym} 660 1230 0 0 {name=l263 lab=VDD}
C {lab_pin.sym} 660 1260 0 0 {name=l264 lab=VDD}
C {sym/nfet.sym} 800 1260 0 0 {name=NNTB2_3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1230 0 0 {name=l265 lab=TB2N2}
C {lab_pin.sym} 780 1260 0 0 {name=l266 lab=TB1}
C {lab_pin.sym} 820 1290 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 820 1260 0 0 {name=l268 lab=VSS}
C {sym/cap.sym} 960 1260 0 0 {name=CTB2 value=1f}
C {lab_pin.sym} 960 1230 0 0 {name=l269 lab=TB2}
C {lab_pin.sym} 960 1290 0 0 {name=l270 lab=VSS}
C {sym/pfet.sym} 1060 1260 0 0 {name=NPTB3_1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1080 1290 0 0 {name=l271 lab=TB3}
C {lab_pin.sym} 1040 1260 0 0 {name=l272 lab=TB2}
C {lab_pin.sym} 1080 1230 0 0 {name=l273 lab=TB3P1}
C {lab_pin.sym} 1080 1260 0 0 {name=l274 lab=VDD}
C {sym/nfet.sym} 1220 1260 0 0 {name=NNTB3_1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1240 1230 0 0 {name=l275 lab=TB3}
C {lab_pin.sym} 1200 1260 0 0 {name=l276 lab=TB2}
C {lab_pin.sym} 1240 1290 0 0 {name=l277 lab=TB3N1}
C {lab_pin.sym} 1240 1260 0 0 {name=l278 lab=VSS}
C {sym/pfet.sym} 1380 1260 0 0 {name=NPTB3_2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 1290 0 0 {name=l279 lab=TB3P1}
C {lab_pin.sym} 1360 1260 0 0 {name=l280 lab=TB2}
C {lab_pin.sym} 1400 1230 0 0 {name=l281 lab=TB3P2}
C {lab_pin.sym} 1400 1260 0 0 {name=l282 lab=VDD}
C {sym/nfet.sym} 1540 1260 0 0 {name=NNTB3_2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 1230 0 0 {name=l283 lab=TB3N1}
C {lab_pin.sym} 1520 1260 0 0 {name=l284 lab=TB2}
C {lab_pin.sym} 1560 1290 0 0 {name=l285 lab=TB3N2}
C {lab_pin.sym} 1560 1260 0 0 {name=l286 lab=VSS}
C {sym/pfet.sym} 0 1440 0 0 {name=NPTB3_3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1470 0 0 {name=l287 lab=TB3P2}
C {lab_pin.sym} -20 1440 0 0 {name=l288 lab=TB2}
C {lab_pin.sym} 20 1410 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} 20 1440 0 0 {name=l290 lab=VDD}
C {sym/nfet.sym} 160 1440 0 0 {name=NNTB3_3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 180 1410 0 0 {name=l291 lab=TB3N2}
C {lab_pin.sym} 140 1440 0 0 {name=l292 lab=TB2}
C {lab_pin.sym} 180 1470 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} 180 1440 0 0 {name=l294 lab=VSS}
C {sym/cap.sym} 320 1440 0 0 {name=CTB3 value=1f}
C {lab_pin.sym} 320 1410 0 0 {name=l295 lab=TB3}
C {lab_pin.sym} 320 1470 0 0 {name=l296 lab=VSS}
C {sym/pfet.sym} 420 1440 0 0 {name=NPTB4_1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1470 0 0 {name=l297 lab=TB4}
C {lab_pin.sym} 400 1440 0 0 {name=l298 lab=TB3}
C {lab_pin.sym} 440 1410 0 0 {name=l299 lab=TB4P1}
C {lab_pin.sym} 440 1440 0 0 {name=l300 lab=VDD}
C {sym/nfet.sym} 580 1440 0 0 {name=NNTB4_1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 600 1410 0 0 {name=l301 lab=TB4}
C {lab_pin.sym} 560 1440 0 0 {name=l302 lab=TB3}
C {lab_pin.sym} 600 1470 0 0 {name=l303 lab=TB4N1}
C {lab_pin.sym} 600 1440 0 0 {name=l304 lab=VSS}
C {sym/pfet.sym} 740 1440 0 0 {name=NPTB4_2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 760 1470 0 0 {name=l305 lab=TB4P1}
C {lab_pin.sym} 720 1440 0 0 {name=l306 lab=TB3}
C {lab_pin.sym} 760 1410 0 0 {name=l307 lab=TB4P2}
C {lab_pin.sym} 760 1440 0 0 {name=l308 lab=VDD}
C {sym/nfet.sym} 900 1440 0 0 {name=NNTB4_2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 1410 0 0 {name=l309 lab=TB4N1}
C {lab_pin.sym} 880 1440 0 0 {name=l310 lab=TB3}
C {lab_pin.sym} 920 1470 0 0 {name=l311 lab=TB4N2}
C {lab_pin.sym} 920 1440 0 0 {name=l312 lab=VSS}
C {sym/pfet.sym} 1060 1440 0 0 {name=NPTB4_3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1080 1470 0 0 {name=l313 lab=TB4P2}
C {lab_pin.sym} 1040 1440 0 0 {name=l314 lab=TB3}
C {lab_pin.sym} 1080 1410 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 1080 1440 0 0 {name=l316 lab=VDD}
C {sym/nfet.sym} 1220 1440 0 0 {name=NNTB4_3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1240 1410 0 0 {name=l317 lab=TB4N2}
C {lab_pin.sym} 1200 1440 0 0 {name=l318 lab=TB3}
C {lab_pin.sym} 1240 1470 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 1240 1440 0 0 {name=l320 lab=VSS}
C {sym/cap.sym} 1380 1440 0 0 {name=CTB4 value=1f}
C {lab_pin.sym} 1380 1410 0 0 {name=l321 lab=TB4}
C {lab_pin.sym} 1380 1470 0 0 {name=l322 lab=VSS}
C {sym/pfet.sym} 1480 1440 0 0 {name=NPTB5_1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1500 1470 0 0 {name=l323 lab=TB5}
C {lab_pin.sym} 1460 1440 0 0 {name=l324 lab=TB4}
C {lab_pin.sym} 1500 1410 0 0 {name=l325 lab=TB5P1}
C {lab_pin.sym} 1500 1440 0 0 {name=l326 lab=VDD}
C {sym/nfet.sym} 0 1620 0 0 {name=NNTB5_1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1590 0 0 {name=l327 lab=TB5}
C {lab_pin.sym} -20 1620 0 0 {name=l328 lab=TB4}
C {lab_pin.sym} 20 1650 0 0 {name=l329 lab=TB5N1}
C {lab_pin.sym} 20 1620 0 0 {name=l330 lab=VSS}
C {sym/pfet.sym} 160 1620 0 0 {name=NPTB5_2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 180 1650 0 0 {name=l331 lab=TB5P1}
C {lab_pin.sym} 140 1620 0 0 {name=l332 lab=TB4}
C {lab_pin.sym} 180 1590 0 0 {name=l333 lab=TB5P2}
C {lab_pin.sym} 180 1620 0 0 {name=l334 lab=VDD}
C {sym/nfet.sym} 320 1620 0 0 {name=NNTB5_2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 1590 0 0 {name=l335 lab=TB5N1}
C {lab_pin.sym} 300 1620 0 0 {name=l336 lab=TB4}
C {lab_pin.sym} 340 1650 0 0 {name=l337 lab=TB5N2}
C {lab_pin.sym} 340 1620 0 0 {name=l338 lab=VSS}
C {sym/pfet.sym} 480 1620 0 0 {name=NPTB5_3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 1650 0 0 {name=l339 lab=TB5P2}
C {lab_pin.sym} 460 1620 0 0 {name=l340 lab=TB4}
C {lab_pin.sym} 500 1590 0 0 {name=l341 lab=VDD}
C {lab_pin.sym} 500 1620 0 0 {name=l342 lab=VDD}
C {sym/nfet.sym} 640 1620 0 0 {name=NNTB5_3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 1590 0 0 {name=l343 lab=TB5N2}
C {lab_pin.sym} 620 1620 0 0 {name=l344 lab=TB4}
C {lab_pin.sym} 660 1650 0 0 {name=l345 lab=VSS}
C {lab_pin.sym} 660 1620 0 0 {name=l346 lab=VSS}
C {sym/cap.sym} 800 1620 0 0 {name=CTB5 value=1f}
C {lab_pin.sym} 800 1590 0 0 {name=l347 lab=TB5}
C {lab_pin.sym} 800 1650 0 0 {name=l348 lab=VSS}
C {sym/pfet.sym} 900 1620 0 0 {name=NPTB6_1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 1650 0 0 {name=l349 lab=TB}
C {lab_pin.sym} 880 1620 0 0 {name=l350 lab=TB5}
C {lab_pin.sym} 920 1590 0 0 {name=l351 lab=TB6P1}
C {lab_pin.sym} 920 1620 0 0 {name=l352 lab=VDD}
C {sym/nfet.sym} 1060 1620 0 0 {name=NNTB6_1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1080 1590 0 0 {name=l353 lab=TB}
C {lab_pin.sym} 1040 1620 0 0 {name=l354 lab=TB5}
C {lab_pin.sym} 1080 1650 0 0 {name=l355 lab=TB6N1}
C {lab_pin.sym} 1080 1620 0 0 {name=l356 lab=VSS}
C {sym/pfet.sym} 1220 1620 0 0 {name=NPTB6_2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1240 1650 0 0 {name=l357 lab=TB6P1}
C {lab_pin.sym} 1200 1620 0 0 {name=l358 lab=TB5}
C {lab_pin.sym} 1240 1590 0 0 {name=l359 lab=TB6P2}
C {lab_pin.sym} 1240 1620 0 0 {name=l360 lab=VDD}
C {sym/nfet.sym} 1380 1620 0 0 {name=NNTB6_2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 1590 0 0 {name=l361 lab=TB6N1}
C {lab_pin.sym} 1360 1620 0 0 {name=l362 lab=TB5}
C {lab_pin.sym} 1400 1650 0 0 {name=l363 lab=TB6N2}
C {lab_pin.sym} 1400 1620 0 0 {name=l364 lab=VSS}
C {sym/pfet.sym} 1540 1620 0 0 {name=NPTB6_3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 1650 0 0 {name=l365 lab=TB6P2}
C {lab_pin.sym} 1520 1620 0 0 {name=l366 lab=TB5}
C {lab_pin.sym} 1560 1590 0 0 {name=l367 lab=VDD}
C {lab_pin.sym} 1560 1620 0 0 {name=l368 lab=VDD}
C {sym/nfet.sym} 0 1800 0 0 {name=NNTB6_3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l369 lab=TB6N2}
C {lab_pin.sym} -20 1800 0 0 {name=l370 lab=TB5}
C {lab_pin.sym} 20 1830 0 0 {name=l371 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l372 lab=VSS}
C {sym/cap.sym} 160 1800 0 0 {name=CTB6 value=1f}
C {lab_pin.sym} 160 1770 0 0 {name=l373 lab=TB}
C {lab_pin.sym} 160 1830 0 0 {name=l374 lab=VSS}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 0 1980 0 0 {name=XD4A}
C {lab_pin.sym} 0 1960 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 0 2000 0 0 {name=l376 lab=VDD}
C {lab_pin.sym} -20 1980 0 0 {name=l377 lab=TB}
C {lab_pin.sym} 30 1980 0 0 {name=l378 lab=D4M}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 140 1980 0 0 {name=XD4B}
C {lab_pin.sym} 140 1960 0 0 {name=l379 lab=VSS}
C {lab_pin.sym} 140 2000 0 0 {name=l380 lab=VDD}
C {lab_pin.sym} 120 1980 0 0 {name=l381 lab=D4M}
C {lab_pin.sym} 170 1980 0 0 {name=l382 lab=D4}
C {sym/kit/INVxp33_ASAP7_75t_L.sym} 280 1980 0 0 {name=XD5A}
C {lab_pin.sym} 280 1960 0 0 {name=l383 lab=VSS}
C {lab_pin.sym} 280 2000 0 0 {name=l384 lab=VDD}
C {lab_pin.sym} 260 1980 0 0 {name=l385 lab=D4}
C {lab_pin.sym} 310 1980 0 0 {name=l386 lab=D5M}
T {sets the DIS to INT gap} 260 2030 0 0 0.2 0.2 {}
C {sym/kit/INVxp33_ASAP7_75t_L.sym} 420 1980 0 0 {name=XD5B}
C {lab_pin.sym} 420 1960 0 0 {name=l387 lab=VSS}
C {lab_pin.sym} 420 2000 0 0 {name=l388 lab=VDD}
C {lab_pin.sym} 400 1980 0 0 {name=l389 lab=D5M}
C {lab_pin.sym} 450 1980 0 0 {name=l390 lab=D5}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 560 1980 0 0 {name=XD1N}
C {lab_pin.sym} 560 1960 0 0 {name=l391 lab=VSS}
C {lab_pin.sym} 560 2000 0 0 {name=l392 lab=VDD}
C {lab_pin.sym} 540 1980 0 0 {name=l393 lab=D1}
C {lab_pin.sym} 590 1980 0 0 {name=l394 lab=D1N}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 700 1980 0 0 {name=XD4N}
C {lab_pin.sym} 700 1960 0 0 {name=l395 lab=VSS}
C {lab_pin.sym} 700 2000 0 0 {name=l396 lab=VDD}
C {lab_pin.sym} 680 1980 0 0 {name=l397 lab=D4}
C {lab_pin.sym} 730 1980 0 0 {name=l398 lab=D4N}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 840 1980 0 0 {name=XD5N}
C {lab_pin.sym} 840 1960 0 0 {name=l399 lab=VSS}
C {lab_pin.sym} 840 2000 0 0 {name=l400 lab=VDD}
C {lab_pin.sym} 820 1980 0 0 {name=l401 lab=D5}
C {lab_pin.sym} 870 1980 0 0 {name=l402 lab=D5N}
T {switch controls} 0 2080 0 0 0.2 0.2 {}
C {sym/kit/AOI21xp5_ASAP7_75t_L.sym} 0 2160 0 0 {name=XINTL}
C {lab_pin.sym} 0 2120 0 0 {name=l403 lab=VSS}
C {lab_pin.sym} 0 2200 0 0 {name=l404 lab=VDD}
C {lab_pin.sym} -40 2140 0 0 {name=l405 lab=D5N}
C {lab_pin.sym} -40 2160 0 0 {name=l406 lab=GO}
C {lab_pin.sym} -40 2180 0 0 {name=l407 lab=HOLD}
C {lab_pin.sym} 40 2160 0 0 {name=l408 lab=INTL}
C {sym/kit/AO21x1_ASAP7_75t_L.sym} 140 2160 0 0 {name=XDISL}
C {lab_pin.sym} 140 2120 0 0 {name=l409 lab=VSS}
C {lab_pin.sym} 140 2200 0 0 {name=l410 lab=VDD}
C {lab_pin.sym} 100 2140 0 0 {name=l411 lab=D3}
C {lab_pin.sym} 100 2160 0 0 {name=l412 lab=D4N}
C {lab_pin.sym} 100 2180 0 0 {name=l413 lab=HOLD}
C {lab_pin.sym} 180 2160 0 0 {name=l414 lab=DISL}
C {sym/kit/NOR4xp25_ASAP7_75t_L.sym} 280 2160 0 0 {name=XRDXL}
C {lab_pin.sym} 280 2120 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 280 2200 0 0 {name=l416 lab=VDD}
C {lab_pin.sym} 240 2130 0 0 {name=l417 lab=PHY_Q}
C {lab_pin.sym} 240 2150 0 0 {name=l418 lab=HOLD}
C {lab_pin.sym} 240 2170 0 0 {name=l419 lab=D2}
C {lab_pin.sym} 240 2190 0 0 {name=l420 lab=D1N}
C {lab_pin.sym} 320 2160 0 0 {name=l421 lab=RDXL}
C {sym/kit/NOR4xp25_ASAP7_75t_L.sym} 420 2160 0 0 {name=XRDYL}
C {lab_pin.sym} 420 2120 0 0 {name=l422 lab=VSS}
C {lab_pin.sym} 420 2200 0 0 {name=l423 lab=VDD}
C {lab_pin.sym} 380 2130 0 0 {name=l424 lab=PHYN}
C {lab_pin.sym} 380 2150 0 0 {name=l425 lab=HOLD}
C {lab_pin.sym} 380 2170 0 0 {name=l426 lab=D2}
C {lab_pin.sym} 380 2190 0 0 {name=l427 lab=D1N}
C {lab_pin.sym} 460 2160 0 0 {name=l428 lab=RDYL}
C {sym/kit/BUFx2_ASAP7_75t_L.sym} 560 2160 0 0 {name=XINT}
C {lab_pin.sym} 560 2140 0 0 {name=l429 lab=VSS}
C {lab_pin.sym} 560 2180 0 0 {name=l430 lab=VDD}
C {lab_pin.sym} 540 2160 0 0 {name=l431 lab=INTL}
C {lab_pin.sym} 590 2160 0 0 {name=l432 lab=INT}
C {sym/kit/BUFx2_ASAP7_75t_L.sym} 700 2160 0 0 {name=XDIS}
C {lab_pin.sym} 700 2140 0 0 {name=l433 lab=VSS}
C {lab_pin.sym} 700 2180 0 0 {name=l434 lab=VDD}
C {lab_pin.sym} 680 2160 0 0 {name=l435 lab=DISL}
C {lab_pin.sym} 730 2160 0 0 {name=l436 lab=DIS}
C {sym/kit/BUFx2_ASAP7_75t_L.sym} 840 2160 0 0 {name=XRDX}
C {lab_pin.sym} 840 2140 0 0 {name=l437 lab=VSS}
C {lab_pin.sym} 840 2180 0 0 {name=l438 lab=VDD}
C {lab_pin.sym} 820 2160 0 0 {name=l439 lab=RDXL}
C {lab_pin.sym} 870 2160 0 0 {name=l440 lab=RDX}
C {sym/kit/BUFx2_ASAP7_75t_L.sym} 980 2160 0 0 {name=XRDY}
C {lab_pin.sym} 980 2140 0 0 {name=l441 lab=VSS}
C {lab_pin.sym} 980 2180 0 0 {name=l442 lab=VDD}
C {lab_pin.sym} 960 2160 0 0 {name=l443 lab=RDYL}
C {lab_pin.sym} 1010 2160 0 0 {name=l444 lab=RDY}
C {sym/kit/BUFx2_ASAP7_75t_L.sym} 1120 2160 0 0 {name=XPHY}
C {lab_pin.sym} 1120 2140 0 0 {name=l445 lab=VSS}
C {lab_pin.sym} 1120 2180 0 0 {name=l446 lab=VDD}
C {lab_pin.sym} 1100 2160 0 0 {name=l447 lab=PHY_Q}
C {lab_pin.sym} 1150 2160 0 0 {name=l448 lab=PHY}
T {redistribution counter, 0 to 8, clocked at the end of each sequence} 0 2260 0 0 0.2 0.2 {}
C {sym/kit/AND2x2_ASAP7_75t_L.sym} 0 2340 0 0 {name=XNEXT0}
C {lab_pin.sym} 0 2300 0 0 {name=l449 lab=VSS}
C {lab_pin.sym} 0 2380 0 0 {name=l450 lab=VDD}
C {lab_pin.sym} -40 2330 0 0 {name=l451 lab=Q3N}
C {lab_pin.sym} -40 2350 0 0 {name=l452 lab=Q0N}
C {lab_pin.sym} 40 2340 0 0 {name=l453 lab=NEXT0}
C {sym/kit/XOR2xp5_ASAP7_75t_L.sym} 140 2340 0 0 {name=XNEXT1}
C {lab_pin.sym} 140 2300 0 0 {name=l454 lab=VSS}
C {lab_pin.sym} 140 2380 0 0 {name=l455 lab=VDD}
C {lab_pin.sym} 100 2330 0 0 {name=l456 lab=Q1N}
C {lab_pin.sym} 100 2350 0 0 {name=l457 lab=Q0N}
C {lab_pin.sym} 180 2340 0 0 {name=l458 lab=NEXT1}
C {sym/kit/NOR2xp33_ASAP7_75t_L.sym} 280 2340 0 0 {name=XCARRY}
C {lab_pin.sym} 280 2320 0 0 {name=l459 lab=VSS}
C {lab_pin.sym} 280 2360 0 0 {name=l460 lab=VDD}
C {lab_pin.sym} 260 2330 0 0 {name=l461 lab=Q1N}
C {lab_pin.sym} 260 2350 0 0 {name=l462 lab=Q0N}
C {lab_pin.sym} 310 2340 0 0 {name=l463 lab=CARRY}
C {sym/kit/XNOR2xp5_ASAP7_75t_L.sym} 420 2340 0 0 {name=XNEXT2}
C {lab_pin.sym} 420 2300 0 0 {name=l464 lab=VSS}
C {lab_pin.sym} 420 2380 0 0 {name=l465 lab=VDD}
C {lab_pin.sym} 380 2330 0 0 {name=l466 lab=Q2N}
C {lab_pin.sym} 380 2350 0 0 {name=l467 lab=CARRY}
C {lab_pin.sym} 460 2340 0 0 {name=l468 lab=NEXT2}
C {sym/kit/NOR3xp33_ASAP7_75t_L.sym} 560 2340 0 0 {name=XNEXT3}
C {lab_pin.sym} 560 2300 0 0 {name=l469 lab=VSS}
C {lab_pin.sym} 560 2380 0 0 {name=l470 lab=VDD}
C {lab_pin.sym} 520 2320 0 0 {name=l471 lab=Q2N}
C {lab_pin.sym} 520 2340 0 0 {name=l472 lab=Q1N}
C {lab_pin.sym} 520 2360 0 0 {name=l473 lab=Q0N}
C {lab_pin.sym} 600 2340 0 0 {name=l474 lab=NEXT3}
C {sym/kit/XOR2xp5_ASAP7_75t_L.sym} 700 2340 0 0 {name=XTOGGLE}
C {lab_pin.sym} 700 2300 0 0 {name=l475 lab=VSS}
C {lab_pin.sym} 700 2380 0 0 {name=l476 lab=VDD}
C {lab_pin.sym} 660 2330 0 0 {name=l477 lab=PHYN}
C {lab_pin.sym} 660 2350 0 0 {name=l478 lab=Q3N}
C {lab_pin.sym} 740 2340 0 0 {name=l479 lab=TOGGLE}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 0 2520 0 0 {name=XCOUNT0}
C {lab_pin.sym} 0 2480 0 0 {name=l480 lab=VSS}
C {lab_pin.sym} 0 2560 0 0 {name=l481 lab=VDD}
C {lab_pin.sym} -40 2490 0 0 {name=l482 lab=D5}
C {lab_pin.sym} -40 2510 0 0 {name=l483 lab=NEXT0}
C {lab_pin.sym} -40 2530 0 0 {name=l484 lab=EN}
C {lab_pin.sym} -40 2550 0 0 {name=l485 lab=VDD}
C {lab_pin.sym} 40 2520 0 0 {name=l486 lab=Q0N}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 140 2520 0 0 {name=XCOUNT1}
C {lab_pin.sym} 140 2480 0 0 {name=l487 lab=VSS}
C {lab_pin.sym} 140 2560 0 0 {name=l488 lab=VDD}
C {lab_pin.sym} 100 2490 0 0 {name=l489 lab=D5}
C {lab_pin.sym} 100 2510 0 0 {name=l490 lab=NEXT1}
C {lab_pin.sym} 100 2530 0 0 {name=l491 lab=EN}
C {lab_pin.sym} 100 2550 0 0 {name=l492 lab=VDD}
C {lab_pin.sym} 180 2520 0 0 {name=l493 lab=Q1N}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 280 2520 0 0 {name=XCOUNT2}
C {lab_pin.sym} 280 2480 0 0 {name=l494 lab=VSS}
C {lab_pin.sym} 280 2560 0 0 {name=l495 lab=VDD}
C {lab_pin.sym} 240 2490 0 0 {name=l496 lab=D5}
C {lab_pin.sym} 240 2510 0 0 {name=l497 lab=NEXT2}
C {lab_pin.sym} 240 2530 0 0 {name=l498 lab=EN}
C {lab_pin.sym} 240 2550 0 0 {name=l499 lab=VDD}
C {lab_pin.sym} 320 2520 0 0 {name=l500 lab=Q2N}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 420 2520 0 0 {name=XCOUNT3}
C {lab_pin.sym} 420 2480 0 0 {name=l501 lab=VSS}
C {lab_pin.sym} 420 2560 0 0 {name=l502 lab=VDD}
C {lab_pin.sym} 380 2490 0 0 {name=l503 lab=D5}
C {lab_pin.sym} 380 2510 0 0 {name=l504 lab=NEXT3}
C {lab_pin.sym} 380 2530 0 0 {name=l505 lab=EN}
C {lab_pin.sym} 380 2550 0 0 {name=l506 lab=VDD}
C {lab_pin.sym} 460 2520 0 0 {name=l507 lab=Q3N}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 560 2520 0 0 {name=XPHASE}
C {lab_pin.sym} 560 2480 0 0 {name=l508 lab=VSS}
C {lab_pin.sym} 560 2560 0 0 {name=l509 lab=VDD}
C {lab_pin.sym} 520 2490 0 0 {name=l510 lab=D5}
C {lab_pin.sym} 520 2510 0 0 {name=l511 lab=TOGGLE}
C {lab_pin.sym} 520 2530 0 0 {name=l512 lab=EN}
C {lab_pin.sym} 520 2550 0 0 {name=l513 lab=VDD}
C {lab_pin.sym} 600 2520 0 0 {name=l514 lab=PHYN}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 700 2520 0 0 {name=XPHYQ}
C {lab_pin.sym} 700 2500 0 0 {name=l515 lab=VSS}
C {lab_pin.sym} 700 2540 0 0 {name=l516 lab=VDD}
C {lab_pin.sym} 680 2520 0 0 {name=l517 lab=PHYN}
C {lab_pin.sym} 730 2520 0 0 {name=l518 lab=PHY_Q}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 840 2520 0 0 {name=XHOLD}
C {lab_pin.sym} 840 2480 0 0 {name=l519 lab=VSS}
C {lab_pin.sym} 840 2560 0 0 {name=l520 lab=VDD}
C {lab_pin.sym} 800 2490 0 0 {name=l521 lab=D3}
C {lab_pin.sym} 800 2510 0 0 {name=l522 lab=Q3N}
C {lab_pin.sym} 800 2530 0 0 {name=l523 lab=EN}
C {lab_pin.sym} 800 2550 0 0 {name=l524 lab=VDD}
C {lab_pin.sym} 880 2520 0 0 {name=l525 lab=HOLD}
T {HOLD is set by the last sequence and cleared by the first} 820 2570 0 0 0.2 0.2 {}
T {wire load} 0 2640 0 0 0.2 0.2 {}
C {sym/cwire.sym} 0 2700 0 0 {name=CWENN}
C {lab_pin.sym} 0 2700 0 0 {name=l526 lab=ENN}
C {sym/cwire.sym} 60 2700 0 0 {name=CWARMX}
C {lab_pin.sym} 60 2700 0 0 {name=l527 lab=ARMX}
C {sym/cwire.sym} 120 2700 0 0 {name=CWARMY}
C {lab_pin.sym} 120 2700 0 0 {name=l528 lab=ARMY}
C {sym/cwire.sym} 180 2700 0 0 {name=CWCLRN}
C {lab_pin.sym} 180 2700 0 0 {name=l529 lab=CLRN}
C {sym/cwire.sym} 240 2700 0 0 {name=CWEDGEXN}
C {lab_pin.sym} 240 2700 0 0 {name=l530 lab=EDGEXN}
C {sym/cwire.sym} 300 2700 0 0 {name=CWEDGEYN}
C {lab_pin.sym} 300 2700 0 0 {name=l531 lab=EDGEYN}
C {sym/cwire.sym} 360 2700 0 0 {name=CWGO}
C {lab_pin.sym} 360 2700 0 0 {name=l532 lab=GO}
C {sym/cwire.sym} 420 2700 0 0 {name=CWD1M}
C {lab_pin.sym} 420 2700 0 0 {name=l533 lab=D1M}
C {sym/cwire.sym} 480 2700 0 0 {name=CWTA1}
C {lab_pin.sym} 480 2700 0 0 {name=l534 lab=TA1}
C {sym/cwire.sym} 540 2700 0 0 {name=CWTA2}
C {lab_pin.sym} 540 2700 0 0 {name=l535 lab=TA2}
C {sym/cwire.sym} 600 2700 0 0 {name=CWTA3}
C {lab_pin.sym} 600 2700 0 0 {name=l536 lab=TA3}
C {sym/cwire.sym} 660 2700 0 0 {name=CWTA4}
C {lab_pin.sym} 660 2700 0 0 {name=l537 lab=TA4}
C {sym/cwire.sym} 720 2700 0 0 {name=CWTA5}
C {lab_pin.sym} 720 2700 0 0 {name=l538 lab=TA5}
C {sym/cwire.sym} 780 2700 0 0 {name=CWD2M}
C {lab_pin.sym} 780 2700 0 0 {name=l539 lab=D2M}
C {sym/cwire.sym} 840 2700 0 0 {name=CWD3M}
C {lab_pin.sym} 840 2700 0 0 {name=l540 lab=D3M}
C {sym/cwire.sym} 900 2700 0 0 {name=CWTB1}
C {lab_pin.sym} 900 2700 0 0 {name=l541 lab=TB1}
C {sym/cwire.sym} 960 2700 0 0 {name=CWTB2}
C {lab_pin.sym} 960 2700 0 0 {name=l542 lab=TB2}
C {sym/cwire.sym} 1020 2700 0 0 {name=CWTB3}
C {lab_pin.sym} 1020 2700 0 0 {name=l543 lab=TB3}
C {sym/cwire.sym} 1080 2700 0 0 {name=CWTB4}
C {lab_pin.sym} 1080 2700 0 0 {name=l544 lab=TB4}
C {sym/cwire.sym} 1140 2700 0 0 {name=CWTB5}
C {lab_pin.sym} 1140 2700 0 0 {name=l545 lab=TB5}
C {sym/cwire.sym} 1200 2700 0 0 {name=CWD4M}
C {lab_pin.sym} 1200 2700 0 0 {name=l546 lab=D4M}
C {sym/cwire.sym} 1260 2700 0 0 {name=CWD5M}
C {lab_pin.sym} 1260 2700 0 0 {name=l547 lab=D5M}
C {sym/cwire.sym} 1320 2700 0 0 {name=CWD1}
C {lab_pin.sym} 1320 2700 0 0 {name=l548 lab=D1}
C {sym/cwire.sym} 1380 2700 0 0 {name=CWTA}
C {lab_pin.sym} 1380 2700 0 0 {name=l549 lab=TA}
C {sym/cwire.sym} 1440 2700 0 0 {name=CWD2}
C {lab_pin.sym} 1440 2700 0 0 {name=l550 lab=D2}
C {sym/cwire.sym} 1500 2700 0 0 {name=CWD3}
C {lab_pin.sym} 1500 2700 0 0 {name=l551 lab=D3}
C {sym/cwire.sym} 1560 2700 0 0 {name=CWTB}
C {lab_pin.sym} 1560 2700 0 0 {name=l552 lab=TB}
C {sym/cwire.sym} 0 2880 0 0 {name=CWD4}
C {lab_pin.sym} 0 2880 0 0 {name=l553 lab=D4}
C {sym/cwire.sym} 60 2880 0 0 {name=CWD5}
C {lab_pin.sym} 60 2880 0 0 {name=l554 lab=D5}
C {sym/cwire.sym} 120 2880 0 0 {name=CWD1N}
C {lab_pin.sym} 120 2880 0 0 {name=l555 lab=D1N}
C {sym/cwire.sym} 180 2880 0 0 {name=CWD4N}
C {lab_pin.sym} 180 2880 0 0 {name=l556 lab=D4N}
C {sym/cwire.sym} 240 2880 0 0 {name=CWD5N}
C {lab_pin.sym} 240 2880 0 0 {name=l557 lab=D5N}
C {sym/cwire.sym} 300 2880 0 0 {name=CWINTL}
C {lab_pin.sym} 300 2880 0 0 {name=l558 lab=INTL}
C {sym/cwire.sym} 360 2880 0 0 {name=CWDISL}
C {lab_pin.sym} 360 2880 0 0 {name=l559 lab=DISL}
C {sym/cwire.sym} 420 2880 0 0 {name=CWRDXL}
C {lab_pin.sym} 420 2880 0 0 {name=l560 lab=RDXL}
C {sym/cwire.sym} 480 2880 0 0 {name=CWRDYL}
C {lab_pin.sym} 480 2880 0 0 {name=l561 lab=RDYL}
C {sym/cwire.sym} 540 2880 0 0 {name=CWNEXT0}
C {lab_pin.sym} 540 2880 0 0 {name=l562 lab=NEXT0}
C {sym/cwire.sym} 600 2880 0 0 {name=CWNEXT1}
C {lab_pin.sym} 600 2880 0 0 {name=l563 lab=NEXT1}
C {sym/cwire.sym} 660 2880 0 0 {name=CWCARRY}
C {lab_pin.sym} 660 2880 0 0 {name=l564 lab=CARRY}
C {sym/cwire.sym} 720 2880 0 0 {name=CWNEXT2}
C {lab_pin.sym} 720 2880 0 0 {name=l565 lab=NEXT2}
C {sym/cwire.sym} 780 2880 0 0 {name=CWNEXT3}
C {lab_pin.sym} 780 2880 0 0 {name=l566 lab=NEXT3}
C {sym/cwire.sym} 840 2880 0 0 {name=CWTOGGLE}
C {lab_pin.sym} 840 2880 0 0 {name=l567 lab=TOGGLE}
C {sym/cwire.sym} 900 2880 0 0 {name=CWQ0N}
C {lab_pin.sym} 900 2880 0 0 {name=l568 lab=Q0N}
C {sym/cwire.sym} 960 2880 0 0 {name=CWQ1N}
C {lab_pin.sym} 960 2880 0 0 {name=l569 lab=Q1N}
C {sym/cwire.sym} 1020 2880 0 0 {name=CWQ2N}
C {lab_pin.sym} 1020 2880 0 0 {name=l570 lab=Q2N}
C {sym/cwire.sym} 1080 2880 0 0 {name=CWQ3N}
C {lab_pin.sym} 1080 2880 0 0 {name=l571 lab=Q3N}
C {sym/cwire.sym} 1140 2880 0 0 {name=CWPHYN}
C {lab_pin.sym} 1140 2880 0 0 {name=l572 lab=PHYN}
C {sym/cwire.sym} 1200 2880 0 0 {name=CWPHY_Q}
C {lab_pin.sym} 1200 2880 0 0 {name=l573 lab=PHY_Q}
C {sym/cwire.sym} 1260 2880 0 0 {name=CWHOLD}
C {lab_pin.sym} 1260 2880 0 0 {name=l574 lab=HOLD}

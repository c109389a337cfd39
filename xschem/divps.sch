v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=CKP}
C {ipin.sym} -200 90 0 0 {name=p4 lab=P[3:0]}
C {ipin.sym} -200 120 0 0 {name=p5 lab=S}
C {ipin.sym} -200 150 0 0 {name=p6 lab=EN}
C {opin.sym} -200 180 0 0 {name=p7 lab=MC}
C {opin.sym} -200 210 0 0 {name=p8 lab=DIV}
C {sym/pfet.sym} 100 0 0 0 {name=NE1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {en low holds every flop at 0} 110 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 0 0 0 {name=NE2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 300 0 0 1 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 540 0 0 0 {name=ND1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 30 0 0 {name=l9 sig_type=std_logic lab=p3b}
C {lab_pin.sym} 520 0 0 1 {name=l10 sig_type=std_logic lab=P[3]}
C {lab_pin.sym} 560 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {static decode of P, one fin} 550 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 760 0 0 0 {name=ND2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 780 -30 0 0 {name=l13 sig_type=std_logic lab=p3b}
C {lab_pin.sym} 740 0 0 1 {name=l14 sig_type=std_logic lab=P[3]}
C {lab_pin.sym} 780 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 980 0 0 0 {name=ND3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1000 30 0 0 {name=l17 sig_type=std_logic lab=p0b}
C {lab_pin.sym} 960 0 0 1 {name=l18 sig_type=std_logic lab=P[0]}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1200 0 0 0 {name=ND4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=p0b}
C {lab_pin.sym} 1180 0 0 1 {name=l22 sig_type=std_logic lab=P[0]}
C {lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1420 0 0 0 {name=ND5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1440 30 0 0 {name=l25 sig_type=std_logic lab=p10b}
C {lab_pin.sym} 1400 0 0 1 {name=l26 sig_type=std_logic lab=P[1]}
C {lab_pin.sym} 1440 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1640 0 0 0 {name=ND6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 30 0 0 {name=l29 sig_type=std_logic lab=p10b}
C {lab_pin.sym} 1620 0 0 1 {name=l30 sig_type=std_logic lab=P[0]}
C {lab_pin.sym} 1660 -30 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 100 220 0 0 {name=ND7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 190 0 0 {name=l33 sig_type=std_logic lab=p10b}
C {lab_pin.sym} 80 220 0 1 {name=l34 sig_type=std_logic lab=P[1]}
C {lab_pin.sym} 120 250 0 0 {name=l35 sig_type=std_logic lab=p10b_s0}
C {lab_pin.sym} 120 220 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 320 220 0 0 {name=ND8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 190 0 0 {name=l37 sig_type=std_logic lab=p10b_s0}
C {lab_pin.sym} 300 220 0 1 {name=l38 sig_type=std_logic lab=P[0]}
C {lab_pin.sym} 340 250 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 220 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 540 220 0 0 {name=ND9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 250 0 0 {name=l41 sig_type=std_logic lab=sa}
C {lab_pin.sym} 520 220 0 1 {name=l42 sig_type=std_logic lab=p3b}
C {lab_pin.sym} 560 190 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 220 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {sa selects length 4 (P = 7, 8)} 550 265 0 0 0.2 0.2 {}
C {sym/pfet.sym} 760 220 0 0 {name=ND10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 780 250 0 0 {name=l45 sig_type=std_logic lab=sa}
C {lab_pin.sym} 740 220 0 1 {name=l46 sig_type=std_logic lab=p10b}
C {lab_pin.sym} 780 190 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 220 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 980 220 0 0 {name=ND11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1000 190 0 0 {name=l49 sig_type=std_logic lab=sa}
C {lab_pin.sym} 960 220 0 1 {name=l50 sig_type=std_logic lab=p3b}
C {lab_pin.sym} 1000 250 0 0 {name=l51 sig_type=std_logic lab=sa_s0}
C {lab_pin.sym} 1000 220 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1200 220 0 0 {name=ND12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 190 0 0 {name=l53 sig_type=std_logic lab=sa_s0}
C {lab_pin.sym} 1180 220 0 1 {name=l54 sig_type=std_logic lab=p10b}
C {lab_pin.sym} 1220 250 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 220 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1420 220 0 0 {name=ND13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1440 250 0 0 {name=l57 sig_type=std_logic lab=sc_s0}
C {lab_pin.sym} 1400 220 0 1 {name=l58 sig_type=std_logic lab=p0b}
C {lab_pin.sym} 1440 190 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 220 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {sc selects the odd step at length 3 (P = 5)} 1430 265 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1640 220 0 0 {name=ND14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 250 0 0 {name=l61 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1620 220 0 1 {name=l62 sig_type=std_logic lab=P[1]}
C {lab_pin.sym} 1660 190 0 0 {name=l63 sig_type=std_logic lab=sc_s0}
C {lab_pin.sym} 1660 220 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 100 440 0 0 {name=ND15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 410 0 0 {name=l65 sig_type=std_logic lab=sc}
C {lab_pin.sym} 80 440 0 1 {name=l66 sig_type=std_logic lab=p0b}
C {lab_pin.sym} 120 470 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 440 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 320 440 0 0 {name=ND16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 410 0 0 {name=l69 sig_type=std_logic lab=sc}
C {lab_pin.sym} 300 440 0 1 {name=l70 sig_type=std_logic lab=P[1]}
C {lab_pin.sym} 340 470 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 440 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 540 440 0 0 {name=NF1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 470 0 0 {name=l73 sig_type=std_logic lab=f1}
C {lab_pin.sym} 520 440 0 1 {name=l74 sig_type=std_logic lab=sa}
C {lab_pin.sym} 560 410 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 440 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {johnson taps chosen by P} 550 485 0 0 0.2 0.2 {}
C {sym/pfet.sym} 760 440 0 0 {name=NF2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 470 0 0 {name=l77 sig_type=std_logic lab=f1}
C {lab_pin.sym} 740 440 0 1 {name=l78 sig_type=std_logic lab=q4}
C {lab_pin.sym} 780 410 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 440 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 980 440 0 0 {name=NF3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 410 0 0 {name=l81 sig_type=std_logic lab=f1}
C {lab_pin.sym} 960 440 0 1 {name=l82 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1000 470 0 0 {name=l83 sig_type=std_logic lab=f1_s0}
C {lab_pin.sym} 1000 440 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1200 440 0 0 {name=NF4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 410 0 0 {name=l85 sig_type=std_logic lab=f1_s0}
C {lab_pin.sym} 1180 440 0 1 {name=l86 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1220 470 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 440 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1420 440 0 0 {name=NF5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 470 0 0 {name=l89 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1400 440 0 1 {name=l90 sig_type=std_logic lab=p3b}
C {lab_pin.sym} 1440 410 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 440 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1640 440 0 0 {name=NF6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 470 0 0 {name=l93 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1620 440 0 1 {name=l94 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1660 410 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 440 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 100 660 0 0 {name=NF7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 630 0 0 {name=l97 sig_type=std_logic lab=f2}
C {lab_pin.sym} 80 660 0 1 {name=l98 sig_type=std_logic lab=p3b}
C {lab_pin.sym} 120 690 0 0 {name=l99 sig_type=std_logic lab=f2_s0}
C {lab_pin.sym} 120 660 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 320 660 0 0 {name=NF8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 630 0 0 {name=l101 sig_type=std_logic lab=f2_s0}
C {lab_pin.sym} 300 660 0 1 {name=l102 sig_type=std_logic lab=q3}
C {lab_pin.sym} 340 690 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 660 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 540 660 0 0 {name=NF9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 690 0 0 {name=l105 sig_type=std_logic lab=f3}
C {lab_pin.sym} 520 660 0 1 {name=l106 sig_type=std_logic lab=sc}
C {lab_pin.sym} 560 630 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 660 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 760 660 0 0 {name=NF10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 690 0 0 {name=l109 sig_type=std_logic lab=f3}
C {lab_pin.sym} 740 660 0 1 {name=l110 sig_type=std_logic lab=q2}
C {lab_pin.sym} 780 630 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 660 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 980 660 0 0 {name=NF11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 630 0 0 {name=l113 sig_type=std_logic lab=f3}
C {lab_pin.sym} 960 660 0 1 {name=l114 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1000 690 0 0 {name=l115 sig_type=std_logic lab=f3_s0}
C {lab_pin.sym} 1000 660 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1200 660 0 0 {name=NF12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 630 0 0 {name=l117 sig_type=std_logic lab=f3_s0}
C {lab_pin.sym} 1180 660 0 1 {name=l118 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1220 690 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 660 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1420 660 0 0 {name=NF13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 690 0 0 {name=l121 sig_type=std_logic lab=f4}
C {lab_pin.sym} 1400 660 0 1 {name=l122 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1440 630 0 0 {name=l123 sig_type=std_logic lab=f4_s0}
C {lab_pin.sym} 1440 660 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {breaks the illegal johnson loops} 1430 705 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1640 660 0 0 {name=NF14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 690 0 0 {name=l125 sig_type=std_logic lab=f4_s0}
C {lab_pin.sym} 1620 660 0 1 {name=l126 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1660 630 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 660 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 100 880 0 0 {name=NF15 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 910 0 0 {name=l129 sig_type=std_logic lab=f4}
C {lab_pin.sym} 80 880 0 1 {name=l130 sig_type=std_logic lab=z1}
C {lab_pin.sym} 120 850 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 880 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 320 880 0 0 {name=NF16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 850 0 0 {name=l133 sig_type=std_logic lab=f4}
C {lab_pin.sym} 300 880 0 1 {name=l134 sig_type=std_logic lab=z1}
C {lab_pin.sym} 340 910 0 0 {name=l135 sig_type=std_logic lab=f4_s1}
C {lab_pin.sym} 340 880 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 540 880 0 0 {name=NF17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 850 0 0 {name=l137 sig_type=std_logic lab=f4_s1}
C {lab_pin.sym} 520 880 0 1 {name=l138 sig_type=std_logic lab=q2}
C {lab_pin.sym} 560 910 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 880 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 760 880 0 0 {name=NF18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 850 0 0 {name=l141 sig_type=std_logic lab=f4_s1}
C {lab_pin.sym} 740 880 0 1 {name=l142 sig_type=std_logic lab=q3}
C {lab_pin.sym} 780 910 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 880 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 980 880 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 910 0 0 {name=l145 sig_type=std_logic lab=a1}
C {lab_pin.sym} 960 880 0 1 {name=l146 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1000 850 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 880 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {nand of the taps merged into the first stage} 990 925 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 880 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 910 0 0 {name=l149 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1180 880 0 1 {name=l150 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1220 850 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 880 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1420 880 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 910 0 0 {name=l153 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1400 880 0 1 {name=l154 sig_type=std_logic lab=f3}
C {lab_pin.sym} 1440 850 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 880 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1640 880 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 910 0 0 {name=l157 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1620 880 0 1 {name=l158 sig_type=std_logic lab=f4}
C {lab_pin.sym} 1660 850 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 880 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 100 1100 0 0 {name=N15 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 1130 0 0 {name=l161 sig_type=std_logic lab=x1}
C {lab_pin.sym} 80 1100 0 1 {name=l162 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 120 1070 0 0 {name=l163 sig_type=std_logic lab=a1}
C {lab_pin.sym} 120 1100 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {clock device next to x1 to keep a1 from sharing charge into it} 110 1145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 1100 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 1070 0 0 {name=l165 sig_type=std_logic lab=x1}
C {lab_pin.sym} 300 1100 0 1 {name=l166 sig_type=std_logic lab=f1}
C {lab_pin.sym} 340 1130 0 0 {name=l167 sig_type=std_logic lab=x1_s0}
C {lab_pin.sym} 340 1100 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 540 1100 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 1070 0 0 {name=l169 sig_type=std_logic lab=x1_s0}
C {lab_pin.sym} 520 1100 0 1 {name=l170 sig_type=std_logic lab=f2}
C {lab_pin.sym} 560 1130 0 0 {name=l171 sig_type=std_logic lab=x1_s1}
C {lab_pin.sym} 560 1100 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 760 1100 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 1070 0 0 {name=l173 sig_type=std_logic lab=x1_s1}
C {lab_pin.sym} 740 1100 0 1 {name=l174 sig_type=std_logic lab=f3}
C {lab_pin.sym} 780 1130 0 0 {name=l175 sig_type=std_logic lab=x1_s2}
C {lab_pin.sym} 780 1100 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 980 1100 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 1070 0 0 {name=l177 sig_type=std_logic lab=x1_s2}
C {lab_pin.sym} 960 1100 0 1 {name=l178 sig_type=std_logic lab=f4}
C {lab_pin.sym} 1000 1130 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 1100 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1200 1100 0 0 {name=N110 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1130 0 0 {name=l181 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1180 1100 0 1 {name=l182 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 1070 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1100 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {series p and one-fin n hold y low while en is low} 1210 1145 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1420 1100 0 0 {name=N111 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 1130 0 0 {name=l185 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1400 1100 0 1 {name=l186 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1440 1070 0 0 {name=l187 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1440 1100 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1640 1100 0 0 {name=N112 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 1070 0 0 {name=l189 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1620 1100 0 1 {name=l190 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1660 1130 0 0 {name=l191 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1660 1100 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 100 1320 0 0 {name=N113 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 1290 0 0 {name=l193 sig_type=std_logic lab=c1}
C {lab_pin.sym} 80 1320 0 1 {name=l194 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 120 1350 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1320 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 320 1320 0 0 {name=N114 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 1290 0 0 {name=l197 sig_type=std_logic lab=y1}
C {lab_pin.sym} 300 1320 0 1 {name=l198 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 1350 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1320 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 540 1320 0 0 {name=N115 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 1350 0 0 {name=l201 sig_type=std_logic lab=z1}
C {lab_pin.sym} 520 1320 0 1 {name=l202 sig_type=std_logic lab=y1}
C {lab_pin.sym} 560 1290 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 1320 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 760 1320 0 0 {name=N116 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 1290 0 0 {name=l205 sig_type=std_logic lab=z1}
C {lab_pin.sym} 740 1320 0 1 {name=l206 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 780 1350 0 0 {name=l207 sig_type=std_logic lab=e1}
C {lab_pin.sym} 780 1320 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 980 1320 0 0 {name=N117 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 1290 0 0 {name=l209 sig_type=std_logic lab=e1}
C {lab_pin.sym} 960 1320 0 1 {name=l210 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1000 1350 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 1320 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1200 1320 0 0 {name=N118 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1350 0 0 {name=l213 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1180 1320 0 1 {name=l214 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1220 1290 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1320 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1420 1320 0 0 {name=N119 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 1290 0 0 {name=l217 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1400 1320 0 1 {name=l218 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1440 1350 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1320 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1640 1320 0 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 1350 0 0 {name=l221 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1620 1320 0 1 {name=l222 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1660 1290 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1320 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {tspc at two fins} 1650 1365 0 0 0.2 0.2 {}
C {sym/pfet.sym} 100 1540 0 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 1570 0 0 {name=l225 sig_type=std_logic lab=x2}
C {lab_pin.sym} 80 1540 0 1 {name=l226 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 120 1510 0 0 {name=l227 sig_type=std_logic lab=a2}
C {lab_pin.sym} 120 1540 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 320 1540 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 1510 0 0 {name=l229 sig_type=std_logic lab=x2}
C {lab_pin.sym} 300 1540 0 1 {name=l230 sig_type=std_logic lab=q1}
C {lab_pin.sym} 340 1570 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1540 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 540 1540 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 1570 0 0 {name=l233 sig_type=std_logic lab=b2}
C {lab_pin.sym} 520 1540 0 1 {name=l234 sig_type=std_logic lab=enb}
C {lab_pin.sym} 560 1510 0 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 1540 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 760 1540 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 1570 0 0 {name=l237 sig_type=std_logic lab=y2}
C {lab_pin.sym} 740 1540 0 1 {name=l238 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 780 1510 0 0 {name=l239 sig_type=std_logic lab=b2}
C {lab_pin.sym} 780 1540 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 980 1540 0 0 {name=N26 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 1510 0 0 {name=l241 sig_type=std_logic lab=y2}
C {lab_pin.sym} 960 1540 0 1 {name=l242 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1000 1570 0 0 {name=l243 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1000 1540 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1200 1540 0 0 {name=N27 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1510 0 0 {name=l245 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1180 1540 0 1 {name=l246 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1220 1570 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1540 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1420 1540 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1440 1510 0 0 {name=l249 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1400 1540 0 1 {name=l250 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1440 1570 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1540 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1640 1540 0 0 {name=N29 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 1570 0 0 {name=l253 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1620 1540 0 1 {name=l254 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1660 1510 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1540 0 0 {name=l256 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 100 1760 0 0 {name=N210 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 1730 0 0 {name=l257 sig_type=std_logic lab=z2}
C {lab_pin.sym} 80 1760 0 1 {name=l258 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 120 1790 0 0 {name=l259 sig_type=std_logic lab=e2}
C {lab_pin.sym} 120 1760 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 320 1760 0 0 {name=N211 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 1730 0 0 {name=l261 sig_type=std_logic lab=e2}
C {lab_pin.sym} 300 1760 0 1 {name=l262 sig_type=std_logic lab=y2}
C {lab_pin.sym} 340 1790 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1760 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 540 1760 0 0 {name=N212 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 1790 0 0 {name=l265 sig_type=std_logic lab=q2}
C {lab_pin.sym} 520 1760 0 1 {name=l266 sig_type=std_logic lab=z2}
C {lab_pin.sym} 560 1730 0 0 {name=l267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 1760 0 0 {name=l268 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 760 1760 0 0 {name=N213 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 1730 0 0 {name=l269 sig_type=std_logic lab=q2}
C {lab_pin.sym} 740 1760 0 1 {name=l270 sig_type=std_logic lab=z2}
C {lab_pin.sym} 780 1790 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1760 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 980 1760 0 0 {name=N31 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 1790 0 0 {name=l273 sig_type=std_logic lab=a3}
C {lab_pin.sym} 960 1760 0 1 {name=l274 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1000 1730 0 0 {name=l275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 1760 0 0 {name=l276 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1200 1760 0 0 {name=N32 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1790 0 0 {name=l277 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1180 1760 0 1 {name=l278 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1220 1730 0 0 {name=l279 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1220 1760 0 0 {name=l280 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1420 1760 0 0 {name=N33 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 1730 0 0 {name=l281 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1400 1760 0 1 {name=l282 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1440 1790 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1760 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1640 1760 0 0 {name=N34 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 1790 0 0 {name=l285 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1620 1760 0 1 {name=l286 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1660 1730 0 0 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1760 0 0 {name=l288 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 100 1980 0 0 {name=N35 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 2010 0 0 {name=l289 sig_type=std_logic lab=y3}
C {lab_pin.sym} 80 1980 0 1 {name=l290 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 120 1950 0 0 {name=l291 sig_type=std_logic lab=b3}
C {lab_pin.sym} 120 1980 0 0 {name=l292 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 320 1980 0 0 {name=N36 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 1950 0 0 {name=l293 sig_type=std_logic lab=y3}
C {lab_pin.sym} 300 1980 0 1 {name=l294 sig_type=std_logic lab=x3}
C {lab_pin.sym} 340 2010 0 0 {name=l295 sig_type=std_logic lab=c3}
C {lab_pin.sym} 340 1980 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 540 1980 0 0 {name=N37 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 1950 0 0 {name=l297 sig_type=std_logic lab=c3}
C {lab_pin.sym} 520 1980 0 1 {name=l298 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 560 2010 0 0 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 1980 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 760 1980 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 780 1950 0 0 {name=l301 sig_type=std_logic lab=y3}
C {lab_pin.sym} 740 1980 0 1 {name=l302 sig_type=std_logic lab=enb}
C {lab_pin.sym} 780 2010 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1980 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 980 1980 0 0 {name=N39 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 2010 0 0 {name=l305 sig_type=std_logic lab=z3}
C {lab_pin.sym} 960 1980 0 1 {name=l306 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1000 1950 0 0 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 1980 0 0 {name=l308 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1200 1980 0 0 {name=N310 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1950 0 0 {name=l309 sig_type=std_logic lab=z3}
C {lab_pin.sym} 1180 1980 0 1 {name=l310 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1220 2010 0 0 {name=l311 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1220 1980 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1420 1980 0 0 {name=N311 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 1950 0 0 {name=l313 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1400 1980 0 1 {name=l314 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1440 2010 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1980 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1640 1980 0 0 {name=N312 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 2010 0 0 {name=l317 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1620 1980 0 1 {name=l318 sig_type=std_logic lab=z3}
C {lab_pin.sym} 1660 1950 0 0 {name=l319 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1980 0 0 {name=l320 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 100 2200 0 0 {name=N313 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 2170 0 0 {name=l321 sig_type=std_logic lab=q3}
C {lab_pin.sym} 80 2200 0 1 {name=l322 sig_type=std_logic lab=z3}
C {lab_pin.sym} 120 2230 0 0 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 2200 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 320 2200 0 0 {name=N41 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 2230 0 0 {name=l325 sig_type=std_logic lab=a4}
C {lab_pin.sym} 300 2200 0 1 {name=l326 sig_type=std_logic lab=q3}
C {lab_pin.sym} 340 2170 0 0 {name=l327 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 2200 0 0 {name=l328 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 540 2200 0 0 {name=N42 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 2230 0 0 {name=l329 sig_type=std_logic lab=x4}
C {lab_pin.sym} 520 2200 0 1 {name=l330 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 560 2170 0 0 {name=l331 sig_type=std_logic lab=a4}
C {lab_pin.sym} 560 2200 0 0 {name=l332 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 760 2200 0 0 {name=N43 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 2170 0 0 {name=l333 sig_type=std_logic lab=x4}
C {lab_pin.sym} 740 2200 0 1 {name=l334 sig_type=std_logic lab=q3}
C {lab_pin.sym} 780 2230 0 0 {name=l335 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 2200 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 980 2200 0 0 {name=N44 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 2230 0 0 {name=l337 sig_type=std_logic lab=b4}
C {lab_pin.sym} 960 2200 0 1 {name=l338 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1000 2170 0 0 {name=l339 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 2200 0 0 {name=l340 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1200 2200 0 0 {name=N45 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 2230 0 0 {name=l341 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1180 2200 0 1 {name=l342 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1220 2170 0 0 {name=l343 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1220 2200 0 0 {name=l344 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1420 2200 0 0 {name=N46 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 2170 0 0 {name=l345 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1400 2200 0 1 {name=l346 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1440 2230 0 0 {name=l347 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1440 2200 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1640 2200 0 0 {name=N47 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 2170 0 0 {name=l349 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1620 2200 0 1 {name=l350 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1660 2230 0 0 {name=l351 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 2200 0 0 {name=l352 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 100 2420 0 0 {name=N48 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 2390 0 0 {name=l353 sig_type=std_logic lab=y4}
C {lab_pin.sym} 80 2420 0 1 {name=l354 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 2450 0 0 {name=l355 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 2420 0 0 {name=l356 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 320 2420 0 0 {name=N49 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 2450 0 0 {name=l357 sig_type=std_logic lab=z4}
C {lab_pin.sym} 300 2420 0 1 {name=l358 sig_type=std_logic lab=y4}
C {lab_pin.sym} 340 2390 0 0 {name=l359 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 2420 0 0 {name=l360 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 540 2420 0 0 {name=N410 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 2390 0 0 {name=l361 sig_type=std_logic lab=z4}
C {lab_pin.sym} 520 2420 0 1 {name=l362 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 560 2450 0 0 {name=l363 sig_type=std_logic lab=e4}
C {lab_pin.sym} 560 2420 0 0 {name=l364 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 760 2420 0 0 {name=N411 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 2390 0 0 {name=l365 sig_type=std_logic lab=e4}
C {lab_pin.sym} 740 2420 0 1 {name=l366 sig_type=std_logic lab=y4}
C {lab_pin.sym} 780 2450 0 0 {name=l367 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 2420 0 0 {name=l368 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 980 2420 0 0 {name=N412 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 2450 0 0 {name=l369 sig_type=std_logic lab=q4}
C {lab_pin.sym} 960 2420 0 1 {name=l370 sig_type=std_logic lab=z4}
C {lab_pin.sym} 1000 2390 0 0 {name=l371 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 2420 0 0 {name=l372 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1200 2420 0 0 {name=N413 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 2390 0 0 {name=l373 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1180 2420 0 1 {name=l374 sig_type=std_logic lab=z4}
C {lab_pin.sym} 1220 2450 0 0 {name=l375 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2420 0 0 {name=l376 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1420 2420 0 0 {name=NM1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 2450 0 0 {name=l377 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 1400 2420 0 1 {name=l378 sig_type=std_logic lab=S}
C {lab_pin.sym} 1440 2390 0 0 {name=l379 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 2420 0 0 {name=l380 sig_type=std_logic lab=VDD}
T {mc in state 1000 only} 1430 2465 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1640 2420 0 0 {name=NM2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 2450 0 0 {name=l381 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 1620 2420 0 1 {name=l382 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1660 2390 0 0 {name=l383 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 2420 0 0 {name=l384 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 100 2640 0 0 {name=NM3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 2670 0 0 {name=l385 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 80 2640 0 1 {name=l386 sig_type=std_logic lab=z2}
C {lab_pin.sym} 120 2610 0 0 {name=l387 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 2640 0 0 {name=l388 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 320 2640 0 0 {name=NM4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 2610 0 0 {name=l389 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 300 2640 0 1 {name=l390 sig_type=std_logic lab=S}
C {lab_pin.sym} 340 2670 0 0 {name=l391 sig_type=std_logic lab=mcb_s0}
C {lab_pin.sym} 340 2640 0 0 {name=l392 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 540 2640 0 0 {name=NM5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 2610 0 0 {name=l393 sig_type=std_logic lab=mcb_s0}
C {lab_pin.sym} 520 2640 0 1 {name=l394 sig_type=std_logic lab=q1}
C {lab_pin.sym} 560 2670 0 0 {name=l395 sig_type=std_logic lab=mcb_s1}
C {lab_pin.sym} 560 2640 0 0 {name=l396 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 760 2640 0 0 {name=NM6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 2610 0 0 {name=l397 sig_type=std_logic lab=mcb_s1}
C {lab_pin.sym} 740 2640 0 1 {name=l398 sig_type=std_logic lab=z2}
C {lab_pin.sym} 780 2670 0 0 {name=l399 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 2640 0 0 {name=l400 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 980 2640 0 0 {name=NM7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 2670 0 0 {name=l401 sig_type=std_logic lab=MC}
C {lab_pin.sym} 960 2640 0 1 {name=l402 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 1000 2610 0 0 {name=l403 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 2640 0 0 {name=l404 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1200 2640 0 0 {name=NM8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 2610 0 0 {name=l405 sig_type=std_logic lab=MC}
C {lab_pin.sym} 1180 2640 0 1 {name=l406 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 1220 2670 0 0 {name=l407 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2640 0 0 {name=l408 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1420 2640 0 0 {name=NQ1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 2670 0 0 {name=l409 sig_type=std_logic lab=divb}
C {lab_pin.sym} 1400 2640 0 1 {name=l410 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1440 2610 0 0 {name=l411 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 2640 0 0 {name=l412 sig_type=std_logic lab=VDD}
T {taper for the sequencer and logic} 1430 2685 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1640 2640 0 0 {name=NQ2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 2610 0 0 {name=l413 sig_type=std_logic lab=divb}
C {lab_pin.sym} 1620 2640 0 1 {name=l414 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1660 2670 0 0 {name=l415 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 2640 0 0 {name=l416 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 100 2860 0 0 {name=NQ3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 120 2890 0 0 {name=l417 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 80 2860 0 1 {name=l418 sig_type=std_logic lab=divb}
C {lab_pin.sym} 120 2830 0 0 {name=l419 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 2860 0 0 {name=l420 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 320 2860 0 0 {name=NQ4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 340 2830 0 0 {name=l421 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 300 2860 0 1 {name=l422 sig_type=std_logic lab=divb}
C {lab_pin.sym} 340 2890 0 0 {name=l423 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 2860 0 0 {name=l424 sig_type=std_logic lab=VSS}
C {sym/cwire.sym} 100 3080 0 0 {name=CW1}
C {lab_pin.sym} 100 3080 0 0 {name=l425 sig_type=std_logic lab=enb}
C {sym/cwire.sym} 220 3080 0 0 {name=CW2}
C {lab_pin.sym} 220 3080 0 0 {name=l426 sig_type=std_logic lab=p3b}
C {sym/cwire.sym} 340 3080 0 0 {name=CW3}
C {lab_pin.sym} 340 3080 0 0 {name=l427 sig_type=std_logic lab=p0b}
C {sym/cwire.sym} 460 3080 0 0 {name=CW4}
C {lab_pin.sym} 460 3080 0 0 {name=l428 sig_type=std_logic lab=p10b}
C {sym/cwire.sym} 580 3080 0 0 {name=CW5}
C {lab_pin.sym} 580 3080 0 0 {name=l429 sig_type=std_logic lab=p10b_s0}
C {sym/cwire.sym} 700 3080 0 0 {name=CW6}
C {lab_pin.sym} 700 3080 0 0 {name=l430 sig_type=std_logic lab=sa}
C {sym/cwire.sym} 820 3080 0 0 {name=CW7}
C {lab_pin.sym} 820 3080 0 0 {name=l431 sig_type=std_logic lab=sa_s0}
C {sym/cwire.sym} 940 3080 0 0 {name=CW8}
C {lab_pin.sym} 940 3080 0 0 {name=l432 sig_type=std_logic lab=sc_s0}
C {sym/cwire.sym} 1060 3080 0 0 {name=CW9}
C {lab_pin.sym} 1060 3080 0 0 {name=l433 sig_type=std_logic lab=sc}
C {sym/cwire.sym} 1180 3080 0 0 {name=CW10}
C {lab_pin.sym} 1180 3080 0 0 {name=l434 sig_type=std_logic lab=f1}
C {sym/cwire.sym} 1300 3080 0 0 {name=CW11}
C {lab_pin.sym} 1300 3080 0 0 {name=l435 sig_type=std_logic lab=q4}
C {sym/cwire.sym} 1420 3080 0 0 {name=CW12}
C {lab_pin.sym} 1420 3080 0 0 {name=l436 sig_type=std_logic lab=f1_s0}
C {sym/cwire.sym} 100 3160 0 0 {name=CW13}
C {lab_pin.sym} 100 3160 0 0 {name=l437 sig_type=std_logic lab=f2}
C {sym/cwire.sym} 220 3160 0 0 {name=CW14}
C {lab_pin.sym} 220 3160 0 0 {name=l438 sig_type=std_logic lab=q3}
C {sym/cwire.sym} 340 3160 0 0 {name=CW15}
C {lab_pin.sym} 340 3160 0 0 {name=l439 sig_type=std_logic lab=f2_s0}
C {sym/cwire.sym} 460 3160 0 0 {name=CW16}
C {lab_pin.sym} 460 3160 0 0 {name=l440 sig_type=std_logic lab=f3}
C {sym/cwire.sym} 580 3160 0 0 {name=CW17}
C {lab_pin.sym} 580 3160 0 0 {name=l441 sig_type=std_logic lab=q2}
C {sym/cwire.sym} 700 3160 0 0 {name=CW18}
C {lab_pin.sym} 700 3160 0 0 {name=l442 sig_type=std_logic lab=f3_s0}
C {sym/cwire.sym} 820 3160 0 0 {name=CW19}
C {lab_pin.sym} 820 3160 0 0 {name=l443 sig_type=std_logic lab=f4}
C {sym/cwire.sym} 940 3160 0 0 {name=CW20}
C {lab_pin.sym} 940 3160 0 0 {name=l444 sig_type=std_logic lab=f4_s0}
C {sym/cwire.sym} 1060 3160 0 0 {name=CW21}
C {lab_pin.sym} 1060 3160 0 0 {name=l445 sig_type=std_logic lab=z1}
C {sym/cwire.sym} 1180 3160 0 0 {name=CW22}
C {lab_pin.sym} 1180 3160 0 0 {name=l446 sig_type=std_logic lab=f4_s1}
C {sym/cwire.sym} 1300 3160 0 0 {name=CW23}
C {lab_pin.sym} 1300 3160 0 0 {name=l447 sig_type=std_logic lab=a1}
C {sym/cwire.sym} 1420 3160 0 0 {name=CW24}
C {lab_pin.sym} 1420 3160 0 0 {name=l448 sig_type=std_logic lab=x1}
C {sym/cwire.sym} 100 3240 0 0 {name=CW25}
C {lab_pin.sym} 100 3240 0 0 {name=l449 sig_type=std_logic lab=x1_s0}
C {sym/cwire.sym} 220 3240 0 0 {name=CW26}
C {lab_pin.sym} 220 3240 0 0 {name=l450 sig_type=std_logic lab=x1_s1}
C {sym/cwire.sym} 340 3240 0 0 {name=CW27}
C {lab_pin.sym} 340 3240 0 0 {name=l451 sig_type=std_logic lab=x1_s2}
C {sym/cwire.sym} 460 3240 0 0 {name=CW28}
C {lab_pin.sym} 460 3240 0 0 {name=l452 sig_type=std_logic lab=b1}
C {sym/cwire.sym} 580 3240 0 0 {name=CW29}
C {lab_pin.sym} 580 3240 0 0 {name=l453 sig_type=std_logic lab=y1}
C {sym/cwire.sym} 700 3240 0 0 {name=CW30}
C {lab_pin.sym} 700 3240 0 0 {name=l454 sig_type=std_logic lab=c1}
C {sym/cwire.sym} 820 3240 0 0 {name=CW31}
C {lab_pin.sym} 820 3240 0 0 {name=l455 sig_type=std_logic lab=e1}
C {sym/cwire.sym} 940 3240 0 0 {name=CW32}
C {lab_pin.sym} 940 3240 0 0 {name=l456 sig_type=std_logic lab=q1}
C {sym/cwire.sym} 1060 3240 0 0 {name=CW33}
C {lab_pin.sym} 1060 3240 0 0 {name=l457 sig_type=std_logic lab=a2}
C {sym/cwire.sym} 1180 3240 0 0 {name=CW34}
C {lab_pin.sym} 1180 3240 0 0 {name=l458 sig_type=std_logic lab=x2}
C {sym/cwire.sym} 1300 3240 0 0 {name=CW35}
C {lab_pin.sym} 1300 3240 0 0 {name=l459 sig_type=std_logic lab=b2}
C {sym/cwire.sym} 1420 3240 0 0 {name=CW36}
C {lab_pin.sym} 1420 3240 0 0 {name=l460 sig_type=std_logic lab=y2}
C {sym/cwire.sym} 100 3320 0 0 {name=CW37}
C {lab_pin.sym} 100 3320 0 0 {name=l461 sig_type=std_logic lab=c2}
C {sym/cwire.sym} 220 3320 0 0 {name=CW38}
C {lab_pin.sym} 220 3320 0 0 {name=l462 sig_type=std_logic lab=z2}
C {sym/cwire.sym} 340 3320 0 0 {name=CW39}
C {lab_pin.sym} 340 3320 0 0 {name=l463 sig_type=std_logic lab=e2}
C {sym/cwire.sym} 460 3320 0 0 {name=CW40}
C {lab_pin.sym} 460 3320 0 0 {name=l464 sig_type=std_logic lab=a3}
C {sym/cwire.sym} 580 3320 0 0 {name=CW41}
C {lab_pin.sym} 580 3320 0 0 {name=l465 sig_type=std_logic lab=x3}
C {sym/cwire.sym} 700 3320 0 0 {name=CW42}
C {lab_pin.sym} 700 3320 0 0 {name=l466 sig_type=std_logic lab=b3}
C {sym/cwire.sym} 820 3320 0 0 {name=CW43}
C {lab_pin.sym} 820 3320 0 0 {name=l467 sig_type=std_logic lab=y3}
C {sym/cwire.sym} 940 3320 0 0 {name=CW44}
C {lab_pin.sym} 940 3320 0 0 {name=l468 sig_type=std_logic lab=c3}
C {sym/cwire.sym} 1060 3320 0 0 {name=CW45}
C {lab_pin.sym} 1060 3320 0 0 {name=l469 sig_type=std_logic lab=z3}
C {sym/cwire.sym} 1180 3320 0 0 {name=CW46}
C {lab_pin.sym} 1180 3320 0 0 {name=l470 sig_type=std_logic lab=e3}
C {sym/cwire.sym} 1300 3320 0 0 {name=CW47}
C {lab_pin.sym} 1300 3320 0 0 {name=l471 sig_type=std_logic lab=a4}
C {sym/cwire.sym} 1420 3320 0 0 {name=CW48}
C {lab_pin.sym} 1420 3320 0 0 {name=l472 sig_type=std_logic lab=x4}
C {sym/cwire.sym} 100 3400 0 0 {name=CW49}
C {lab_pin.sym} 100 3400 0 0 {name=l473 sig_type=std_logic lab=b4}
C {sym/cwire.sym} 220 3400 0 0 {name=CW50}
C {lab_pin.sym} 220 3400 0 0 {name=l474 sig_type=std_logic lab=y4}
C {sym/cwire.sym} 340 3400 0 0 {name=CW51}
C {lab_pin.sym} 340 3400 0 0 {name=l475 sig_type=std_logic lab=c4}
C {sym/cwire.sym} 460 3400 0 0 {name=CW52}
C {lab_pin.sym} 460 3400 0 0 {name=l476 sig_type=std_logic lab=z4}
C {sym/cwire.sym} 580 3400 0 0 {name=CW53}
C {lab_pin.sym} 580 3400 0 0 {name=l477 sig_type=std_logic lab=e4}
C {sym/cwire.sym} 700 3400 0 0 {name=CW54}
C {lab_pin.sym} 700 3400 0 0 {name=l478 sig_type=std_logic lab=mcb}
C {sym/cwire.sym} 820 3400 0 0 {name=CW55}
C {lab_pin.sym} 820 3400 0 0 {name=l479 sig_type=std_logic lab=mcb_s0}
C {sym/cwire.sym} 940 3400 0 0 {name=CW56}
C {lab_pin.sym} 940 3400 0 0 {name=l480 sig_type=std_logic lab=mcb_s1}
C {sym/cwire.sym} 1060 3400 0 0 {name=CW57}
C {lab_pin.sym} 1060 3400 0 0 {name=l481 sig_type=std_logic lab=divb}
T {wire load} 100 3040 0 0 0.2 0.2 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 30 0 0 {name=p7 lab=VSS}
C {ipin.sym} 0 60 0 0 {name=p8 lab=VBC}
C {ipin.sym} 0 90 0 0 {name=p9 lab=TRIM[4:0]}
C {ipin.sym} 0 120 0 0 {name=p10 lab=STEPY}
C {opin.sym} 0 150 0 0 {name=p11 lab=ICH}
T {bit 0} 0 300 0 0 0.2 0.2 {}
C {sym/pfet.sym} 100 400 0 0 {name=NU0A model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 430 0 1 {name=l1 sig_type=std_logic lab=u0}
C {lab_pin.sym} 80 400 0 0 {name=l2 sig_type=std_logic lab=g0}
C {lab_pin.sym} 120 370 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {unit stacks of the bit, lumped; gate switched because TRIM is static} 40 450 0 0 0.15 0.15 {}
C {sym/pfet.sym} 320 400 0 0 {name=NU0B model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 430 0 1 {name=l5 sig_type=std_logic lab=ICH}
C {lab_pin.sym} 300 400 0 0 {name=l6 sig_type=std_logic lab=g0}
C {lab_pin.sym} 340 370 0 1 {name=l7 sig_type=std_logic lab=u0}
C {lab_pin.sym} 340 400 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 540 400 0 0 {name=NG0N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 370 0 1 {name=l9 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 520 400 0 0 {name=l10 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 560 430 0 1 {name=l11 sig_type=std_logic lab=g0}
C {lab_pin.sym} 560 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {one fin, only gates hang on it} 480 450 0 0 0.15 0.15 {}
C {sym/pfet.sym} 760 400 0 0 {name=NG0P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 780 430 0 1 {name=l13 sig_type=std_logic lab=g0}
C {lab_pin.sym} 740 400 0 0 {name=l14 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 780 370 0 1 {name=l15 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 780 400 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 980 400 0 0 {name=NG0U model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1000 430 0 1 {name=l17 sig_type=std_logic lab=g0}
C {lab_pin.sym} 960 400 0 0 {name=l18 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1000 370 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 400 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {parks the gates of an unused bit at VDD} 920 450 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 400 0 0 {name=NI0N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 370 0 1 {name=l21 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1180 400 0 0 {name=l22 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1220 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1420 400 0 0 {name=NI0P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1440 430 0 1 {name=l25 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1400 400 0 0 {name=l26 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1440 370 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 400 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {bit 1} 0 700 0 0 0.2 0.2 {}
C {sym/pfet.sym} 100 800 0 0 {name=NU1A model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 120 830 0 1 {name=l29 sig_type=std_logic lab=u1}
C {lab_pin.sym} 80 800 0 0 {name=l30 sig_type=std_logic lab=g1}
C {lab_pin.sym} 120 770 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 800 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {2 unit stacks, lumped} 40 850 0 0 0.15 0.15 {}
C {sym/pfet.sym} 320 800 0 0 {name=NU1B model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 340 830 0 1 {name=l33 sig_type=std_logic lab=ICH}
C {lab_pin.sym} 300 800 0 0 {name=l34 sig_type=std_logic lab=g1}
C {lab_pin.sym} 340 770 0 1 {name=l35 sig_type=std_logic lab=u1}
C {lab_pin.sym} 340 800 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 540 800 0 0 {name=NG1N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 770 0 1 {name=l37 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 520 800 0 0 {name=l38 sig_type=std_logic lab=TRIM[1]}
C {lab_pin.sym} 560 830 0 1 {name=l39 sig_type=std_logic lab=g1}
C {lab_pin.sym} 560 800 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 760 800 0 0 {name=NG1P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 780 830 0 1 {name=l41 sig_type=std_logic lab=g1}
C {lab_pin.sym} 740 800 0 0 {name=l42 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 780 770 0 1 {name=l43 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 780 800 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 980 800 0 0 {name=NG1U model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1000 830 0 1 {name=l45 sig_type=std_logic lab=g1}
C {lab_pin.sym} 960 800 0 0 {name=l46 sig_type=std_logic lab=TRIM[1]}
C {lab_pin.sym} 1000 770 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 800 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1200 800 0 0 {name=NI1N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 770 0 1 {name=l49 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1180 800 0 0 {name=l50 sig_type=std_logic lab=TRIM[1]}
C {lab_pin.sym} 1220 830 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1420 800 0 0 {name=NI1P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1440 830 0 1 {name=l53 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1400 800 0 0 {name=l54 sig_type=std_logic lab=TRIM[1]}
C {lab_pin.sym} 1440 770 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 800 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {bit 2} 0 1100 0 0 0.2 0.2 {}
C {sym/pfet.sym} 100 1200 0 0 {name=NU2A model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 120 1230 0 1 {name=l57 sig_type=std_logic lab=u2}
C {lab_pin.sym} 80 1200 0 0 {name=l58 sig_type=std_logic lab=g2}
C {lab_pin.sym} 120 1170 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1200 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {4 unit stacks, lumped} 40 1250 0 0 0.15 0.15 {}
C {sym/pfet.sym} 320 1200 0 0 {name=NU2B model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 340 1230 0 1 {name=l61 sig_type=std_logic lab=ICH}
C {lab_pin.sym} 300 1200 0 0 {name=l62 sig_type=std_logic lab=g2}
C {lab_pin.sym} 340 1170 0 1 {name=l63 sig_type=std_logic lab=u2}
C {lab_pin.sym} 340 1200 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 540 1200 0 0 {name=NG2N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 1170 0 1 {name=l65 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 520 1200 0 0 {name=l66 sig_type=std_logic lab=TRIM[2]}
C {lab_pin.sym} 560 1230 0 1 {name=l67 sig_type=std_logic lab=g2}
C {lab_pin.sym} 560 1200 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 760 1200 0 0 {name=NG2P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 780 1230 0 1 {name=l69 sig_type=std_logic lab=g2}
C {lab_pin.sym} 740 1200 0 0 {name=l70 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 780 1170 0 1 {name=l71 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 780 1200 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 980 1200 0 0 {name=NG2U model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1000 1230 0 1 {name=l73 sig_type=std_logic lab=g2}
C {lab_pin.sym} 960 1200 0 0 {name=l74 sig_type=std_logic lab=TRIM[2]}
C {lab_pin.sym} 1000 1170 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 1200 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1200 1200 0 0 {name=NI2N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1170 0 1 {name=l77 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1180 1200 0 0 {name=l78 sig_type=std_logic lab=TRIM[2]}
C {lab_pin.sym} 1220 1230 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1420 1200 0 0 {name=NI2P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1440 1230 0 1 {name=l81 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1400 1200 0 0 {name=l82 sig_type=std_logic lab=TRIM[2]}
C {lab_pin.sym} 1440 1170 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1200 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {bit 3} 0 1500 0 0 0.2 0.2 {}
C {sym/pfet.sym} 100 1600 0 0 {name=NU3A model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 120 1630 0 1 {name=l85 sig_type=std_logic lab=u3}
C {lab_pin.sym} 80 1600 0 0 {name=l86 sig_type=std_logic lab=g3}
C {lab_pin.sym} 120 1570 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1600 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {8 unit stacks, lumped} 40 1650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 320 1600 0 0 {name=NU3B model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 340 1630 0 1 {name=l89 sig_type=std_logic lab=ICH}
C {lab_pin.sym} 300 1600 0 0 {name=l90 sig_type=std_logic lab=g3}
C {lab_pin.sym} 340 1570 0 1 {name=l91 sig_type=std_logic lab=u3}
C {lab_pin.sym} 340 1600 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 540 1600 0 0 {name=NG3N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 1570 0 1 {name=l93 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 520 1600 0 0 {name=l94 sig_type=std_logic lab=TRIM[3]}
C {lab_pin.sym} 560 1630 0 1 {name=l95 sig_type=std_logic lab=g3}
C {lab_pin.sym} 560 1600 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 760 1600 0 0 {name=NG3P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 780 1630 0 1 {name=l97 sig_type=std_logic lab=g3}
C {lab_pin.sym} 740 1600 0 0 {name=l98 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 780 1570 0 1 {name=l99 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 780 1600 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 980 1600 0 0 {name=NG3U model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1000 1630 0 1 {name=l101 sig_type=std_logic lab=g3}
C {lab_pin.sym} 960 1600 0 0 {name=l102 sig_type=std_logic lab=TRIM[3]}
C {lab_pin.sym} 1000 1570 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 1600 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1200 1600 0 0 {name=NI3N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1570 0 1 {name=l105 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1180 1600 0 0 {name=l106 sig_type=std_logic lab=TRIM[3]}
C {lab_pin.sym} 1220 1630 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1420 1600 0 0 {name=NI3P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1440 1630 0 1 {name=l109 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1400 1600 0 0 {name=l110 sig_type=std_logic lab=TRIM[3]}
C {lab_pin.sym} 1440 1570 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1600 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {bit 4} 0 1900 0 0 0.2 0.2 {}
C {sym/pfet.sym} 100 2000 0 0 {name=NU4A model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 120 2030 0 1 {name=l113 sig_type=std_logic lab=u4}
C {lab_pin.sym} 80 2000 0 0 {name=l114 sig_type=std_logic lab=g4}
C {lab_pin.sym} 120 1970 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 2000 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {16 unit stacks, lumped} 40 2050 0 0 0.15 0.15 {}
C {sym/pfet.sym} 320 2000 0 0 {name=NU4B model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 340 2030 0 1 {name=l117 sig_type=std_logic lab=ICH}
C {lab_pin.sym} 300 2000 0 0 {name=l118 sig_type=std_logic lab=g4}
C {lab_pin.sym} 340 1970 0 1 {name=l119 sig_type=std_logic lab=u4}
C {lab_pin.sym} 340 2000 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 540 2000 0 0 {name=NG4N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 1970 0 1 {name=l121 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 520 2000 0 0 {name=l122 sig_type=std_logic lab=TRIM[4]}
C {lab_pin.sym} 560 2030 0 1 {name=l123 sig_type=std_logic lab=g4}
C {lab_pin.sym} 560 2000 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 760 2000 0 0 {name=NG4P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 780 2030 0 1 {name=l125 sig_type=std_logic lab=g4}
C {lab_pin.sym} 740 2000 0 0 {name=l126 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 780 1970 0 1 {name=l127 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 780 2000 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 980 2000 0 0 {name=NG4U model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1000 2030 0 1 {name=l129 sig_type=std_logic lab=g4}
C {lab_pin.sym} 960 2000 0 0 {name=l130 sig_type=std_logic lab=TRIM[4]}
C {lab_pin.sym} 1000 1970 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 2000 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1200 2000 0 0 {name=NI4N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1970 0 1 {name=l133 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1180 2000 0 0 {name=l134 sig_type=std_logic lab=TRIM[4]}
C {lab_pin.sym} 1220 2030 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1420 2000 0 0 {name=NI4P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1440 2030 0 1 {name=l137 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1400 2000 0 0 {name=l138 sig_type=std_logic lab=TRIM[4]}
C {lab_pin.sym} 1440 1970 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 2000 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {step unit} 0 2300 0 0 0.2 0.2 {}
C {sym/pfet.sym} 100 2400 0 0 {name=NUSA model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 2430 0 1 {name=l141 sig_type=std_logic lab=us}
C {lab_pin.sym} 80 2400 0 0 {name=l142 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 120 2370 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 2400 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {always on, steered so VBC sees no kick} 40 2450 0 0 0.15 0.15 {}
C {sym/pfet.sym} 320 2400 0 0 {name=NUSB model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 2430 0 1 {name=l145 sig_type=std_logic lab=sy}
C {lab_pin.sym} 300 2400 0 0 {name=l146 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 340 2370 0 1 {name=l147 sig_type=std_logic lab=us}
C {lab_pin.sym} 340 2400 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 540 2400 0 0 {name=NSW1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 2430 0 1 {name=l149 sig_type=std_logic lab=ICH}
C {lab_pin.sym} 520 2400 0 0 {name=l150 sig_type=std_logic lab=syb}
C {lab_pin.sym} 560 2370 0 1 {name=l151 sig_type=std_logic lab=sy}
C {lab_pin.sym} 560 2400 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 760 2400 0 0 {name=NSW2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 2430 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 2400 0 0 {name=l154 sig_type=std_logic lab=STEPY}
C {lab_pin.sym} 780 2370 0 1 {name=l155 sig_type=std_logic lab=sy}
C {lab_pin.sym} 780 2400 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {dump settles near |Vtp|, close to the ramp} 700 2450 0 0 0.15 0.15 {}
C {sym/nfet.sym} 980 2400 0 0 {name=NSIN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1000 2370 0 1 {name=l157 sig_type=std_logic lab=syb}
C {lab_pin.sym} 960 2400 0 0 {name=l158 sig_type=std_logic lab=STEPY}
C {lab_pin.sym} 1000 2430 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 2400 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1200 2400 0 0 {name=NSIP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 2430 0 1 {name=l161 sig_type=std_logic lab=syb}
C {lab_pin.sym} 1180 2400 0 0 {name=l162 sig_type=std_logic lab=STEPY}
C {lab_pin.sym} 1220 2370 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2400 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sym/cap.sym} 1420 2400 0 0 {name=CD value=0.3p}
C {lab_pin.sym} 1420 2370 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2430 0 1 {name=l166 sig_type=std_logic lab=VBC}
T {last filter section ends here, 0.2p leaves 0.05 % ripple at ff} 1360 2450 0 0 0.15 0.15 {}
T {wire load} 0 2700 0 0 0.2 0.2 {}
C {sym/cwire.sym} 100 2800 0 0 {name=CW0}
C {lab_pin.sym} 100 2800 0 1 {name=l167 sig_type=std_logic lab=u0}
C {sym/cwire.sym} 320 2800 0 0 {name=CW1}
C {lab_pin.sym} 320 2800 0 1 {name=l168 sig_type=std_logic lab=g0}
C {sym/cwire.sym} 540 2800 0 0 {name=CW2}
C {lab_pin.sym} 540 2800 0 1 {name=l169 sig_type=std_logic lab=tb0}
C {sym/cwire.sym} 760 2800 0 0 {name=CW3}
C {lab_pin.sym} 760 2800 0 1 {name=l170 sig_type=std_logic lab=u1}
C {sym/cwire.sym} 980 2800 0 0 {name=CW4}
C {lab_pin.sym} 980 2800 0 1 {name=l171 sig_type=std_logic lab=g1}
C {sym/cwire.sym} 1200 2800 0 0 {name=CW5}
C {lab_pin.sym} 1200 2800 0 1 {name=l172 sig_type=std_logic lab=tb1}
C {sym/cwire.sym} 1420 2800 0 0 {name=CW6}
C {lab_pin.sym} 1420 2800 0 1 {name=l173 sig_type=std_logic lab=u2}
C {sym/cwire.sym} 1640 2800 0 0 {name=CW7}
C {lab_pin.sym} 1640 2800 0 1 {name=l174 sig_type=std_logic lab=g2}
C {sym/cwire.sym} 1860 2800 0 0 {name=CW8}
C {lab_pin.sym} 1860 2800 0 1 {name=l175 sig_type=std_logic lab=tb2}
C {sym/cwire.sym} 2080 2800 0 0 {name=CW9}
C {lab_pin.sym} 2080 2800 0 1 {name=l176 sig_type=std_logic lab=u3}
C {sym/cwire.sym} 2300 2800 0 0 {name=CW10}
C {lab_pin.sym} 2300 2800 0 1 {name=l177 sig_type=std_logic lab=g3}
C {sym/cwire.sym} 100 3000 0 0 {name=CW11}
C {lab_pin.sym} 100 3000 0 1 {name=l178 sig_type=std_logic lab=tb3}
C {sym/cwire.sym} 320 3000 0 0 {name=CW12}
C {lab_pin.sym} 320 3000 0 1 {name=l179 sig_type=std_logic lab=u4}
C {sym/cwire.sym} 540 3000 0 0 {name=CW13}
C {lab_pin.sym} 540 3000 0 1 {name=l180 sig_type=std_logic lab=g4}
C {sym/cwire.sym} 760 3000 0 0 {name=CW14}
C {lab_pin.sym} 760 3000 0 1 {name=l181 sig_type=std_logic lab=tb4}
C {sym/cwire.sym} 980 3000 0 0 {name=CW15}
C {lab_pin.sym} 980 3000 0 1 {name=l182 sig_type=std_logic lab=us}
C {sym/cwire.sym} 1200 3000 0 0 {name=CW16}
C {lab_pin.sym} 1200 3000 0 1 {name=l183 sig_type=std_logic lab=sy}
C {sym/cwire.sym} 1420 3000 0 0 {name=CW17}
C {lab_pin.sym} 1420 3000 0 1 {name=l184 sig_type=std_logic lab=syb}

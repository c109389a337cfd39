v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=CK}
C {ipin.sym} -200 90 0 0 {name=p4 lab=MC}
C {opin.sym} -200 120 0 0 {name=p5 lab=Q}
C {sym/pfet.sym} 100 0 0 0 {name=NA1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 30 0 0 {name=l1 sig_type=std_logic lab=aa}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=u}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {next u = nand(u, v)} 110 45 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 0 0 0 {name=NA2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 30 0 0 {name=l5 sig_type=std_logic lab=aa}
C {lab_pin.sym} 300 0 0 1 {name=l6 sig_type=std_logic lab=v}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 540 0 0 0 {name=NA3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 30 0 0 {name=l9 sig_type=std_logic lab=xa}
C {lab_pin.sym} 520 0 0 1 {name=l10 sig_type=std_logic lab=CK}
C {lab_pin.sym} 560 -30 0 0 {name=l11 sig_type=std_logic lab=aa}
C {lab_pin.sym} 560 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {clock device next to x to keep a from sharing charge into it} 550 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 760 0 0 0 {name=NA4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 -30 0 0 {name=l13 sig_type=std_logic lab=xa}
C {lab_pin.sym} 740 0 0 1 {name=l14 sig_type=std_logic lab=u}
C {lab_pin.sym} 780 30 0 0 {name=l15 sig_type=std_logic lab=ba}
C {lab_pin.sym} 780 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 980 0 0 0 {name=NA5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 sig_type=std_logic lab=ba}
C {lab_pin.sym} 960 0 0 1 {name=l18 sig_type=std_logic lab=v}
C {lab_pin.sym} 1000 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1200 0 0 0 {name=NA6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 30 0 0 {name=l21 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1180 0 0 1 {name=l22 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {two fins throughout, divides at 16 GHz at ss} 1210 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1420 0 0 0 {name=NA7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 -30 0 0 {name=l25 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1400 0 0 1 {name=l26 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1440 30 0 0 {name=l27 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1440 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1640 0 0 0 {name=NA8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 -30 0 0 {name=l29 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1620 0 0 1 {name=l30 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1660 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 100 220 0 0 {name=NA9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 250 0 0 {name=l33 sig_type=std_logic lab=u}
C {lab_pin.sym} 80 220 0 1 {name=l34 sig_type=std_logic lab=ya}
C {lab_pin.sym} 120 190 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 220 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 320 220 0 0 {name=NA10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 190 0 0 {name=l37 sig_type=std_logic lab=u}
C {lab_pin.sym} 300 220 0 1 {name=l38 sig_type=std_logic lab=CK}
C {lab_pin.sym} 340 250 0 0 {name=l39 sig_type=std_logic lab=ea}
C {lab_pin.sym} 340 220 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 540 220 0 0 {name=NA11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 190 0 0 {name=l41 sig_type=std_logic lab=ea}
C {lab_pin.sym} 520 220 0 1 {name=l42 sig_type=std_logic lab=ya}
C {lab_pin.sym} 560 250 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 220 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 760 220 0 0 {name=NB1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 250 0 0 {name=l45 sig_type=std_logic lab=ab}
C {lab_pin.sym} 740 220 0 1 {name=l46 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 190 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 220 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {next v = nand(a, MC), MC is read as a falls} 770 265 0 0 0.2 0.2 {}
C {sym/pfet.sym} 980 220 0 0 {name=NB2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 250 0 0 {name=l49 sig_type=std_logic lab=ab}
C {lab_pin.sym} 960 220 0 1 {name=l50 sig_type=std_logic lab=MC}
C {lab_pin.sym} 1000 190 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 220 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1200 220 0 0 {name=NB3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 250 0 0 {name=l53 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1180 220 0 1 {name=l54 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1220 190 0 0 {name=l55 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1220 220 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1420 220 0 0 {name=NB4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 190 0 0 {name=l57 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1400 220 0 1 {name=l58 sig_type=std_logic lab=a}
C {lab_pin.sym} 1440 250 0 0 {name=l59 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1440 220 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1640 220 0 0 {name=NB5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 190 0 0 {name=l61 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1620 220 0 1 {name=l62 sig_type=std_logic lab=MC}
C {lab_pin.sym} 1660 250 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 220 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 100 440 0 0 {name=NB6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 470 0 0 {name=l65 sig_type=std_logic lab=yb}
C {lab_pin.sym} 80 440 0 1 {name=l66 sig_type=std_logic lab=CK}
C {lab_pin.sym} 120 410 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 440 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 320 440 0 0 {name=NB7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 410 0 0 {name=l69 sig_type=std_logic lab=yb}
C {lab_pin.sym} 300 440 0 1 {name=l70 sig_type=std_logic lab=xb}
C {lab_pin.sym} 340 470 0 0 {name=l71 sig_type=std_logic lab=cb}
C {lab_pin.sym} 340 440 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 540 440 0 0 {name=NB8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 410 0 0 {name=l73 sig_type=std_logic lab=cb}
C {lab_pin.sym} 520 440 0 1 {name=l74 sig_type=std_logic lab=CK}
C {lab_pin.sym} 560 470 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 440 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 760 440 0 0 {name=NB9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 470 0 0 {name=l77 sig_type=std_logic lab=v}
C {lab_pin.sym} 740 440 0 1 {name=l78 sig_type=std_logic lab=yb}
C {lab_pin.sym} 780 410 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 440 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 980 440 0 0 {name=NB10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 410 0 0 {name=l81 sig_type=std_logic lab=v}
C {lab_pin.sym} 960 440 0 1 {name=l82 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1000 470 0 0 {name=l83 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1000 440 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1200 440 0 0 {name=NB11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 410 0 0 {name=l85 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1180 440 0 1 {name=l86 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1220 470 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 440 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1420 440 0 0 {name=NO1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 470 0 0 {name=l89 sig_type=std_logic lab=a}
C {lab_pin.sym} 1400 440 0 1 {name=l90 sig_type=std_logic lab=u}
C {lab_pin.sym} 1440 410 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 440 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {a is the prescaler state, Q rises as it falls} 1430 485 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1640 440 0 0 {name=NO2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 410 0 0 {name=l93 sig_type=std_logic lab=a}
C {lab_pin.sym} 1620 440 0 1 {name=l94 sig_type=std_logic lab=u}
C {lab_pin.sym} 1660 470 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 440 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 100 660 0 0 {name=NO3 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 120 690 0 0 {name=l97 sig_type=std_logic lab=Q}
C {lab_pin.sym} 80 660 0 1 {name=l98 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 630 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 660 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {three fins for the counter clocks} 110 705 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 660 0 0 {name=NO4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 340 630 0 0 {name=l101 sig_type=std_logic lab=Q}
C {lab_pin.sym} 300 660 0 1 {name=l102 sig_type=std_logic lab=a}
C {lab_pin.sym} 340 690 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 660 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sym/cwire.sym} 100 880 0 0 {name=CW1}
C {lab_pin.sym} 100 880 0 0 {name=l105 sig_type=std_logic lab=aa}
C {sym/cwire.sym} 220 880 0 0 {name=CW2}
C {lab_pin.sym} 220 880 0 0 {name=l106 sig_type=std_logic lab=u}
C {sym/cwire.sym} 340 880 0 0 {name=CW3}
C {lab_pin.sym} 340 880 0 0 {name=l107 sig_type=std_logic lab=v}
C {sym/cwire.sym} 460 880 0 0 {name=CW4}
C {lab_pin.sym} 460 880 0 0 {name=l108 sig_type=std_logic lab=xa}
C {sym/cwire.sym} 580 880 0 0 {name=CW5}
C {lab_pin.sym} 580 880 0 0 {name=l109 sig_type=std_logic lab=ba}
C {sym/cwire.sym} 700 880 0 0 {name=CW6}
C {lab_pin.sym} 700 880 0 0 {name=l110 sig_type=std_logic lab=ya}
C {sym/cwire.sym} 820 880 0 0 {name=CW7}
C {lab_pin.sym} 820 880 0 0 {name=l111 sig_type=std_logic lab=ca}
C {sym/cwire.sym} 940 880 0 0 {name=CW8}
C {lab_pin.sym} 940 880 0 0 {name=l112 sig_type=std_logic lab=ea}
C {sym/cwire.sym} 1060 880 0 0 {name=CW9}
C {lab_pin.sym} 1060 880 0 0 {name=l113 sig_type=std_logic lab=ab}
C {sym/cwire.sym} 1180 880 0 0 {name=CW10}
C {lab_pin.sym} 1180 880 0 0 {name=l114 sig_type=std_logic lab=a}
C {sym/cwire.sym} 1300 880 0 0 {name=CW11}
C {lab_pin.sym} 1300 880 0 0 {name=l115 sig_type=std_logic lab=xb}
C {sym/cwire.sym} 1420 880 0 0 {name=CW12}
C {lab_pin.sym} 1420 880 0 0 {name=l116 sig_type=std_logic lab=bb}
C {sym/cwire.sym} 100 960 0 0 {name=CW13}
C {lab_pin.sym} 100 960 0 0 {name=l117 sig_type=std_logic lab=yb}
C {sym/cwire.sym} 220 960 0 0 {name=CW14}
C {lab_pin.sym} 220 960 0 0 {name=l118 sig_type=std_logic lab=cb}
C {sym/cwire.sym} 340 960 0 0 {name=CW15}
C {lab_pin.sym} 340 960 0 0 {name=l119 sig_type=std_logic lab=eb}
T {wire load} 100 840 0 0 0.2 0.2 {}

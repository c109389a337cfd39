v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 30 0 0 {name=p7 lab=VSS}
C {ipin.sym} 0 60 0 0 {name=p8 lab=REF}
C {ipin.sym} 0 90 0 0 {name=p9 lab=EN}
C {opin.sym} 0 120 0 0 {name=p10 lab=VBN}
C {opin.sym} 0 150 0 0 {name=p11 lab=VBP}
C {opin.sym} 0 180 0 0 {name=p12 lab=VBC}
C {opin.sym} 0 210 0 0 {name=p13 lab=VPRE}
T {non-overlapping phases from REF} 0 300 0 0 0.2 0.2 {}
C {sym/nfet.sym} 100 400 0 0 {name=NC1N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 370 0 1 {name=l1 sig_type=std_logic lab=refb}
C {lab_pin.sym} 80 400 0 0 {name=l2 sig_type=std_logic lab=REF}
C {lab_pin.sym} 120 430 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 320 400 0 0 {name=NC1P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 430 0 1 {name=l5 sig_type=std_logic lab=refb}
C {lab_pin.sym} 300 400 0 0 {name=l6 sig_type=std_logic lab=REF}
C {lab_pin.sym} 340 370 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 400 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 540 400 0 0 {name=NC2N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 370 0 1 {name=l9 sig_type=std_logic lab=refd}
C {lab_pin.sym} 520 400 0 0 {name=l10 sig_type=std_logic lab=refb}
C {lab_pin.sym} 560 430 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 760 400 0 0 {name=NC2P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 430 0 1 {name=l13 sig_type=std_logic lab=refd}
C {lab_pin.sym} 740 400 0 0 {name=l14 sig_type=std_logic lab=refb}
C {lab_pin.sym} 780 370 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 400 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 980 400 0 0 {name=NC3NA model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 370 0 1 {name=l17 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 960 400 0 0 {name=l18 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1000 430 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1200 400 0 0 {name=NC3NB model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 370 0 1 {name=l21 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1180 400 0 0 {name=l22 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 1220 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1420 400 0 0 {name=NC3PA model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 430 0 1 {name=l25 sig_type=std_logic lab=ph1m}
C {lab_pin.sym} 1400 400 0 0 {name=l26 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1440 370 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 400 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1640 400 0 0 {name=NC3PB model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 430 0 1 {name=l29 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1620 400 0 0 {name=l30 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 1660 370 0 1 {name=l31 sig_type=std_logic lab=ph1m}
C {lab_pin.sym} 1660 400 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1860 400 0 0 {name=NC4NA model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1880 370 0 1 {name=l33 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1840 400 0 0 {name=l34 sig_type=std_logic lab=refd}
C {lab_pin.sym} 1880 430 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 2080 400 0 0 {name=NC4NB model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2100 370 0 1 {name=l37 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 2060 400 0 0 {name=l38 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 2100 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 2300 400 0 0 {name=NC4PA model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2320 430 0 1 {name=l41 sig_type=std_logic lab=ph2m}
C {lab_pin.sym} 2280 400 0 0 {name=l42 sig_type=std_logic lab=refd}
C {lab_pin.sym} 2320 370 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 400 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 100 600 0 0 {name=NC4PB model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 630 0 1 {name=l45 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 80 600 0 0 {name=l46 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 120 570 0 1 {name=l47 sig_type=std_logic lab=ph2m}
C {lab_pin.sym} 120 600 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 320 600 0 0 {name=NC5N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 570 0 1 {name=l49 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 300 600 0 0 {name=l50 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 340 630 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 540 600 0 0 {name=NC5P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 630 0 1 {name=l53 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 520 600 0 0 {name=l54 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 560 570 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 760 600 0 0 {name=NC6N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 570 0 1 {name=l57 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 740 600 0 0 {name=l58 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 780 630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 980 600 0 0 {name=NC6P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 630 0 1 {name=l61 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 960 600 0 0 {name=l62 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 1000 570 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 600 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1200 600 0 0 {name=NC7N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 1 {name=l65 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 1180 600 0 0 {name=l66 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1220 630 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1420 600 0 0 {name=NC7P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 630 0 1 {name=l69 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 1400 600 0 0 {name=l70 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1440 570 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 600 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1640 600 0 0 {name=NC8N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 570 0 1 {name=l73 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 1620 600 0 0 {name=l74 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 1660 630 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {two gates in each feedback path set the non-overlap} 1580 650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1860 600 0 0 {name=NC8P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1880 630 0 1 {name=l77 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 1840 600 0 0 {name=l78 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 1880 570 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 600 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 2080 600 0 0 {name=NE1N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2100 570 0 1 {name=l81 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2060 600 0 0 {name=l82 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2100 630 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 2300 600 0 0 {name=NE1P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2320 630 0 1 {name=l85 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2280 600 0 0 {name=l86 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2320 570 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 600 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {constant-gm core} 0 900 0 0 0.2 0.2 {}
C {sym/nfet.sym} 100 1000 0 0 {name=NB1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 120 970 0 1 {name=l89 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 80 1000 0 0 {name=l90 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 1030 0 1 {name=l91 sig_type=std_logic lab=nb}
C {lab_pin.sym} 120 1000 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {two unit stacks at I_B, lumped} 40 1050 0 0 0.15 0.15 {}
C {sym/nfet.sym} 320 1000 0 0 {name=NB2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 340 970 0 1 {name=l93 sig_type=std_logic lab=nb}
C {lab_pin.sym} 300 1000 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 340 1030 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1000 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 540 1000 0 0 {name=NR1 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 560 970 0 1 {name=l97 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 1000 0 0 {name=l98 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 560 1030 0 1 {name=l99 sig_type=std_logic lab=nr}
C {lab_pin.sym} 560 1000 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {K = 4 against the diode side} 480 1050 0 0 0.15 0.15 {}
C {sym/nfet.sym} 760 1000 0 0 {name=NR2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 780 970 0 1 {name=l101 sig_type=std_logic lab=nr}
C {lab_pin.sym} 740 1000 0 0 {name=l102 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 780 1030 0 1 {name=l103 sig_type=std_logic lab=xs}
C {lab_pin.sym} 780 1000 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 980 1000 0 0 {name=NPB1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1000 1030 0 1 {name=l105 sig_type=std_logic lab=pb}
C {lab_pin.sym} 960 1000 0 0 {name=l106 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1000 970 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 1000 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {pmos diode, two unit stacks} 920 1050 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 1000 0 0 {name=NPB2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 1030 0 1 {name=l109 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1180 1000 0 0 {name=l110 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 970 0 1 {name=l111 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 1000 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1420 1000 0 0 {name=NPM1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1440 1030 0 1 {name=l113 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1400 1000 0 0 {name=l114 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1440 970 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1000 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1640 1000 0 0 {name=NPM2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1660 1030 0 1 {name=l117 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 1000 0 0 {name=l118 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1660 970 0 1 {name=l119 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1660 1000 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sym/cap.sym} 1860 1000 0 0 {name=CN value=0.3p}
C {lab_pin.sym} 1860 970 0 1 {name=l121 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1860 1030 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {smaller settles sooner, larger filters REF better} 1800 1050 0 0 0.15 0.15 {}
C {sym/cap.sym} 2080 1000 0 0 {name=CP value=0.3p}
C {lab_pin.sym} 2080 970 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1030 0 1 {name=l124 sig_type=std_logic lab=VBP}
T {switched-capacitor resistor} 0 1300 0 0 0.2 0.2 {}
C {sym/nfet.sym} 100 1400 0 0 {name=NS1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 120 1370 0 1 {name=l125 sig_type=std_logic lab=xs}
C {lab_pin.sym} 80 1400 0 0 {name=l126 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 120 1430 0 1 {name=l127 sig_type=std_logic lab=ct}
C {lab_pin.sym} 120 1400 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {settles cs well inside a phase} 40 1450 0 0 0.15 0.15 {}
C {sym/nfet.sym} 320 1400 0 0 {name=NS2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 340 1370 0 1 {name=l129 sig_type=std_logic lab=ct}
C {lab_pin.sym} 300 1400 0 0 {name=l130 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 340 1430 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1400 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sym/cap.sym} 540 1400 0 0 {name=CS value=150f}
C {lab_pin.sym} 540 1370 0 1 {name=l133 sig_type=std_logic lab=ct}
C {lab_pin.sym} 540 1430 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {I_B = dVgs f_ref Cs, 1 uA at tt} 480 1450 0 0 0.15 0.15 {}
C {sym/cap.sym} 760 1400 0 0 {name=CX value=0.5p}
C {lab_pin.sym} 760 1370 0 1 {name=l135 sig_type=std_logic lab=xs}
C {lab_pin.sym} 760 1430 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {3.3 Cs, larger settles slower} 700 1450 0 0 0.15 0.15 {}
C {sym/nfet.sym} 980 1400 0 0 {name=NSR model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 1370 0 1 {name=l137 sig_type=std_logic lab=xs}
C {lab_pin.sym} 960 1400 0 0 {name=l138 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1000 1430 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 1400 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {cleared while EN is low} 920 1450 0 0 0.15 0.15 {}
T {start-up and power-down} 0 1700 0 0 0.2 0.2 {}
C {sym/res.sym} 100 1800 0 0 {name=RS value=1meg}
C {lab_pin.sym} 100 1770 0 1 {name=l141 sig_type=std_logic lab=EN}
C {lab_pin.sym} 100 1830 0 1 {name=l142 sig_type=std_logic lab=st}
T {st falls once I_B passes VDD/RS} 40 1850 0 0 0.15 0.15 {}
C {sym/nfet.sym} 320 1800 0 0 {name=NSA model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 1770 0 1 {name=l143 sig_type=std_logic lab=st}
C {lab_pin.sym} 300 1800 0 0 {name=l144 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 340 1830 0 1 {name=l145 sig_type=std_logic lab=ns}
C {lab_pin.sym} 340 1800 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 540 1800 0 0 {name=NSB model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 1770 0 1 {name=l147 sig_type=std_logic lab=ns}
C {lab_pin.sym} 520 1800 0 0 {name=l148 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 560 1830 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 1800 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 760 1800 0 0 {name=NST model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 780 1770 0 1 {name=l151 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 740 1800 0 0 {name=l152 sig_type=std_logic lab=st}
C {lab_pin.sym} 780 1830 0 1 {name=l153 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 780 1800 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {strong kick, so the core starts near its current} 700 1850 0 0 0.15 0.15 {}
C {sym/nfet.sym} 980 1800 0 0 {name=NPD model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 1770 0 1 {name=l155 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 960 1800 0 0 {name=l156 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1000 1830 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 1800 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1200 1800 0 0 {name=NPPD model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1830 0 1 {name=l159 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1180 1800 0 0 {name=l160 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 1770 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1800 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1420 1800 0 0 {name=NPPC model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 1830 0 1 {name=l163 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 1400 1800 0 0 {name=l164 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1440 1770 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1800 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1640 1800 0 0 {name=NZB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 1770 0 1 {name=l167 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 1800 0 0 {name=l168 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1660 1830 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 1800 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {stack middles tied while EN is low, for the cold operating point} 1580 1850 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1860 1800 0 0 {name=NZR model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 1770 0 1 {name=l171 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1840 1800 0 0 {name=l172 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1880 1830 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 1800 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 2080 1800 0 0 {name=NZS model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 1770 0 1 {name=l175 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2060 1800 0 0 {name=l176 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2100 1830 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 1800 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 2300 1800 0 0 {name=NZT model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2320 1770 0 1 {name=l179 sig_type=std_logic lab=nt}
C {lab_pin.sym} 2280 1800 0 0 {name=l180 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2320 1830 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1800 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 100 2000 0 0 {name=NZK model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 1970 0 1 {name=l183 sig_type=std_logic lab=km}
C {lab_pin.sym} 80 2000 0 0 {name=l184 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 2030 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 2000 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 320 2000 0 0 {name=NZPB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 2030 0 1 {name=l187 sig_type=std_logic lab=pb}
C {lab_pin.sym} 300 2000 0 0 {name=l188 sig_type=std_logic lab=EN}
C {lab_pin.sym} 340 1970 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 2000 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 540 2000 0 0 {name=NZPM model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 2030 0 1 {name=l191 sig_type=std_logic lab=pm}
C {lab_pin.sym} 520 2000 0 0 {name=l192 sig_type=std_logic lab=EN}
C {lab_pin.sym} 560 1970 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 2000 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 760 2000 0 0 {name=NZPR model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 780 2030 0 1 {name=l195 sig_type=std_logic lab=pr}
C {lab_pin.sym} 740 2000 0 0 {name=l196 sig_type=std_logic lab=EN}
C {lab_pin.sym} 780 1970 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 2000 0 1 {name=l198 sig_type=std_logic lab=VDD}
T {temperature-flat charging unit} 0 2300 0 0 0.2 0.2 {}
C {sym/res.sym} 100 2400 0 0 {name=RR1 value=1meg}
C {lab_pin.sym} 100 2370 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 2430 0 1 {name=l200 sig_type=std_logic lab=vr}
T {vr = VDD/2 by ratio} 40 2450 0 0 0.15 0.15 {}
C {sym/res.sym} 320 2400 0 0 {name=RR2 value=1meg}
C {lab_pin.sym} 320 2370 0 1 {name=l201 sig_type=std_logic lab=vr}
C {lab_pin.sym} 320 2430 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {sym/cap.sym} 540 2400 0 0 {name=CR value=1p}
C {lab_pin.sym} 540 2370 0 1 {name=l203 sig_type=std_logic lab=vr}
C {lab_pin.sym} 540 2430 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 760 2400 0 0 {name=NA model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 780 2370 0 1 {name=l205 sig_type=std_logic lab=pl}
C {lab_pin.sym} 740 2400 0 0 {name=l206 sig_type=std_logic lab=x2}
C {lab_pin.sym} 780 2430 0 1 {name=l207 sig_type=std_logic lab=tl}
C {lab_pin.sym} 780 2400 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {wide pair in weak inversion, for matching} 700 2450 0 0 0.15 0.15 {}
C {sym/nfet.sym} 980 2400 0 0 {name=NC model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1000 2370 0 1 {name=l209 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 960 2400 0 0 {name=l210 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1000 2430 0 1 {name=l211 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1000 2400 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1200 2400 0 0 {name=NT1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 2370 0 1 {name=l213 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1180 2400 0 0 {name=l214 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 2430 0 1 {name=l215 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1220 2400 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {tail of four unit currents for slew} 1140 2450 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1420 2400 0 0 {name=NT2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1440 2370 0 1 {name=l217 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1400 2400 0 0 {name=l218 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1440 2430 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 2400 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1640 2400 0 0 {name=NPLA model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1660 2430 0 1 {name=l221 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1620 2400 0 0 {name=l222 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1660 2370 0 1 {name=l223 sig_type=std_logic lab=sla}
C {lab_pin.sym} 1660 2400 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1860 2400 0 0 {name=NPLB model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1880 2430 0 1 {name=l225 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 1840 2400 0 0 {name=l226 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1880 2370 0 1 {name=l227 sig_type=std_logic lab=slb}
C {lab_pin.sym} 1880 2400 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {twelve in series for matching; every second middle tied to VDD while EN is low} 2020 2450 0 0 0.15 0.15 {}
C {sym/nfet.sym} 100 2600 0 0 {name=NT3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 120 2570 0 1 {name=l237 sig_type=std_logic lab=x2}
C {lab_pin.sym} 80 2600 0 0 {name=l238 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 120 2630 0 1 {name=l239 sig_type=std_logic lab=c2}
C {lab_pin.sym} 120 2600 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 2080 5000 0 0 {name=NPR1 model=pmos_lvt l=20n nfin=51}
C {lab_pin.sym} 2100 5030 0 1 {name=l421 sig_type=std_logic lab=pr}
C {lab_pin.sym} 2060 5000 0 0 {name=l422 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 2100 4970 0 1 {name=l423 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 5000 0 1 {name=l424 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2300 5000 0 0 {name=NPR2 model=pmos_lvt l=20n nfin=51}
C {lab_pin.sym} 2320 5030 0 1 {name=l425 sig_type=std_logic lab=pr2}
C {lab_pin.sym} 2280 5000 0 0 {name=l426 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 2320 4970 0 1 {name=l427 sig_type=std_logic lab=pr}
C {lab_pin.sym} 2320 5000 0 1 {name=l428 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2520 5000 0 0 {name=NPR3 model=pmos_lvt l=20n nfin=51}
C {lab_pin.sym} 2540 5030 0 1 {name=l429 sig_type=std_logic lab=pr3}
C {lab_pin.sym} 2500 5000 0 0 {name=l430 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 2540 4970 0 1 {name=l431 sig_type=std_logic lab=pr2}
C {lab_pin.sym} 2540 5000 0 1 {name=l432 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2740 5000 0 0 {name=NPR4 model=pmos_lvt l=20n nfin=51}
C {lab_pin.sym} 2760 5030 0 1 {name=l433 sig_type=std_logic lab=pr4}
C {lab_pin.sym} 2720 5000 0 0 {name=l434 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 2760 4970 0 1 {name=l435 sig_type=std_logic lab=pr3}
C {lab_pin.sym} 2760 5000 0 1 {name=l436 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2960 5000 0 0 {name=NPR5 model=pmos_lvt l=20n nfin=51}
C {lab_pin.sym} 2980 5030 0 1 {name=l437 sig_type=std_logic lab=pr5}
C {lab_pin.sym} 2940 5000 0 0 {name=l438 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 2980 4970 0 1 {name=l439 sig_type=std_logic lab=pr4}
C {lab_pin.sym} 2980 5000 0 1 {name=l440 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 3180 5000 0 0 {name=NPR6 model=pmos_lvt l=20n nfin=51}
C {lab_pin.sym} 3200 5030 0 1 {name=l441 sig_type=std_logic lab=pr6}
C {lab_pin.sym} 3160 5000 0 0 {name=l442 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 3200 4970 0 1 {name=l443 sig_type=std_logic lab=pr5}
C {lab_pin.sym} 3200 5000 0 1 {name=l444 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 3400 5000 0 0 {name=NPR7 model=pmos_lvt l=20n nfin=51}
C {lab_pin.sym} 3420 5030 0 1 {name=l445 sig_type=std_logic lab=pr7}
C {lab_pin.sym} 3380 5000 0 0 {name=l446 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 3420 4970 0 1 {name=l447 sig_type=std_logic lab=pr6}
C {lab_pin.sym} 3420 5000 0 1 {name=l448 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 3620 5000 0 0 {name=NPR8 model=pmos_lvt l=20n nfin=51}
C {lab_pin.sym} 3640 5030 0 1 {name=l449 sig_type=std_logic lab=pr8}
C {lab_pin.sym} 3600 5000 0 0 {name=l450 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 3640 4970 0 1 {name=l451 sig_type=std_logic lab=pr7}
C {lab_pin.sym} 3640 5000 0 1 {name=l452 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 3840 5000 0 0 {name=NPR9 model=pmos_lvt l=20n nfin=51}
C {lab_pin.sym} 3860 5030 0 1 {name=l453 sig_type=std_logic lab=pr9}
C {lab_pin.sym} 3820 5000 0 0 {name=l454 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 3860 4970 0 1 {name=l455 sig_type=std_logic lab=pr8}
C {lab_pin.sym} 3860 5000 0 1 {name=l456 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 4060 5000 0 0 {name=NPR10 model=pmos_lvt l=20n nfin=51}
C {lab_pin.sym} 4080 5030 0 1 {name=l457 sig_type=std_logic lab=pr10}
C {lab_pin.sym} 4040 5000 0 0 {name=l458 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 4080 4970 0 1 {name=l459 sig_type=std_logic lab=pr9}
C {lab_pin.sym} 4080 5000 0 1 {name=l460 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 4280 5000 0 0 {name=NPR11 model=pmos_lvt l=20n nfin=51}
C {lab_pin.sym} 4300 5030 0 1 {name=l461 sig_type=std_logic lab=pr11}
C {lab_pin.sym} 4260 5000 0 0 {name=l462 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 4300 4970 0 1 {name=l463 sig_type=std_logic lab=pr10}
C {lab_pin.sym} 4300 5000 0 1 {name=l464 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 4500 5000 0 0 {name=NPR12 model=pmos_lvt l=20n nfin=51}
C {lab_pin.sym} 4520 5030 0 1 {name=l465 sig_type=std_logic lab=x2}
C {lab_pin.sym} 4480 5000 0 0 {name=l466 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 4520 4970 0 1 {name=l467 sig_type=std_logic lab=pr11}
C {lab_pin.sym} 4520 5000 0 1 {name=l468 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2520 5150 0 0 {name=NPRT3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2540 5180 0 1 {name=l502 sig_type=std_logic lab=pr3}
C {lab_pin.sym} 2500 5150 0 0 {name=l503 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2540 5120 0 1 {name=l504 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 5150 0 1 {name=l505 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2960 5150 0 0 {name=NPRT5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2980 5180 0 1 {name=l506 sig_type=std_logic lab=pr5}
C {lab_pin.sym} 2940 5150 0 0 {name=l507 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2980 5120 0 1 {name=l508 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 5150 0 1 {name=l509 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 3400 5150 0 0 {name=NPRT7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3420 5180 0 1 {name=l510 sig_type=std_logic lab=pr7}
C {lab_pin.sym} 3380 5150 0 0 {name=l511 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3420 5120 0 1 {name=l512 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 5150 0 1 {name=l513 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 3840 5150 0 0 {name=NPRT9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3860 5180 0 1 {name=l514 sig_type=std_logic lab=pr9}
C {lab_pin.sym} 3820 5150 0 0 {name=l515 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3860 5120 0 1 {name=l516 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3860 5150 0 1 {name=l517 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 4280 5150 0 0 {name=NPRT11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4300 5180 0 1 {name=l518 sig_type=std_logic lab=pr11}
C {lab_pin.sym} 4260 5150 0 0 {name=l519 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4300 5120 0 1 {name=l520 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4300 5150 0 1 {name=l521 sig_type=std_logic lab=VDD}
T {transmission gate, x2 sits at mid-rail} 40 2650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 320 2600 0 0 {name=NPT3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 340 2630 0 1 {name=l241 sig_type=std_logic lab=c2}
C {lab_pin.sym} 300 2600 0 0 {name=l242 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 340 2570 0 1 {name=l243 sig_type=std_logic lab=x2}
C {lab_pin.sym} 340 2600 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 540 2600 0 0 {name=NT4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 560 2570 0 1 {name=l245 sig_type=std_logic lab=c2}
C {lab_pin.sym} 520 2600 0 0 {name=l246 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 560 2630 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 2600 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sym/cap.sym} 760 2600 0 0 {name=CS2 value=37.2f}
C {lab_pin.sym} 760 2570 0 1 {name=l249 sig_type=std_logic lab=c2}
C {lab_pin.sym} 760 2630 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {4 Iu = f_ref Cs2 VDD/2} 700 2650 0 0 0.15 0.15 {}
C {sym/cap.sym} 980 2600 0 0 {name=CX2 value=1p}
C {lab_pin.sym} 980 2570 0 1 {name=l251 sig_type=std_logic lab=x2}
C {lab_pin.sym} 980 2630 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {13 mV sawtooth on x2} 920 2650 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 2600 0 0 {name=NXR model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 2570 0 1 {name=l253 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1180 2600 0 0 {name=l254 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 2630 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2600 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {cleared while EN is low, so the slew aid starts the servo} 1140 2650 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1420 2600 0 0 {name=NXN model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1440 2570 0 1 {name=l257 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1400 2600 0 0 {name=l258 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1440 2630 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 2600 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {low threshold, flags x2 far below vr} 1360 2650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1640 2600 0 0 {name=NXP1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 2630 0 1 {name=l261 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1620 2600 0 0 {name=l262 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1660 2570 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 2600 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1860 2600 0 0 {name=NXP2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 2630 0 1 {name=l265 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1840 2600 0 0 {name=l266 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1880 2570 0 1 {name=l267 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1880 2600 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 2080 2600 0 0 {name=NK1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2100 2570 0 1 {name=l269 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 2060 2600 0 0 {name=l270 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2100 2630 0 1 {name=l271 sig_type=std_logic lab=kb}
C {lab_pin.sym} 2100 2600 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {start-up slew aid, off once x2 is up} 2020 2650 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2300 2600 0 0 {name=NK2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2320 2570 0 1 {name=l273 sig_type=std_logic lab=kb}
C {lab_pin.sym} 2280 2600 0 0 {name=l274 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2320 2630 0 1 {name=l275 sig_type=std_logic lab=km}
C {lab_pin.sym} 2320 2600 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {two unit currents, more winds the servo up} 2240 2650 0 0 0.15 0.15 {}
C {sym/nfet.sym} 100 2800 0 0 {name=NK3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 120 2770 0 1 {name=l277 sig_type=std_logic lab=km}
C {lab_pin.sym} 80 2800 0 0 {name=l278 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 2830 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 2800 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sym/cap.sym} 320 2800 0 0 {name=CA value=0.15p}
C {lab_pin.sym} 320 2770 0 1 {name=l281 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 320 2830 0 1 {name=l282 sig_type=std_logic lab=cz}
T {with RZ sets the servo's damping} 260 2850 0 0 0.15 0.15 {}
C {sym/res.sym} 540 2800 0 0 {name=RZ value=60k}
C {lab_pin.sym} 540 2770 0 1 {name=l283 sig_type=std_logic lab=cz}
C {lab_pin.sym} 540 2830 0 1 {name=l284 sig_type=std_logic lab=VDD}
T {zero on the pole of x2} 480 2850 0 0 0.15 0.15 {}
C {sym/cap.sym} 760 2800 0 0 {name=CB value=0.1p}
C {lab_pin.sym} 760 2770 0 1 {name=l285 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 2830 0 1 {name=l286 sig_type=std_logic lab=vbci}
T {takes the REF edge off vbci} 700 2850 0 0 0.15 0.15 {}
C {sym/res.sym} 980 2800 0 0 {name=RF1 value=30k}
C {lab_pin.sym} 980 2770 0 1 {name=l287 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 980 2830 0 1 {name=l288 sig_type=std_logic lab=vbf}
T {two 9 ns sections} 920 2850 0 0 0.15 0.15 {}
C {sym/cap.sym} 1200 2800 0 0 {name=CF1 value=0.3p}
C {lab_pin.sym} 1200 2770 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 2830 0 1 {name=l290 sig_type=std_logic lab=vbf}
T {more capacitance here loads vbci during the fast start} 1140 2850 0 0 0.15 0.15 {}
C {sym/res.sym} 1420 2800 0 0 {name=RF2 value=30k}
C {lab_pin.sym} 1420 2770 0 1 {name=l291 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1420 2830 0 1 {name=l292 sig_type=std_logic lab=VBC}
C {sym/cap.sym} 1640 2800 0 0 {name=CF2 value=0.3p}
C {lab_pin.sym} 1640 2770 0 1 {name=l293 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 2830 0 1 {name=l294 sig_type=std_logic lab=VBC}
T {fast start: about ten REF cycles after EN} 0 3100 0 0 0.2 0.2 {}
C {sym/pfet.sym} 100 3200 0 0 {name=NQP1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 3230 0 1 {name=l295 sig_type=std_logic lab=cq}
C {lab_pin.sym} 80 3200 0 0 {name=l296 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 120 3170 0 1 {name=l297 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 3200 0 1 {name=l298 sig_type=std_logic lab=VDD}
T {pump charged in ph2} 40 3250 0 0 0.15 0.15 {}
C {sym/nfet.sym} 320 3200 0 0 {name=NQN1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 3170 0 1 {name=l299 sig_type=std_logic lab=cq}
C {lab_pin.sym} 300 3200 0 0 {name=l300 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 340 3230 0 1 {name=l301 sig_type=std_logic lab=acc}
C {lab_pin.sym} 340 3200 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {and shared in ph1} 260 3250 0 0 0.15 0.15 {}
C {sym/pfet.sym} 540 3200 0 0 {name=NQP2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 3230 0 1 {name=l303 sig_type=std_logic lab=acc}
C {lab_pin.sym} 520 3200 0 0 {name=l304 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 560 3170 0 1 {name=l305 sig_type=std_logic lab=cq}
C {lab_pin.sym} 560 3200 0 1 {name=l306 sig_type=std_logic lab=VDD}
C {sym/cap.sym} 760 3200 0 0 {name=CQP value=10f}
C {lab_pin.sym} 760 3170 0 1 {name=l307 sig_type=std_logic lab=cq}
C {lab_pin.sym} 760 3230 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {acc climbs 1/15 of the rest a cycle} 700 3250 0 0 0.15 0.15 {}
C {sym/cap.sym} 980 3200 0 0 {name=CQA value=140f}
C {lab_pin.sym} 980 3170 0 1 {name=l309 sig_type=std_logic lab=acc}
C {lab_pin.sym} 980 3230 0 1 {name=l310 sig_type=std_logic lab=VSS}
T {crosses mid-rail after about ten cycles, longer winds the servo up} 920 3250 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 3200 0 0 {name=NQR model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 3170 0 1 {name=l311 sig_type=std_logic lab=acc}
C {lab_pin.sym} 1180 3200 0 0 {name=l312 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 3230 0 1 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 3200 0 1 {name=l314 sig_type=std_logic lab=VSS}
T {cleared while EN is low} 1140 3250 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1420 3200 0 0 {name=NQIN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1440 3170 0 1 {name=l315 sig_type=std_logic lab=accb}
C {lab_pin.sym} 1400 3200 0 0 {name=l316 sig_type=std_logic lab=acc}
C {lab_pin.sym} 1440 3230 0 1 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 3200 0 1 {name=l318 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1640 3200 0 0 {name=NQIP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 3230 0 1 {name=l319 sig_type=std_logic lab=accb}
C {lab_pin.sym} 1620 3200 0 0 {name=l320 sig_type=std_logic lab=acc}
C {lab_pin.sym} 1660 3170 0 1 {name=l321 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 3200 0 1 {name=l322 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1860 3200 0 0 {name=NQL model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 3230 0 1 {name=l323 sig_type=std_logic lab=acc}
C {lab_pin.sym} 1840 3200 0 0 {name=l324 sig_type=std_logic lab=accb}
C {lab_pin.sym} 1880 3170 0 1 {name=l325 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 3200 0 1 {name=l326 sig_type=std_logic lab=VDD}
T {latches acc high} 1800 3250 0 0 0.15 0.15 {}
C {sym/cap.sym} 2080 3200 0 0 {name=CQB value=5f}
C {lab_pin.sym} 2080 3170 0 1 {name=l327 sig_type=std_logic lab=accb}
C {lab_pin.sym} 2080 3230 0 1 {name=l328 sig_type=std_logic lab=VSS}
T {slows the latch edge, which stalls the simulator at 20 ps steps} 2020 3250 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2300 3200 0 0 {name=NFAN1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2320 3170 0 1 {name=l329 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 2280 3200 0 0 {name=l330 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2320 3230 0 1 {name=l331 sig_type=std_logic lab=fm}
C {lab_pin.sym} 2320 3200 0 1 {name=l332 sig_type=std_logic lab=VSS}
T {fast = EN and not done} 2240 3250 0 0 0.15 0.15 {}
C {sym/nfet.sym} 100 3400 0 0 {name=NFAN2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 3370 0 1 {name=l333 sig_type=std_logic lab=fm}
C {lab_pin.sym} 80 3400 0 0 {name=l334 sig_type=std_logic lab=accb}
C {lab_pin.sym} 120 3430 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 3400 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 320 3400 0 0 {name=NFAP1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 3430 0 1 {name=l337 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 300 3400 0 0 {name=l338 sig_type=std_logic lab=EN}
C {lab_pin.sym} 340 3370 0 1 {name=l339 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 3400 0 1 {name=l340 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 540 3400 0 0 {name=NFAP2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 3430 0 1 {name=l341 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 520 3400 0 0 {name=l342 sig_type=std_logic lab=accb}
C {lab_pin.sym} 560 3370 0 1 {name=l343 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 3400 0 1 {name=l344 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 760 3400 0 0 {name=NFIN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 3370 0 1 {name=l345 sig_type=std_logic lab=fast}
C {lab_pin.sym} 740 3400 0 0 {name=l346 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 780 3430 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 3400 0 1 {name=l348 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 980 3400 0 0 {name=NFIP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 3430 0 1 {name=l349 sig_type=std_logic lab=fast}
C {lab_pin.sym} 960 3400 0 0 {name=l350 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1000 3370 0 1 {name=l351 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 3400 0 1 {name=l352 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1200 3400 0 0 {name=NB1N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 3370 0 1 {name=l353 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 1180 3400 0 0 {name=l354 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1220 3430 0 1 {name=l355 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1220 3400 0 1 {name=l356 sig_type=std_logic lab=VSS}
T {bypass RF1 and RF2} 1140 3450 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1420 3400 0 0 {name=NB1P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 3430 0 1 {name=l357 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1400 3400 0 0 {name=l358 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1440 3370 0 1 {name=l359 sig_type=std_logic lab=vbci}
C {lab_pin.sym} 1440 3400 0 1 {name=l360 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1640 3400 0 0 {name=NB2N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 3370 0 1 {name=l361 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1620 3400 0 0 {name=l362 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1660 3430 0 1 {name=l363 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1660 3400 0 1 {name=l364 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 1860 3400 0 0 {name=NB2P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1880 3430 0 1 {name=l365 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1840 3400 0 0 {name=l366 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1880 3370 0 1 {name=l367 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1880 3400 0 1 {name=l368 sig_type=std_logic lab=VDD}
T {preset level} 0 3700 0 0 0.2 0.2 {}
C {sym/res.sym} 100 3800 0 0 {name=RV1 value=10k}
C {lab_pin.sym} 100 3770 0 1 {name=l369 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 3830 0 1 {name=l370 sig_type=std_logic lab=VPRE}
T {always on, VDD/2 by ratio with EN low too} 40 3850 0 0 0.15 0.15 {}
C {sym/res.sym} 320 3800 0 0 {name=RV2 value=10k}
C {lab_pin.sym} 320 3770 0 1 {name=l371 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 320 3830 0 1 {name=l372 sig_type=std_logic lab=VSS}
T {5 k and 50 pF preset a 10 pF node} 260 3850 0 0 0.15 0.15 {}
C {sym/cap.sym} 540 3800 0 0 {name=CV1 value=25p}
C {lab_pin.sym} 540 3770 0 1 {name=l373 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 3830 0 1 {name=l374 sig_type=std_logic lab=VPRE}
C {sym/cap.sym} 760 3800 0 0 {name=CV2 value=25p}
C {lab_pin.sym} 760 3770 0 1 {name=l375 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 760 3830 0 1 {name=l376 sig_type=std_logic lab=VSS}
T {wire load} 0 4100 0 0 0.2 0.2 {}
C {sym/cwire.sym} 100 4200 0 0 {name=CW0}
C {lab_pin.sym} 100 4200 0 1 {name=l377 sig_type=std_logic lab=refb}
C {sym/cwire.sym} 320 4200 0 0 {name=CW1}
C {lab_pin.sym} 320 4200 0 1 {name=l378 sig_type=std_logic lab=refd}
C {sym/cwire.sym} 540 4200 0 0 {name=CW2}
C {lab_pin.sym} 540 4200 0 1 {name=l379 sig_type=std_logic lab=ph1}
C {sym/cwire.sym} 760 4200 0 0 {name=CW3}
C {lab_pin.sym} 760 4200 0 1 {name=l380 sig_type=std_logic lab=ph2}
C {sym/cwire.sym} 980 4200 0 0 {name=CW4}
C {lab_pin.sym} 980 4200 0 1 {name=l381 sig_type=std_logic lab=ph1b}
C {sym/cwire.sym} 1200 4200 0 0 {name=CW5}
C {lab_pin.sym} 1200 4200 0 1 {name=l382 sig_type=std_logic lab=ph1d}
C {sym/cwire.sym} 1420 4200 0 0 {name=CW6}
C {lab_pin.sym} 1420 4200 0 1 {name=l383 sig_type=std_logic lab=ph2b}
C {sym/cwire.sym} 1640 4200 0 0 {name=CW7}
C {lab_pin.sym} 1640 4200 0 1 {name=l384 sig_type=std_logic lab=ph2d}
C {sym/cwire.sym} 1860 4200 0 0 {name=CW8}
C {lab_pin.sym} 1860 4200 0 1 {name=l385 sig_type=std_logic lab=enb}
C {sym/cwire.sym} 2080 4200 0 0 {name=CW9}
C {lab_pin.sym} 2080 4200 0 1 {name=l386 sig_type=std_logic lab=ph1m}
C {sym/cwire.sym} 2300 4200 0 0 {name=CW10}
C {lab_pin.sym} 2300 4200 0 1 {name=l387 sig_type=std_logic lab=ph2m}
C {sym/cwire.sym} 100 4400 0 0 {name=CW11}
C {lab_pin.sym} 100 4400 0 1 {name=l388 sig_type=std_logic lab=nb}
C {sym/cwire.sym} 320 4400 0 0 {name=CW12}
C {lab_pin.sym} 320 4400 0 1 {name=l389 sig_type=std_logic lab=nr}
C {sym/cwire.sym} 540 4400 0 0 {name=CW13}
C {lab_pin.sym} 540 4400 0 1 {name=l390 sig_type=std_logic lab=pb}
C {sym/cwire.sym} 760 4400 0 0 {name=CW14}
C {lab_pin.sym} 760 4400 0 1 {name=l391 sig_type=std_logic lab=pm}
C {sym/cwire.sym} 980 4400 0 0 {name=CW15}
C {lab_pin.sym} 980 4400 0 1 {name=l392 sig_type=std_logic lab=xs}
C {sym/cwire.sym} 1200 4400 0 0 {name=CW16}
C {lab_pin.sym} 1200 4400 0 1 {name=l393 sig_type=std_logic lab=ct}
C {sym/cwire.sym} 1420 4400 0 0 {name=CW17}
C {lab_pin.sym} 1420 4400 0 1 {name=l394 sig_type=std_logic lab=st}
C {sym/cwire.sym} 1640 4400 0 0 {name=CW18}
C {lab_pin.sym} 1640 4400 0 1 {name=l395 sig_type=std_logic lab=ns}
C {sym/cwire.sym} 1860 4400 0 0 {name=CW19}
C {lab_pin.sym} 1860 4400 0 1 {name=l396 sig_type=std_logic lab=vr}
C {sym/cwire.sym} 2080 4400 0 0 {name=CW20}
C {lab_pin.sym} 2080 4400 0 1 {name=l397 sig_type=std_logic lab=pl}
C {sym/cwire.sym} 2300 4400 0 0 {name=CW21}
C {lab_pin.sym} 2300 4400 0 1 {name=l398 sig_type=std_logic lab=x2}
C {sym/cwire.sym} 100 4600 0 0 {name=CW22}
C {lab_pin.sym} 100 4600 0 1 {name=l399 sig_type=std_logic lab=tl}
C {sym/cwire.sym} 320 4600 0 0 {name=CW23}
C {lab_pin.sym} 320 4600 0 1 {name=l400 sig_type=std_logic lab=nt}
C {sym/cwire.sym} 540 4600 0 0 {name=CW24}
C {lab_pin.sym} 540 4600 0 1 {name=l401 sig_type=std_logic lab=vbci}
C {sym/cwire.sym} 760 4600 0 0 {name=CW25}
C {lab_pin.sym} 760 4600 0 1 {name=l402 sig_type=std_logic lab=vbf}
C {sym/cwire.sym} 980 4600 0 0 {name=CW26}
C {lab_pin.sym} 980 4600 0 1 {name=l403 sig_type=std_logic lab=xb}
C {sym/cwire.sym} 1200 4600 0 0 {name=CW27}
C {lab_pin.sym} 1200 4600 0 1 {name=l404 sig_type=std_logic lab=xm}
C {sym/cwire.sym} 1420 4600 0 0 {name=CW28}
C {lab_pin.sym} 1420 4600 0 1 {name=l405 sig_type=std_logic lab=kb}
C {sym/cwire.sym} 1640 4600 0 0 {name=CW29}
C {lab_pin.sym} 1640 4600 0 1 {name=l406 sig_type=std_logic lab=km}
C {sym/cwire.sym} 1860 4600 0 0 {name=CW30}
C {lab_pin.sym} 1860 4600 0 1 {name=l407 sig_type=std_logic lab=pr}
C {sym/cwire.sym} 2080 4600 0 0 {name=CW31}
C {lab_pin.sym} 2080 4600 0 1 {name=l408 sig_type=std_logic lab=c2}
C {sym/cwire.sym} 2300 4600 0 0 {name=CW32}
C {lab_pin.sym} 2300 4600 0 1 {name=l409 sig_type=std_logic lab=cz}
C {sym/cwire.sym} 100 4800 0 0 {name=CW33}
C {lab_pin.sym} 100 4800 0 1 {name=l410 sig_type=std_logic lab=cq}
C {sym/cwire.sym} 320 4800 0 0 {name=CW34}
C {lab_pin.sym} 320 4800 0 1 {name=l411 sig_type=std_logic lab=acc}
C {sym/cwire.sym} 540 4800 0 0 {name=CW35}
C {lab_pin.sym} 540 4800 0 1 {name=l412 sig_type=std_logic lab=accb}
C {sym/cwire.sym} 760 4800 0 0 {name=CW36}
C {lab_pin.sym} 760 4800 0 1 {name=l413 sig_type=std_logic lab=fastb}
C {sym/cwire.sym} 980 4800 0 0 {name=CW37}
C {lab_pin.sym} 980 4800 0 1 {name=l414 sig_type=std_logic lab=fm}
C {sym/cwire.sym} 1200 4800 0 0 {name=CW38}
C {lab_pin.sym} 1200 4800 0 1 {name=l415 sig_type=std_logic lab=fast}
C {sym/cwire.sym} 100 5200 0 0 {name=CW39}
C {lab_pin.sym} 100 5200 0 1 {name=l489 sig_type=std_logic lab=sla}
C {sym/cwire.sym} 320 5200 0 0 {name=CW40}
C {lab_pin.sym} 320 5200 0 1 {name=l490 sig_type=std_logic lab=slb}
C {sym/cwire.sym} 540 5200 0 0 {name=CW41}
C {lab_pin.sym} 540 5200 0 1 {name=l491 sig_type=std_logic lab=pr2}
C {sym/cwire.sym} 760 5200 0 0 {name=CW42}
C {lab_pin.sym} 760 5200 0 1 {name=l492 sig_type=std_logic lab=pr3}
C {sym/cwire.sym} 980 5200 0 0 {name=CW43}
C {lab_pin.sym} 980 5200 0 1 {name=l493 sig_type=std_logic lab=pr4}
C {sym/cwire.sym} 1200 5200 0 0 {name=CW44}
C {lab_pin.sym} 1200 5200 0 1 {name=l494 sig_type=std_logic lab=pr5}
C {sym/cwire.sym} 1420 5200 0 0 {name=CW45}
C {lab_pin.sym} 1420 5200 0 1 {name=l495 sig_type=std_logic lab=pr6}
C {sym/cwire.sym} 1640 5200 0 0 {name=CW46}
C {lab_pin.sym} 1640 5200 0 1 {name=l496 sig_type=std_logic lab=pr7}
C {sym/cwire.sym} 1860 5200 0 0 {name=CW47}
C {lab_pin.sym} 1860 5200 0 1 {name=l497 sig_type=std_logic lab=pr8}
C {sym/cwire.sym} 2080 5200 0 0 {name=CW48}
C {lab_pin.sym} 2080 5200 0 1 {name=l498 sig_type=std_logic lab=pr9}
C {sym/cwire.sym} 100 5300 0 0 {name=CW49}
C {lab_pin.sym} 100 5300 0 1 {name=l499 sig_type=std_logic lab=pr10}
C {sym/cwire.sym} 320 5300 0 0 {name=CW50}
C {lab_pin.sym} 320 5300 0 1 {name=l500 sig_type=std_logic lab=pr11}
C {sym/res.sym} 100 5600 0 0 {name=RLA value=40k}
C {lab_pin.sym} 100 5570 0 1 {name=l417 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 5630 0 1 {name=l418 sig_type=std_logic lab=sla}
C {sym/res.sym} 320 5600 0 0 {name=RLB value=40k}
C {lab_pin.sym} 320 5570 0 1 {name=l419 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 5630 0 1 {name=l420 sig_type=std_logic lab=slb}
T {degenerated servo load, 75 mV and gm R about 2.5 at tt} 40 5650 0 0 0.15 0.15 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -200 90 0 0 {name=p4 lab=VBN}
C {ipin.sym} -200 120 0 0 {name=p5 lab=VBC}
C {ipin.sym} -200 150 0 0 {name=p6 lab=EN}
C {opin.sym} -200 180 0 0 {name=p7 lab=VSP}
C {opin.sym} -200 210 0 0 {name=p8 lab=VSN}
C {sym/nfet.sym} 100 0 0 0 {name=NEN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 300 0 0 0 {name=NEP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 500 0 0 0 {name=NOFFP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 30 0 0 {name=l9 sig_type=std_logic lab=VSP}
C {lab_pin.sym} 480 0 0 1 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 520 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {en low: both rails of the sources off, ring stops} 530 40 0 0 0.2 0.2 {}
C {sym/nfet.sym} 700 0 0 0 {name=NOFFN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 -30 0 0 {name=l13 sig_type=std_logic lab=VSN}
C {lab_pin.sym} 680 0 0 1 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 720 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 900 0 0 0 {name=NOFFV model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 30 0 0 {name=l17 sig_type=std_logic lab=dv}
C {lab_pin.sym} 880 0 0 1 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 1100 0 0 0 {name=NC1 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1120 30 0 0 {name=l21 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1080 0 0 1 {name=l22 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1120 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {24 charging units, the part of the fixed share that is flat over temperature. Its noise is the channel's thermal noise at VBC's gm/I, which a longer stack does not lower, so CSN and CSP filter it} 1130 40 0 0 0.2 0.2 {}
C {sym/pfet.sym} 100 180 0 0 {name=NC2 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 120 210 0 0 {name=l25 sig_type=std_logic lab=c2}
C {lab_pin.sym} 80 180 0 1 {name=l26 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 120 150 0 0 {name=l27 sig_type=std_logic lab=c1}
C {lab_pin.sym} 120 180 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 300 180 0 0 {name=NCE model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 320 210 0 0 {name=l29 sig_type=std_logic lab=VSN}
C {lab_pin.sym} 280 180 0 1 {name=l30 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 150 0 0 {name=l31 sig_type=std_logic lab=c2}
C {lab_pin.sym} 320 180 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {enable switches sit at the drain side, where their drop only takes headroom} 330 220 0 0 0.2 0.2 {}
C {sym/nfet.sym} 500 180 0 0 {name=NBE model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 520 150 0 0 {name=l33 sig_type=std_logic lab=VSN}
C {lab_pin.sym} 480 180 0 1 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} 520 210 0 0 {name=l35 sig_type=std_logic lab=b2}
C {lab_pin.sym} 520 180 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 700 180 0 0 {name=NB1 model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 720 150 0 0 {name=l37 sig_type=std_logic lab=b2}
C {lab_pin.sym} 680 180 0 1 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 210 0 0 {name=l39 sig_type=std_logic lab=b1}
C {lab_pin.sym} 720 180 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {9 constant-gm units taken back out. The unit is largest at 125 C, so the fixed share shrinks where the hot slow ring would otherwise lose its tuning gain; 12 units left band 0's top at ss and 125 C too close to 4 GHz under mismatch once the copy below was cut} 730 220 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 180 0 0 {name=NB2 model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 920 150 0 0 {name=l41 sig_type=std_logic lab=b1}
C {lab_pin.sym} 880 180 0 1 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 210 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 180 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 1100 180 0 0 {name=NV1 model=nmos_lvt l=20n nfin=84}
C {lab_pin.sym} 1120 150 0 0 {name=l45 sig_type=std_logic lab=dv}
C {lab_pin.sym} 1080 180 0 1 {name=l46 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1120 210 0 0 {name=l47 sig_type=std_logic lab=vs}
C {lab_pin.sym} 1120 180 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {84 fins, wide enough that RDG sets the slope from 0.20 V even at ss and -40 C, where the threshold is highest} 1130 220 0 0 0.2 0.2 {}
C {sym/res.sym} 100 360 0 0 {name=RDG value=30k}
C {lab_pin.sym} 100 330 0 0 {name=l49 sig_type=std_logic lab=vs}
C {lab_pin.sym} 100 390 0 0 {name=l50 sig_type=std_logic lab=ve}
T {sets the tuning slope against the fixed share} 130 400 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 360 0 0 {name=NVE model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 330 0 0 {name=l51 sig_type=std_logic lab=ve}
C {lab_pin.sym} 280 360 0 1 {name=l52 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 390 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 360 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 500 360 0 0 {name=ND1 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 520 390 0 0 {name=l55 sig_type=std_logic lab=dv}
C {lab_pin.sym} 480 360 0 1 {name=l56 sig_type=std_logic lab=dv}
C {lab_pin.sym} 520 330 0 0 {name=l57 sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 360 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {own diode, 24 fins keep dv high for nv1} 530 400 0 0 0.2 0.2 {}
C {sym/pfet.sym} 700 360 0 0 {name=ND2 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 720 390 0 0 {name=l59 sig_type=std_logic lab=d1}
C {lab_pin.sym} 680 360 0 1 {name=l60 sig_type=std_logic lab=dv}
C {lab_pin.sym} 720 330 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 360 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 900 360 0 0 {name=NM1 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 920 390 0 0 {name=l63 sig_type=std_logic lab=m1}
C {lab_pin.sym} 880 360 0 1 {name=l64 sig_type=std_logic lab=dv}
C {lab_pin.sym} 920 330 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 360 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {unity mirror into the sum} 930 400 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1100 360 0 0 {name=NM2 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1120 390 0 0 {name=l67 sig_type=std_logic lab=VSN}
C {lab_pin.sym} 1080 360 0 1 {name=l68 sig_type=std_logic lab=dv}
C {lab_pin.sym} 1120 330 0 0 {name=l69 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1120 360 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 100 540 0 0 {name=NS1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 120 510 0 0 {name=l71 sig_type=std_logic lab=VSN}
C {lab_pin.sym} 80 540 0 1 {name=l72 sig_type=std_logic lab=VSN}
C {lab_pin.sym} 120 570 0 0 {name=l73 sig_type=std_logic lab=s1}
C {lab_pin.sym} 120 540 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {sum diode: ring n sources copy it 2.5 times} 130 580 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 540 0 0 {name=NS2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 510 0 0 {name=l75 sig_type=std_logic lab=s1}
C {lab_pin.sym} 280 540 0 1 {name=l76 sig_type=std_logic lab=VSN}
C {lab_pin.sym} 320 570 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 540 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 500 540 0 0 {name=NP1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 520 510 0 0 {name=l79 sig_type=std_logic lab=VSP}
C {lab_pin.sym} 480 540 0 1 {name=l80 sig_type=std_logic lab=VSN}
C {lab_pin.sym} 520 570 0 0 {name=l81 sig_type=std_logic lab=p1}
C {lab_pin.sym} 520 540 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 700 540 0 0 {name=NP2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 720 510 0 0 {name=l83 sig_type=std_logic lab=p1}
C {lab_pin.sym} 680 540 0 1 {name=l84 sig_type=std_logic lab=VSN}
C {lab_pin.sym} 720 570 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 540 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 900 540 0 0 {name=NQ1 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 920 570 0 0 {name=l87 sig_type=std_logic lab=VSP}
C {lab_pin.sym} 880 540 0 1 {name=l88 sig_type=std_logic lab=VSP}
C {lab_pin.sym} 920 510 0 0 {name=l89 sig_type=std_logic lab=q1}
C {lab_pin.sym} 920 540 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {p diode: ring p sources copy it 2.6 times} 930 580 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1100 540 0 0 {name=NQ2 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1120 570 0 0 {name=l91 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1080 540 0 1 {name=l92 sig_type=std_logic lab=VSP}
C {lab_pin.sym} 1120 510 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 540 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {sym/cwire.sym} 100 720 0 0 {name=CW1}
C {lab_pin.sym} 100 720 0 0 {name=l95 sig_type=std_logic lab=enb}
C {sym/cwire.sym} 300 720 0 0 {name=CW2}
C {lab_pin.sym} 300 720 0 0 {name=l96 sig_type=std_logic lab=c1}
C {sym/cwire.sym} 500 720 0 0 {name=CW3}
C {lab_pin.sym} 500 720 0 0 {name=l97 sig_type=std_logic lab=c2}
C {sym/cwire.sym} 700 720 0 0 {name=CW4}
C {lab_pin.sym} 700 720 0 0 {name=l98 sig_type=std_logic lab=b1}
C {sym/cwire.sym} 900 720 0 0 {name=CW5}
C {lab_pin.sym} 900 720 0 0 {name=l99 sig_type=std_logic lab=b2}
C {sym/cwire.sym} 1100 720 0 0 {name=CW6}
C {lab_pin.sym} 1100 720 0 0 {name=l100 sig_type=std_logic lab=vs}
C {sym/cwire.sym} 100 900 0 0 {name=CW7}
C {lab_pin.sym} 100 900 0 0 {name=l101 sig_type=std_logic lab=ve}
C {sym/cwire.sym} 300 900 0 0 {name=CW8}
C {lab_pin.sym} 300 900 0 0 {name=l102 sig_type=std_logic lab=dv}
C {sym/cwire.sym} 500 900 0 0 {name=CW9}
C {lab_pin.sym} 500 900 0 0 {name=l103 sig_type=std_logic lab=d1}
C {sym/cwire.sym} 700 900 0 0 {name=CW10}
C {lab_pin.sym} 700 900 0 0 {name=l104 sig_type=std_logic lab=m1}
C {sym/cwire.sym} 900 900 0 0 {name=CW11}
C {lab_pin.sym} 900 900 0 0 {name=l105 sig_type=std_logic lab=s1}
C {sym/cwire.sym} 1100 900 0 0 {name=CW12}
C {lab_pin.sym} 1100 900 0 0 {name=l106 sig_type=std_logic lab=p1}
C {sym/cwire.sym} 100 1080 0 0 {name=CW13}
C {lab_pin.sym} 100 1080 0 0 {name=l107 sig_type=std_logic lab=q1}
C {sym/cwire.sym} 300 1080 0 0 {name=CW14}
C {lab_pin.sym} 300 1080 0 0 {name=l108 sig_type=std_logic lab=VSP}
C {sym/cwire.sym} 500 1080 0 0 {name=CW15}
C {lab_pin.sym} 500 1080 0 0 {name=l109 sig_type=std_logic lab=VSN}
T {bias line decoupling: the ring's start kicks VBC and VBN through the 88 and 41-fin gates, and 0.3 pF at the bias alone let them move 2.5 mV, 3.7 % of frequency} 100 1240 0 0 0.2 0.2 {}
C {sym/cap.sym} 100 1320 0 0 {name=CBC value=2p}
C {lab_pin.sym} 100 1290 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 1350 0 0 {name=l111 sig_type=std_logic lab=VBC}
C {sym/cap.sym} 400 1320 0 0 {name=CBN value=2p}
C {lab_pin.sym} 400 1290 0 0 {name=l112 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 400 1350 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {VSN and VSP poles: the ring's response from VCTRL falls 3 dB at 25 to 71 MHz over corners (about 50 at tt). The fixed share's noise reached the ring flat to 1.5 GHz and gave 85 % of the jitter. The line sits inside a loop of under 1 MHz, where each pole costs under 2 degrees, and 0.75 pF keeps the pole above 20 MHz at ss, where the diodes run least current} 100 1420 0 0 0.2 0.2 {}
C {sym/cap.sym} 100 1500 0 0 {name=CSN value=0.75p}
C {lab_pin.sym} 100 1470 0 0 {name=l114 sig_type=std_logic lab=VSN}
C {lab_pin.sym} 100 1530 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {to VDD, so that VSP holds its gate drive when VDD moves} 430 1540 0 0 0.2 0.2 {}
C {sym/cap.sym} 400 1500 0 0 {name=CSP value=0.75p}
C {lab_pin.sym} 400 1470 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1530 0 0 {name=l117 sig_type=std_logic lab=VSP}
T {copy of the VCTRL branch held at 0.7 VDD: this share of the fixed current follows the resistors' spread and the NMOS threshold as the VCTRL share does, so the slow cold ring keeps its tuning gain. The VBC share alone moves the other way and left it at two thirds of the other corners. 10 fins on 110k keep it small: it is largest with fast devices hot, where 27 fins on 41k put band 7 above 2.5 GHz across the whole window} 100 1620 0 0 0.2 0.2 {}
C {sym/res.sym} 100 1700 0 0 {name=RH value=120k}
C {lab_pin.sym} 100 1670 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 1730 0 0 {name=l119 sig_type=std_logic lab=vh}
C {sym/res.sym} 300 1700 0 0 {name=RL value=280k}
C {lab_pin.sym} 300 1670 0 0 {name=l120 sig_type=std_logic lab=vh}
C {lab_pin.sym} 300 1730 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sym/cap.sym} 500 1700 0 0 {name=CVH value=1p}
C {lab_pin.sym} 500 1670 0 0 {name=l122 sig_type=std_logic lab=vh}
C {lab_pin.sym} 500 1730 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {keeps the divider's thermal noise out of the ring above 2 MHz} 530 1740 0 0 0.2 0.2 {}
C {sym/nfet.sym} 700 1700 0 0 {name=NVR model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 720 1670 0 0 {name=l124 sig_type=std_logic lab=dv}
C {lab_pin.sym} 680 1700 0 1 {name=l125 sig_type=std_logic lab=vh}
C {lab_pin.sym} 720 1730 0 0 {name=l126 sig_type=std_logic lab=vr}
C {lab_pin.sym} 720 1700 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sym/res.sym} 900 1700 0 0 {name=RDR value=110k}
C {lab_pin.sym} 900 1670 0 0 {name=l128 sig_type=std_logic lab=vr}
C {lab_pin.sym} 900 1730 0 0 {name=l129 sig_type=std_logic lab=ve}
C {sym/cwire.sym} 1100 1680 0 0 {name=CW16}
C {lab_pin.sym} 1100 1680 0 0 {name=l130 sig_type=std_logic lab=vh}
C {sym/cwire.sym} 1100 1760 0 0 {name=CW17}
C {lab_pin.sym} 1100 1760 0 0 {name=l131 sig_type=std_logic lab=vr}

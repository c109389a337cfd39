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
C {opin.sym} -200 120 0 0 {name=p5 lab=OUTP}
C {opin.sym} -200 150 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -200 180 0 0 {name=p7 lab=VSP}
C {ipin.sym} -200 210 0 0 {name=p8 lab=VSN}
C {ipin.sym} -200 240 0 0 {name=p9 lab=B[2:0]}
C {sym/pfet.sym} 100 0 0 0 {name=NPS1 model=pmos_lvt l=20n nfin=26}
C {lab_pin.sym} 120 30 0 0 {name=l1 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=VSP}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {stacked pair for a long channel (flicker)} 130 40 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 0 0 0 {name=NPS2 model=pmos_lvt l=20n nfin=26}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=VSP}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 500 0 0 0 {name=NNS1 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 480 0 0 1 {name=l10 sig_type=std_logic lab=VSN}
C {lab_pin.sym} 520 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {stacked pair, same current as the p source} 530 40 0 0 0.2 0.2 {}
C {sym/nfet.sym} 700 0 0 0 {name=NNS2 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 720 -30 0 0 {name=l13 sig_type=std_logic lab=bot}
C {lab_pin.sym} 680 0 0 1 {name=l14 sig_type=std_logic lab=VSN}
C {lab_pin.sym} 720 30 0 0 {name=l15 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 720 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 900 0 0 0 {name=NPA model=pmos_lvt l=20n nfin=9}
C {lab_pin.sym} 920 30 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 880 0 0 1 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 920 -30 0 0 {name=l19 sig_type=std_logic lab=top}
C {lab_pin.sym} 920 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {9p/8n: stronger inverters starve the ring more at the slow corner, which keeps its tuning gain up} 930 40 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1100 0 0 0 {name=NNA model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1120 -30 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1080 0 0 1 {name=l22 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1120 30 0 0 {name=l23 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1120 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 100 180 0 0 {name=NPB model=pmos_lvt l=20n nfin=9}
C {lab_pin.sym} 120 210 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 80 180 0 1 {name=l26 sig_type=std_logic lab=INN}
C {lab_pin.sym} 120 150 0 0 {name=l27 sig_type=std_logic lab=top}
C {lab_pin.sym} 120 180 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 300 180 0 0 {name=NNB model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 150 0 0 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 180 0 1 {name=l30 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 210 0 0 {name=l31 sig_type=std_logic lab=bot}
C {lab_pin.sym} 320 180 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 500 180 0 0 {name=NPL1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 210 0 0 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 480 180 0 1 {name=l34 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 520 150 0 0 {name=l35 sig_type=std_logic lab=top}
C {lab_pin.sym} 520 180 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {one-fin latch, keeps the sides apart} 530 220 0 0 0.2 0.2 {}
C {sym/nfet.sym} 700 180 0 0 {name=NNL1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 150 0 0 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 680 180 0 1 {name=l38 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 720 210 0 0 {name=l39 sig_type=std_logic lab=bot}
C {lab_pin.sym} 720 180 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 900 180 0 0 {name=NPL2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 210 0 0 {name=l41 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 180 0 1 {name=l42 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 920 150 0 0 {name=l43 sig_type=std_logic lab=top}
C {lab_pin.sym} 920 180 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 1100 180 0 0 {name=NNL2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 150 0 0 {name=l45 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1080 180 0 1 {name=l46 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1120 210 0 0 {name=l47 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1120 180 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sym/cap.sym} 100 360 0 0 {name=C0P value=0.65f}
C {lab_pin.sym} 100 330 0 0 {name=l49 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 100 390 0 0 {name=l50 sig_type=std_logic lab=x0p}
T {0.65f unit: 2.3:1 from band 0 to band 7 at ff keeps fmin under 2.5 GHz, widest step 23 % at ss} 130 400 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 360 0 0 {name=NSW0P model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 330 0 0 {name=l51 sig_type=std_logic lab=x0p}
C {lab_pin.sym} 280 360 0 1 {name=l52 sig_type=std_logic lab=B[0]}
C {lab_pin.sym} 320 390 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 360 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {bottom-plate switch, fins scale with the bit} 330 400 0 0 0.2 0.2 {}
C {sym/cap.sym} 500 360 0 0 {name=C1P value=1.3f}
C {lab_pin.sym} 500 330 0 0 {name=l55 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 500 390 0 0 {name=l56 sig_type=std_logic lab=x1p}
C {sym/nfet.sym} 700 360 0 0 {name=NSW1P model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 330 0 0 {name=l57 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 680 360 0 1 {name=l58 sig_type=std_logic lab=B[1]}
C {lab_pin.sym} 720 390 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 360 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sym/cap.sym} 900 360 0 0 {name=C2P value=2.6f}
C {lab_pin.sym} 900 330 0 0 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 900 390 0 0 {name=l62 sig_type=std_logic lab=x2p}
C {sym/nfet.sym} 1100 360 0 0 {name=NSW2P model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1120 330 0 0 {name=l63 sig_type=std_logic lab=x2p}
C {lab_pin.sym} 1080 360 0 1 {name=l64 sig_type=std_logic lab=B[2]}
C {lab_pin.sym} 1120 390 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 360 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sym/cap.sym} 100 540 0 0 {name=C0N value=0.65f}
C {lab_pin.sym} 100 510 0 0 {name=l67 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 100 570 0 0 {name=l68 sig_type=std_logic lab=x0n}
C {sym/nfet.sym} 300 540 0 0 {name=NSW0N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 510 0 0 {name=l69 sig_type=std_logic lab=x0n}
C {lab_pin.sym} 280 540 0 1 {name=l70 sig_type=std_logic lab=B[0]}
C {lab_pin.sym} 320 570 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 540 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sym/cap.sym} 500 540 0 0 {name=C1N value=1.3f}
C {lab_pin.sym} 500 510 0 0 {name=l73 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 570 0 0 {name=l74 sig_type=std_logic lab=x1n}
C {sym/nfet.sym} 700 540 0 0 {name=NSW1N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 510 0 0 {name=l75 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 680 540 0 1 {name=l76 sig_type=std_logic lab=B[1]}
C {lab_pin.sym} 720 570 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 540 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sym/cap.sym} 900 540 0 0 {name=C2N value=2.6f}
C {lab_pin.sym} 900 510 0 0 {name=l79 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 900 570 0 0 {name=l80 sig_type=std_logic lab=x2n}
C {sym/nfet.sym} 1100 540 0 0 {name=NSW2N model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1120 510 0 0 {name=l81 sig_type=std_logic lab=x2n}
C {lab_pin.sym} 1080 540 0 1 {name=l82 sig_type=std_logic lab=B[2]}
C {lab_pin.sym} 1120 570 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 540 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sym/cwire.sym} 100 720 0 0 {name=CW1}
C {lab_pin.sym} 100 720 0 0 {name=l85 sig_type=std_logic lab=OUTP}
C {sym/cwire.sym} 300 720 0 0 {name=CW2}
C {lab_pin.sym} 300 720 0 0 {name=l86 sig_type=std_logic lab=OUTN}
C {sym/cwire.sym} 500 720 0 0 {name=CW3}
C {lab_pin.sym} 500 720 0 0 {name=l87 sig_type=std_logic lab=top}
C {sym/cwire.sym} 700 720 0 0 {name=CW4}
C {lab_pin.sym} 700 720 0 0 {name=l88 sig_type=std_logic lab=bot}
C {sym/cwire.sym} 900 720 0 0 {name=CW5}
C {lab_pin.sym} 900 720 0 0 {name=l89 sig_type=std_logic lab=pmid}
C {sym/cwire.sym} 1100 720 0 0 {name=CW6}
C {lab_pin.sym} 1100 720 0 0 {name=l90 sig_type=std_logic lab=nmid}
C {sym/cwire.sym} 100 900 0 0 {name=CW7}
C {lab_pin.sym} 100 900 0 0 {name=l91 sig_type=std_logic lab=x0p}
C {sym/cwire.sym} 300 900 0 0 {name=CW8}
C {lab_pin.sym} 300 900 0 0 {name=l92 sig_type=std_logic lab=x1p}
C {sym/cwire.sym} 500 900 0 0 {name=CW9}
C {lab_pin.sym} 500 900 0 0 {name=l93 sig_type=std_logic lab=x2p}
C {sym/cwire.sym} 700 900 0 0 {name=CW10}
C {lab_pin.sym} 700 900 0 0 {name=l94 sig_type=std_logic lab=x0n}
C {sym/cwire.sym} 900 900 0 0 {name=CW11}
C {lab_pin.sym} 900 900 0 0 {name=l95 sig_type=std_logic lab=x1n}
C {sym/cwire.sym} 1100 900 0 0 {name=CW12}
C {lab_pin.sym} 1100 900 0 0 {name=l96 sig_type=std_logic lab=x2n}
T {1 Meg across each band capacitor holds an open switch's bottom plate at the output's mean, so the swing never turns the switch on; at 2.5 GHz that is ten times the reactance of the smallest unit} 100 1000 0 0 0.2 0.2 {}
C {sym/res.sym} 100 1100 0 0 {name=RB0P value=1meg}
C {lab_pin.sym} 100 1070 0 0 {name=l200 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 100 1130 0 0 {name=l201 sig_type=std_logic lab=x0p}
C {sym/res.sym} 500 1100 0 0 {name=RB1P value=1meg}
C {lab_pin.sym} 500 1070 0 0 {name=l202 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 500 1130 0 0 {name=l203 sig_type=std_logic lab=x1p}
C {sym/res.sym} 900 1100 0 0 {name=RB2P value=1meg}
C {lab_pin.sym} 900 1070 0 0 {name=l204 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 900 1130 0 0 {name=l205 sig_type=std_logic lab=x2p}
C {sym/res.sym} 100 1280 0 0 {name=RB0N value=1meg}
C {lab_pin.sym} 100 1250 0 0 {name=l206 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 100 1310 0 0 {name=l207 sig_type=std_logic lab=x0n}
C {sym/res.sym} 500 1280 0 0 {name=RB1N value=1meg}
C {lab_pin.sym} 500 1250 0 0 {name=l208 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 1310 0 0 {name=l209 sig_type=std_logic lab=x1n}
C {sym/res.sym} 900 1280 0 0 {name=RB2N value=1meg}
C {lab_pin.sym} 900 1250 0 0 {name=l210 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 900 1310 0 0 {name=l211 sig_type=std_logic lab=x2n}

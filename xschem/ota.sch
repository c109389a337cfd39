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
T {bias} 0 -160 0 0 0.2 0.2 {}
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
T {two VBN unit stacks, 2 uA} -20 100 0 0 0.15 0.15 {}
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
T {10 uA tail, 5 uA a side} -20 420 0 0 0.15 0.15 {}
C {sym/pfet.sym} 200 260 0 0 {name=NPA1 model=pmos_lvt l=20n nfin=512}
C {lab_pin.sym} 220 290 0 0 {name=l25 lab=npa1}
C {lab_pin.sym} 180 260 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=sp}
C {lab_pin.sym} 220 260 0 0 {name=l28 lab=VDD}
C {sym/pfet.sym} 200 360 0 0 {name=NPA2 model=pmos_lvt l=20n nfin=512}
C {lab_pin.sym} 220 390 0 0 {name=l29 lab=npa2}
C {lab_pin.sym} 180 360 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 220 330 0 0 {name=l31 lab=npa1}
C {lab_pin.sym} 220 360 0 0 {name=l32 lab=VDD}
C {sym/pfet.sym} 200 460 0 0 {name=NPA3 model=pmos_lvt l=20n nfin=512}
C {lab_pin.sym} 220 490 0 0 {name=l33 lab=npa3}
C {lab_pin.sym} 180 460 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 220 430 0 0 {name=l35 lab=npa2}
C {lab_pin.sym} 220 460 0 0 {name=l36 lab=VDD}
C {sym/pfet.sym} 200 560 0 0 {name=NPA4 model=pmos_lvt l=20n nfin=512}
C {lab_pin.sym} 220 590 0 0 {name=l37 lab=x}
C {lab_pin.sym} 180 560 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 220 530 0 0 {name=l39 lab=npa3}
C {lab_pin.sym} 220 560 0 0 {name=l40 lab=VDD}
C {sym/pfet.sym} 400 260 0 0 {name=NPB1 model=pmos_lvt l=20n nfin=512}
C {lab_pin.sym} 420 290 0 0 {name=l41 lab=npb1}
C {lab_pin.sym} 380 260 0 0 {name=l42 lab=INN}
C {lab_pin.sym} 420 230 0 0 {name=l43 lab=sp}
C {lab_pin.sym} 420 260 0 0 {name=l44 lab=VDD}
C {sym/pfet.sym} 400 360 0 0 {name=NPB2 model=pmos_lvt l=20n nfin=512}
C {lab_pin.sym} 420 390 0 0 {name=l45 lab=npb2}
C {lab_pin.sym} 380 360 0 0 {name=l46 lab=INN}
C {lab_pin.sym} 420 330 0 0 {name=l47 lab=npb1}
C {lab_pin.sym} 420 360 0 0 {name=l48 lab=VDD}
C {sym/pfet.sym} 400 460 0 0 {name=NPB3 model=pmos_lvt l=20n nfin=512}
C {lab_pin.sym} 420 490 0 0 {name=l49 lab=npb3}
C {lab_pin.sym} 380 460 0 0 {name=l50 lab=INN}
C {lab_pin.sym} 420 430 0 0 {name=l51 lab=npb2}
C {lab_pin.sym} 420 460 0 0 {name=l52 lab=VDD}
C {sym/pfet.sym} 400 560 0 0 {name=NPB4 model=pmos_lvt l=20n nfin=512}
C {lab_pin.sym} 420 590 0 0 {name=l53 lab=nd}
C {lab_pin.sym} 380 560 0 0 {name=l54 lab=INN}
C {lab_pin.sym} 420 530 0 0 {name=l55 lab=npb3}
C {lab_pin.sym} 420 560 0 0 {name=l56 lab=VDD}
T {512 fins a level for offset; four in series} 200 660 0 0 0.15 0.15 {}
T {for output resistance at x at 125 C} 200 680 0 0 0.15 0.15 {}
T {nmos mirror of the first stage} 0 800 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 860 0 0 {name=NND1 model=nmos_lvt l=20n nfin=512}
C {lab_pin.sym} 220 830 0 0 {name=l57 lab=nd}
C {lab_pin.sym} 180 860 0 0 {name=l58 lab=nd}
C {lab_pin.sym} 220 890 0 0 {name=l59 lab=nnd1}
C {lab_pin.sym} 220 860 0 0 {name=l60 lab=VSS}
C {sym/nfet.sym} 200 960 0 0 {name=NND2 model=nmos_lvt l=20n nfin=512}
C {lab_pin.sym} 220 930 0 0 {name=l61 lab=nnd1}
C {lab_pin.sym} 180 960 0 0 {name=l62 lab=nd}
C {lab_pin.sym} 220 990 0 0 {name=l63 lab=nnd2}
C {lab_pin.sym} 220 960 0 0 {name=l64 lab=VSS}
C {sym/nfet.sym} 200 1060 0 0 {name=NND3 model=nmos_lvt l=20n nfin=512}
C {lab_pin.sym} 220 1030 0 0 {name=l65 lab=nnd2}
C {lab_pin.sym} 180 1060 0 0 {name=l66 lab=nd}
C {lab_pin.sym} 220 1090 0 0 {name=l67 lab=nnd3}
C {lab_pin.sym} 220 1060 0 0 {name=l68 lab=VSS}
C {sym/nfet.sym} 200 1160 0 0 {name=NND4 model=nmos_lvt l=20n nfin=512}
C {lab_pin.sym} 220 1130 0 0 {name=l69 lab=nnd3}
C {lab_pin.sym} 180 1160 0 0 {name=l70 lab=nd}
C {lab_pin.sym} 220 1190 0 0 {name=l71 lab=nnd4}
C {lab_pin.sym} 220 1160 0 0 {name=l72 lab=VSS}
C {sym/nfet.sym} 200 1260 0 0 {name=NND5 model=nmos_lvt l=20n nfin=512}
C {lab_pin.sym} 220 1230 0 0 {name=l73 lab=nnd4}
C {lab_pin.sym} 180 1260 0 0 {name=l74 lab=nd}
C {lab_pin.sym} 220 1290 0 0 {name=l75 lab=rnd}
C {lab_pin.sym} 220 1260 0 0 {name=l76 lab=VSS}
C {sym/nfet.sym} 400 860 0 0 {name=NNX1 model=nmos_lvt l=20n nfin=512}
C {lab_pin.sym} 420 830 0 0 {name=l77 lab=x}
C {lab_pin.sym} 380 860 0 0 {name=l78 lab=nd}
C {lab_pin.sym} 420 890 0 0 {name=l79 lab=nnx1}
C {lab_pin.sym} 420 860 0 0 {name=l80 lab=VSS}
C {sym/nfet.sym} 400 960 0 0 {name=NNX2 model=nmos_lvt l=20n nfin=512}
C {lab_pin.sym} 420 930 0 0 {name=l81 lab=nnx1}
C {lab_pin.sym} 380 960 0 0 {name=l82 lab=nd}
C {lab_pin.sym} 420 990 0 0 {name=l83 lab=nnx2}
C {lab_pin.sym} 420 960 0 0 {name=l84 lab=VSS}
C {sym/nfet.sym} 400 1060 0 0 {name=NNX3 model=nmos_lvt l=20n nfin=512}
C {lab_pin.sym} 420 1030 0 0 {name=l85 lab=nnx2}
C {lab_pin.sym} 380 1060 0 0 {name=l86 lab=nd}
C {lab_pin.sym} 420 1090 0 0 {name=l87 lab=nnx3}
C {lab_pin.sym} 420 1060 0 0 {name=l88 lab=VSS}
C {sym/nfet.sym} 400 1160 0 0 {name=NNX4 model=nmos_lvt l=20n nfin=512}
C {lab_pin.sym} 420 1130 0 0 {name=l89 lab=nnx3}
C {lab_pin.sym} 380 1160 0 0 {name=l90 lab=nd}
C {lab_pin.sym} 420 1190 0 0 {name=l91 lab=nnx4}
C {lab_pin.sym} 420 1160 0 0 {name=l92 lab=VSS}
C {sym/nfet.sym} 400 1260 0 0 {name=NNX5 model=nmos_lvt l=20n nfin=512}
C {lab_pin.sym} 420 1230 0 0 {name=l93 lab=nnx4}
C {lab_pin.sym} 380 1260 0 0 {name=l94 lab=nd}
C {lab_pin.sym} 420 1290 0 0 {name=l95 lab=rnx}
C {lab_pin.sym} 420 1260 0 0 {name=l96 lab=VSS}
C {sym/res.sym} 200 1400 0 0 {name=R1 value=4.5k}
C {lab_pin.sym} 200 1370 0 0 {name=l97 lab=rnd}
C {lab_pin.sym} 200 1430 0 0 {name=l98 lab=VSS}
C {sym/res.sym} 400 1400 0 0 {name=R2 value=4.5k}
C {lab_pin.sym} 400 1370 0 0 {name=l99 lab=rnx}
C {lab_pin.sym} 400 1430 0 0 {name=l100 lab=VSS}
T {five in series for gain; 4.5k is as much degeneration as} 200 1460 0 0 0.15 0.15 {}
T {OUT = 0.2 V leaves the matched second stage at ss} 200 1480 0 0 0.15 0.15 {}
T {nmos input pair} 700 200 0 0 0.2 0.2 {}
C {sym/nfet.sym} 700 260 0 0 {name=NT3 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 720 230 0 0 {name=l101 lab=tn}
C {lab_pin.sym} 680 260 0 0 {name=l102 lab=VBN}
C {lab_pin.sym} 720 290 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 720 260 0 0 {name=l104 lab=VSS}
C {sym/nfet.sym} 700 160 0 0 {name=NT4 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 720 130 0 0 {name=l105 lab=sn}
C {lab_pin.sym} 680 160 0 0 {name=l106 lab=VBN}
C {lab_pin.sym} 720 190 0 0 {name=l107 lab=tn}
C {lab_pin.sym} 720 160 0 0 {name=l108 lab=VSS}
T {ten VBN unit stacks} 680 300 0 0 0.15 0.15 {}
C {sym/nfet.sym} 900 260 0 0 {name=NNA model=nmos_lvt l=20n nfin=512}
C {lab_pin.sym} 920 230 0 0 {name=l109 lab=pa}
C {lab_pin.sym} 880 260 0 0 {name=l110 lab=INP}
C {lab_pin.sym} 920 290 0 0 {name=l111 lab=sn}
C {lab_pin.sym} 920 260 0 0 {name=l112 lab=VSS}
C {sym/nfet.sym} 1060 260 0 0 {name=NNB model=nmos_lvt l=20n nfin=512}
C {lab_pin.sym} 1080 230 0 0 {name=l113 lab=pb}
C {lab_pin.sym} 1040 260 0 0 {name=l114 lab=INN}
C {lab_pin.sym} 1080 290 0 0 {name=l115 lab=sn}
C {lab_pin.sym} 1080 260 0 0 {name=l116 lab=VSS}
T {carries the signal where the pmos tail runs out} 880 320 0 0 0.15 0.15 {}
T {pmos loads} 700 500 0 0 0.2 0.2 {}
C {sym/res.sym} 900 560 0 0 {name=R3 value=22k}
C {lab_pin.sym} 900 530 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 900 590 0 0 {name=l118 lab=rpa}
C {sym/res.sym} 1060 560 0 0 {name=R4 value=22k}
C {lab_pin.sym} 1060 530 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1060 590 0 0 {name=l120 lab=rpb}
C {sym/pfet.sym} 900 660 0 0 {name=NDA model=pmos_lvt l=20n nfin=2048}
C {lab_pin.sym} 920 690 0 0 {name=l121 lab=pa}
C {lab_pin.sym} 880 660 0 0 {name=l122 lab=pa}
C {lab_pin.sym} 920 630 0 0 {name=l123 lab=rpa}
C {lab_pin.sym} 920 660 0 0 {name=l124 lab=VDD}
C {sym/pfet.sym} 1060 660 0 0 {name=NDB model=pmos_lvt l=20n nfin=2048}
C {lab_pin.sym} 1080 690 0 0 {name=l125 lab=pb}
C {lab_pin.sym} 1040 660 0 0 {name=l126 lab=pb}
C {lab_pin.sym} 1080 630 0 0 {name=l127 lab=rpb}
C {lab_pin.sym} 1080 660 0 0 {name=l128 lab=VDD}
C {sym/res.sym} 1220 560 0 0 {name=R5 value=44k}
C {lab_pin.sym} 1220 530 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1220 590 0 0 {name=l130 lab=rma}
C {sym/res.sym} 1380 560 0 0 {name=R6 value=44k}
C {lab_pin.sym} 1380 530 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1380 590 0 0 {name=l132 lab=rmb}
C {sym/pfet.sym} 1220 660 0 0 {name=NMA model=pmos_lvt l=20n nfin=1024}
C {lab_pin.sym} 1240 690 0 0 {name=l133 lab=nd}
C {lab_pin.sym} 1200 660 0 0 {name=l134 lab=pa}
C {lab_pin.sym} 1240 630 0 0 {name=l135 lab=rma}
C {lab_pin.sym} 1240 660 0 0 {name=l136 lab=VDD}
C {sym/pfet.sym} 1380 660 0 0 {name=NMB model=pmos_lvt l=20n nfin=1024}
C {lab_pin.sym} 1400 690 0 0 {name=l137 lab=x}
C {lab_pin.sym} 1360 660 0 0 {name=l138 lab=pb}
C {lab_pin.sym} 1400 630 0 0 {name=l139 lab=rmb}
C {lab_pin.sym} 1400 660 0 0 {name=l140 lab=VDD}
T {gm R = 4 at tt; wide single devices keep the drop small} 900 880 0 0 0.15 0.15 {}
T {enough for the nmos pair at 0.55 V; half-ratio mirrors} 900 900 0 0 0.15 0.15 {}
T {add half the nmos pair gm} 900 920 0 0 0.15 0.15 {}
T {second stage} 1700 200 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1700 260 0 0 {name=NM1 model=nmos_lvt l=20n nfin=1536}
C {lab_pin.sym} 1720 230 0 0 {name=l141 lab=OUT}
C {lab_pin.sym} 1680 260 0 0 {name=l142 lab=x}
C {lab_pin.sym} 1720 290 0 0 {name=l143 lab=nm1}
C {lab_pin.sym} 1720 260 0 0 {name=l144 lab=VSS}
C {sym/nfet.sym} 1700 360 0 0 {name=NM2 model=nmos_lvt l=20n nfin=1536}
C {lab_pin.sym} 1720 330 0 0 {name=l145 lab=nm1}
C {lab_pin.sym} 1680 360 0 0 {name=l146 lab=x}
C {lab_pin.sym} 1720 390 0 0 {name=l147 lab=nm2}
C {lab_pin.sym} 1720 360 0 0 {name=l148 lab=VSS}
C {sym/nfet.sym} 1700 460 0 0 {name=NM3 model=nmos_lvt l=20n nfin=1536}
C {lab_pin.sym} 1720 430 0 0 {name=l149 lab=nm2}
C {lab_pin.sym} 1680 460 0 0 {name=l150 lab=x}
C {lab_pin.sym} 1720 490 0 0 {name=l151 lab=nm3}
C {lab_pin.sym} 1720 460 0 0 {name=l152 lab=VSS}
C {sym/nfet.sym} 1700 560 0 0 {name=NM4 model=nmos_lvt l=20n nfin=1536}
C {lab_pin.sym} 1720 530 0 0 {name=l153 lab=nm3}
C {lab_pin.sym} 1680 560 0 0 {name=l154 lab=x}
C {lab_pin.sym} 1720 590 0 0 {name=l155 lab=nm4}
C {lab_pin.sym} 1720 560 0 0 {name=l156 lab=VSS}
C {sym/nfet.sym} 1700 660 0 0 {name=NM5 model=nmos_lvt l=20n nfin=1536}
C {lab_pin.sym} 1720 630 0 0 {name=l157 lab=nm4}
C {lab_pin.sym} 1680 660 0 0 {name=l158 lab=x}
C {lab_pin.sym} 1720 690 0 0 {name=l159 lab=rm}
C {lab_pin.sym} 1720 660 0 0 {name=l160 lab=VSS}
C {sym/res.sym} 1700 800 0 0 {name=R8 value=1.5k}
C {lab_pin.sym} 1700 770 0 0 {name=l161 lab=rm}
C {lab_pin.sym} 1700 830 0 0 {name=l162 lab=VSS}
T {three times the x-node mirror, same fins and degeneration a unit,} 1740 260 0 0 0.15 0.15 {}
T {so x rests at the level of nd} 1740 280 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1900 260 0 0 {name=NR1 model=nmos_lvt l=20n nfin=1536}
C {lab_pin.sym} 1920 230 0 0 {name=l163 lab=pr}
C {lab_pin.sym} 1880 260 0 0 {name=l164 lab=ng}
C {lab_pin.sym} 1920 290 0 0 {name=l165 lab=nr1}
C {lab_pin.sym} 1920 260 0 0 {name=l166 lab=VSS}
C {sym/nfet.sym} 1900 360 0 0 {name=NR2 model=nmos_lvt l=20n nfin=1536}
C {lab_pin.sym} 1920 330 0 0 {name=l167 lab=nr1}
C {lab_pin.sym} 1880 360 0 0 {name=l168 lab=ng}
C {lab_pin.sym} 1920 390 0 0 {name=l169 lab=nr2}
C {lab_pin.sym} 1920 360 0 0 {name=l170 lab=VSS}
C {sym/nfet.sym} 1900 460 0 0 {name=NR3 model=nmos_lvt l=20n nfin=1536}
C {lab_pin.sym} 1920 430 0 0 {name=l171 lab=nr2}
C {lab_pin.sym} 1880 460 0 0 {name=l172 lab=ng}
C {lab_pin.sym} 1920 490 0 0 {name=l173 lab=nr3}
C {lab_pin.sym} 1920 460 0 0 {name=l174 lab=VSS}
C {sym/nfet.sym} 1900 560 0 0 {name=NR4 model=nmos_lvt l=20n nfin=1536}
C {lab_pin.sym} 1920 530 0 0 {name=l175 lab=nr3}
C {lab_pin.sym} 1880 560 0 0 {name=l176 lab=ng}
C {lab_pin.sym} 1920 590 0 0 {name=l177 lab=nr4}
C {lab_pin.sym} 1920 560 0 0 {name=l178 lab=VSS}
C {sym/nfet.sym} 1900 660 0 0 {name=NR5 model=nmos_lvt l=20n nfin=1536}
C {lab_pin.sym} 1920 630 0 0 {name=l179 lab=nr4}
C {lab_pin.sym} 1880 660 0 0 {name=l180 lab=ng}
C {lab_pin.sym} 1920 690 0 0 {name=l181 lab=rr}
C {lab_pin.sym} 1920 660 0 0 {name=l182 lab=VSS}
C {sym/res.sym} 1900 800 0 0 {name=R7 value=1.5k}
C {lab_pin.sym} 1900 770 0 0 {name=l183 lab=rr}
C {lab_pin.sym} 1900 830 0 0 {name=l184 lab=VSS}
C {sym/res.sym} 2100 260 0 0 {name=RF value=1meg}
C {lab_pin.sym} 2100 230 0 0 {name=l185 lab=nd}
C {lab_pin.sym} 2100 290 0 0 {name=l186 lab=ng}
C {sym/cap.sym} 2100 400 0 0 {name=CF value=4p}
C {lab_pin.sym} 2100 370 0 0 {name=l187 lab=ng}
C {lab_pin.sym} 2100 430 0 0 {name=l188 lab=VSS}
T {replica sets the load current at nd's level;} 2140 260 0 0 0.15 0.15 {}
T {RF and CF keep the signal on nd out of it} 2140 280 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2300 260 0 0 {name=NQ1 model=pmos_lvt l=20n nfin=1440}
C {lab_pin.sym} 2320 290 0 0 {name=l189 lab=nq1}
C {lab_pin.sym} 2280 260 0 0 {name=l190 lab=pr}
C {lab_pin.sym} 2320 230 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 2320 260 0 0 {name=l192 lab=VDD}
C {sym/pfet.sym} 2300 360 0 0 {name=NQ2 model=pmos_lvt l=20n nfin=1440}
C {lab_pin.sym} 2320 390 0 0 {name=l193 lab=nq2}
C {lab_pin.sym} 2280 360 0 0 {name=l194 lab=pr}
C {lab_pin.sym} 2320 330 0 0 {name=l195 lab=nq1}
C {lab_pin.sym} 2320 360 0 0 {name=l196 lab=VDD}
C {sym/pfet.sym} 2300 460 0 0 {name=NQ3 model=pmos_lvt l=20n nfin=1440}
C {lab_pin.sym} 2320 490 0 0 {name=l197 lab=nq3}
C {lab_pin.sym} 2280 460 0 0 {name=l198 lab=pr}
C {lab_pin.sym} 2320 430 0 0 {name=l199 lab=nq2}
C {lab_pin.sym} 2320 460 0 0 {name=l200 lab=VDD}
C {sym/pfet.sym} 2300 560 0 0 {name=NQ4 model=pmos_lvt l=20n nfin=1440}
C {lab_pin.sym} 2320 590 0 0 {name=l201 lab=nq4}
C {lab_pin.sym} 2280 560 0 0 {name=l202 lab=pr}
C {lab_pin.sym} 2320 530 0 0 {name=l203 lab=nq3}
C {lab_pin.sym} 2320 560 0 0 {name=l204 lab=VDD}
C {sym/pfet.sym} 2300 660 0 0 {name=NQ5 model=pmos_lvt l=20n nfin=1440}
C {lab_pin.sym} 2320 690 0 0 {name=l205 lab=nq5}
C {lab_pin.sym} 2280 660 0 0 {name=l206 lab=pr}
C {lab_pin.sym} 2320 630 0 0 {name=l207 lab=nq4}
C {lab_pin.sym} 2320 660 0 0 {name=l208 lab=VDD}
C {sym/pfet.sym} 2300 760 0 0 {name=NQ6 model=pmos_lvt l=20n nfin=1440}
C {lab_pin.sym} 2320 790 0 0 {name=l209 lab=nq6}
C {lab_pin.sym} 2280 760 0 0 {name=l210 lab=pr}
C {lab_pin.sym} 2320 730 0 0 {name=l211 lab=nq5}
C {lab_pin.sym} 2320 760 0 0 {name=l212 lab=VDD}
C {sym/pfet.sym} 2300 860 0 0 {name=NQ7 model=pmos_lvt l=20n nfin=1440}
C {lab_pin.sym} 2320 890 0 0 {name=l213 lab=pr}
C {lab_pin.sym} 2280 860 0 0 {name=l214 lab=pr}
C {lab_pin.sym} 2320 830 0 0 {name=l215 lab=nq6}
C {lab_pin.sym} 2320 860 0 0 {name=l216 lab=VDD}
C {sym/pfet.sym} 2500 260 0 0 {name=NL1 model=pmos_lvt l=20n nfin=1440}
C {lab_pin.sym} 2520 290 0 0 {name=l217 lab=nl1}
C {lab_pin.sym} 2480 260 0 0 {name=l218 lab=pr}
C {lab_pin.sym} 2520 230 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 2520 260 0 0 {name=l220 lab=VDD}
C {sym/pfet.sym} 2500 360 0 0 {name=NL2 model=pmos_lvt l=20n nfin=1440}
C {lab_pin.sym} 2520 390 0 0 {name=l221 lab=nl2}
C {lab_pin.sym} 2480 360 0 0 {name=l222 lab=pr}
C {lab_pin.sym} 2520 330 0 0 {name=l223 lab=nl1}
C {lab_pin.sym} 2520 360 0 0 {name=l224 lab=VDD}
C {sym/pfet.sym} 2500 460 0 0 {name=NL3 model=pmos_lvt l=20n nfin=1440}
C {lab_pin.sym} 2520 490 0 0 {name=l225 lab=nl3}
C {lab_pin.sym} 2480 460 0 0 {name=l226 lab=pr}
C {lab_pin.sym} 2520 430 0 0 {name=l227 lab=nl2}
C {lab_pin.sym} 2520 460 0 0 {name=l228 lab=VDD}
C {sym/pfet.sym} 2500 560 0 0 {name=NL4 model=pmos_lvt l=20n nfin=1440}
C {lab_pin.sym} 2520 590 0 0 {name=l229 lab=nl4}
C {lab_pin.sym} 2480 560 0 0 {name=l230 lab=pr}
C {lab_pin.sym} 2520 530 0 0 {name=l231 lab=nl3}
C {lab_pin.sym} 2520 560 0 0 {name=l232 lab=VDD}
C {sym/pfet.sym} 2500 660 0 0 {name=NL5 model=pmos_lvt l=20n nfin=1440}
C {lab_pin.sym} 2520 690 0 0 {name=l233 lab=nl5}
C {lab_pin.sym} 2480 660 0 0 {name=l234 lab=pr}
C {lab_pin.sym} 2520 630 0 0 {name=l235 lab=nl4}
C {lab_pin.sym} 2520 660 0 0 {name=l236 lab=VDD}
C {sym/pfet.sym} 2500 760 0 0 {name=NL6 model=pmos_lvt l=20n nfin=1440}
C {lab_pin.sym} 2520 790 0 0 {name=l237 lab=nl6}
C {lab_pin.sym} 2480 760 0 0 {name=l238 lab=pr}
C {lab_pin.sym} 2520 730 0 0 {name=l239 lab=nl5}
C {lab_pin.sym} 2520 760 0 0 {name=l240 lab=VDD}
C {sym/pfet.sym} 2500 860 0 0 {name=NL7 model=pmos_lvt l=20n nfin=1440}
C {lab_pin.sym} 2520 890 0 0 {name=l241 lab=OUT}
C {lab_pin.sym} 2480 860 0 0 {name=l242 lab=pr}
C {lab_pin.sym} 2520 830 0 0 {name=l243 lab=nl6}
C {lab_pin.sym} 2520 860 0 0 {name=l244 lab=VDD}
T {seven in series hold the gain at OUT = 0.5 V at ss} 2340 960 0 0 0.15 0.15 {}
T {compensation} 1700 1100 0 0 0.2 0.2 {}
C {sym/res.sym} 1700 1160 0 0 {name=RZ value=2.7k}
C {lab_pin.sym} 1700 1130 0 0 {name=l245 lab=x}
C {lab_pin.sym} 1700 1190 0 0 {name=l246 lab=xc}
T {1/gm of the degenerated second stage} 1740 1160 0 0 0.15 0.15 {}
T {17 pF: trimmed codes 10 to 18 at the corners and at ss and -40 C} 1740 1300 0 0 0.15 0.15 {}
C {sym/cap.sym} 1700 1300 0 0 {name=CC value=17p}
C {lab_pin.sym} 1700 1270 0 0 {name=l247 lab=xc}
C {lab_pin.sym} 1700 1330 0 0 {name=l248 lab=OUT}
T {preset} 2000 1100 0 0 0.2 0.2 {}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 2000 1180 0 0 {name=X1}
C {lab_pin.sym} 2000 1160 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 2000 1200 0 0 {name=l250 lab=VDD}
C {lab_pin.sym} 1980 1180 0 0 {name=l251 lab=PRE}
C {lab_pin.sym} 2030 1180 0 0 {name=l252 lab=preb}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 2120 1180 0 0 {name=X2}
C {lab_pin.sym} 2120 1160 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 2120 1200 0 0 {name=l254 lab=VDD}
C {lab_pin.sym} 2100 1180 0 0 {name=l255 lab=preb}
C {lab_pin.sym} 2150 1180 0 0 {name=l256 lab=pre1}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 2240 1180 0 0 {name=X3}
C {lab_pin.sym} 2240 1160 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 2240 1200 0 0 {name=l258 lab=VDD}
C {lab_pin.sym} 2220 1180 0 0 {name=l259 lab=pre1}
C {lab_pin.sym} 2270 1180 0 0 {name=l260 lab=pre1b}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 2360 1180 0 0 {name=X4}
C {lab_pin.sym} 2360 1160 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 2360 1200 0 0 {name=l262 lab=VDD}
C {lab_pin.sym} 2340 1180 0 0 {name=l263 lab=pre1b}
C {lab_pin.sym} 2390 1180 0 0 {name=l264 lab=pred}
C {sym/kit/INVx1_ASAP7_75t_L.sym} 2480 1180 0 0 {name=X5}
C {lab_pin.sym} 2480 1160 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 2480 1200 0 0 {name=l266 lab=VDD}
C {lab_pin.sym} 2460 1180 0 0 {name=l267 lab=pred}
C {lab_pin.sym} 2510 1180 0 0 {name=l268 lab=predb}
T {the clamp opens four gate delays after the park, so that} 2000 1220 0 0 0.15 0.15 {}
T {no step on OUT reaches Cc through the park switch} 2000 1240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2000 1300 0 0 {name=NS1 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2020 1270 0 0 {name=l269 lab=OUT}
C {lab_pin.sym} 1980 1300 0 0 {name=l270 lab=pred}
C {lab_pin.sym} 2020 1330 0 0 {name=l271 lab=VPRE}
C {lab_pin.sym} 2020 1300 0 0 {name=l272 lab=VSS}
C {sym/pfet.sym} 2160 1300 0 0 {name=NS2 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2180 1330 0 0 {name=l273 lab=OUT}
C {lab_pin.sym} 2140 1300 0 0 {name=l274 lab=predb}
C {lab_pin.sym} 2180 1270 0 0 {name=l275 lab=VPRE}
C {lab_pin.sym} 2180 1300 0 0 {name=l276 lab=VDD}
T {clamps OUT to VPRE from the side} 2200 1300 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2000 1440 0 0 {name=NS3 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 2020 1410 0 0 {name=l277 lab=xc}
C {lab_pin.sym} 1980 1440 0 0 {name=l278 lab=PRE}
C {lab_pin.sym} 2020 1470 0 0 {name=l279 lab=xh}
C {lab_pin.sym} 2020 1440 0 0 {name=l280 lab=VSS}
T {parks Cc on xh, a stiff copy of nd; at xc rather than x,} 2040 1480 0 0 0.15 0.15 {}
T {so Cc does not charge through Rz after the release} 2040 1500 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2300 1300 0 0 {name=NH1 model=nmos_lvt l=20n nfin=6144}
C {lab_pin.sym} 2320 1270 0 0 {name=l281 lab=xh}
C {lab_pin.sym} 2280 1300 0 0 {name=l282 lab=xh}
C {lab_pin.sym} 2320 1330 0 0 {name=l283 lab=nh1}
C {lab_pin.sym} 2320 1300 0 0 {name=l284 lab=VSS}
C {sym/nfet.sym} 2300 1400 0 0 {name=NH2 model=nmos_lvt l=20n nfin=6144}
C {lab_pin.sym} 2320 1370 0 0 {name=l285 lab=nh1}
C {lab_pin.sym} 2280 1400 0 0 {name=l286 lab=xh}
C {lab_pin.sym} 2320 1430 0 0 {name=l287 lab=nh2}
C {lab_pin.sym} 2320 1400 0 0 {name=l288 lab=VSS}
C {sym/nfet.sym} 2300 1500 0 0 {name=NH3 model=nmos_lvt l=20n nfin=6144}
C {lab_pin.sym} 2320 1470 0 0 {name=l289 lab=nh2}
C {lab_pin.sym} 2280 1500 0 0 {name=l290 lab=xh}
C {lab_pin.sym} 2320 1530 0 0 {name=l291 lab=nh3}
C {lab_pin.sym} 2320 1500 0 0 {name=l292 lab=VSS}
C {sym/nfet.sym} 2300 1600 0 0 {name=NH4 model=nmos_lvt l=20n nfin=6144}
C {lab_pin.sym} 2320 1570 0 0 {name=l293 lab=nh3}
C {lab_pin.sym} 2280 1600 0 0 {name=l294 lab=xh}
C {lab_pin.sym} 2320 1630 0 0 {name=l295 lab=nh4}
C {lab_pin.sym} 2320 1600 0 0 {name=l296 lab=VSS}
C {sym/nfet.sym} 2300 1700 0 0 {name=NH5 model=nmos_lvt l=20n nfin=6144}
C {lab_pin.sym} 2320 1670 0 0 {name=l297 lab=nh4}
C {lab_pin.sym} 2280 1700 0 0 {name=l298 lab=xh}
C {lab_pin.sym} 2320 1730 0 0 {name=l299 lab=rh}
C {lab_pin.sym} 2320 1700 0 0 {name=l300 lab=VSS}
C {sym/res.sym} 2300 1840 0 0 {name=RH value=375}
C {lab_pin.sym} 2300 1810 0 0 {name=l301 lab=rh}
C {lab_pin.sym} 2300 1870 0 0 {name=l302 lab=VSS}
C {sym/pfet.sym} 2500 1300 0 0 {name=NHP1 model=pmos_lvt l=20n nfin=5760}
C {lab_pin.sym} 2520 1330 0 0 {name=l303 lab=nhp1}
C {lab_pin.sym} 2480 1300 0 0 {name=l304 lab=pr}
C {lab_pin.sym} 2520 1270 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 2520 1300 0 0 {name=l306 lab=VDD}
C {sym/pfet.sym} 2500 1400 0 0 {name=NHP2 model=pmos_lvt l=20n nfin=5760}
C {lab_pin.sym} 2520 1430 0 0 {name=l307 lab=nhp2}
C {lab_pin.sym} 2480 1400 0 0 {name=l308 lab=pr}
C {lab_pin.sym} 2520 1370 0 0 {name=l309 lab=nhp1}
C {lab_pin.sym} 2520 1400 0 0 {name=l310 lab=VDD}
C {sym/pfet.sym} 2500 1500 0 0 {name=NHP3 model=pmos_lvt l=20n nfin=5760}
C {lab_pin.sym} 2520 1530 0 0 {name=l311 lab=nhp3}
C {lab_pin.sym} 2480 1500 0 0 {name=l312 lab=pr}
C {lab_pin.sym} 2520 1470 0 0 {name=l313 lab=nhp2}
C {lab_pin.sym} 2520 1500 0 0 {name=l314 lab=VDD}
C {sym/pfet.sym} 2500 1600 0 0 {name=NHP4 model=pmos_lvt l=20n nfin=5760}
C {lab_pin.sym} 2520 1630 0 0 {name=l315 lab=nhp4}
C {lab_pin.sym} 2480 1600 0 0 {name=l316 lab=pr}
C {lab_pin.sym} 2520 1570 0 0 {name=l317 lab=nhp3}
C {lab_pin.sym} 2520 1600 0 0 {name=l318 lab=VDD}
C {sym/pfet.sym} 2500 1700 0 0 {name=NHP5 model=pmos_lvt l=20n nfin=5760}
C {lab_pin.sym} 2520 1730 0 0 {name=l319 lab=nhp5}
C {lab_pin.sym} 2480 1700 0 0 {name=l320 lab=pr}
C {lab_pin.sym} 2520 1670 0 0 {name=l321 lab=nhp4}
C {lab_pin.sym} 2520 1700 0 0 {name=l322 lab=VDD}
C {sym/pfet.sym} 2500 1800 0 0 {name=NHP6 model=pmos_lvt l=20n nfin=5760}
C {lab_pin.sym} 2520 1830 0 0 {name=l323 lab=nhp6}
C {lab_pin.sym} 2480 1800 0 0 {name=l324 lab=pr}
C {lab_pin.sym} 2520 1770 0 0 {name=l325 lab=nhp5}
C {lab_pin.sym} 2520 1800 0 0 {name=l326 lab=VDD}
C {sym/pfet.sym} 2500 1900 0 0 {name=NHP7 model=pmos_lvt l=20n nfin=5760}
C {lab_pin.sym} 2520 1930 0 0 {name=l327 lab=hd}
C {lab_pin.sym} 2480 1900 0 0 {name=l328 lab=pr}
C {lab_pin.sym} 2520 1870 0 0 {name=l329 lab=nhp6}
C {lab_pin.sym} 2520 1900 0 0 {name=l330 lab=VDD}
C {sym/pfet.sym} 2500 2040 0 0 {name=NHD model=pmos_lvt l=20n nfin=160}
C {lab_pin.sym} 2520 2070 0 0 {name=l331 lab=xh}
C {lab_pin.sym} 2480 2040 0 0 {name=l332 lab=xh}
C {lab_pin.sym} 2520 2010 0 0 {name=l333 lab=hd}
C {lab_pin.sym} 2520 2040 0 0 {name=l334 lab=VDD}
T {twelve times the nd diode at twelve times its current, so xh} 2340 2100 0 0 0.15 0.15 {}
T {sits at nd's level with a twelfth of its impedance} 2340 2120 0 0 0.15 0.15 {}
T {NHD drops hd to about the level of pr, so NHP mirrors NQ} 2340 2140 0 0 0.15 0.15 {}
T {wire load} 0 3900 0 0 0.2 0.2 {}
C {sym/cwire.sym} 0 3960 0 0 {name=CW1}
C {lab_pin.sym} 0 3960 0 0 {name=l335 lab=bn}
C {sym/cwire.sym} 80 3960 0 0 {name=CW2}
C {lab_pin.sym} 80 3960 0 0 {name=l336 lab=bp}
C {sym/cwire.sym} 160 3960 0 0 {name=CW3}
C {lab_pin.sym} 160 3960 0 0 {name=l337 lab=hd}
C {sym/cwire.sym} 240 3960 0 0 {name=CW4}
C {lab_pin.sym} 240 3960 0 0 {name=l338 lab=nd}
C {sym/cwire.sym} 320 3960 0 0 {name=CW5}
C {lab_pin.sym} 320 3960 0 0 {name=l339 lab=ng}
C {sym/cwire.sym} 400 3960 0 0 {name=CW6}
C {lab_pin.sym} 400 3960 0 0 {name=l340 lab=nh1}
C {sym/cwire.sym} 480 3960 0 0 {name=CW7}
C {lab_pin.sym} 480 3960 0 0 {name=l341 lab=nh2}
C {sym/cwire.sym} 560 3960 0 0 {name=CW8}
C {lab_pin.sym} 560 3960 0 0 {name=l342 lab=nh3}
C {sym/cwire.sym} 640 3960 0 0 {name=CW9}
C {lab_pin.sym} 640 3960 0 0 {name=l343 lab=nh4}
C {sym/cwire.sym} 720 3960 0 0 {name=CW10}
C {lab_pin.sym} 720 3960 0 0 {name=l344 lab=nhp1}
C {sym/cwire.sym} 800 3960 0 0 {name=CW11}
C {lab_pin.sym} 800 3960 0 0 {name=l345 lab=nhp2}
C {sym/cwire.sym} 880 3960 0 0 {name=CW12}
C {lab_pin.sym} 880 3960 0 0 {name=l346 lab=nhp3}
C {sym/cwire.sym} 0 4040 0 0 {name=CW13}
C {lab_pin.sym} 0 4040 0 0 {name=l347 lab=nhp4}
C {sym/cwire.sym} 80 4040 0 0 {name=CW14}
C {lab_pin.sym} 80 4040 0 0 {name=l348 lab=nhp5}
C {sym/cwire.sym} 160 4040 0 0 {name=CW15}
C {lab_pin.sym} 160 4040 0 0 {name=l349 lab=nhp6}
C {sym/cwire.sym} 240 4040 0 0 {name=CW16}
C {lab_pin.sym} 240 4040 0 0 {name=l350 lab=nl1}
C {sym/cwire.sym} 320 4040 0 0 {name=CW17}
C {lab_pin.sym} 320 4040 0 0 {name=l351 lab=nl2}
C {sym/cwire.sym} 400 4040 0 0 {name=CW18}
C {lab_pin.sym} 400 4040 0 0 {name=l352 lab=nl3}
C {sym/cwire.sym} 480 4040 0 0 {name=CW19}
C {lab_pin.sym} 480 4040 0 0 {name=l353 lab=nl4}
C {sym/cwire.sym} 560 4040 0 0 {name=CW20}
C {lab_pin.sym} 560 4040 0 0 {name=l354 lab=nl5}
C {sym/cwire.sym} 640 4040 0 0 {name=CW21}
C {lab_pin.sym} 640 4040 0 0 {name=l355 lab=nl6}
C {sym/cwire.sym} 720 4040 0 0 {name=CW22}
C {lab_pin.sym} 720 4040 0 0 {name=l356 lab=nm1}
C {sym/cwire.sym} 800 4040 0 0 {name=CW23}
C {lab_pin.sym} 800 4040 0 0 {name=l357 lab=nm2}
C {sym/cwire.sym} 880 4040 0 0 {name=CW24}
C {lab_pin.sym} 880 4040 0 0 {name=l358 lab=nm3}
C {sym/cwire.sym} 0 4120 0 0 {name=CW25}
C {lab_pin.sym} 0 4120 0 0 {name=l359 lab=nm4}
C {sym/cwire.sym} 80 4120 0 0 {name=CW26}
C {lab_pin.sym} 80 4120 0 0 {name=l360 lab=nnd1}
C {sym/cwire.sym} 160 4120 0 0 {name=CW27}
C {lab_pin.sym} 160 4120 0 0 {name=l361 lab=nnd2}
C {sym/cwire.sym} 240 4120 0 0 {name=CW28}
C {lab_pin.sym} 240 4120 0 0 {name=l362 lab=nnd3}
C {sym/cwire.sym} 320 4120 0 0 {name=CW29}
C {lab_pin.sym} 320 4120 0 0 {name=l363 lab=nnd4}
C {sym/cwire.sym} 400 4120 0 0 {name=CW30}
C {lab_pin.sym} 400 4120 0 0 {name=l364 lab=nnx1}
C {sym/cwire.sym} 480 4120 0 0 {name=CW31}
C {lab_pin.sym} 480 4120 0 0 {name=l365 lab=nnx2}
C {sym/cwire.sym} 560 4120 0 0 {name=CW32}
C {lab_pin.sym} 560 4120 0 0 {name=l366 lab=nnx3}
C {sym/cwire.sym} 640 4120 0 0 {name=CW33}
C {lab_pin.sym} 640 4120 0 0 {name=l367 lab=nnx4}
C {sym/cwire.sym} 720 4120 0 0 {name=CW34}
C {lab_pin.sym} 720 4120 0 0 {name=l368 lab=npa1}
C {sym/cwire.sym} 800 4120 0 0 {name=CW35}
C {lab_pin.sym} 800 4120 0 0 {name=l369 lab=npa2}
C {sym/cwire.sym} 880 4120 0 0 {name=CW36}
C {lab_pin.sym} 880 4120 0 0 {name=l370 lab=npa3}
C {sym/cwire.sym} 0 4200 0 0 {name=CW37}
C {lab_pin.sym} 0 4200 0 0 {name=l371 lab=npb1}
C {sym/cwire.sym} 80 4200 0 0 {name=CW38}
C {lab_pin.sym} 80 4200 0 0 {name=l372 lab=npb2}
C {sym/cwire.sym} 160 4200 0 0 {name=CW39}
C {lab_pin.sym} 160 4200 0 0 {name=l373 lab=npb3}
C {sym/cwire.sym} 240 4200 0 0 {name=CW40}
C {lab_pin.sym} 240 4200 0 0 {name=l374 lab=nq1}
C {sym/cwire.sym} 320 4200 0 0 {name=CW41}
C {lab_pin.sym} 320 4200 0 0 {name=l375 lab=nq2}
C {sym/cwire.sym} 400 4200 0 0 {name=CW42}
C {lab_pin.sym} 400 4200 0 0 {name=l376 lab=nq3}
C {sym/cwire.sym} 480 4200 0 0 {name=CW43}
C {lab_pin.sym} 480 4200 0 0 {name=l377 lab=nq4}
C {sym/cwire.sym} 560 4200 0 0 {name=CW44}
C {lab_pin.sym} 560 4200 0 0 {name=l378 lab=nq5}
C {sym/cwire.sym} 640 4200 0 0 {name=CW45}
C {lab_pin.sym} 640 4200 0 0 {name=l379 lab=nq6}
C {sym/cwire.sym} 720 4200 0 0 {name=CW46}
C {lab_pin.sym} 720 4200 0 0 {name=l380 lab=nr1}
C {sym/cwire.sym} 800 4200 0 0 {name=CW47}
C {lab_pin.sym} 800 4200 0 0 {name=l381 lab=nr2}
C {sym/cwire.sym} 880 4200 0 0 {name=CW48}
C {lab_pin.sym} 880 4200 0 0 {name=l382 lab=nr3}
C {sym/cwire.sym} 0 4280 0 0 {name=CW49}
C {lab_pin.sym} 0 4280 0 0 {name=l383 lab=nr4}
C {sym/cwire.sym} 80 4280 0 0 {name=CW50}
C {lab_pin.sym} 80 4280 0 0 {name=l384 lab=pa}
C {sym/cwire.sym} 160 4280 0 0 {name=CW51}
C {lab_pin.sym} 160 4280 0 0 {name=l385 lab=pb}
C {sym/cwire.sym} 240 4280 0 0 {name=CW52}
C {lab_pin.sym} 240 4280 0 0 {name=l386 lab=pr}
C {sym/cwire.sym} 320 4280 0 0 {name=CW53}
C {lab_pin.sym} 320 4280 0 0 {name=l387 lab=pre1}
C {sym/cwire.sym} 400 4280 0 0 {name=CW54}
C {lab_pin.sym} 400 4280 0 0 {name=l388 lab=pre1b}
C {sym/cwire.sym} 480 4280 0 0 {name=CW55}
C {lab_pin.sym} 480 4280 0 0 {name=l389 lab=preb}
C {sym/cwire.sym} 560 4280 0 0 {name=CW56}
C {lab_pin.sym} 560 4280 0 0 {name=l390 lab=pred}
C {sym/cwire.sym} 640 4280 0 0 {name=CW57}
C {lab_pin.sym} 640 4280 0 0 {name=l391 lab=predb}
C {sym/cwire.sym} 720 4280 0 0 {name=CW58}
C {lab_pin.sym} 720 4280 0 0 {name=l392 lab=rh}
C {sym/cwire.sym} 800 4280 0 0 {name=CW59}
C {lab_pin.sym} 800 4280 0 0 {name=l393 lab=rm}
C {sym/cwire.sym} 880 4280 0 0 {name=CW60}
C {lab_pin.sym} 880 4280 0 0 {name=l394 lab=rma}
C {sym/cwire.sym} 0 4360 0 0 {name=CW61}
C {lab_pin.sym} 0 4360 0 0 {name=l395 lab=rmb}
C {sym/cwire.sym} 80 4360 0 0 {name=CW62}
C {lab_pin.sym} 80 4360 0 0 {name=l396 lab=rnd}
C {sym/cwire.sym} 160 4360 0 0 {name=CW63}
C {lab_pin.sym} 160 4360 0 0 {name=l397 lab=rnx}
C {sym/cwire.sym} 240 4360 0 0 {name=CW64}
C {lab_pin.sym} 240 4360 0 0 {name=l398 lab=rpa}
C {sym/cwire.sym} 320 4360 0 0 {name=CW65}
C {lab_pin.sym} 320 4360 0 0 {name=l399 lab=rpb}
C {sym/cwire.sym} 400 4360 0 0 {name=CW66}
C {lab_pin.sym} 400 4360 0 0 {name=l400 lab=rr}
C {sym/cwire.sym} 480 4360 0 0 {name=CW67}
C {lab_pin.sym} 480 4360 0 0 {name=l401 lab=sn}
C {sym/cwire.sym} 560 4360 0 0 {name=CW68}
C {lab_pin.sym} 560 4360 0 0 {name=l402 lab=sp}
C {sym/cwire.sym} 640 4360 0 0 {name=CW69}
C {lab_pin.sym} 640 4360 0 0 {name=l403 lab=tn}
C {sym/cwire.sym} 720 4360 0 0 {name=CW70}
C {lab_pin.sym} 720 4360 0 0 {name=l404 lab=tp}
C {sym/cwire.sym} 800 4360 0 0 {name=CW71}
C {lab_pin.sym} 800 4360 0 0 {name=l405 lab=vbp}
C {sym/cwire.sym} 880 4360 0 0 {name=CW72}
C {lab_pin.sym} 880 4360 0 0 {name=l406 lab=x}
C {sym/cwire.sym} 0 4440 0 0 {name=CW73}
C {lab_pin.sym} 0 4440 0 0 {name=l407 lab=xc}
C {sym/cwire.sym} 80 4440 0 0 {name=CW74}
C {lab_pin.sym} 80 4440 0 0 {name=l408 lab=xh}

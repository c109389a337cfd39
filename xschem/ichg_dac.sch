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
T {every second middle tied towards VDD while the stack is off, for the cold operating point} 2000 620 0 0 0.15 0.15 {}
T {four in series; gate switched because TRIM is static} 40 450 0 0 0.15 0.15 {}
C {sym/nfet.sym} 540 400 0 0 {name=NG0N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 370 0 1 {name=l9 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 520 400 0 0 {name=l10 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 560 430 0 1 {name=l11 sig_type=std_logic lab=g0}
C {lab_pin.sym} 560 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 2000 400 0 0 {name=NU01 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2020 430 0 1 {name=l186 sig_type=std_logic lab=u0}
C {lab_pin.sym} 1980 400 0 0 {name=l187 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2020 370 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 400 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2220 400 0 0 {name=NU02 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2240 430 0 1 {name=l190 sig_type=std_logic lab=u0m2}
C {lab_pin.sym} 2200 400 0 0 {name=l191 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2240 370 0 1 {name=l192 sig_type=std_logic lab=u0}
C {lab_pin.sym} 2240 400 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2440 400 0 0 {name=NU03 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2460 430 0 1 {name=l194 sig_type=std_logic lab=u0m3}
C {lab_pin.sym} 2420 400 0 0 {name=l195 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2460 370 0 1 {name=l196 sig_type=std_logic lab=u0m2}
C {lab_pin.sym} 2460 400 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2660 400 0 0 {name=NU04 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2680 430 0 1 {name=l198 sig_type=std_logic lab=ICH}
C {lab_pin.sym} 2640 400 0 0 {name=l199 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2680 370 0 1 {name=l200 sig_type=std_logic lab=u0m3}
C {lab_pin.sym} 2680 400 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 2220 550 0 0 {name=NU0T2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2240 520 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 550 0 0 {name=l203 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2240 580 0 1 {name=l204 sig_type=std_logic lab=u0m2}
C {lab_pin.sym} 2240 550 0 1 {name=l205 sig_type=std_logic lab=VSS}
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
T {four in series} 40 850 0 0 0.15 0.15 {}
C {sym/nfet.sym} 540 800 0 0 {name=NG1N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 770 0 1 {name=l37 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 520 800 0 0 {name=l38 sig_type=std_logic lab=TRIM[1]}
C {lab_pin.sym} 560 830 0 1 {name=l39 sig_type=std_logic lab=g1}
C {lab_pin.sym} 560 800 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 2000 800 0 0 {name=NU11 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2020 830 0 1 {name=l206 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1980 800 0 0 {name=l207 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 770 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 800 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2220 800 0 0 {name=NU12 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2240 830 0 1 {name=l210 sig_type=std_logic lab=u1m2}
C {lab_pin.sym} 2200 800 0 0 {name=l211 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2240 770 0 1 {name=l212 sig_type=std_logic lab=u1}
C {lab_pin.sym} 2240 800 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2440 800 0 0 {name=NU13 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2460 830 0 1 {name=l214 sig_type=std_logic lab=u1m3}
C {lab_pin.sym} 2420 800 0 0 {name=l215 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2460 770 0 1 {name=l216 sig_type=std_logic lab=u1m2}
C {lab_pin.sym} 2460 800 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2660 800 0 0 {name=NU14 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2680 830 0 1 {name=l218 sig_type=std_logic lab=ICH}
C {lab_pin.sym} 2640 800 0 0 {name=l219 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2680 770 0 1 {name=l220 sig_type=std_logic lab=u1m3}
C {lab_pin.sym} 2680 800 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 2220 950 0 0 {name=NU1T2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2240 920 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 950 0 0 {name=l223 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2240 980 0 1 {name=l224 sig_type=std_logic lab=u1m2}
C {lab_pin.sym} 2240 950 0 1 {name=l225 sig_type=std_logic lab=VSS}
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
T {four in series} 40 1250 0 0 0.15 0.15 {}
C {sym/nfet.sym} 540 1200 0 0 {name=NG2N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 1170 0 1 {name=l65 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 520 1200 0 0 {name=l66 sig_type=std_logic lab=TRIM[2]}
C {lab_pin.sym} 560 1230 0 1 {name=l67 sig_type=std_logic lab=g2}
C {lab_pin.sym} 560 1200 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 2000 1200 0 0 {name=NU21 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2020 1230 0 1 {name=l226 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1980 1200 0 0 {name=l227 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2020 1170 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1200 0 1 {name=l229 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2220 1200 0 0 {name=NU22 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2240 1230 0 1 {name=l230 sig_type=std_logic lab=u2m2}
C {lab_pin.sym} 2200 1200 0 0 {name=l231 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2240 1170 0 1 {name=l232 sig_type=std_logic lab=u2}
C {lab_pin.sym} 2240 1200 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2440 1200 0 0 {name=NU23 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2460 1230 0 1 {name=l234 sig_type=std_logic lab=u2m3}
C {lab_pin.sym} 2420 1200 0 0 {name=l235 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2460 1170 0 1 {name=l236 sig_type=std_logic lab=u2m2}
C {lab_pin.sym} 2460 1200 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2660 1200 0 0 {name=NU24 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2680 1230 0 1 {name=l238 sig_type=std_logic lab=ICH}
C {lab_pin.sym} 2640 1200 0 0 {name=l239 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2680 1170 0 1 {name=l240 sig_type=std_logic lab=u2m3}
C {lab_pin.sym} 2680 1200 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 2220 1350 0 0 {name=NU2T2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2240 1320 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 1350 0 0 {name=l243 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2240 1380 0 1 {name=l244 sig_type=std_logic lab=u2m2}
C {lab_pin.sym} 2240 1350 0 1 {name=l245 sig_type=std_logic lab=VSS}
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
T {four in series} 40 1650 0 0 0.15 0.15 {}
C {sym/nfet.sym} 540 1600 0 0 {name=NG3N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 1570 0 1 {name=l93 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 520 1600 0 0 {name=l94 sig_type=std_logic lab=TRIM[3]}
C {lab_pin.sym} 560 1630 0 1 {name=l95 sig_type=std_logic lab=g3}
C {lab_pin.sym} 560 1600 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 2000 1600 0 0 {name=NU31 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2020 1630 0 1 {name=l246 sig_type=std_logic lab=u3}
C {lab_pin.sym} 1980 1600 0 0 {name=l247 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2020 1570 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1600 0 1 {name=l249 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2220 1600 0 0 {name=NU32 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2240 1630 0 1 {name=l250 sig_type=std_logic lab=u3m2}
C {lab_pin.sym} 2200 1600 0 0 {name=l251 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2240 1570 0 1 {name=l252 sig_type=std_logic lab=u3}
C {lab_pin.sym} 2240 1600 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2440 1600 0 0 {name=NU33 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2460 1630 0 1 {name=l254 sig_type=std_logic lab=u3m3}
C {lab_pin.sym} 2420 1600 0 0 {name=l255 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2460 1570 0 1 {name=l256 sig_type=std_logic lab=u3m2}
C {lab_pin.sym} 2460 1600 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2660 1600 0 0 {name=NU34 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2680 1630 0 1 {name=l258 sig_type=std_logic lab=ICH}
C {lab_pin.sym} 2640 1600 0 0 {name=l259 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2680 1570 0 1 {name=l260 sig_type=std_logic lab=u3m3}
C {lab_pin.sym} 2680 1600 0 1 {name=l261 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 2220 1750 0 0 {name=NU3T2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2240 1720 0 1 {name=l262 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 1750 0 0 {name=l263 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2240 1780 0 1 {name=l264 sig_type=std_logic lab=u3m2}
C {lab_pin.sym} 2240 1750 0 1 {name=l265 sig_type=std_logic lab=VSS}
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
T {twelve in series, as the servo's mirror, for matching} 40 2050 0 0 0.15 0.15 {}
C {sym/nfet.sym} 540 2000 0 0 {name=NG4N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 1970 0 1 {name=l121 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 520 2000 0 0 {name=l122 sig_type=std_logic lab=TRIM[4]}
C {lab_pin.sym} 560 2030 0 1 {name=l123 sig_type=std_logic lab=g4}
C {lab_pin.sym} 560 2000 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sym/pfet.sym} 2000 2000 0 0 {name=NU41 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 2020 2030 0 1 {name=l266 sig_type=std_logic lab=u4}
C {lab_pin.sym} 1980 2000 0 0 {name=l267 sig_type=std_logic lab=g4}
C {lab_pin.sym} 2020 1970 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 2000 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2220 2000 0 0 {name=NU42 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 2240 2030 0 1 {name=l270 sig_type=std_logic lab=u4m2}
C {lab_pin.sym} 2200 2000 0 0 {name=l271 sig_type=std_logic lab=g4}
C {lab_pin.sym} 2240 1970 0 1 {name=l272 sig_type=std_logic lab=u4}
C {lab_pin.sym} 2240 2000 0 1 {name=l273 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2440 2000 0 0 {name=NU43 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 2460 2030 0 1 {name=l274 sig_type=std_logic lab=u4m3}
C {lab_pin.sym} 2420 2000 0 0 {name=l275 sig_type=std_logic lab=g4}
C {lab_pin.sym} 2460 1970 0 1 {name=l276 sig_type=std_logic lab=u4m2}
C {lab_pin.sym} 2460 2000 0 1 {name=l277 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2660 2000 0 0 {name=NU44 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 2680 2030 0 1 {name=l278 sig_type=std_logic lab=u4m4}
C {lab_pin.sym} 2640 2000 0 0 {name=l279 sig_type=std_logic lab=g4}
C {lab_pin.sym} 2680 1970 0 1 {name=l280 sig_type=std_logic lab=u4m3}
C {lab_pin.sym} 2680 2000 0 1 {name=l281 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2880 2000 0 0 {name=NU45 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 2900 2030 0 1 {name=l282 sig_type=std_logic lab=u4m5}
C {lab_pin.sym} 2860 2000 0 0 {name=l283 sig_type=std_logic lab=g4}
C {lab_pin.sym} 2900 1970 0 1 {name=l284 sig_type=std_logic lab=u4m4}
C {lab_pin.sym} 2900 2000 0 1 {name=l285 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 3100 2000 0 0 {name=NU46 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 3120 2030 0 1 {name=l286 sig_type=std_logic lab=u4m6}
C {lab_pin.sym} 3080 2000 0 0 {name=l287 sig_type=std_logic lab=g4}
C {lab_pin.sym} 3120 1970 0 1 {name=l288 sig_type=std_logic lab=u4m5}
C {lab_pin.sym} 3120 2000 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 3320 2000 0 0 {name=NU47 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 3340 2030 0 1 {name=l290 sig_type=std_logic lab=u4m7}
C {lab_pin.sym} 3300 2000 0 0 {name=l291 sig_type=std_logic lab=g4}
C {lab_pin.sym} 3340 1970 0 1 {name=l292 sig_type=std_logic lab=u4m6}
C {lab_pin.sym} 3340 2000 0 1 {name=l293 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 3540 2000 0 0 {name=NU48 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 3560 2030 0 1 {name=l294 sig_type=std_logic lab=u4m8}
C {lab_pin.sym} 3520 2000 0 0 {name=l295 sig_type=std_logic lab=g4}
C {lab_pin.sym} 3560 1970 0 1 {name=l296 sig_type=std_logic lab=u4m7}
C {lab_pin.sym} 3560 2000 0 1 {name=l297 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 3760 2000 0 0 {name=NU49 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 3780 2030 0 1 {name=l298 sig_type=std_logic lab=u4m9}
C {lab_pin.sym} 3740 2000 0 0 {name=l299 sig_type=std_logic lab=g4}
C {lab_pin.sym} 3780 1970 0 1 {name=l300 sig_type=std_logic lab=u4m8}
C {lab_pin.sym} 3780 2000 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 3980 2000 0 0 {name=NU410 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 4000 2030 0 1 {name=l302 sig_type=std_logic lab=u4m10}
C {lab_pin.sym} 3960 2000 0 0 {name=l303 sig_type=std_logic lab=g4}
C {lab_pin.sym} 4000 1970 0 1 {name=l304 sig_type=std_logic lab=u4m9}
C {lab_pin.sym} 4000 2000 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 4200 2000 0 0 {name=NU411 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 4220 2030 0 1 {name=l306 sig_type=std_logic lab=u4m11}
C {lab_pin.sym} 4180 2000 0 0 {name=l307 sig_type=std_logic lab=g4}
C {lab_pin.sym} 4220 1970 0 1 {name=l308 sig_type=std_logic lab=u4m10}
C {lab_pin.sym} 4220 2000 0 1 {name=l309 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 4420 2000 0 0 {name=NU412 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 4440 2030 0 1 {name=l310 sig_type=std_logic lab=ICH}
C {lab_pin.sym} 4400 2000 0 0 {name=l311 sig_type=std_logic lab=g4}
C {lab_pin.sym} 4440 1970 0 1 {name=l312 sig_type=std_logic lab=u4m11}
C {lab_pin.sym} 4440 2000 0 1 {name=l313 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 2220 2150 0 0 {name=NU4T2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2240 2120 0 1 {name=l314 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 2150 0 0 {name=l315 sig_type=std_logic lab=g4}
C {lab_pin.sym} 2240 2180 0 1 {name=l316 sig_type=std_logic lab=u4m2}
C {lab_pin.sym} 2240 2150 0 1 {name=l317 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 2660 2150 0 0 {name=NU4T4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2680 2120 0 1 {name=l318 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 2150 0 0 {name=l319 sig_type=std_logic lab=g4}
C {lab_pin.sym} 2680 2180 0 1 {name=l320 sig_type=std_logic lab=u4m4}
C {lab_pin.sym} 2680 2150 0 1 {name=l321 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 3100 2150 0 0 {name=NU4T6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3120 2120 0 1 {name=l322 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3080 2150 0 0 {name=l323 sig_type=std_logic lab=g4}
C {lab_pin.sym} 3120 2180 0 1 {name=l324 sig_type=std_logic lab=u4m6}
C {lab_pin.sym} 3120 2150 0 1 {name=l325 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 3540 2150 0 0 {name=NU4T8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3560 2120 0 1 {name=l326 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 2150 0 0 {name=l327 sig_type=std_logic lab=g4}
C {lab_pin.sym} 3560 2180 0 1 {name=l328 sig_type=std_logic lab=u4m8}
C {lab_pin.sym} 3560 2150 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {sym/nfet.sym} 3980 2150 0 0 {name=NU4T10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4000 2120 0 1 {name=l330 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3960 2150 0 0 {name=l331 sig_type=std_logic lab=g4}
C {lab_pin.sym} 4000 2180 0 1 {name=l332 sig_type=std_logic lab=u4m10}
C {lab_pin.sym} 4000 2150 0 1 {name=l333 sig_type=std_logic lab=VSS}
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
T {always on, steered so VBC sees no kick} 40 2450 0 0 0.15 0.15 {}
C {sym/pfet.sym} 540 2400 0 0 {name=NSW1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 2430 0 1 {name=l149 sig_type=std_logic lab=ICH}
C {lab_pin.sym} 520 2400 0 0 {name=l150 sig_type=std_logic lab=syb}
C {lab_pin.sym} 560 2370 0 1 {name=l151 sig_type=std_logic lab=sy}
C {lab_pin.sym} 560 2400 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2000 2400 0 0 {name=NUS1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2020 2430 0 1 {name=l334 sig_type=std_logic lab=us}
C {lab_pin.sym} 1980 2400 0 0 {name=l335 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2020 2370 0 1 {name=l336 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 2400 0 1 {name=l337 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2220 2400 0 0 {name=NUS2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2240 2430 0 1 {name=l338 sig_type=std_logic lab=usm2}
C {lab_pin.sym} 2200 2400 0 0 {name=l339 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2240 2370 0 1 {name=l340 sig_type=std_logic lab=us}
C {lab_pin.sym} 2240 2400 0 1 {name=l341 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2440 2400 0 0 {name=NUS3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2460 2430 0 1 {name=l342 sig_type=std_logic lab=usm3}
C {lab_pin.sym} 2420 2400 0 0 {name=l343 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2460 2370 0 1 {name=l344 sig_type=std_logic lab=usm2}
C {lab_pin.sym} 2460 2400 0 1 {name=l345 sig_type=std_logic lab=VDD}
C {sym/pfet.sym} 2660 2400 0 0 {name=NUS4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2680 2430 0 1 {name=l346 sig_type=std_logic lab=sy}
C {lab_pin.sym} 2640 2400 0 0 {name=l347 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2680 2370 0 1 {name=l348 sig_type=std_logic lab=usm3}
C {lab_pin.sym} 2680 2400 0 1 {name=l349 sig_type=std_logic lab=VDD}
C {sym/nfet.sym} 2220 2550 0 0 {name=NUST2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2240 2520 0 1 {name=l350 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 2550 0 0 {name=l351 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2240 2580 0 1 {name=l352 sig_type=std_logic lab=usm2}
C {lab_pin.sym} 2240 2550 0 1 {name=l353 sig_type=std_logic lab=VSS}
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
C {sym/cap.sym} 1420 2400 0 0 {name=CD value=0.22p}
C {lab_pin.sym} 1420 2370 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2430 0 1 {name=l166 sig_type=std_logic lab=VBC}
T {last filter section ends here, with bit 4's 75 fF of gates; 0.2p in all left 0.05 % ripple at ff} 1360 2450 0 0 0.15 0.15 {}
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
C {sym/cwire.sym} 100 3200 0 0 {name=CW18}
C {lab_pin.sym} 100 3200 0 1 {name=l354 sig_type=std_logic lab=u0m2}
C {sym/cwire.sym} 320 3200 0 0 {name=CW19}
C {lab_pin.sym} 320 3200 0 1 {name=l355 sig_type=std_logic lab=u0m3}
C {sym/cwire.sym} 540 3200 0 0 {name=CW20}
C {lab_pin.sym} 540 3200 0 1 {name=l356 sig_type=std_logic lab=u1m2}
C {sym/cwire.sym} 760 3200 0 0 {name=CW21}
C {lab_pin.sym} 760 3200 0 1 {name=l357 sig_type=std_logic lab=u1m3}
C {sym/cwire.sym} 980 3200 0 0 {name=CW22}
C {lab_pin.sym} 980 3200 0 1 {name=l358 sig_type=std_logic lab=u2m2}
C {sym/cwire.sym} 1200 3200 0 0 {name=CW23}
C {lab_pin.sym} 1200 3200 0 1 {name=l359 sig_type=std_logic lab=u2m3}
C {sym/cwire.sym} 1420 3200 0 0 {name=CW24}
C {lab_pin.sym} 1420 3200 0 1 {name=l360 sig_type=std_logic lab=u3m2}
C {sym/cwire.sym} 1640 3200 0 0 {name=CW25}
C {lab_pin.sym} 1640 3200 0 1 {name=l361 sig_type=std_logic lab=u3m3}
C {sym/cwire.sym} 1860 3200 0 0 {name=CW26}
C {lab_pin.sym} 1860 3200 0 1 {name=l362 sig_type=std_logic lab=u4m2}
C {sym/cwire.sym} 2080 3200 0 0 {name=CW27}
C {lab_pin.sym} 2080 3200 0 1 {name=l363 sig_type=std_logic lab=u4m3}
C {sym/cwire.sym} 100 3300 0 0 {name=CW28}
C {lab_pin.sym} 100 3300 0 1 {name=l364 sig_type=std_logic lab=u4m4}
C {sym/cwire.sym} 320 3300 0 0 {name=CW29}
C {lab_pin.sym} 320 3300 0 1 {name=l365 sig_type=std_logic lab=u4m5}
C {sym/cwire.sym} 540 3300 0 0 {name=CW30}
C {lab_pin.sym} 540 3300 0 1 {name=l366 sig_type=std_logic lab=u4m6}
C {sym/cwire.sym} 760 3300 0 0 {name=CW31}
C {lab_pin.sym} 760 3300 0 1 {name=l367 sig_type=std_logic lab=u4m7}
C {sym/cwire.sym} 980 3300 0 0 {name=CW32}
C {lab_pin.sym} 980 3300 0 1 {name=l368 sig_type=std_logic lab=u4m8}
C {sym/cwire.sym} 1200 3300 0 0 {name=CW33}
C {lab_pin.sym} 1200 3300 0 1 {name=l369 sig_type=std_logic lab=u4m9}
C {sym/cwire.sym} 1420 3300 0 0 {name=CW34}
C {lab_pin.sym} 1420 3300 0 1 {name=l370 sig_type=std_logic lab=u4m10}
C {sym/cwire.sym} 1640 3300 0 0 {name=CW35}
C {lab_pin.sym} 1640 3300 0 1 {name=l371 sig_type=std_logic lab=u4m11}
C {sym/cwire.sym} 1860 3300 0 0 {name=CW36}
C {lab_pin.sym} 1860 3300 0 1 {name=l372 sig_type=std_logic lab=usm2}
C {sym/cwire.sym} 2080 3300 0 0 {name=CW37}
C {lab_pin.sym} 2080 3300 0 1 {name=l373 sig_type=std_logic lab=usm3}

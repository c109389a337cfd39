* divider: presc23 and the program and swallow counters
.subckt divider VDD VSS CK P3 P2 P1 P0 S EN DIV
xpre VDD VSS CK mc ckp presc23
xcount VDD VSS ckp P3 P2 P1 P0 S EN mc DIV divps
cw1 ckp VSS {cwire*cscale}
cw2 mc VSS {cwire*cscale}
.ends divider

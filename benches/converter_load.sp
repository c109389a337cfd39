* input of the reworked ota as the holds' load
.subckt ota_input VDD VSS INP INN VBN
* the ota's own tail bias: vbp from VBN, 80-fin pmos and 20-fin nmos tail stacks
NB1 vbp VBN bn VSS nmos_lvt l=20n nfin=4
NB2 bn VBN VSS VSS nmos_lvt l=20n nfin=4
NB3 bp vbp VDD VDD pmos_lvt l=20n nfin=16
NB4 vbp vbp bp VDD pmos_lvt l=20n nfin=16
NT1 tp vbp VDD VDD pmos_lvt l=20n nfin=80
NT2 sp vbp tp VDD pmos_lvt l=20n nfin=80
NT3 tn VBN VSS VSS nmos_lvt l=20n nfin=20
NT4 sn VBN tn VSS nmos_lvt l=20n nfin=20
* complementary input pair, one 512-fin device a side and polarity
NPA pdx INP sp VDD pmos_lvt l=20n nfin=512
NPB pdd INN sp VDD pmos_lvt l=20n nfin=512
NNA ndx INP sn VSS nmos_lvt l=20n nfin=512
NNB ndd INN sn VSS nmos_lvt l=20n nfin=512
* diode loads hold the drains near the ota's own first-stage levels
NLPX pdx pdx VSS VSS nmos_lvt l=20n nfin=8
NLPD pdd pdd VSS VSS nmos_lvt l=20n nfin=8
NLNX ndx ndx VDD VDD pmos_lvt l=20n nfin=8
NLND ndd ndd VDD VDD pmos_lvt l=20n nfin=8
CW1 vbp VSS {cwire*cscale}
CW2 bn VSS {cwire*cscale}
CW3 bp VSS {cwire*cscale}
CW4 tp VSS {cwire*cscale}
CW5 sp VSS {cwire*cscale}
CW6 tn VSS {cwire*cscale}
CW7 sn VSS {cwire*cscale}
CW8 pdx VSS {cwire*cscale}
CW9 pdd VSS {cwire*cscale}
CW10 ndx VSS {cwire*cscale}
CW11 ndd VSS {cwire*cscale}
.ends

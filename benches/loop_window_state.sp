* celfvc window comparator in reset with REF high, as the loop decks start, VCTRL from a level
* the script holds the four latches at a decision taken inside the window

vdd vdd 0 {vdd}
vrefsrc refsrc 0 {vdd}
rref refsrc ref {1k*rscale}
cwref ref 0 {cwire*cscale}
ven ens 0 0
xen 0 vdd ens en INVx1_ASAP7_75t_L
vvctrl vctrl 0 {vctrl}

xwindow vdd 0 ref en vctrl vc_high vc_low vc_window
cwhigh vc_high 0 {cwire*cscale}
cwlow vc_low 0 {cwire*cscale}
xhighin 0 vdd vc_high vc_high_in INVx1_ASAP7_75t_L
xlowin 0 vdd vc_low vc_low_in INVx1_ASAP7_75t_L

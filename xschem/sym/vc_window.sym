v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=REF dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=EN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VCTRL dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=HIGH dir=out}
B 5 77.5 17.5 82.5 22.5 {name=LOW dir=out}
T {@name} -55 -95 0 0 0.2 0.2 {}
T {vc_window} -40 -5 0 0 0.2 0.2 {}
T {REF} -55 -47 0 0 0.15 0.15 {}
T {EN} -55 -17 0 0 0.15 0.15 {}
T {VCTRL} -55 13 0 0 0.15 0.15 {}
T {HIGH} 25 -27 0 0 0.15 0.15 {}
T {LOW} 30 13 0 0 0.15 0.15 {}

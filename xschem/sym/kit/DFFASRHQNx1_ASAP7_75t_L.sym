v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist DFFASRHQNx1_ASAP7_75t_L"
template="name=X1"}
V {}
S {}
E {}
L 4 -30 -70 30 -70 {}
L 4 -30 70 30 70 {}
L 4 -30 -70 -30 70 {}
L 4 30 -70 30 70 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VSS dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VDD dir=inout}
B 5 -42.5 -32.5 -37.5 -27.5 {name=CLK dir=in}
B 5 -42.5 -12.5 -37.5 -7.5 {name=D dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=RESETN dir=in}
B 5 -42.5 27.5 -37.5 32.5 {name=SETN dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=QN dir=out}
T {CLK} -36 -34 0 0 0.1 0.1 {}
T {D} -36 -14 0 0 0.1 0.1 {}
T {RESETN} -36 6 0 0 0.1 0.1 {}
T {SETN} -36 26 0 0 0.1 0.1 {}
T {QN} 20 -4 0 0 0.1 0.1 {}
T {@name} -25 -65 0 0 0.12 0.12 {}
T {DFFASRHQNx1} -25 55 0 0 0.12 0.12 {}

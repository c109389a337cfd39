v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist INVxp33_ASAP7_75t_L"
template="name=X1"}
V {}
S {}
E {}
L 4 -20 0 -10 0 {}
L 4 20 0 30 0 {}
L 4 -10 -10 -10 10 {}
L 4 -10 -10 15 0 {}
L 4 -10 10 15 0 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=VSS dir=inout}
B 5 -2.5 17.5 2.5 22.5 {name=VDD dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=A dir=in}
B 5 27.5 -2.5 32.5 2.5 {name=Y dir=out}
T {@name} -10 -25 0 0 0.15 0.15 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist NAND2xp5_ASAP7_75t_L"
template="name=X1"}
V {}
S {}
E {}
L 4 -30 -50 30 -50 {}
L 4 -30 50 30 50 {}
L 4 -30 -50 -30 50 {}
L 4 30 -50 30 50 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VSS dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VDD dir=inout}
B 5 -42.5 -12.5 -37.5 -7.5 {name=A dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=B dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
T {A} -36 -14 0 0 0.1 0.1 {}
T {B} -36 6 0 0 0.1 0.1 {}
T {Y} 20 -4 0 0 0.1 0.1 {}
T {@name} -25 -45 0 0 0.12 0.12 {}
T {NAND2xp5} -25 35 0 0 0.12 0.12 {}

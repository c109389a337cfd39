v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist NOR4xp25_ASAP7_75t_L"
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
B 5 -42.5 -32.5 -37.5 -27.5 {name=D dir=in}
B 5 -42.5 -12.5 -37.5 -7.5 {name=C dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=B dir=in}
B 5 -42.5 27.5 -37.5 32.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
T {D} -36 -34 0 0 0.1 0.1 {}
T {C} -36 -14 0 0 0.1 0.1 {}
T {B} -36 6 0 0 0.1 0.1 {}
T {A} -36 26 0 0 0.1 0.1 {}
T {Y} 20 -4 0 0 0.1 0.1 {}
T {@name} -25 -65 0 0 0.12 0.12 {}
T {NOR4xp25} -25 55 0 0 0.12 0.12 {}

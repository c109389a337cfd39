v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist NOR3xp33_ASAP7_75t_L"
template="name=X1"}
V {}
S {}
E {}
L 4 -30 -60 30 -60 {}
L 4 -30 60 30 60 {}
L 4 -30 -60 -30 60 {}
L 4 30 -60 30 60 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VSS dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VDD dir=inout}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=B dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=C dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
T {A} -36 -24 0 0 0.1 0.1 {}
T {B} -36 -4 0 0 0.1 0.1 {}
T {C} -36 16 0 0 0.1 0.1 {}
T {Y} 20 -4 0 0 0.1 0.1 {}
T {@name} -25 -55 0 0 0.12 0.12 {}
T {NOR3xp33} -25 45 0 0 0.12 0.12 {}

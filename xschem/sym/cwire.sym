v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist VSS \{cwire*cscale\}"
template="name=CW1"}
V {}
S {}
E {}
L 4 0 0 0 10 {}
L 4 -5 10 5 10 {}
L 4 -3 13 3 13 {}
B 5 -2.5 -2.5 2.5 2.5 {name=n dir=inout}
T {@name} 6 0 0 0 0.12 0.12 {}

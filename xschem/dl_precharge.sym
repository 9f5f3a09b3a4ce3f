v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=bl dir=inout}
L 4 -80 -40 -60 -40 {}
T {bl} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=blb dir=inout}
L 4 -80 -20 -60 -20 {}
T {blb} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=pre_n dir=in}
L 4 80 -40 60 -40 {}
T {pre_n} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vdd dir=inout}
L 4 80 -20 60 -20 {}
T {vdd} 55 -26 0 1 0.2 0.2 {}
T {@symname} -40 65 0 0 0.25 0.25 {}
T {@name} -40 -80 0 0 0.2 0.2 {}

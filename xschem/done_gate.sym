v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 40 60 40 {}
L 4 -60 -20 -60 40 {}
L 4 60 -20 60 40 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 45 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=in}
L 4 -80 0 -60 0 {}
T {a} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=b dir=in}
L 4 -80 20 -60 20 {}
T {b} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
L 4 60 0 80 0 {}
T {y} 55 -6 0 1 0.15 0.15 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=vdd dir=inout}
L 4 -20 -40 -20 -20 {}
T {vdd} -15 -38 0 0 0.15 0.15 {}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
L 4 20 40 20 60 {}
T {vss} 25 44 0 0 0.15 0.15 {}

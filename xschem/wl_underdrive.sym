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
L 4 -60 80 60 80 {}
L 4 -60 -20 -60 80 {}
L 4 60 -20 60 80 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 85 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=rd dir=in}
L 4 -80 0 -60 0 {}
T {rd} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=code0 dir=in}
L 4 -80 20 -60 20 {}
T {code0} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=code1 dir=in}
L 4 -80 40 -60 40 {}
T {code1} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=code2 dir=in}
L 4 -80 60 -60 60 {}
T {code2} -55 54 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vwl dir=inout}
L 4 60 0 80 0 {}
T {vwl} 55 -6 0 1 0.15 0.15 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=vdd dir=inout}
L 4 -20 -40 -20 -20 {}
T {vdd} -15 -38 0 0 0.15 0.15 {}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
L 4 20 80 20 100 {}
T {vss} 25 84 0 0 0.15 0.15 {}

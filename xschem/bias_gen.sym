v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vbn dir=inout}
T {vbn} 55 -46 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vbp dir=inout}
T {vbp} 55 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vmix dir=inout}
T {vmix} 55 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vcmi dir=inout}
T {vcmi} 55 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vbb dir=inout}
T {vbb} 55 34 0 1 0.15 0.15 {}
L 4 -20 -60 -20 -80 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
T {vdd} -30 -56 0 0 0.15 0.15 {}
L 4 20 60 20 80 {}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
T {vss} 10 44 0 0 0.15 0.15 {}
T {@symname} 0 -8 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -30 60 -30 60 30 -60 30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=lo_in_p dir=inout}
T {lo_in_p} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=lo_in_n dir=inout}
T {lo_in_n} -55 4 0 0 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=lo_p dir=inout}
T {lo_p} 55 -16 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=lo_n dir=inout}
T {lo_n} 55 4 0 1 0.15 0.15 {}
L 4 -20 -30 -20 -50 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vdd dir=inout}
T {vdd} -30 -26 0 0 0.15 0.15 {}
L 4 20 30 20 50 {}
B 5 17.5 47.5 22.5 52.5 {name=vss dir=inout}
T {vss} 10 14 0 0 0.15 0.15 {}
L 4 40 30 40 50 {}
B 5 37.5 47.5 42.5 52.5 {name=ground dir=inout}
T {ground} 30 14 0 0 0.15 0.15 {}
T {@symname} 0 -8 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -50 0 0 0.2 0.2 {hcenter=true}

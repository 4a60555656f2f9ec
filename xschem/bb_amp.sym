v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=in_p dir=inout}
T {in_p} -55 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=in_n dir=inout}
T {in_n} -55 -16 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=out_p dir=inout}
T {out_p} 55 -36 0 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=out_n dir=inout}
T {out_n} 55 -16 0 1 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vcmi dir=inout}
T {vcmi} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vbb dir=inout}
T {vbb} -55 24 0 0 0.15 0.15 {}
L 4 -20 -50 -20 -70 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=vdd dir=inout}
T {vdd} -30 -46 0 0 0.15 0.15 {}
L 4 20 50 20 70 {}
B 5 17.5 67.5 22.5 72.5 {name=vss dir=inout}
T {vss} 10 34 0 0 0.15 0.15 {}
T {@symname} 0 -8 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -70 0 0 0.2 0.2 {hcenter=true}

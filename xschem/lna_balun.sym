v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rfin dir=inout}
T {rfin} -55 -26 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out_p dir=inout}
T {out_p} 55 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out_n dir=inout}
T {out_n} 55 -6 0 1 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbn dir=inout}
T {vbn} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vbp dir=inout}
T {vbp} -55 14 0 0 0.15 0.15 {}
L 4 -20 -40 -20 -60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
T {vdd} -30 -36 0 0 0.15 0.15 {}
L 4 20 40 20 60 {}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
T {vss} 10 24 0 0 0.15 0.15 {}
T {@symname} 0 -8 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -60 0 0 0.2 0.2 {hcenter=true}

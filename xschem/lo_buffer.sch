v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO buffer} -400 -560 0 0 0.5 0.5 {}
C {iopin.sym} -380 -420 0 0 {name=p1 lab=lo_in_p}
C {iopin.sym} -380 -380 0 0 {name=p2 lab=lo_in_n}
C {iopin.sym} -380 -340 0 0 {name=p3 lab=lo_p}
C {iopin.sym} -380 -300 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -380 -260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -380 -220 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -240 0 0 {name=l2 lab=lo_in_p}
C {lab_pin.sym} 20 -210 0 1 {name=l3 lab=mid_p}
C {lab_pin.sym} 20 -240 0 1 {name=l4 lab=vdd}
T {P/N 2.5 puts the crossing at mid-supply} 110 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=mid_p}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=lo_in_p}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
T {45 fF input on the 200 ohm source} 110 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -240 0 0 {name=M3 l=0.13u w=38u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -240 0 0 {name=l10 lab=mid_p}
C {lab_pin.sym} 520 -210 0 1 {name=l11 lab=lo_p}
C {lab_pin.sym} 520 -240 0 1 {name=l12 lab=vdd}
T {rise 35 ps at slow_hot} 610 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M4 l=0.13u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l13 lab=lo_p}
C {lab_pin.sym} 480 -100 0 0 {name=l14 lab=mid_p}
C {lab_pin.sym} 520 -70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 -100 0 1 {name=l16 lab=vss}
T {two switch gates, 35 fF, and wiring} 610 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 60 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 30 0 0 {name=l17 lab=mid_p}
C {lab_pin.sym} 300 90 0 0 {name=l18 lab=vss}
T {stage wiring} 330 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 120 0 0 {name=l20 lab=lo_in_n}
C {lab_pin.sym} 20 150 0 1 {name=l21 lab=mid_n}
C {lab_pin.sym} 20 120 0 1 {name=l22 lab=vdd}
T {P/N 2.5 puts the crossing at mid-supply} 110 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=mid_n}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=lo_in_n}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=vss}
T {45 fF input on the 200 ohm source} 110 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 120 0 0 {name=M7 l=0.13u w=38u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 480 120 0 0 {name=l28 lab=mid_n}
C {lab_pin.sym} 520 150 0 1 {name=l29 lab=lo_n}
C {lab_pin.sym} 520 120 0 1 {name=l30 lab=vdd}
T {rise 35 ps at slow_hot} 610 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=M8 l=0.13u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l31 lab=lo_n}
C {lab_pin.sym} 480 260 0 0 {name=l32 lab=mid_n}
C {lab_pin.sym} 520 290 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 520 260 0 1 {name=l34 lab=vss}
T {two switch gates, 35 fF, and wiring} 610 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 420 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 390 0 0 {name=l35 lab=mid_n}
C {lab_pin.sym} 300 450 0 0 {name=l36 lab=vss}
T {stage wiring} 330 410 0 0 0.2 0.2 {}

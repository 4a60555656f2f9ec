v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-balanced passive mixer} -400 -560 0 0 0.5 0.5 {}
C {iopin.sym} -380 -420 0 0 {name=p1 lab=rf_p}
C {iopin.sym} -380 -380 0 0 {name=p2 lab=rf_n}
C {iopin.sym} -380 -340 0 0 {name=p3 lab=lo_p}
C {iopin.sym} -380 -300 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -380 -260 0 0 {name=p5 lab=vmix}
C {iopin.sym} -380 -220 0 0 {name=p6 lab=if_p}
C {iopin.sym} -380 -180 0 0 {name=p7 lab=if_n}
C {iopin.sym} -380 -140 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=sw_p}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=rf_p}
T {2 pF, 15x the switch node} 30 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -40 0 0 {name=R1 w=1u l=14u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -70 0 0 {name=l3 lab=sw_p}
C {lab_pin.sym} 0 -10 0 0 {name=l4 lab=vmix}
T {20 kohm, 40 ns with the coupling cap} 30 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l7 lab=sw_n}
C {lab_pin.sym} 300 -170 0 0 {name=l8 lab=rf_n}
T {2 pF, 15x the switch node} 330 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -40 0 0 {name=R2 w=1u l=14u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -70 0 0 {name=l9 lab=sw_n}
C {lab_pin.sym} 300 -10 0 0 {name=l10 lab=vmix}
T {20 kohm, 40 ns with the coupling cap} 330 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -240 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l13 lab=if_p}
C {lab_pin.sym} 780 -240 0 0 {name=l14 lab=lo_p}
C {lab_pin.sym} 820 -210 0 1 {name=l15 lab=sw_p}
C {lab_pin.sym} 820 -240 0 1 {name=l16 lab=vss}
T {117 ohm at tt, overdrive 0.28 V at slow_cold} 910 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l17 lab=if_n}
C {lab_pin.sym} 780 -80 0 0 {name=l18 lab=lo_p}
C {lab_pin.sym} 820 -50 0 1 {name=l19 lab=sw_n}
C {lab_pin.sym} 820 -80 0 1 {name=l20 lab=vss}
T {same as M1} 910 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l21 lab=if_n}
C {lab_pin.sym} 780 80 0 0 {name=l22 lab=lo_n}
C {lab_pin.sym} 820 110 0 1 {name=l23 lab=sw_p}
C {lab_pin.sym} 820 80 0 1 {name=l24 lab=vss}
T {same as M1} 910 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=M4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l25 lab=if_p}
C {lab_pin.sym} 780 240 0 0 {name=l26 lab=lo_n}
C {lab_pin.sym} 820 270 0 1 {name=l27 lab=sw_n}
C {lab_pin.sym} 820 240 0 1 {name=l28 lab=vss}
T {same as M1} 910 230 0 0 0.2 0.2 {}

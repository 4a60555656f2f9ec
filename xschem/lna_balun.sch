v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Noise-cancelling CG/CS balun LNA} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -600 -40 0 0 {name=p1 lab=rfin}
C {iopin.sym} -600 0 0 0 {name=p2 lab=out_p}
C {iopin.sym} -600 40 0 0 {name=p3 lab=out_n}
C {iopin.sym} -600 80 0 0 {name=p4 lab=vbn}
C {iopin.sym} -600 120 0 0 {name=p5 lab=vbp}
C {iopin.sym} -600 160 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1A,M1B,M1C,M1D l=0.13u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l1 lab=out_p}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 630 0 0 {name=l3 lab=rfin}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=vss}
T {CG, 4 x 6 units of one 10 um finger, R_in near 46 ohm} 40 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M2A,M2B,M2C,M2D l=0.13u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l5 lab=out_n}
C {lab_pin.sym} 380 600 0 0 {name=l6 lab=csg}
C {lab_pin.sym} 420 630 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l8 lab=vss}
T {CS, 4 x 8 units, 8 more than the CG for its lower output conductance, count nulls the tt phase error} 440 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M3A,M3B,M3C,M3D l=0.13u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l9 lab=out_p}
C {lab_pin.sym} 780 600 0 0 {name=l10 lab=csg}
C {lab_pin.sym} 820 630 0 0 {name=l11 lab=csg}
C {lab_pin.sym} 820 600 0 0 {name=l12 lab=vss}
T {gate-off copy of the CS units, its Cgd neutralizes theirs} 840 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M4A,M4B,M4C,M4D l=0.13u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l13 lab=out_n}
C {lab_pin.sym} 1180 600 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1220 630 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l16 lab=vss}
T {gate-off dummies, NMOS drain width of out_p} 1240 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5A,M5B,M5C,M5D l=0.13u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=out_p}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=sp}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
T {PMOS source of out_p, 4 units fewer than the CG sets the output common mode at 0.35 vdd} 40 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M6A,M6B,M6C,M6D l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l21 lab=out_n}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 420 170 0 0 {name=l23 lab=sn}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vdd}
T {PMOS source of out_n, one 8 um unit per CS unit} 440 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M7A,M7B,M7C,M7D l=0.13u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l25 lab=out_p}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 820 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=vdd}
T {gate-off dummies, PMOS drain width of out_n} 840 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1[3:0] w=5u l=13u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 0 -70 0 0 {name=l32 lab=sp}
T {680 ohm each, 3.4 kohm per PMOS unit, largest that keeps the PMOS rule at 3 sigma with fast devices hot} 40 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R2[3:0] w=8u l=13u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 400 -70 0 0 {name=l34 lab=sn}
T {same degeneration unit as out_p} 440 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=R3 w=1u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 0 {name=l35 lab=out_p}
C {lab_pin.sym} 800 -70 0 0 {name=l36 lab=out_n}
T {R_D, 26 kohm across the outputs: the differential load is R_D, the loss of L_D and the devices' output resistance in parallel, 0.52 kohm at tt and 2.46 GHz (devices 0.87 kohm, L_D 1.38 kohm), so R_D sets little of it} 840 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C1 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l37 lab=rfin}
C {lab_pin.sym} 0 1030 0 0 {name=l38 lab=csg}
T {C_in 5.4 pF, 20 times the CS Cgs} 40 980 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 1000 0 0 {name=R4 w=0.5u l=7.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 400 1030 0 0 {name=l40 lab=csg}
T {CS gate bias from vbn, 23 kohm, settles C_in within the start-up time} 440 980 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=C2[5:0] model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l41 lab=out_p}
C {lab_pin.sym} 800 1030 0 0 {name=l42 lab=vss}
T {tuning, 6 units matched to out_n, centre the 9 nH tank on the extracted core} 840 980 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=C3[5:0] model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l43 lab=out_n}
C {lab_pin.sym} 1200 1030 0 0 {name=l44 lab=vss}
T {tuning, 6 units matched to out_p} 1240 980 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1000 0 0 {name=C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=l45 lab=out_p}
C {lab_pin.sym} 1600 1030 0 0 {name=l46 lab=vss}
T {40 fF trim, evens the imbalance of the extracted core at tt} 1640 980 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=C4 model=cap_cmim w=80u l=80u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 0 1430 0 0 {name=l48 lab=vss}
T {9.7 pF, holds the CG gate at RF} 40 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1400 0 0 {name=C5 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 400 1430 0 0 {name=l50 lab=vbp}
T {3.8 pF, vbp decoupling to vdd} 440 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1400 0 0 {name=C7 model=cap_cmim w=70u l=63.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 800 1430 0 0 {name=l52 lab=vss}
T {6.7 pF MIM from vdd to vss beside the core (no leakage, unlike a thin-oxide NMOS): it takes the vdd and vss bond-wire loop's resonance from near 2.9 GHz, above the band, to about 1.6 GHz, which gave 0.045 dB less NF with the package; 20 pF gave no more} 840 1380 0 0 0.15 0.15 {}

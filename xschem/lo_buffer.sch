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
C {iopin.sym} -380 -180 0 0 {name=p7 lab=ground}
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
T {Decoupling of vdd_lo to vss_lo, 24.6 pF of PMOS in its n-well (no thin-oxide NMOS, which leaks 5 times more through its gate)} -400 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M9 l=1u w=250u ng=25 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 20 730 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l40 lab=vdd}
T {15.4 pF straight across, holds the LO harmonics (9.3 mV peak to peak at tt against 11.6 with half of the 25 pF here); L = 1 um because the channel's own RC (R_sq C_ox L^2 / 12, about 15 ps) puts its corner near 10 GHz, against 2.6 GHz at 2 um, which would void much of the capacitor at 4.88 GHz, and the PSP model does not show it} 40 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=M10 l=1u w=250u ng=25 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l41 lab=damp}
C {lab_pin.sym} 480 700 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 520 730 0 1 {name=l43 lab=damp}
C {lab_pin.sym} 520 700 0 1 {name=l44 lab=damp}
T {9.2 pF behind R9, damps the loop of the two LO bond wires: an LO start settles within 1 mV in 3.7 ns against 17.6 ns undamped; L = 1 um for the same channel RC} 540 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 700 0 0 {name=R9 w=64u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 670 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1000 730 0 0 {name=l46 lab=damp}
T {9.2 ohm, near the 8.9 ohm characteristic impedance of the 2 nH, 0.4 ohm bond-wire loop around 25 pF (712 MHz, Q 22 undamped)} 1040 680 0 0 0.15 0.15 {}
T {Return of the switches' LO common-mode current, from the receiver's ground (ground) to both LO rails} -400 900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C1 model=cap_cmim w=72u l=38u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l47 lab=ground}
C {lab_pin.sym} 0 1030 0 0 {name=l48 lab=vdd}
T {4.2 pF to vdd, equal to C2, so that ground sees the mid-point of vdd and vss, which the loop current of the two LO bond wires leaves still; 4 f_LO at the antenna fell from -52.7 to -68.2 dBm at tt} 40 980 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=C2 model=cap_cmim w=72u l=38u m=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l49 lab=ground}
C {lab_pin.sym} 500 1030 0 0 {name=l50 lab=vss}
T {4.2 pF to vss; one capacitor to vss alone gave -73.7 dBm at 4 f_LO but raised 2 f_LO to -57.2 dBm with the buffer's own current} 540 980 0 0 0.15 0.15 {}

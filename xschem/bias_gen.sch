v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator: reference, replica loop, DC levels} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -800 -40 0 0 {name=p1 lab=vbn}
C {iopin.sym} -800 0 0 0 {name=p2 lab=vbp}
C {iopin.sym} -800 40 0 0 {name=p3 lab=vmix}
C {iopin.sym} -800 80 0 0 {name=p4 lab=vcmi}
C {iopin.sym} -800 120 0 0 {name=p5 lab=vbb}
C {iopin.sym} -800 160 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 200 0 0 {name=p7 lab=vss}
T {beta-multiplier reference} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1A,M1B,M1C,M1D l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=nref}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=nref}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {four diodes of 38 uA, L = 0.5 um for match and more current at ss} 40 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M2A,M2B,M2C,M2D,M2E,M2F,M2G,M2H l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l5 lab=vpr}
C {lab_pin.sym} 280 300 0 0 {name=l6 lab=nref}
C {lab_pin.sym} 320 330 0 0 {name=l7 lab=nrs}
C {lab_pin.sym} 320 300 0 0 {name=l8 lab=vss}
T {8 times M1, in eight instances} 340 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 450 0 0 {name=R1 w=4u l=9.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 420 0 0 {name=l9 lab=nrs}
C {lab_pin.sym} 300 480 0 0 {name=l10 lab=vss}
T {0.6 kohm sets 152 uA, rppd for a flat temperature drift} 340 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M3 l=0.5u w=72u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=nref}
C {lab_pin.sym} -20 100 0 0 {name=l12 lab=vpr}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l14 lab=vdd}
T {mirror, 36 units of 4 uA} 40 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M4 l=0.5u w=72u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=vpr}
C {lab_pin.sym} 280 100 0 0 {name=l16 lab=vpr}
C {lab_pin.sym} 320 70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l18 lab=vdd}
T {mirror diode} 340 80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=C6 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 500 130 0 0 {name=l20 lab=vpr}
T {0.95 pF, holds vpr to vdd at power-up and for supply noise} 540 80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 450 0 0 {name=C7 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 500 420 0 0 {name=l21 lab=nref}
C {lab_pin.sym} 500 480 0 0 {name=l22 lab=vss}
T {0.6 pF, decouples nref} 540 430 0 0 0.15 0.15 {}
T {start-up} 0 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M5 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l27 lab=su}
C {lab_pin.sym} -20 700 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 20 670 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l30 lab=vdd}
T {weak pull-up of su, under 1 uA} 40 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l31 lab=su}
C {lab_pin.sym} 280 700 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 320 730 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 320 700 0 0 {name=l34 lab=vss}
T {pulls su low once vbn is up} 340 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l35 lab=vpr}
C {lab_pin.sym} 580 700 0 0 {name=l36 lab=su}
C {lab_pin.sym} 620 730 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 620 700 0 0 {name=l38 lab=vss}
T {start-up: pulls vpr low while su is high} 640 680 0 0 0.15 0.15 {}
T {vbn and vbb} 1000 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M8 l=0.5u w=36u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 980 100 0 0 {name=l40 lab=vpr}
C {lab_pin.sym} 1020 70 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 100 0 0 {name=l42 lab=vdd}
T {76 uA, half the reference} 1040 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M9 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 980 300 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 1020 330 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l46 lab=vss}
T {diode copy of the CS unit, sets vbn} 1040 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=M10 l=0.5u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 0 {name=l47 lab=vbb}
C {lab_pin.sym} 1280 100 0 0 {name=l48 lab=vpr}
C {lab_pin.sym} 1320 70 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1320 100 0 0 {name=l50 lab=vdd}
T {20 uA} 1340 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l51 lab=vbb}
C {lab_pin.sym} 1280 300 0 0 {name=l52 lab=vbb}
C {lab_pin.sym} 1320 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1320 300 0 0 {name=l54 lab=vss}
T {copy of the CMFB amplifier input device} 1340 280 0 0 0.15 0.15 {}
T {Quarter-scale LNA replica and vbp loop} 1800 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 50 0 0 {name=R2[12:0] w=1u l=13u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 20 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1800 80 0 0 {name=l56 lab=srep}
T {LNA degeneration unit, one per PMOS unit} 1840 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M12A,M12B,M12C,M12D,M12E,M12F,M12G,M12H,M12I,M12J,M12K,M12L,M12M l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l57 lab=rep}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1820 170 0 0 {name=l59 lab=srep}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vdd}
T {13 LNA PMOS units, a quarter of the LNA's 52} 1840 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M13A,M13B,M13C,M13D,M13E,M13F,M13G,M13H l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l61 lab=rep}
C {lab_pin.sym} 1780 400 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 1820 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l64 lab=vss}
T {8 CS units, a quarter of the LNA's 32, drain held at 0.35 vdd} 1840 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=M36A,M36B,M36C,M36D,M36E,M36F l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l64a lab=rep}
C {lab_pin.sym} 2080 400 0 0 {name=l64b lab=vbn}
C {lab_pin.sym} 2120 430 0 0 {name=l64c lab=cgs}
C {lab_pin.sym} 2120 400 0 0 {name=l64d lab=vss}
T {6 CG units, a quarter of the LNA's 24, one instance each so that their mismatch moves vbp little} 2140 380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 550 0 0 {name=R5 w=28u l=0.61u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 520 0 0 {name=l64e lab=cgs}
C {lab_pin.sym} 2100 580 0 0 {name=l64f lab=vss}
T {8.2 ohm, four times the DC resistance of L_in under the CG} 2140 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 50 0 0 {name=M14 l=0.5u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 80 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 2530 50 0 0 {name=l68 lab=vpr}
C {lab_pin.sym} 2570 20 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2570 50 0 0 {name=l70 lab=vdd}
T {tail 12 uA} 2590 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 250 0 0 {name=M15 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 280 0 0 {name=l71 lab=oa}
C {lab_pin.sym} 2380 250 0 0 {name=l72 lab=rep}
C {lab_pin.sym} 2420 220 0 0 {name=l73 lab=tail}
C {lab_pin.sym} 2420 250 0 0 {name=l74 lab=vdd}
T {senses the replica drain} 2440 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 250 0 0 {name=M16 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 280 0 0 {name=l75 lab=vbp}
C {lab_pin.sym} 2680 250 0 0 {name=l76 lab=ref35}
C {lab_pin.sym} 2720 220 0 0 {name=l77 lab=tail}
C {lab_pin.sym} 2720 250 0 0 {name=l78 lab=vdd}
T {0.35 vdd from the divider} 2740 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 450 0 0 {name=M17 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 420 0 0 {name=l79 lab=oa}
C {lab_pin.sym} 2380 450 0 0 {name=l80 lab=oa}
C {lab_pin.sym} 2420 480 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 2420 450 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 450 0 0 {name=M18 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 420 0 0 {name=l83 lab=vbp}
C {lab_pin.sym} 2680 450 0 0 {name=l84 lab=oa}
C {lab_pin.sym} 2720 480 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2720 450 0 0 {name=l86 lab=vss}
T {wide, low saturation voltage for vbp near 0.2 V} 2740 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3200 250 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 220 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 3200 280 0 0 {name=l92 lab=vbp}
T {1 pF, vbp pole with the LNA decoupling} 3240 230 0 0 0.15 0.15 {}
T {reference divider: ref20 0.2, ref35 0.35, ref50 0.5 and ref70 0.7 of vdd} 3600 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 3600 100 0 0 {name=R10 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 70 0 0 {name=l93 lab=dv1}
C {lab_pin.sym} 3600 130 0 0 {name=l94 lab=vss}
T {one of 20 equal segments, 2.2 uA} 3640 80 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 3720 100 0 0 {name=R11 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 70 0 0 {name=l95 lab=dv2}
C {lab_pin.sym} 3720 130 0 0 {name=l96 lab=dv1}
C {sg13g2_pr/rhigh.sym} 3840 100 0 0 {name=R12 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3840 70 0 0 {name=l97 lab=dv3}
C {lab_pin.sym} 3840 130 0 0 {name=l98 lab=dv2}
C {sg13g2_pr/rhigh.sym} 3960 100 0 0 {name=R13 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3960 70 0 0 {name=l99 lab=ref20}
C {lab_pin.sym} 3960 130 0 0 {name=l100 lab=dv3}
C {sg13g2_pr/rhigh.sym} 4080 100 0 0 {name=R14 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4080 70 0 0 {name=l101 lab=dv5}
C {lab_pin.sym} 4080 130 0 0 {name=l102 lab=ref20}
C {sg13g2_pr/rhigh.sym} 4200 100 0 0 {name=R15 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 70 0 0 {name=l103 lab=dv6}
C {lab_pin.sym} 4200 130 0 0 {name=l104 lab=dv5}
C {sg13g2_pr/rhigh.sym} 4320 100 0 0 {name=R16 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4320 70 0 0 {name=l105 lab=ref35}
C {lab_pin.sym} 4320 130 0 0 {name=l106 lab=dv6}
C {sg13g2_pr/rhigh.sym} 4440 100 0 0 {name=R17 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4440 70 0 0 {name=l107 lab=dv8}
C {lab_pin.sym} 4440 130 0 0 {name=l108 lab=ref35}
C {sg13g2_pr/rhigh.sym} 4560 100 0 0 {name=R18 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4560 70 0 0 {name=l109 lab=dv9}
C {lab_pin.sym} 4560 130 0 0 {name=l110 lab=dv8}
C {sg13g2_pr/rhigh.sym} 4680 100 0 0 {name=R19 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4680 70 0 0 {name=l111 lab=ref50}
C {lab_pin.sym} 4680 130 0 0 {name=l112 lab=dv9}
C {sg13g2_pr/rhigh.sym} 3600 300 0 0 {name=R20 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 270 0 0 {name=l113 lab=dv11}
C {lab_pin.sym} 3600 330 0 0 {name=l114 lab=ref50}
C {sg13g2_pr/rhigh.sym} 3720 300 0 0 {name=R21 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 270 0 0 {name=l115 lab=ref60}
C {lab_pin.sym} 3720 330 0 0 {name=l116 lab=dv11}
C {sg13g2_pr/rhigh.sym} 3840 300 0 0 {name=R22 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3840 270 0 0 {name=l117 lab=dv13}
C {lab_pin.sym} 3840 330 0 0 {name=l118 lab=ref60}
C {sg13g2_pr/rhigh.sym} 3960 300 0 0 {name=R23 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3960 270 0 0 {name=l119 lab=ref70}
C {lab_pin.sym} 3960 330 0 0 {name=l120 lab=dv13}
C {sg13g2_pr/rhigh.sym} 4080 300 0 0 {name=R24 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4080 270 0 0 {name=l121 lab=dv15}
C {lab_pin.sym} 4080 330 0 0 {name=l122 lab=ref70}
C {sg13g2_pr/rhigh.sym} 4200 300 0 0 {name=R25 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 270 0 0 {name=l123 lab=dv16}
C {lab_pin.sym} 4200 330 0 0 {name=l124 lab=dv15}
C {sg13g2_pr/rhigh.sym} 4320 300 0 0 {name=R26 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4320 270 0 0 {name=l125 lab=dv17}
C {lab_pin.sym} 4320 330 0 0 {name=l126 lab=dv16}
C {sg13g2_pr/rhigh.sym} 4440 300 0 0 {name=R27 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4440 270 0 0 {name=l127 lab=dv18}
C {lab_pin.sym} 4440 330 0 0 {name=l128 lab=dv17}
C {sg13g2_pr/rhigh.sym} 4560 300 0 0 {name=R28 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4560 270 0 0 {name=l129 lab=dv19}
C {lab_pin.sym} 4560 330 0 0 {name=l130 lab=dv18}
C {sg13g2_pr/rhigh.sym} 4680 300 0 0 {name=R29 w=0.5u l=9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4680 270 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 4680 330 0 0 {name=l132 lab=dv19}
C {sg13g2_pr/cap_cmim.sym} 3600 600 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 570 0 0 {name=l133 lab=vmix}
C {lab_pin.sym} 3600 630 0 0 {name=l134 lab=vss}
T {holds vmix against LO feedthrough} 3640 580 0 0 0.15 0.15 {}
T {vmix divider} 3600 800 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 3600 950 0 0 {name=R38 w=0.5u l=45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 920 0 0 {name=l139a lab=vmix}
C {lab_pin.sym} 3600 980 0 0 {name=l139b lab=vss}
T {0.25 vdd, 2.2 uA. vmix has a divider of its own, because at power-up the baseband coupling capacitors charge through vmix for microseconds, and on the reference divider that drags ref35 and with it the LNA common mode} 3640 930 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 3900 950 0 0 {name=R39 w=0.5u l=135u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 920 0 0 {name=l139c lab=vdd}
C {lab_pin.sym} 3900 980 0 0 {name=l139d lab=vmix}
C {sg13g2_pr/cap_cmim.sym} 3900 600 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 570 0 0 {name=l135 lab=ref35}
C {lab_pin.sym} 3900 630 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4200 600 0 0 {name=C4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 570 0 0 {name=l137 lab=ref50}
C {lab_pin.sym} 4200 630 0 0 {name=l138 lab=vss}
T {vcmi: replica of one pair device, R_L and tail} 5000 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 5000 50 0 0 {name=R3 w=2u l=26u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 20 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 5000 80 0 0 {name=l140 lab=bd}
T {4 R_L less 2 % for the sense divider current, 0.3 vdd across it} 5040 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 250 0 0 {name=M19 l=0.4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 220 0 0 {name=l141 lab=bd}
C {lab_pin.sym} 4980 250 0 0 {name=l142 lab=vcmi}
C {lab_pin.sym} 5020 280 0 0 {name=l143 lab=bt}
C {lab_pin.sym} 5020 250 0 0 {name=l144 lab=vss}
T {copy of a baseband pair device, 100 uA} 5040 230 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5000 450 0 0 {name=R4 w=2u l=22.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 420 0 0 {name=l145 lab=bt}
C {lab_pin.sym} 5000 480 0 0 {name=l146 lab=vss}
T {tail device and source resistor replica, 0.3 V at tt} 5040 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 550 0 0 {name=M20 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 520 0 0 {name=l147 lab=ctail}
C {lab_pin.sym} 5380 550 0 0 {name=l148 lab=nref}
C {lab_pin.sym} 5420 580 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 5420 550 0 0 {name=l150 lab=vss}
T {19 uA tail, density of M1} 5440 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 350 0 0 {name=M21 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {16 um, its low Vgs leaves the tail device room with slow devices hot} 5340 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 5320 320 0 0 {name=l151 lab=ob}
C {lab_pin.sym} 5280 350 0 0 {name=l152 lab=bds}
C {lab_pin.sym} 5320 380 0 0 {name=l153 lab=ctail}
C {lab_pin.sym} 5320 350 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 350 0 0 {name=M22 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 320 0 0 {name=l155 lab=vcmi}
C {lab_pin.sym} 5580 350 0 0 {name=l156 lab=ref50}
C {lab_pin.sym} 5620 380 0 0 {name=l157 lab=ctail}
C {lab_pin.sym} 5620 350 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 150 0 0 {name=M23 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 180 0 0 {name=l159 lab=ob}
C {lab_pin.sym} 5280 150 0 0 {name=l160 lab=ob}
C {lab_pin.sym} 5320 120 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 5320 150 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 150 0 0 {name=M24 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 180 0 0 {name=l163 lab=vcmi}
C {lab_pin.sym} 5580 150 0 0 {name=l164 lab=ob}
C {lab_pin.sym} 5620 120 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 5620 150 0 0 {name=l166 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 5900 250 0 0 {name=C5 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 5900 220 0 0 {name=l167 lab=vcmi}
C {lab_pin.sym} 5900 280 0 0 {name=l168 lab=vss}
T {2.4 pF, dominant pole of the vcmi loop with the wider amplifier pair} 5940 230 0 0 0.15 0.15 {}
T {senses 5/7 of bd against ref50, so that the pair's common mode stays well below vcmi with fast devices hot} 5300 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 6300 100 0 0 {name=R30 w=0.5u l=54u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 70 0 0 {name=l200 lab=bd}
C {lab_pin.sym} 6300 130 0 0 {name=l201 lab=bv0}
C {sg13g2_pr/rhigh.sym} 6420 100 0 0 {name=R31 w=0.5u l=54u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6420 70 0 0 {name=l202 lab=bv0}
C {lab_pin.sym} 6420 130 0 0 {name=l203 lab=bds}
C {sg13g2_pr/rhigh.sym} 6540 100 0 0 {name=R32 w=0.5u l=54u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6540 70 0 0 {name=l204 lab=bds}
C {lab_pin.sym} 6540 130 0 0 {name=l205 lab=bv2}
C {sg13g2_pr/rhigh.sym} 6660 100 0 0 {name=R33 w=0.5u l=54u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6660 70 0 0 {name=l206 lab=bv2}
C {lab_pin.sym} 6660 130 0 0 {name=l207 lab=bv3}
C {sg13g2_pr/rhigh.sym} 6780 100 0 0 {name=R34 w=0.5u l=54u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6780 70 0 0 {name=l208 lab=bv3}
C {lab_pin.sym} 6780 130 0 0 {name=l209 lab=bv4}
C {sg13g2_pr/rhigh.sym} 6900 100 0 0 {name=R35 w=0.5u l=54u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6900 70 0 0 {name=l210 lab=bv4}
C {lab_pin.sym} 6900 130 0 0 {name=l211 lab=bv5}
C {sg13g2_pr/rhigh.sym} 7020 100 0 0 {name=R36 w=0.5u l=54u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7020 70 0 0 {name=l212 lab=bv5}
C {lab_pin.sym} 7020 130 0 0 {name=l213 lab=vss}
T {vcmi sense divider} 6300 -60 0 0 0.3 0.3 {}
T {headroom limiter} 1000 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=M25 l=0.5u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 730 0 0 {name=l214 lab=ctl}
C {lab_pin.sym} 980 700 0 0 {name=l215 lab=vpr}
C {lab_pin.sym} 1020 670 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 1020 700 0 0 {name=l217 lab=vdd}
T {tail 12 uA} 1040 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=M26 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l218 lab=cd}
C {lab_pin.sym} 880 900 0 0 {name=l219 lab=vbp}
C {lab_pin.sym} 920 870 0 0 {name=l220 lab=ctl}
C {lab_pin.sym} 920 900 0 0 {name=l221 lab=vdd}
T {senses vbp, weak inversion for a sharp turn} 940 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M27 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 1180 900 0 0 {name=l223 lab=ref20}
C {lab_pin.sym} 1220 870 0 0 {name=l224 lab=ctl}
C {lab_pin.sym} 1220 900 0 0 {name=l225 lab=vdd}
T {0.2 vdd, vbp held near 0.19 V at slow_hot} 1240 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=M28 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l226 lab=cd}
C {lab_pin.sym} 880 1100 0 0 {name=l227 lab=cd}
C {lab_pin.sym} 920 1130 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 920 1100 0 0 {name=l229 lab=vss}
T {diode} 940 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=M29 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l230 lab=vbn}
C {lab_pin.sym} 1180 1100 0 0 {name=l231 lab=cf}
C {lab_pin.sym} 1220 1130 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 1220 1100 0 0 {name=l233 lab=vss}
T {6 times the excess, drawn from the vbn diode} 1240 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=M33 l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l234 lab=cd}
C {lab_pin.sym} 1480 1100 0 0 {name=l235 lab=nref}
C {lab_pin.sym} 1520 1130 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 1520 1100 0 0 {name=l237 lab=vss}
T {8.5 uA threshold, no steal at tt} 1540 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=M34 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 730 0 0 {name=l238 lab=pd}
C {lab_pin.sym} 1780 700 0 0 {name=l239 lab=pd}
C {lab_pin.sym} 1820 670 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} 1820 700 0 0 {name=l241 lab=vdd}
T {diode} 1840 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 700 0 0 {name=M35 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 730 0 0 {name=l242 lab=cd}
C {lab_pin.sym} 2080 700 0 0 {name=l243 lab=pd}
C {lab_pin.sym} 2120 670 0 0 {name=l244 lab=vdd}
C {lab_pin.sym} 2120 700 0 0 {name=l245 lab=vdd}
T {copies the srep excess into cd} 2140 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=M30 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l246 lab=pd}
C {lab_pin.sym} 1780 900 0 0 {name=l247 lab=ref70}
C {lab_pin.sym} 1820 930 0 0 {name=l248 lab=cst}
C {lab_pin.sym} 1820 900 0 0 {name=l249 lab=vss}
T {0.7 vdd. With the outputs held at 0.35 vdd by the replica, 0.65 vdd left the PMOS sources no margin under mismatch with fast devices hot at the low supply} 1840 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=M31 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l250 lab=vdd}
C {lab_pin.sym} 2080 900 0 0 {name=l251 lab=srep}
C {lab_pin.sym} 2120 930 0 0 {name=l252 lab=cst}
C {lab_pin.sym} 2120 900 0 0 {name=l253 lab=vss}
T {senses the replica PMOS source} 2140 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=M32 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l254 lab=cst}
C {lab_pin.sym} 2080 1100 0 0 {name=l255 lab=nref}
C {lab_pin.sym} 2120 1130 0 0 {name=l256 lab=vss}
C {lab_pin.sym} 2120 1100 0 0 {name=l257 lab=vss}
T {tail 19 uA, density of M1} 2140 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1500 800 0 0 {name=R37 w=0.5u l=180u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 770 0 0 {name=l300 lab=cd}
C {lab_pin.sym} 1500 830 0 0 {name=l301 lab=cf}
T {0.5 Mohm with C8, pole near 130 kHz} 1540 780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 950 0 0 {name=C8 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 920 0 0 {name=l302 lab=cf}
C {lab_pin.sym} 1500 980 0 0 {name=l303 lab=vss}
T {2.4 pF. The limiter must act well below the vbp loop crossover, or it takes the phase margin at slow_hot} 1540 930 0 0 0.15 0.15 {}

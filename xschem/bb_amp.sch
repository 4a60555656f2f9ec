v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Baseband amplifier with CMFB} -1200 -1150 0 0 0.6 0.6 {}
C {iopin.sym} -1150 -950 0 0 {name=p1 lab=in_p}
C {iopin.sym} -1150 -910 0 0 {name=p2 lab=in_n}
C {iopin.sym} -1150 -870 0 0 {name=p3 lab=out_p}
C {iopin.sym} -1150 -830 0 0 {name=p4 lab=out_n}
C {iopin.sym} -1150 -790 0 0 {name=p5 lab=vcmi}
C {iopin.sym} -1150 -750 0 0 {name=p6 lab=vbb}
C {iopin.sym} -1150 -710 0 0 {name=p7 lab=vdd}
C {iopin.sym} -1150 -670 0 0 {name=p8 lab=vss}
T {Input coupling} -950 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -900 -650 0 0 {name=C1 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} -900 -680 0 0 {name=l1 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -900 -620 0 0 {name=l2 sig_type=std_logic lab=gp}
T {3.75 pF, corner 104 kHz with R1} -870 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -900 -400 0 0 {name=C2 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} -900 -430 0 0 {name=l3 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -900 -370 0 0 {name=l4 sig_type=std_logic lab=gn}
C {sg13g2_pr/rhigh.sym} -650 -650 0 0 {name=R1 w=0.5u l=118u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -650 -680 0 0 {name=l5 sig_type=std_logic lab=gp}
C {lab_pin.sym} -650 -620 0 0 {name=l6 sig_type=std_logic lab=vcmi}
T {380 kohm to vcmi} -620 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -650 -400 0 0 {name=R2 w=0.5u l=118u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -650 -430 0 0 {name=l7 sig_type=std_logic lab=gn}
C {lab_pin.sym} -650 -370 0 0 {name=l8 sig_type=std_logic lab=vcmi}
T {Pair and loads} -450 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -750 0 0 {name=R3[1:0] w=2u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -780 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -720 0 0 {name=l10 sig_type=std_logic lab=out_n}
T {925 ohm, 56 um2 for offset, two halves interdigitated with R4} -70 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 650 -750 0 0 {name=R4[1:0] w=2u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 -780 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 -720 0 0 {name=l12 sig_type=std_logic lab=out_p}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -450 0 0 {name=M1 l=0.4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -480 0 0 {name=l13 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -420 -450 0 0 {name=l14 sig_type=std_logic lab=gp}
C {lab_pin.sym} -380 -420 0 0 {name=l15 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} -380 -450 0 0 {name=l16 sig_type=std_logic lab=vss}
T {one of four a side, 91 uA, gm/Id 11} -460 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -450 0 0 {name=M2 l=0.4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -480 0 0 {name=l17 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -220 -450 0 0 {name=l18 sig_type=std_logic lab=gp}
C {lab_pin.sym} -180 -420 0 0 {name=l19 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} -180 -450 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=M3 l=0.4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=l21 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -20 -450 0 0 {name=l22 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 -420 0 0 {name=l23 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 20 -450 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -450 0 0 {name=M4 l=0.4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -480 0 0 {name=l25 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 180 -450 0 0 {name=l26 sig_type=std_logic lab=gp}
C {lab_pin.sym} 220 -420 0 0 {name=l27 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 220 -450 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -450 0 0 {name=M5 l=0.4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -480 0 0 {name=l29 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 430 -450 0 0 {name=l30 sig_type=std_logic lab=gn}
C {lab_pin.sym} 470 -420 0 0 {name=l31 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 470 -450 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -450 0 0 {name=M6 l=0.4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -480 0 0 {name=l33 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 630 -450 0 0 {name=l34 sig_type=std_logic lab=gn}
C {lab_pin.sym} 670 -420 0 0 {name=l35 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 670 -450 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -450 0 0 {name=M7 l=0.4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -480 0 0 {name=l37 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 830 -450 0 0 {name=l38 sig_type=std_logic lab=gn}
C {lab_pin.sym} 870 -420 0 0 {name=l39 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 870 -450 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -450 0 0 {name=M8 l=0.4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -480 0 0 {name=l41 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1030 -450 0 0 {name=l42 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1070 -420 0 0 {name=l43 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1070 -450 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -100 0 0 {name=M9 l=0.2u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -130 0 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 530 -100 0 0 {name=l46 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 570 -70 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 -100 0 0 {name=l48 sig_type=std_logic lab=vss}
T {0.8 mA, one tail, its noise and mismatch in common mode} 590 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -250 0 0 {name=R9 w=4u l=3.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -280 0 0 {name=l53 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 300 -220 0 0 {name=l54 sig_type=std_logic lab=tail}
T {222 ohm, gm Rs 0.8 a side for IIP3} 330 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 -250 0 0 {name=R10 w=4u l=3.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -280 0 0 {name=l49 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 750 -220 0 0 {name=l50 sig_type=std_logic lab=tail}
T {same as R9} 780 -260 0 0 0.2 0.2 {}
T {Common-mode sense and reference} 1350 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 -750 0 0 {name=R5 w=0.5u l=70u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -780 0 0 {name=l65 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1400 -720 0 0 {name=l66 sig_type=std_logic lab=cm}
T {230 kohm, loads the output 0.4 %} 1430 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 -750 0 0 {name=R6 w=0.5u l=70u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -780 0 0 {name=l67 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1700 -720 0 0 {name=l68 sig_type=std_logic lab=cm}
C {sg13g2_pr/cap_cmim.sym} 1400 -520 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -550 0 0 {name=l69 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1400 -490 0 0 {name=l70 sig_type=std_logic lab=cm}
T {bypasses the sense pole} 1430 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -520 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -550 0 0 {name=l71 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1700 -490 0 0 {name=l72 sig_type=std_logic lab=cm}
C {sg13g2_pr/rhigh.sym} 2000 -750 0 0 {name=R7 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -780 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -720 0 0 {name=l74 sig_type=std_logic lab=ref}
T {0.7 vdd, 2.8 uA} 2030 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 -520 0 0 {name=R8 w=0.5u l=93u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -550 0 0 {name=l75 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2000 -490 0 0 {name=l76 sig_type=std_logic lab=vss}
T {CMFB amplifier} 1350 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=M17 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -150 0 0 {name=l78 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1420 -120 0 0 {name=l79 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1420 -150 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {wide, keeps M15 saturated} 1340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -150 0 0 {name=M18 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -150 0 0 {name=l82 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1720 -120 0 0 {name=l83 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1720 -150 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -150 0 0 {name=M19 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -150 0 0 {name=l86 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2020 -120 0 0 {name=l87 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 2020 -150 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {half of M17, 5 uA} 1940 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -150 0 0 {name=M20 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -180 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 -150 0 0 {name=l90 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2320 -120 0 0 {name=l91 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2320 -150 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M15 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l93 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1380 100 0 0 {name=l94 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1420 130 0 0 {name=l95 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1420 100 0 0 {name=l96 sig_type=std_logic lab=vss}
T {10 uA, weak inversion} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=M16 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l97 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1680 100 0 0 {name=l98 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1720 130 0 0 {name=l99 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1720 100 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 330 0 0 {name=M14 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 300 0 0 {name=l101 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1530 330 0 0 {name=l102 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1570 360 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 330 0 0 {name=l104 sig_type=std_logic lab=vss}
T {vbb unit, 20 uA} 1490 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=M21 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l105 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 1980 100 0 0 {name=l106 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2020 130 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l108 sig_type=std_logic lab=vss}
T {mirror into ctl, 5 uA} 1940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=M22 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 0 {name=l109 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2280 100 0 0 {name=l110 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2320 130 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 100 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 350 0 0 {name=C5 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 320 0 0 {name=l113 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 2000 380 0 0 {name=l114 sig_type=std_logic lab=vss}
T {1.35 pF, crossing near 19 MHz, leaves room for the drawn wiring} 2030 340 0 0 0.2 0.2 {}

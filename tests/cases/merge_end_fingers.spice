* pair with wider end diffusions, extracted by Magic
.subckt pair d g s vss
X0 d g s vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.6p ps=10.6u w=5u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 s g d vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 d g s vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X5 s g d vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X6 d g s vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X7 s g d vss sg13_lv_nmos ad=1.6p pd=10.6u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X8 vss vss vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=5u l=0.13u pre_layout=0
X9 vss vss vss vss sg13_lv_nmos ad=0.4p pd=3u as=0.2p ps=2u w=5u l=0.13u pre_layout=0
.ends

** Two instances of a three-finger device and one single device
.subckt pair a b g s vss
XM1A a g s vss sg13_lv_nmos w=30u l=0.13u ng=3 m=1
XM1B a g s vss sg13_lv_nmos w=30u l=0.13u ng=3 m=1
XM2 b g s vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XC1 a vss cap_cmim w=5u l=5u m=1
.ends

** Two instances of a four-finger device, one of them written with m
.subckt pair d g s vss
XM1A d g s vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XM1B d g s vss sg13_lv_nmos w=10u l=0.13u ng=2 m=2
.ends

* Baseband amplifier for the model's netlist reader

.subckt mixer rf_p rf_n lo_p lo_n vmix if_p if_n vss
XM1 if_p lo_p sw_p vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
.ends mixer

.subckt bb_amp in_p in_n out_p out_n vcmi vbb vdd vss
XR3 vdd out_n vss rppd w=4u l=14u m=1 b=0
XR4 out_p vdd vss rppd w=4u
+ l=14u m=1 b=0
XM1 out_n gp tail vss sg13_lv_nmos w=10u l=0.4u ng=2 m=1
XM2 out_n gp tail vss sg13_lv_nmos w=10u l=0.4u ng=2 m=1
XM5 out_p gn tail vss sg13_lv_nmos w=20u l=0.4u ng=4 m=1
XM9 tail ctl vss vss sg13_lv_nmos w=240u l=0.2u ng=48 m=1
XR5 out_p cm vss rhigh w=0.5u l=70u m=1 b=0
XM17 d1 d1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
.ends bb_amp

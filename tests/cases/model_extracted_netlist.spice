* Baseband amplifier as extracted, fingers merged

.subckt bb_amp in_p in_n out_p out_n vcmi vbb vdd vss
XF0 out_n gp tail_p vss sg13_lv_nmos w=5u l=0.4u ad=0.95p as=1.7p pd=5.38u ps=10.68u m=2 pre_layout=0
XF1 out_p gn tail_n vss sg13_lv_nmos w=5u l=0.4u ad=0.95p as=1.7p pd=5.38u ps=10.68u m=2 pre_layout=0
XF2 tail ctl vss vss sg13_lv_nmos w=5u l=0.2u ad=0.95p as=0.95p pd=5.38u ps=5.38u m=46 pre_layout=0
XF3 tail ctl vss vss sg13_lv_nmos w=5u l=0.2u ad=0.95p as=1.7p pd=5.38u ps=10.68u m=2 pre_layout=0
XF4 d1 cm ct vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 pre_layout=0
X24 vdd out_p vss rppd l=14u w=2u
X58 vdd out_n vss rppd l=14u w=2u
X60 vdd out_n vss rppd l=14u w=2u
X86 vdd out_p vss rppd l=14u w=2u
X56 tail_p tail vss rppd l=3.15u w=4u
X57 tail tail_n vss rppd l=3.15u w=4u
X30 net_35_07_17_5 cm vss rhigh l=35u w=0.5u
Cw1 cm ctl 5.99393e-15
.ends

* DC headroom of the chain, LO static

.include ../spice/coil.spice
.include ../spice/rxfe.spice
.include ../spice/package.spice

* Supply
vsupply board_vdd 0 {vdd}

* Antenna port with no tone
rsource 0 rfin 50

.include static_lo.inc

* Copies of the drawn cells' devices
.include device_copies.inc

* Balun LNA
xcg xrx.lna_p xrx.vbn rfin 0 copy_nmos w=60u l=0.13u ng=6
xcs xrx.lna_n xrx.xlna.csg 0 0 copy_nmos w=80u l=0.13u ng=8
xpmos_p xrx.lna_p xrx.vbp xrx.xlna.sp vdd copy_pmos w=40u l=0.13u ng=5
xpmos_n xrx.lna_n xrx.vbp xrx.xlna.sn vdd copy_pmos w=64u l=0.13u ng=8

* Replica amplifier output devices
xamp_n xrx.vbp xrx.xbias.oa 0 0 copy_nmos w=16u l=0.5u ng=4
xamp_p xrx.vbp xrx.xbias.ref35 xrx.xbias.tail vdd copy_pmos w=20u l=0.5u ng=4

* Mixer switches of lo_p
xswitch_p xrx.if_p xrx.lo_p xrx.xmix.sw_p 0 copy_nmos w=10u l=0.13u ng=2
xswitch_n xrx.if_n xrx.lo_p xrx.xmix.sw_n 0 copy_nmos w=10u l=0.13u ng=2

* Baseband pair, four instances a side, and the tail device
xpair_1 bb_n xrx.xbb.gp xrx.xbb.tail_p 0 copy_nmos w=10u l=0.4u ng=2
xpair_2 bb_n xrx.xbb.gp xrx.xbb.tail_p 0 copy_nmos w=10u l=0.4u ng=2
xpair_3 bb_n xrx.xbb.gp xrx.xbb.tail_p 0 copy_nmos w=10u l=0.4u ng=2
xpair_4 bb_n xrx.xbb.gp xrx.xbb.tail_p 0 copy_nmos w=10u l=0.4u ng=2
xpair_5 bb_p xrx.xbb.gn xrx.xbb.tail_n 0 copy_nmos w=10u l=0.4u ng=2
xpair_6 bb_p xrx.xbb.gn xrx.xbb.tail_n 0 copy_nmos w=10u l=0.4u ng=2
xpair_7 bb_p xrx.xbb.gn xrx.xbb.tail_n 0 copy_nmos w=10u l=0.4u ng=2
xpair_8 bb_p xrx.xbb.gn xrx.xbb.tail_n 0 copy_nmos w=10u l=0.4u ng=2
xtail xrx.xbb.tail xrx.xbb.ctl 0 0 copy_nmos w=240u l=0.2u ng=48

* vcmi replica and amplifier
xvcmi_pair xrx.xbias.bd xrx.vcmi xrx.xbias.bt 0 copy_nmos w=10u l=0.4u ng=2
xvcmi_tail xrx.xbias.ctail xrx.xbias.nref 0 0 copy_nmos w=10u l=0.5u ng=2
xvcmi_in xrx.xbias.ob xrx.xbias.bds xrx.xbias.ctail 0 copy_nmos w=16u l=0.5u ng=4
xvcmi_ref xrx.vcmi xrx.xbias.ref50 xrx.xbias.ctail 0 copy_nmos w=16u l=0.5u ng=4
xvcmi_load xrx.xbias.ob xrx.xbias.ob vdd vdd copy_pmos w=8u l=0.5u ng=1
xvcmi_out xrx.vcmi xrx.xbias.ob vdd vdd copy_pmos w=8u l=0.5u ng=1

.control
op

* CG 100 mV beyond saturation
let margin_cg_mv = 1000 * (v(xrx.lna_p) - v(rfin) - @n.xcg.xdevice.nsg13_lv_nmos[vdss] - 0.1)

* CS in saturation
let margin_cs_mv = 1000 * (v(xrx.lna_n) - @n.xcs.xdevice.nsg13_lv_nmos[vdss])

* PMOS sources 100 mV beyond saturation
let margin_pmos_mv = vector(2)
let margin_pmos_mv[0] = 1000 * (v(xrx.xlna.sp) - v(xrx.lna_p) - abs(@n.xpmos_p.xdevice.nsg13_lv_pmos[vdss]) - 0.1)
let margin_pmos_mv[1] = 1000 * (v(xrx.xlna.sn) - v(xrx.lna_n) - abs(@n.xpmos_n.xdevice.nsg13_lv_pmos[vdss]) - 0.1)
let margin_pmos_mv = vecmin(margin_pmos_mv)

* Replica amplifier output devices in saturation
let margin_amp_mv = vector(2)
let margin_amp_mv[0] = 1000 * (v(xrx.vbp) - @n.xamp_n.xdevice.nsg13_lv_nmos[vdss])
let margin_amp_mv[1] = 1000 * (v(xrx.xbias.tail) - v(xrx.vbp) - abs(@n.xamp_p.xdevice.nsg13_lv_pmos[vdss]))
let margin_amp_mv = vecmin(margin_amp_mv)

* Overdrive of 0.2 V on the conducting switches
let margin_switch_mv = vector(2)
let margin_switch_mv[0] = 1000 * (v(vdd) - v(xrx.vmix) - @n.xswitch_p.xdevice.nsg13_lv_nmos[vth] - 0.2)
let margin_switch_mv[1] = 1000 * (v(vdd) - v(xrx.vmix) - @n.xswitch_n.xdevice.nsg13_lv_nmos[vth] - 0.2)
let margin_switch_mv = vecmin(margin_switch_mv)

* Baseband pair in saturation
let margin_pair_mv = vector(8)
let margin_pair_mv[0] = 1000 * (v(bb_n) - v(xrx.xbb.tail_p) - @n.xpair_1.xdevice.nsg13_lv_nmos[vdss])
let margin_pair_mv[1] = 1000 * (v(bb_n) - v(xrx.xbb.tail_p) - @n.xpair_2.xdevice.nsg13_lv_nmos[vdss])
let margin_pair_mv[2] = 1000 * (v(bb_n) - v(xrx.xbb.tail_p) - @n.xpair_3.xdevice.nsg13_lv_nmos[vdss])
let margin_pair_mv[3] = 1000 * (v(bb_n) - v(xrx.xbb.tail_p) - @n.xpair_4.xdevice.nsg13_lv_nmos[vdss])
let margin_pair_mv[4] = 1000 * (v(bb_p) - v(xrx.xbb.tail_n) - @n.xpair_5.xdevice.nsg13_lv_nmos[vdss])
let margin_pair_mv[5] = 1000 * (v(bb_p) - v(xrx.xbb.tail_n) - @n.xpair_6.xdevice.nsg13_lv_nmos[vdss])
let margin_pair_mv[6] = 1000 * (v(bb_p) - v(xrx.xbb.tail_n) - @n.xpair_7.xdevice.nsg13_lv_nmos[vdss])
let margin_pair_mv[7] = 1000 * (v(bb_p) - v(xrx.xbb.tail_n) - @n.xpair_8.xdevice.nsg13_lv_nmos[vdss])
let margin_pair_mv = vecmin(margin_pair_mv)

* Baseband pair tails at 150 mV
let margin_tail_mv = vector(2)
let margin_tail_mv[0] = 1000 * (v(xrx.xbb.tail_p) - 0.15)
let margin_tail_mv[1] = 1000 * (v(xrx.xbb.tail_n) - 0.15)
let margin_tail_mv = vecmin(margin_tail_mv)

* CMFB amplifier tail at 100 mV
let margin_cmfb_tail_mv = 1000 * (v(xrx.xbb.ct) - 0.1)

* Least margin of the rules above
let headroom_mv = vector(8)
let headroom_mv[0] = margin_cg_mv
let headroom_mv[1] = margin_cs_mv
let headroom_mv[2] = margin_pmos_mv
let headroom_mv[3] = margin_amp_mv
let headroom_mv[4] = margin_switch_mv
let headroom_mv[5] = margin_pair_mv
let headroom_mv[6] = margin_tail_mv
let headroom_mv[7] = margin_cmfb_tail_mv
let headroom_mv = vecmin(headroom_mv)

* Devices that the rules above leave out

* Baseband tail device in saturation
let margin_tail_device_mv = 1000 * (v(xrx.xbb.tail) - @n.xtail.xdevice.nsg13_lv_nmos[vdss])

* vcmi replica and amplifier devices in saturation
let margin_vcmi_amp_mv = vector(6)
let margin_vcmi_amp_mv[0] = 1000 * (v(xrx.xbias.bd) - v(xrx.xbias.bt) - @n.xvcmi_pair.xdevice.nsg13_lv_nmos[vdss])
let margin_vcmi_amp_mv[1] = 1000 * (v(xrx.xbias.ctail) - @n.xvcmi_tail.xdevice.nsg13_lv_nmos[vdss])
let margin_vcmi_amp_mv[2] = 1000 * (v(xrx.xbias.ob) - v(xrx.xbias.ctail) - @n.xvcmi_in.xdevice.nsg13_lv_nmos[vdss])
let margin_vcmi_amp_mv[3] = 1000 * (v(xrx.vcmi) - v(xrx.xbias.ctail) - @n.xvcmi_ref.xdevice.nsg13_lv_nmos[vdss])
let margin_vcmi_amp_mv[4] = 1000 * (v(vdd) - v(xrx.xbias.ob) - abs(@n.xvcmi_load.xdevice.nsg13_lv_pmos[vdss]))
let margin_vcmi_amp_mv[5] = 1000 * (v(vdd) - v(xrx.vcmi) - abs(@n.xvcmi_out.xdevice.nsg13_lv_pmos[vdss]))
let margin_vcmi_amp_mv = vecmin(margin_vcmi_amp_mv)

print margin_cg_mv margin_cs_mv margin_pmos_mv margin_amp_mv margin_switch_mv margin_pair_mv margin_tail_mv margin_cmfb_tail_mv
print margin_tail_device_mv margin_vcmi_amp_mv

* LNA output common mode against the replica drain, signed
let cm_error_mv = 1000 * ((v(xrx.lna_p) + v(xrx.lna_n)) / 2 - v(xrx.xbias.rep))
print cm_error_mv
print headroom_mv
.endc

* Least DC headroom of the chain, LO static

.include ../spice/coil.spice
.include ../spice/rxfe.spice

* Supply
vsupply vdd 0 {vdd}

* Antenna port with no tone
rsource 0 rfin 50

.include static_lo.inc

.control
op

* CG with 100 mV beyond saturation, CS in saturation
let cg_a = 1000 * (@n.xrx.xlna.xm1a.nsg13_lv_nmos[vds] - @n.xrx.xlna.xm1a.nsg13_lv_nmos[vdss] - 0.1)
let cg_b = 1000 * (@n.xrx.xlna.xm1b.nsg13_lv_nmos[vds] - @n.xrx.xlna.xm1b.nsg13_lv_nmos[vdss] - 0.1)
let cg_c = 1000 * (@n.xrx.xlna.xm1c.nsg13_lv_nmos[vds] - @n.xrx.xlna.xm1c.nsg13_lv_nmos[vdss] - 0.1)
let cg_d = 1000 * (@n.xrx.xlna.xm1d.nsg13_lv_nmos[vds] - @n.xrx.xlna.xm1d.nsg13_lv_nmos[vdss] - 0.1)
let cs_a = 1000 * (@n.xrx.xlna.xm2a.nsg13_lv_nmos[vds] - @n.xrx.xlna.xm2a.nsg13_lv_nmos[vdss])
let cs_b = 1000 * (@n.xrx.xlna.xm2b.nsg13_lv_nmos[vds] - @n.xrx.xlna.xm2b.nsg13_lv_nmos[vdss])
let cs_c = 1000 * (@n.xrx.xlna.xm2c.nsg13_lv_nmos[vds] - @n.xrx.xlna.xm2c.nsg13_lv_nmos[vdss])
let cs_d = 1000 * (@n.xrx.xlna.xm2d.nsg13_lv_nmos[vds] - @n.xrx.xlna.xm2d.nsg13_lv_nmos[vdss])

* PMOS sources with 100 mV beyond saturation
let pmos_5a = 1000 * (abs(@n.xrx.xlna.xm5a.nsg13_lv_pmos[vds]) - abs(@n.xrx.xlna.xm5a.nsg13_lv_pmos[vdss]) - 0.1)
let pmos_5b = 1000 * (abs(@n.xrx.xlna.xm5b.nsg13_lv_pmos[vds]) - abs(@n.xrx.xlna.xm5b.nsg13_lv_pmos[vdss]) - 0.1)
let pmos_5c = 1000 * (abs(@n.xrx.xlna.xm5c.nsg13_lv_pmos[vds]) - abs(@n.xrx.xlna.xm5c.nsg13_lv_pmos[vdss]) - 0.1)
let pmos_5d = 1000 * (abs(@n.xrx.xlna.xm5d.nsg13_lv_pmos[vds]) - abs(@n.xrx.xlna.xm5d.nsg13_lv_pmos[vdss]) - 0.1)
let pmos_6a = 1000 * (abs(@n.xrx.xlna.xm6a.nsg13_lv_pmos[vds]) - abs(@n.xrx.xlna.xm6a.nsg13_lv_pmos[vdss]) - 0.1)
let pmos_6b = 1000 * (abs(@n.xrx.xlna.xm6b.nsg13_lv_pmos[vds]) - abs(@n.xrx.xlna.xm6b.nsg13_lv_pmos[vdss]) - 0.1)
let pmos_6c = 1000 * (abs(@n.xrx.xlna.xm6c.nsg13_lv_pmos[vds]) - abs(@n.xrx.xlna.xm6c.nsg13_lv_pmos[vdss]) - 0.1)
let pmos_6d = 1000 * (abs(@n.xrx.xlna.xm6d.nsg13_lv_pmos[vds]) - abs(@n.xrx.xlna.xm6d.nsg13_lv_pmos[vdss]) - 0.1)

* Replica amplifier output devices in saturation
let amp_n = 1000 * (@n.xrx.xbias.xm18.nsg13_lv_nmos[vds] - @n.xrx.xbias.xm18.nsg13_lv_nmos[vdss])
let amp_p = 1000 * (abs(@n.xrx.xbias.xm16.nsg13_lv_pmos[vds]) - abs(@n.xrx.xbias.xm16.nsg13_lv_pmos[vdss]))

* Overdrive of at least 0.2 V on the conducting switches
let switch_1 = 1000 * (v(vdd) - v(xrx.vmix) - @n.xrx.xmix.xm1.nsg13_lv_nmos[vth] - 0.2)
let switch_2 = 1000 * (v(vdd) - v(xrx.vmix) - @n.xrx.xmix.xm2.nsg13_lv_nmos[vth] - 0.2)

* Baseband pair in saturation, its tail at 150 mV, the CMFB tail at 100 mV
let pair_1 = 1000 * (@n.xrx.xbb.xm1.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm1.nsg13_lv_nmos[vdss])
let pair_2 = 1000 * (@n.xrx.xbb.xm2.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm2.nsg13_lv_nmos[vdss])
let pair_3 = 1000 * (@n.xrx.xbb.xm3.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm3.nsg13_lv_nmos[vdss])
let pair_4 = 1000 * (@n.xrx.xbb.xm4.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm4.nsg13_lv_nmos[vdss])
let pair_5 = 1000 * (@n.xrx.xbb.xm5.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm5.nsg13_lv_nmos[vdss])
let pair_6 = 1000 * (@n.xrx.xbb.xm6.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm6.nsg13_lv_nmos[vdss])
let pair_7 = 1000 * (@n.xrx.xbb.xm7.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm7.nsg13_lv_nmos[vdss])
let pair_8 = 1000 * (@n.xrx.xbb.xm8.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm8.nsg13_lv_nmos[vdss])
let tail = 1000 * (v(xrx.xbb.tail) - 0.15)
let cmfb_tail = 1000 * (v(xrx.xbb.ct) - 0.1)

* Take the least of each rule, then of all
compose margin_cg_mv values $&cg_a $&cg_b $&cg_c $&cg_d
let margin_cg_mv = vecmin(margin_cg_mv)
compose margin_cs_mv values $&cs_a $&cs_b $&cs_c $&cs_d
let margin_cs_mv = vecmin(margin_cs_mv)
compose margin_pmos_mv values $&pmos_5a $&pmos_5b $&pmos_5c $&pmos_5d $&pmos_6a $&pmos_6b $&pmos_6c $&pmos_6d
let margin_pmos_mv = vecmin(margin_pmos_mv)
compose margin_amp_mv values $&amp_n $&amp_p
let margin_amp_mv = vecmin(margin_amp_mv)
compose margin_switch_mv values $&switch_1 $&switch_2
let margin_switch_mv = vecmin(margin_switch_mv)
compose margin_pair_mv values $&pair_1 $&pair_2 $&pair_3 $&pair_4 $&pair_5 $&pair_6 $&pair_7 $&pair_8
let margin_pair_mv = vecmin(margin_pair_mv)
compose margin_tail_mv values $&tail
let margin_tail_mv = vecmin(margin_tail_mv)
compose margin_cmfb_tail_mv values $&cmfb_tail
let margin_cmfb_tail_mv = vecmin(margin_cmfb_tail_mv)
compose every values $&margin_cg_mv $&margin_cs_mv $&margin_pmos_mv $&margin_amp_mv $&margin_switch_mv $&margin_pair_mv $&margin_tail_mv $&margin_cmfb_tail_mv
let headroom_mv = vecmin(every)
print margin_cg_mv margin_cs_mv margin_pmos_mv margin_amp_mv margin_switch_mv margin_pair_mv margin_tail_mv margin_cmfb_tail_mv
print headroom_mv
.endc

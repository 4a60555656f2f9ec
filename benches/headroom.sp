* DC headroom of the chain, LO static

.include ../spice/coil.spice
.include ../spice/rxfe.spice

* Supply
vsupply vdd 0 {vdd}

* Antenna port with no tone
rsource 0 rfin 50

.include static_lo.inc

.control
op

* CG 100 mV beyond saturation
let margin_cg_mv = vector(4)
let margin_cg_mv[0] = 1000 * (@n.xrx.xlna.xm1a.nsg13_lv_nmos[vds] - @n.xrx.xlna.xm1a.nsg13_lv_nmos[vdss] - 0.1)
let margin_cg_mv[1] = 1000 * (@n.xrx.xlna.xm1b.nsg13_lv_nmos[vds] - @n.xrx.xlna.xm1b.nsg13_lv_nmos[vdss] - 0.1)
let margin_cg_mv[2] = 1000 * (@n.xrx.xlna.xm1c.nsg13_lv_nmos[vds] - @n.xrx.xlna.xm1c.nsg13_lv_nmos[vdss] - 0.1)
let margin_cg_mv[3] = 1000 * (@n.xrx.xlna.xm1d.nsg13_lv_nmos[vds] - @n.xrx.xlna.xm1d.nsg13_lv_nmos[vdss] - 0.1)
let margin_cg_mv = vecmin(margin_cg_mv)

* CS in saturation
let margin_cs_mv = vector(4)
let margin_cs_mv[0] = 1000 * (@n.xrx.xlna.xm2a.nsg13_lv_nmos[vds] - @n.xrx.xlna.xm2a.nsg13_lv_nmos[vdss])
let margin_cs_mv[1] = 1000 * (@n.xrx.xlna.xm2b.nsg13_lv_nmos[vds] - @n.xrx.xlna.xm2b.nsg13_lv_nmos[vdss])
let margin_cs_mv[2] = 1000 * (@n.xrx.xlna.xm2c.nsg13_lv_nmos[vds] - @n.xrx.xlna.xm2c.nsg13_lv_nmos[vdss])
let margin_cs_mv[3] = 1000 * (@n.xrx.xlna.xm2d.nsg13_lv_nmos[vds] - @n.xrx.xlna.xm2d.nsg13_lv_nmos[vdss])
let margin_cs_mv = vecmin(margin_cs_mv)

* PMOS sources 100 mV beyond saturation
let margin_pmos_mv = vector(8)
let margin_pmos_mv[0] = 1000 * (abs(@n.xrx.xlna.xm5a.nsg13_lv_pmos[vds]) - abs(@n.xrx.xlna.xm5a.nsg13_lv_pmos[vdss]) - 0.1)
let margin_pmos_mv[1] = 1000 * (abs(@n.xrx.xlna.xm5b.nsg13_lv_pmos[vds]) - abs(@n.xrx.xlna.xm5b.nsg13_lv_pmos[vdss]) - 0.1)
let margin_pmos_mv[2] = 1000 * (abs(@n.xrx.xlna.xm5c.nsg13_lv_pmos[vds]) - abs(@n.xrx.xlna.xm5c.nsg13_lv_pmos[vdss]) - 0.1)
let margin_pmos_mv[3] = 1000 * (abs(@n.xrx.xlna.xm5d.nsg13_lv_pmos[vds]) - abs(@n.xrx.xlna.xm5d.nsg13_lv_pmos[vdss]) - 0.1)
let margin_pmos_mv[4] = 1000 * (abs(@n.xrx.xlna.xm6a.nsg13_lv_pmos[vds]) - abs(@n.xrx.xlna.xm6a.nsg13_lv_pmos[vdss]) - 0.1)
let margin_pmos_mv[5] = 1000 * (abs(@n.xrx.xlna.xm6b.nsg13_lv_pmos[vds]) - abs(@n.xrx.xlna.xm6b.nsg13_lv_pmos[vdss]) - 0.1)
let margin_pmos_mv[6] = 1000 * (abs(@n.xrx.xlna.xm6c.nsg13_lv_pmos[vds]) - abs(@n.xrx.xlna.xm6c.nsg13_lv_pmos[vdss]) - 0.1)
let margin_pmos_mv[7] = 1000 * (abs(@n.xrx.xlna.xm6d.nsg13_lv_pmos[vds]) - abs(@n.xrx.xlna.xm6d.nsg13_lv_pmos[vdss]) - 0.1)
let margin_pmos_mv = vecmin(margin_pmos_mv)

* Replica amplifier output devices in saturation
let margin_amp_mv = vector(2)
let margin_amp_mv[0] = 1000 * (@n.xrx.xbias.xm18.nsg13_lv_nmos[vds] - @n.xrx.xbias.xm18.nsg13_lv_nmos[vdss])
let margin_amp_mv[1] = 1000 * (abs(@n.xrx.xbias.xm16.nsg13_lv_pmos[vds]) - abs(@n.xrx.xbias.xm16.nsg13_lv_pmos[vdss]))
let margin_amp_mv = vecmin(margin_amp_mv)

* Overdrive of 0.2 V on the conducting switches
let margin_switch_mv = vector(2)
let margin_switch_mv[0] = 1000 * (v(vdd) - v(xrx.vmix) - @n.xrx.xmix.xm1.nsg13_lv_nmos[vth] - 0.2)
let margin_switch_mv[1] = 1000 * (v(vdd) - v(xrx.vmix) - @n.xrx.xmix.xm2.nsg13_lv_nmos[vth] - 0.2)
let margin_switch_mv = vecmin(margin_switch_mv)

* Baseband pair in saturation
let margin_pair_mv = vector(8)
let margin_pair_mv[0] = 1000 * (@n.xrx.xbb.xm1.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm1.nsg13_lv_nmos[vdss])
let margin_pair_mv[1] = 1000 * (@n.xrx.xbb.xm2.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm2.nsg13_lv_nmos[vdss])
let margin_pair_mv[2] = 1000 * (@n.xrx.xbb.xm3.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm3.nsg13_lv_nmos[vdss])
let margin_pair_mv[3] = 1000 * (@n.xrx.xbb.xm4.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm4.nsg13_lv_nmos[vdss])
let margin_pair_mv[4] = 1000 * (@n.xrx.xbb.xm5.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm5.nsg13_lv_nmos[vdss])
let margin_pair_mv[5] = 1000 * (@n.xrx.xbb.xm6.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm6.nsg13_lv_nmos[vdss])
let margin_pair_mv[6] = 1000 * (@n.xrx.xbb.xm7.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm7.nsg13_lv_nmos[vdss])
let margin_pair_mv[7] = 1000 * (@n.xrx.xbb.xm8.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm8.nsg13_lv_nmos[vdss])
let margin_pair_mv = vecmin(margin_pair_mv)

* Baseband pair tail at 150 mV
let margin_tail_mv = 1000 * (v(xrx.xbb.tail) - 0.15)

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
let margin_tail_device_mv = 1000 * (@n.xrx.xbb.xm9.nsg13_lv_nmos[vds] - @n.xrx.xbb.xm9.nsg13_lv_nmos[vdss])

* vcmi replica and amplifier devices in saturation
let margin_vcmi_amp_mv = vector(6)
let margin_vcmi_amp_mv[0] = 1000 * (@n.xrx.xbias.xm19.nsg13_lv_nmos[vds] - @n.xrx.xbias.xm19.nsg13_lv_nmos[vdss])
let margin_vcmi_amp_mv[1] = 1000 * (@n.xrx.xbias.xm20.nsg13_lv_nmos[vds] - @n.xrx.xbias.xm20.nsg13_lv_nmos[vdss])
let margin_vcmi_amp_mv[2] = 1000 * (@n.xrx.xbias.xm21.nsg13_lv_nmos[vds] - @n.xrx.xbias.xm21.nsg13_lv_nmos[vdss])
let margin_vcmi_amp_mv[3] = 1000 * (@n.xrx.xbias.xm22.nsg13_lv_nmos[vds] - @n.xrx.xbias.xm22.nsg13_lv_nmos[vdss])
let margin_vcmi_amp_mv[4] = 1000 * (abs(@n.xrx.xbias.xm23.nsg13_lv_pmos[vds]) - abs(@n.xrx.xbias.xm23.nsg13_lv_pmos[vdss]))
let margin_vcmi_amp_mv[5] = 1000 * (abs(@n.xrx.xbias.xm24.nsg13_lv_pmos[vds]) - abs(@n.xrx.xbias.xm24.nsg13_lv_pmos[vdss]))
let margin_vcmi_amp_mv = vecmin(margin_vcmi_amp_mv)

print margin_cg_mv margin_cs_mv margin_pmos_mv margin_amp_mv margin_switch_mv margin_pair_mv margin_tail_mv margin_cmfb_tail_mv
print margin_tail_device_mv margin_vcmi_amp_mv
print headroom_mv
.endc

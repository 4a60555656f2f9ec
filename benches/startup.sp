* Bias start-up from a supply ramp

.include ../spice/coil.spice
.include ../spice/rxfe.spice
.include ../spice/package.spice

.param t_ramp=10u
.param t_run=20u

* Supply at vdd for the operating point, ramped from 0 in the transient
vsupply board_vdd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})

* Antenna port with no tone
rsource 0 rfin 50

.include static_lo.inc

* Point the operating point at the running reference
.nodeset v(xrx.xbias.nref)=0.5 v(xrx.xbias.vpr)=0.75 v(xrx.xbias.su)=0

.option method=gear

.control
* Record the started state
op
let ref = v(xrx.xbias.nrs)
let cm_out = (v(xrx.lna_p) + v(xrx.lna_n)) / 2
let cm_bb = (v(bb_p) + v(bb_n)) / 2
echo "* started state" > started.txt
echo "ref = $&ref" >> started.txt
echo "cm_out = $&cm_out" >> started.txt
echo "cm_bb = $&cm_bb" >> started.txt
echo "run_us = 20" >> started.txt

* Ramp the supply from all nodes at 0
tran 10n 20u 0 20n uic
linearize v(vdd) v(xrx.xbias.nrs) v(xrx.lna_p) v(xrx.lna_n) v(bb_p) v(bb_n)
let supply = v(vdd)
let ref = v(xrx.xbias.nrs)
let cm_out = (v(xrx.lna_p) + v(xrx.lna_n)) / 2
let cm_bb = (v(bb_p) + v(bb_n)) / 2
set wr_singlescale
set wr_vecnames
wrdata startup.txt supply ref cm_out cm_bb
.endc

* Baseband output offset at the operating point, LO static

.include ../spice/coil.spice
.include ../spice/rxfe.spice
.include ../spice/package.spice

* Supply
vsupply board_vdd 0 {vdd}

* Antenna port with no tone
rsource 0 rfin 50

.include static_lo.inc

.control
op
let offset_mv = 1000 * (v(bb_p) - v(bb_n))
print offset_mv
.endc

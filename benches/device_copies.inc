* One-device copies of drawn cells' devices

* The devices of a drawn cell are renumbered by extraction, so their own operating point can't be
* read. Each copy is one instance of the same size with its own mismatch draw, held at the real
* device's terminal voltages, and gives the saturation voltage there.
.subckt copy_nmos d g s b w=1u l=0.13u ng=1
edrain dc 0 d 0 1
egate gc 0 g 0 1
esource sc 0 s 0 1
ebulk bc 0 b 0 1
xdevice dc gc sc bc sg13_lv_nmos w={w} l={l} ng={ng}
.ends copy_nmos

.subckt copy_pmos d g s b w=1u l=0.13u ng=1
edrain dc 0 d 0 1
egate gc 0 g 0 1
esource sc 0 s 0 1
ebulk bc 0 b 0 1
xdevice dc gc sc bc sg13_lv_pmos w={w} l={l} ng={ng}
.ends copy_pmos

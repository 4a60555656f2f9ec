* Chain supply power with the drawn LO buffer

* Only the LO buffer is listed in its configuration, so the other cells enter from their schematic netlists
.include ../build/netlists/lna_balun.spice
.include ../build/netlists/bias_gen.spice
.include ../build/netlists/mixer.spice
.include ../build/netlists/bb_amp.spice

.include chain.sp

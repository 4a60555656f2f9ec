* Chain conversion with the drawn mixer

* Only the mixer is listed in its configuration, so the other cells enter from their schematic netlists
.include ../build/netlists/lna_balun.spice
.include ../build/netlists/bias_gen.spice
.include ../build/netlists/lo_buffer.spice
.include ../build/netlists/bb_amp.spice

.include chain.sp

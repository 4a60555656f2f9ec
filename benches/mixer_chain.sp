* Chain conversion with the drawn mixer

* The configuration lists only mixer, so the other drawn cells enter from their
* extracted and merged netlists
.include ../build/extracted/lna_balun.merged.spice
.include ../build/extracted/bias_gen.merged.spice
.include ../build/extracted/lo_buffer.merged.spice
.include ../build/extracted/bb_amp.merged.spice

.include chain.sp

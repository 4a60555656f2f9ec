* Chain supply power with the drawn LO buffer

* The configuration lists only lo_buffer, so the other drawn cells enter from their
* extracted and merged netlists
.include ../build/extracted/lna_balun.merged.spice
.include ../build/extracted/bias_gen.merged.spice
.include ../build/extracted/mixer.merged.spice
.include ../build/extracted/bb_amp.merged.spice

.include chain.sp

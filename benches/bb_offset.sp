* Baseband offset on the drawn amplifier

* The configuration lists only bb_amp, so the other drawn cells enter from their
* extracted and merged netlists
.include ../build/extracted/lna_balun.merged.spice
.include ../build/extracted/bias_gen.merged.spice
.include ../build/extracted/lo_buffer.merged.spice
.include ../build/extracted/mixer.merged.spice

.include offset.sp

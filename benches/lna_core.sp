* LNA match, balance and noise on the drawn core

* The configuration lists only lna_balun and bias_gen, so the other drawn cells enter from their
* extracted and merged netlists
.include ../build/extracted/lo_buffer.merged.spice
.include ../build/extracted/mixer.merged.spice
.include ../build/extracted/bb_amp.merged.spice

.include lna.sp

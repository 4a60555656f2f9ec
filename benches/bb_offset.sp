* Baseband offset on the drawn amplifier

* The configuration lists only bb_amp, so the other cells enter from their own netlists, the
* drawn core extracted
.include ../build/extracted/lna_balun.merged.spice
.include ../build/extracted/bias_gen.merged.spice
.include ../build/netlists/lo_buffer.spice
.include ../build/netlists/mixer.spice

.include offset.sp

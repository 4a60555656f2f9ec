* LNA match, balance and noise on the drawn core

* lo_buffer, mixer and bb_amp have no layout, so they enter from their schematic netlists as the
* LNA's load, and the configuration lists only the two drawn cells
.include ../build/netlists/lo_buffer.spice
.include ../build/netlists/mixer.spice
.include ../build/netlists/bb_amp.spice

.include lna.sp

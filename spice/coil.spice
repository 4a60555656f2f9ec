* Lumped coil, Q of 10 at 2.44 GHz

.subckt coil a b l=10n
.param rdc={0.3 * l / 1n}
.param xl={6.283185307179586 * 2.44g * l}
* Size the shunt loss so that the series DC loss and it give Q = 10 together
.param rloss={(rdc * rdc + xl * xl) / (xl / 10 - rdc)}
lcoil a mid {l}
rdc mid b {rdc}
rloss a b {rloss}
.ends coil

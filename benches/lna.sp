* LNA match, balance and noise with the LO static

.include ../spice/coil.spice
.include ../spice/rxfe.spice
.include ../spice/package.spice

* Supply
vsupply board_vdd 0 {vdd}

* Antenna port; the source resistor is noiseless and its 290 K noise is added by figures.py
vrf src 0 dc 0 ac 1
rsource src rfin 50 noisy=0

.include static_lo.inc

.control
ac lin 9 2.40g 2.48g
let src = v(src)
let rfin = v(rfin)
let lna_p = v(xrx.lna_p)
let lna_n = v(xrx.lna_n)
set wr_singlescale
set wr_vecnames
wrdata lna_ac.txt src rfin lna_p lna_n

noise v(xrx.lna_p, xrx.lna_n) vrf lin 9 2.40g 2.48g
setplot noise1
wrdata lna_noise.txt inoise_spectrum onoise_spectrum
.endc

* LNA two-tone intermodulation with the LO static

.include ../spice/coil.spice
.include ../spice/rxfe.spice
.include ../spice/package.spice

* Supply
vsupply board_vdd 0 {vdd}

* Antenna port, two tones of -34 dBm available power each
vtone_one src between dc 0 sin(0 20m 2.46g)
vtone_two between 0 dc 0 sin(0 20m 2.48g)
rsource src rfin 50

.include static_lo.inc

.save v(rfin) v(xrx.lna_p) v(xrx.lna_n)

* KLU gave the model bench the same figures to five digits at tt, in a quarter of the time of this deck
.option method=gear klu

.control
* Settle for 10 ns, then keep one period of the 20 MHz spacing
tran 2p 60n 10n 10p
linearize v(rfin) v(xrx.lna_p) v(xrx.lna_n)
let rfin = v(rfin)
let lna = v(xrx.lna_p) - v(xrx.lna_n)
set wr_singlescale
set wr_vecnames
wrdata lna_tones.txt rfin lna
.endc

* Chain intermodulation of two tones 20 and 25 MHz above the LO

.include ../spice/coil.spice
.include ../spice/rxfe.spice
.include ../spice/package.spice

.param f_lo=2.44g
.param t_edge={25p / 0.8}
.param t_lo={1 / f_lo}

* Supply
vsupply board_vdd 0 {vdd}
xpkg board_vdd vdd vss vdd_lo vss_lo package

* Antenna port: two tones of 11.25 mV peak open circuit behind 50 ohm, -35 dBm available each
vtone_one src between dc 0 sin(0 11.25m 2.460g)
vtone_two between 0 dc 0 sin(0 11.25m 2.465g)
rsource src rfin 50

* LO square waves through 200 ohm, 25 ps from 10 to 90 percent
vlo_p lo_drive_p 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {t_lo / 2 - t_edge} {t_lo})
vlo_n lo_drive_n 0 pulse({vdd} 0 0 {t_edge} {t_edge} {t_lo / 2 - t_edge} {t_lo})
rlo_p lo_drive_p lo_in_p 200
rlo_n lo_drive_n lo_in_n 200

xrx rfin lo_in_p lo_in_n bb_p bb_n vdd vss vdd_lo vss_lo rxfe

* ADC input load
cadc_p bb_p vss 1p
cadc_n bb_n vss 1p

.save v(bb_p) v(bb_n) v(src)

* Settle for 50 ns, then keep one period of the 5 MHz spacing, solved with KLU as the chain is
.option method=gear klu
.tran 2p 250n 50n 10p

.control
run
linearize v(bb_p) v(bb_n) v(src)
let bb_p = v(bb_p)
let bb_n = v(bb_n)
let src = v(src)
set wr_singlescale
set wr_vecnames
wrdata linearity.txt bb_p bb_n src
.endc

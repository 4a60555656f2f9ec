* LO power sent back into the antenna, in the package, with no RF tone

.include ../spice/coil.spice
.include ../spice/rxfe.spice
.include ../spice/package.spice

.param f_lo=2.44g
.param t_edge={25p / 0.8}
.param t_lo={1 / f_lo}

* Step limit, settle and window of whole LO periods
* At tt a 1 ps step limit moved no harmonic by more than 0.25 dB against 2 ps, and a settle of 20 ns
* none by more than 0.1 dB against 10 ns, with and without the LO buffer's return capacitors. The
* chain's 10 ps step reads 4 f_LO several dB off.
.param step_limit=2p
.param settle=10n
.param periods=10
.param t_point={t_lo / 400}

* Board supply, and the package's bond wires to the chip's supply and ground pins
vsupply board_vdd 0 {vdd}
xpkg board_vdd vdd vss vdd_lo vss_lo package

* Antenna port, the 50 ohm source alone
rsource 0 rfin 50

* LO square waves through 200 ohm, 25 ps from 10 to 90 percent
vlo_p lo_drive_p 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {t_lo / 2 - t_edge} {t_lo})
vlo_n lo_drive_n 0 pulse({vdd} 0 0 {t_edge} {t_edge} {t_lo / 2 - t_edge} {t_lo})
rlo_p lo_drive_p lo_in_p 200
rlo_n lo_drive_n lo_in_n 200

xrx rfin lo_in_p lo_in_n bb_p bb_n vdd vss vdd_lo vss_lo rxfe

* ADC input load, returned to the chip's vss
cadc_p bb_p vss 1p
cadc_n bb_n vss 1p

.save v(rfin) v(vdd_lo) v(vss_lo)

* KLU takes a third of the CPU time of the default solver here, with the same harmonics to 0.01 dB
.option method=gear klu
.tran {t_point} {settle + periods * t_lo} {settle} {step_limit}

.control
run
linearize v(rfin) v(vdd_lo) v(vss_lo)
let rfin = v(rfin)
let supply_lo = v(vdd_lo) - v(vss_lo)
set wr_singlescale
set wr_vecnames
wrdata emission.txt rfin supply_lo
.endc

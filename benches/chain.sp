* Chain conversion of a tone 20 MHz above the LO, the LO power sent back into the antenna, and the
* ripple of the LO buffer's supply, in the package

* lo_leakage_dbm here is a rough figure with no row. The 10 ps step reads 4 f_LO several dB off,
* so the row lo_leakage reads benches/emission.sp.

.include ../spice/coil.spice
.include ../spice/rxfe.spice
.include ../spice/package.spice

.param f_lo=2.44g
.param f_rf=2.46g
.param t_edge={25p / 0.8}
.param t_lo={1 / f_lo}

* Board supply, and the package's bond wires to the chip's supply and ground pins
vsupply board_vdd 0 {vdd}
xpkg board_vdd vdd vss vdd_lo vss_lo package

* Antenna port: 2 mV peak open circuit behind 50 ohm is -50 dBm available
vrf src 0 dc 0 sin(0 2m {f_rf})
rsource src rfin 50

* LO square waves through 200 ohm, 25 ps from 10 to 90 percent
vlo_p lo_drive_p 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {t_lo / 2 - t_edge} {t_lo})
vlo_n lo_drive_n 0 pulse({vdd} 0 0 {t_edge} {t_edge} {t_lo / 2 - t_edge} {t_lo})
rlo_p lo_drive_p lo_in_p 200
rlo_n lo_drive_n lo_in_n 200

xrx rfin lo_in_p lo_in_n bb_p bb_n vdd vss vdd_lo vss_lo rxfe

* ADC input load, returned to the chip's vss
cadc_p bb_p vss 1p
cadc_n bb_n vss 1p

.save v(bb_p) v(bb_n) v(rfin) i(vsupply) v(vdd_lo) v(vss_lo)

* Settle for 25 ns, then keep exactly two baseband periods
* A 10 ps step limit at the default reltol gave 0.06 dB more than reltol=1e-4 with 5 ps,
* in half the CPU time. Settling for 50 ns instead of 200 ns moved cg_db by under 0.001 dB
* at tt, slow_hot and fast_cold, and 25 ns instead of 50 ns by 0.001 dB at tt.
* KLU gave the same figures to five digits at tt in 41 % of the CPU time of the default solver.
* It stays out of the .noise decks, where it breaks the analysis.
.option method=gear klu
.tran 2p 125n 25n 10p

.control
run
linearize v(bb_p) v(bb_n) v(rfin) i(vsupply) v(vdd_lo) v(vss_lo)
let bb_p = v(bb_p)
let bb_n = v(bb_n)
let rfin = v(rfin)
let isupply = i(vsupply)
let supply_lo = v(vdd_lo) - v(vss_lo)
set wr_singlescale
set wr_vecnames
wrdata chain.txt bb_p bb_n rfin isupply supply_lo
.endc

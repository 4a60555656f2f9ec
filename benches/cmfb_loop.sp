* Baseband CMFB loop stability

.include ../spice/coil.spice
.include ../spice/rxfe.spice
.include ../spice/package.spice

* Supply
vsupply board_vdd 0 {vdd}

* Antenna port with no tone
rsource 0 rfin 50

.include static_lo.inc

* Inject equal currents into both outputs from the chip's vss
iprobe_p vss bb_p dc 0 ac 1
iprobe_n vss bb_n dc 0 ac 1

* Clamp the tail gate, absent at 1e-30 F
* Raised to 1 F it freezes the tail gate for AC and leaves the DC point alone. The loop
* gain then follows from the output impedance with and without it (Blackman),
* T = Z_open / Z_closed - 1, because shorting the outputs leaves no loop.
cclamp xrx.xbb.ctl vss 1e-30

.option method=gear

.control
op
let cm_share = (v(bb_p) + v(bb_n)) / (2 * v(vdd))
echo "output common mode at $&cm_share of vdd"

* Run the closed loop
ac dec 40 10k 10g
let z_closed = (v(bb_p) + v(bb_n)) / 2 - v(vss)
set closed = $curplot

* Open the loop at the tail gate
alter cclamp 1
ac dec 40 10k 10g
let loop = ((v(bb_p) + v(bb_n)) / 2 - v(vss)) / {$closed}.z_closed - 1
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop
.endc

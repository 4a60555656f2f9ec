* Cascade DSB noise figure, an estimate from .noise at each static LO phase

.include ../spice/coil.spice
.include ../spice/rxfe.spice
.include ../spice/package.spice

* Supply
vsupply board_vdd 0 {vdd}
xpkg board_vdd vdd vss vdd_lo vss_lo package

* Antenna port; the source resistor is noiseless and its 290 K noise is added by figures.py
vrf src 0 dc 0 ac 1
rsource src rfin 50 noisy=0

* LO held static through 200 ohm, one phase at a time
vlo_p lo_drive_p 0 dc {vdd}
vlo_n lo_drive_n 0 dc 0
rlo_p lo_drive_p lo_in_p 200
rlo_n lo_drive_n lo_in_n 200

xrx rfin lo_in_p lo_in_n bb_p bb_n vdd vss vdd_lo vss_lo rxfe

* Test current into the mixer output, off until the baseband gain is taken
iinject xrx.if_n xrx.if_p dc 0 ac 0

* Test current into one baseband tail node, off until the offset's transimpedance is taken
itail 0 xrx.xbb.tail_p dc 0 ac 0

* ADC input load
cadc_p bb_p vss 1p
cadc_n bb_n vss 1p

* Copies of a baseband pair device and a tail device, for their gm/Id
.include device_copies.inc
xpair bb_n xrx.xbb.gp xrx.xbb.tail_p 0 copy_nmos w=10u l=0.4u ng=2
xtail xrx.xbb.tail xrx.xbb.ctl 0 0 copy_nmos w=240u l=0.2u ng=48

.control
op
let supply_volts = v(vdd)
set supply_volts = "$&supply_volts"
echo "* cascade values" > cascade.txt

* Record the bias and the baseband common mode
let bias_vbn = v(xrx.vbn)
let bias_vbp = v(xrx.vbp)
let bias_vmix = v(xrx.vmix)
let bias_vcmi = v(xrx.vcmi)
let bias_vbb = v(xrx.vbb)
let lna_common = (v(xrx.lna_p) + v(xrx.lna_n)) / 2
let bb_common = (v(bb_p) + v(bb_n)) / 2
echo "supply_volts = $&supply_volts" >> cascade.txt
echo "bias_vbn = $&bias_vbn" >> cascade.txt
echo "bias_vbp = $&bias_vbp" >> cascade.txt
echo "bias_vmix = $&bias_vmix" >> cascade.txt
echo "bias_vcmi = $&bias_vcmi" >> cascade.txt
echo "bias_vbb = $&bias_vbb" >> cascade.txt
echo "lna_common = $&lna_common" >> cascade.txt
echo "bb_common = $&bb_common" >> cascade.txt

* Record the gm/Id of a baseband pair device and of a tail device
let pair_gm = @n.xpair.xdevice.nsg13_lv_nmos[gm]
let pair_current = @n.xpair.xdevice.nsg13_lv_nmos[ids]
let pair_gm_over_id = pair_gm / pair_current
let tail_gm = @n.xtail.xdevice.nsg13_lv_nmos[gm]
let tail_current = @n.xtail.xdevice.nsg13_lv_nmos[ids]
let tail_gm_over_id = tail_gm / tail_current
echo "pair_gm_over_id = $&pair_gm_over_id" >> cascade.txt
echo "tail_current = $&tail_current" >> cascade.txt
echo "tail_gm_over_id = $&tail_gm_over_id" >> cascade.txt

* Record the drop of a source resistor
let source_drop = v(xrx.xbb.tail_p) - v(xrx.xbb.tail)
echo "source_drop = $&source_drop" >> cascade.txt

* Take the LNA gain and noise with lo_p on
ac lin 1 2.46g 2.46g
let lna_out = v(xrx.lna_p) - v(xrx.lna_n)
let lna_from_source = mag(lna_out / v(src))
let lna_ratio = mag(lna_out / v(rfin))
let rfin_from_source = mag(v(rfin) / v(src))
echo "lna_from_source = $&lna_from_source" >> cascade.txt
echo "lna_ratio = $&lna_ratio" >> cascade.txt
echo "rfin_from_source = $&rfin_from_source" >> cascade.txt
noise v(xrx.lna_p, xrx.lna_n) vrf lin 1 2.46g 2.46g
let lna_added_psd = onoise_spectrum ^ 2
echo "lna_added_psd = $&lna_added_psd" >> cascade.txt

* Keep both LNA outputs over the band for the balance
ac lin 9 2.40g 2.48g
let lna_p = v(xrx.lna_p)
let lna_n = v(xrx.lna_n)
set wr_singlescale
set wr_vecnames
wrdata lna_band.txt lna_p lna_n

* Take the baseband noise and gain with lo_p on
noise v(bb_p, bb_n) vrf lin 1 20meg 20meg
let baseband_psd = onoise_spectrum ^ 2
echo "baseband_psd_a = $&baseband_psd" >> cascade.txt
alter vrf ac = 0
alter iinject ac = 1
ac lin 1 20meg 20meg
let baseband_ratio = mag((v(bb_p) - v(bb_n)) / (v(xrx.if_p) - v(xrx.if_n)))
echo "baseband_ratio_a = $&baseband_ratio" >> cascade.txt

* Sweep the baseband gain from the mixer output and from the pair's gates
ac dec 10 1meg 10g
let baseband = (v(bb_p) - v(bb_n)) / (v(xrx.if_p) - v(xrx.if_n))
let pair = (v(bb_p) - v(bb_n)) / (v(xrx.xbb.gp) - v(xrx.xbb.gn))
wrdata baseband_sweep.txt baseband pair

* Repeat with lo_n on
alter vlo_p dc = 0
alter vlo_n dc = $supply_volts
alter vrf ac = 1
alter iinject ac = 0
noise v(bb_p, bb_n) vrf lin 1 20meg 20meg
let baseband_psd = onoise_spectrum ^ 2
echo "baseband_psd_b = $&baseband_psd" >> cascade.txt
alter vrf ac = 0
alter iinject ac = 1
ac lin 1 20meg 20meg
let baseband_ratio = mag((v(bb_p) - v(bb_n)) / (v(xrx.if_p) - v(xrx.if_n)))
echo "baseband_ratio_b = $&baseband_ratio" >> cascade.txt

* Take the transimpedance from a tail node to the output, for the offset of the tail devices
alter vrf ac = 0
alter iinject ac = 0
alter itail ac = 1
ac lin 1 1meg 1meg
let tail_ohms = mag(v(bb_p) - v(bb_n))
echo "tail_ohms = $&tail_ohms" >> cascade.txt
.endc

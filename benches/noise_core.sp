* LNA core with its coils: operating point and noise

.include ../spice/coil.spice

* Supply, with the balun's own current sensed
vsupply vdd 0 {vdd}
vsense vdd lna_vdd dc 0

* Drawn core
xlna core_rfin out_p out_n vbn vbp lna_vdd 0 lna_balun
xbias vbn vbp vmix vcmi vbb vdd 0 bias_gen
vcg core_rfin rfin dc 0

* Coils as in the receiver
xlin rfin 0 coil l=6.8n
xld out_p out_n coil l=9n

* Antenna port; the source resistor is noiseless and its 290 K noise is added by the tool
vrf src 0 dc 0 ac 1
rsource src rfin 50 noisy=0

.control
set wr_singlescale
set wr_vecnames

* Record the operating point
op
let cg_current = i(vcg)
let supply_current = i(vsense)
let output_p = v(out_p)
let output_n = v(out_n)
wrdata noise_core_op.txt cg_current supply_current output_p output_n

* Noise at the differential output
noise v(out_p, out_n) vrf lin 9 2.40g 2.48g
setplot noise1
wrdata noise_core_nf.txt inoise_spectrum
.endc

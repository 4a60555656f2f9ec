* Replica bias loop stability

.include ../spice/coil.spice
.include ../spice/rxfe.spice

* Two copies of the receiver, LO held with lo_in_p high
vsupply vdd 0 {vdd}
rsource_closed 0 rfin_closed 50
rsource_open 0 rfin_open 50
rlo_closed vdd lo_closed 200
rlo_open vdd lo_open 200
xclosed rfin_closed lo_closed 0 bb_closed_p bb_closed_n vdd 0 rxfe
xopen rfin_open lo_open 0 bb_open_p bb_open_n vdd 0 rxfe
cadc_closed_p bb_closed_p 0 1p
cadc_closed_n bb_closed_n 0 1p
cadc_open_p bb_open_p 0 1p
cadc_open_n bb_open_n 0 1p

* Open both amplifier loops of the second copy at AC only by grounding their sense inputs
* The loop gain then follows from the two driving-point impedances (Blackman),
* T = Z_open / Z_closed - 1.
cbreak_vbp xopen.xbias.rep 0 1k
cbreak_vcmi xopen.xbias.bd 0 1k

* Probe each loop with a current into its output node
iprobe_vbp_closed 0 xclosed.vbp dc 0 ac 0
iprobe_vbp_open 0 xopen.vbp dc 0 ac 0
iprobe_vcmi_closed 0 xclosed.vcmi dc 0 ac 0
iprobe_vcmi_open 0 xopen.vcmi dc 0 ac 0

* Start from the running state of the reference
.nodeset v(xclosed.xbias.nref)=0.5 v(xclosed.xbias.vpr)=0.75 v(xclosed.xbias.su)=0
.nodeset v(xopen.xbias.nref)=0.5 v(xopen.xbias.vpr)=0.75 v(xopen.xbias.su)=0

.option method=gear

.control
op
let reference_v = v(xclosed.xbias.nrs)
echo "reference resistor at $&reference_v V"
set wr_singlescale
set wr_vecnames

* Probe the vbp loop
alter iprobe_vbp_closed acmag=1
alter iprobe_vbp_open acmag=1
ac dec 20 1k 10g
let loop = v(xopen.vbp) / v(xclosed.vbp) - 1
wrdata loop.txt loop

* Probe the vcmi loop
alter iprobe_vbp_closed acmag=0
alter iprobe_vbp_open acmag=0
alter iprobe_vcmi_closed acmag=1
alter iprobe_vcmi_open acmag=1
ac dec 20 1k 10g
let loop_vcmi = v(xopen.vcmi) / v(xclosed.vcmi) - 1
wrdata loop_vcmi.txt loop_vcmi
.endc

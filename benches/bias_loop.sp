* Replica bias loop stability

.include ../spice/coil.spice
.include ../spice/rxfe.spice
.include ../spice/package.spice

* Two copies of the receiver, each in its own package from the one board supply, LO held with lo_in_p high
vsupply board_vdd 0 {vdd}
xpkg_closed board_vdd vdd_closed vss_closed vdd_lo_closed vss_lo_closed package
xpkg_open board_vdd vdd_open vss_open vdd_lo_open vss_lo_open package
rsource_closed 0 rfin_closed 50
rsource_open 0 rfin_open 50
rlo_closed board_vdd lo_closed 200
rlo_open board_vdd lo_open 200
xclosed rfin_closed lo_closed 0 bb_closed_p bb_closed_n vdd_closed vss_closed vdd_lo_closed vss_lo_closed rxfe
xopen rfin_open lo_open 0 bb_open_p bb_open_n vdd_open vss_open vdd_lo_open vss_lo_open rxfe
cadc_closed_p bb_closed_p vss_closed 1p
cadc_closed_n bb_closed_n vss_closed 1p
cadc_open_p bb_open_p vss_open 1p
cadc_open_n bb_open_n vss_open 1p

* Open both amplifier loops of the second copy at AC only by grounding their sense inputs
* The loop gain then follows from the two driving-point impedances (Blackman),
* T = Z_open / Z_closed - 1.
cbreak_vbp xopen.xbias.rep vss_open 1k
cbreak_vcmi xopen.xbias.bd vss_open 1k

* Probe each loop with a current into its output node
iprobe_vbp_closed vss_closed xclosed.vbp dc 0 ac 0
iprobe_vbp_open vss_open xopen.vbp dc 0 ac 0
iprobe_vcmi_closed vss_closed xclosed.vcmi dc 0 ac 0
iprobe_vcmi_open vss_open xopen.vcmi dc 0 ac 0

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
let loop = (v(xopen.vbp) - v(vss_open)) / (v(xclosed.vbp) - v(vss_closed)) - 1
wrdata loop.txt loop

* Probe the vcmi loop
alter iprobe_vbp_closed acmag=0
alter iprobe_vbp_open acmag=0
alter iprobe_vcmi_closed acmag=1
alter iprobe_vcmi_open acmag=1
ac dec 20 1k 10g
let loop_vcmi = (v(xopen.vcmi) - v(vss_open)) / (v(xclosed.vcmi) - v(vss_closed)) - 1
wrdata loop_vcmi.txt loop_vcmi
.endc

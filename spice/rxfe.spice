* Receive front end

.subckt rxfe rfin lo_in_p lo_in_n bb_p bb_n vdd vss vdd_lo vss_lo

* Input match and pad
xpad rfin vss cparasitic c=100f
xlin rfin vss coil l=6.8n

* Balun LNA with its output tank
xlna rfin lna_p lna_n vbn vbp vdd vss lna_balun
xld lna_p lna_n coil l=9n

* Bias
xbias vbn vbp vmix vcmi vbb vdd vss bias_gen

* LO buffer on its own supply and ground, returned to vss through its capacitors, mixer on vss
xlo lo_in_p lo_in_n lo_p lo_n vdd_lo vss_lo vss lo_buffer
xmix lna_p lna_n lo_p lo_n vmix if_p if_n vss mixer

* Baseband amplifier
xbb if_p if_n bb_p bb_n vcmi vbb vdd vss bb_amp

* Wire loads between cells, Metal3 over the substrate at the lengths of the floor plan sketch in
* layout/floorplan.py (make floorplan)
xwire_lna_p lna_p vss cparasitic c=8.5f
xwire_lna_n lna_n vss cparasitic c=8.5f
xwire_lo_p lo_p vss cparasitic c=3.0f
xwire_lo_n lo_n vss cparasitic c=3.0f
xwire_if_p if_p vss cparasitic c=7.4f
xwire_if_n if_n vss cparasitic c=7.4f
xwire_vbn vbn vss cparasitic c=8.9f
xwire_vbp vbp vss cparasitic c=12.4f
xwire_vmix vmix vss cparasitic c=34.2f
xwire_vcmi vcmi vss cparasitic c=40.5f
xwire_vbb vbb vss cparasitic c=40.5f

.ends rxfe

* LNA core at its three ports: operating point, Y and Cy

.include ../spice/coil.spice

* Supply, with the balun's own current sensed
vsupply vdd 0 {vdd}
vsense vdd lna_vdd dc 0

* Drawn core
xlna core_rfin out_p out_n vbn vbp lna_vdd 0 lna_balun
xbias vbn vbp vmix vcmi vbb vdd 0 bias_gen
vcg core_rfin rfin dc 0

* DC paths of the coils
* Each coil copy sits behind 1 H, so it keeps the coil's DC drop and the tie of out_p to out_n but
* is open at 2.4 GHz. A port keeps its 50 ohm in the operating point, and without these paths the
* CG current would return through the rfin port. Lossless elements at the ports leave M_min unchanged.
xlin rfin return_in coil l=6.8n
lreturn_in return_in 0 1
xld out_p return_d coil l=9n
lreturn_d return_d out_n 1

* Ports behind DC blocks
vport_in port_in 0 dc 0 portnum 1 z0 50
cblock_in port_in rfin 1
vport_p port_p 0 dc 0 portnum 2 z0 50
cblock_p port_p out_p 1
vport_n port_n 0 dc 0 portnum 3 z0 50
cblock_n port_n out_n 1

.control
set wr_singlescale
set wr_vecnames

* Record the operating point
op
let cg_current = i(vcg)
let supply_current = i(vsense)
let output_p = v(out_p)
let output_n = v(out_n)
wrdata noise_ports_op.txt cg_current supply_current output_p output_n

* Y and the noise current correlation of the three ports
sp lin 9 2.40g 2.48g 1
wrdata noise_ports_sp.txt Y_1_1 Y_1_2 Y_1_3 Y_2_1 Y_2_2 Y_2_3 Y_3_1 Y_3_2 Y_3_3 Cy_1_1 Cy_1_2 Cy_1_3 Cy_2_1 Cy_2_2 Cy_2_3 Cy_3_1 Cy_3_2 Cy_3_3
.endc

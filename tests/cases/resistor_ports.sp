* Two resistors between two ports

vport_a a 0 dc 0 portnum 1 z0 50
vport_b b 0 dc 0 portnum 2 z0 50
rshunt a 0 200
rseries a b 1k

.control
set wr_singlescale
set wr_vecnames
sp lin 3 2.40g 2.48g 1
wrdata resistor_sp.txt Y_1_1 Y_1_2 Y_2_1 Y_2_2 Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
.endc
.end

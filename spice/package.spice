* Package: one bond wire, an inductor and a resistor in series, in each supply and ground pin

* supply is the board's ideal supply, and the board's ideal ground is node 0. vdd, vss, vdd_lo and
* vss_lo are the chip's pins. rfin and the LO inputs carry no bond wire, because the user's matching
* network on the board absorbs it. vss is the exposed pad with several down bonds.
.subckt package supply vdd vss vdd_lo vss_lo
lvdd supply vdd_wire 1n
rvdd vdd_wire vdd 0.2
lvss 0 vss_wire 0.2n
rvss vss_wire vss 0.05
lvdd_lo supply vdd_lo_wire 1n
rvdd_lo vdd_lo_wire vdd_lo 0.2
lvss_lo 0 vss_lo_wire 1n
rvss_lo vss_lo_wire vss_lo 0.2
.ends package

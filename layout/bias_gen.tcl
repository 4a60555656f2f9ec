# Bias generator layout

# Transistors: name, type, total width, length, fingers, drain, gate, source
set transistors {
    {M1A  nmos 20   0.5  4  nref  nref  vss}
    {M1B  nmos 20   0.5  4  nref  nref  vss}
    {M1C  nmos 20   0.5  4  nref  nref  vss}
    {M1D  nmos 20   0.5  4  nref  nref  vss}
    {M2A  nmos 80   0.5  16 vpr   nref  nrs}
    {M2B  nmos 80   0.5  16 vpr   nref  nrs}
    {M2C  nmos 80   0.5  16 vpr   nref  nrs}
    {M2D  nmos 80   0.5  16 vpr   nref  nrs}
    {M2E  nmos 80   0.5  16 vpr   nref  nrs}
    {M2F  nmos 80   0.5  16 vpr   nref  nrs}
    {M2G  nmos 80   0.5  16 vpr   nref  nrs}
    {M2H  nmos 80   0.5  16 vpr   nref  nrs}
    {M20  nmos 10   0.5  2  ctail nref  vss}
    {M32  nmos 10   0.5  2  cst   nref  vss}
    {M33  nmos 4.5  0.5  1  cd    nref  vss}
    {M9   nmos 10   0.13 1  vbn   vbn   vss}
    {M29  nmos 12   0.5  6  vbn   cf    vss}
    {M13A nmos 10   0.13 1  rep   vbn   vss}
    {M13B nmos 10   0.13 1  rep   vbn   vss}
    {M13C nmos 10   0.13 1  rep   vbn   vss}
    {M13D nmos 10   0.13 1  rep   vbn   vss}
    {M13E nmos 10   0.13 1  rep   vbn   vss}
    {M13F nmos 10   0.13 1  rep   vbn   vss}
    {M13G nmos 10   0.13 1  rep   vbn   vss}
    {M13H nmos 10   0.13 1  rep   vbn   vss}
    {M36A nmos 10   0.13 1  rep   vbn   cgs}
    {M36B nmos 10   0.13 1  rep   vbn   cgs}
    {M36C nmos 10   0.13 1  rep   vbn   cgs}
    {M36D nmos 10   0.13 1  rep   vbn   cgs}
    {M36E nmos 10   0.13 1  rep   vbn   cgs}
    {M36F nmos 10   0.13 1  rep   vbn   cgs}
    {M6   nmos 4    0.13 2  su    vbn   vss}
    {M7   nmos 1    0.13 1  vpr   su    vss}
    {M11  nmos 2    1    1  vbb   vbb   vss}
    {M28  nmos 2    0.5  1  cd    cd    vss}
    {M17  nmos 16   0.5  4  oa    oa    vss}
    {M18  nmos 16   0.5  4  vbp   oa    vss}
    {M19  nmos 10   0.4  2  bd    vcmi  bt}
    {M21  nmos 16   0.5  4  ob    bds   ctail}
    {M22  nmos 16   0.5  4  vcmi  ref50 ctail}
    {M30  nmos 20   0.5  4  pd    ref70 cst}
    {M31  nmos 20   0.5  4  vdd   srep  cst}
    {M10  pmos 10   0.5  5  vbb   vpr   vdd}
    {M14  pmos 6    0.5  3  tail  vpr   vdd}
    {M25  pmos 6    0.5  3  ctl   vpr   vdd}
    {M3   pmos 72   0.5  36 nref  vpr   vdd}
    {M4   pmos 72   0.5  36 vpr   vpr   vdd}
    {M8   pmos 36   0.5  18 vbn   vpr   vdd}
    {M15  pmos 20   0.5  4  oa    rep   tail}
    {M16  pmos 20   0.5  4  vbp   ref35 tail}
    {M26  pmos 20   0.5  4  cd    vbp   ctl}
    {M27  pmos 20   0.5  4  vss   ref20 ctl}
    {M12A pmos 8    0.13 1  rep   vbp   srep}
    {M12B pmos 8    0.13 1  rep   vbp   srep}
    {M12C pmos 8    0.13 1  rep   vbp   srep}
    {M12D pmos 8    0.13 1  rep   vbp   srep}
    {M12E pmos 8    0.13 1  rep   vbp   srep}
    {M12F pmos 8    0.13 1  rep   vbp   srep}
    {M12G pmos 8    0.13 1  rep   vbp   srep}
    {M12H pmos 8    0.13 1  rep   vbp   srep}
    {M12I pmos 8    0.13 1  rep   vbp   srep}
    {M12J pmos 8    0.13 1  rep   vbp   srep}
    {M12K pmos 8    0.13 1  rep   vbp   srep}
    {M12L pmos 8    0.13 1  rep   vbp   srep}
    {M12M pmos 8    0.13 1  rep   vbp   srep}
    {M23  pmos 8    0.5  1  ob    ob    vdd}
    {M24  pmos 8    0.5  1  vcmi  ob    vdd}
    {M34  pmos 2    0.5  1  pd    pd    vdd}
    {M35  pmos 2    0.5  1  cd    pd    vdd}
    {M5   pmos 0.3  20   1  su    vss   vdd}
}

# Resistors: name, type, width, length, top end, bottom end
set resistors {
    {R1  rppd 4 9.4  nrs  vss}
    {R2A rppd 1 13   vdd  srep}
    {R2B rppd 1 13   vdd  srep}
    {R2C rppd 1 13   vdd  srep}
    {R2D rppd 1 13   vdd  srep}
    {R2E rppd 1 13   vdd  srep}
    {R2F rppd 1 13   vdd  srep}
    {R2G rppd 1 13   vdd  srep}
    {R2H rppd 1 13   vdd  srep}
    {R2I rppd 1 13   vdd  srep}
    {R2J rppd 1 13   vdd  srep}
    {R2K rppd 1 13   vdd  srep}
    {R2L rppd 1 13   vdd  srep}
    {R2M rppd 1 13   vdd  srep}
    {R5  rppd 28 0.61 cgs vss}
    {R3  rppd 2 26   vdd  bd}
    {R4  rppd 2 22.5 bt   vss}
}

# Folded rhigh chains: width, segment length, segments, and the nets tapped at chain
# nodes; LVS joins the segments between taps into the schematic's resistors
set chains {
    {0.5 9  20 {0 vss 4 ref20 7 ref35 10 ref50 14 ref70 20 vdd}}
    {0.5 22.5 8 {0 vss 2 vmix 8 vdd}}
    {0.5 18 21 {0 bd 6 bds 21 vss}}
    {0.5 18 10 {0 cd 10 cf}}
}

# MIM capacitors: name, side, top plate, bottom plate, part of the row above
set capacitors {
    {C6 25 vdd   vpr  pmos}
    {C1 26 vdd   vbp  pmos}
    {C2 20 vmix  vss  chains}
    {C3 20 ref35 vss  chains}
    {C4 20 ref50 vss  chains}
    {C8 40 cf    vss  chains}
    {C5 40 vcmi  vss  nmos}
    {C7 20 nref  vss  nmos}
}

# Channel buses from the top down; ports first
set buses {vdd vss vbn vbp vmix vcmi vbb nref vpr nrs su srep rep cgs tail oa ref20 ref35 ref50 ref70 ctail bd bds bt ob cd cf ctl pd cst}
set ports {vbn vbp vmix vcmi vbb vdd vss}

set gap 2.0
set channel_top -17.0

source [file join [file dirname [info script]] rows.tcl]

# Start from an empty cell
load bias_gen
select top cell
erase *

set channel_bottom [bus_heights $channel_top]

# Transistor rows; NAME.K is part K of a device split into equal parts
set nmos_order {M21 M19 M30 M22 M31 M20 M32 M33 M28 M29 M9 M13A M36A M13B M36B M13C M13D M36C M13E M36D M13F M13G M36E M13H M36F M6 M7 M11
    M17.1 M18.1 M18.2 M17.2 M2A M2B M1A M2C M2D M1B M1C M2E M2F M1D M2G M2H}
set pmos_order {M5 M34 M35 M23 M24 M12A M12B M12C M12D M12E M12F M12G M12H M12I M12J M12K M12L M12M M10 M14 M25 M8.1 M3.1 M4.1 M4.2 M3.2 M8.2
    M15.1 M16.1 M16.2 M15.2 M26 M27}
foreach device $transistors {
    set table([lindex $device 0]) [lrange $device 1 end]
}

# PMOS row in one well, then the rhigh chains and the other resistors, then the NMOS
# row, so that the chains' high-impedance taps stay short
set group_start 2.0
set anchor(pmos) $group_start
set x [transistor_row $pmos_order $group_start 1.8]
tap_strip ns [expr {$group_start - 1.0}] $x -6.5 vdd
rect nwell [expr {$group_start - 1.5}] -7.3 [expr {$x + 0.5}] 6.0

# rhigh chains folded in a row, joined on Metal2
set x [expr {$x + 3.0}]
set anchor(chains) $x
set x [chain_row $chains $x]

# Resistors
set x [resistor_row $resistors $x]

# NMOS row on a substrate tap strip
set group_start [expr {$x + 3.0}]
set anchor(nmos) $group_start
set x [transistor_row $nmos_order $group_start 1.2]
tap_strip ps [expr {$group_start - 1.0}] $x -6.5 vss
set row_end $x

# Capacitors below the channel, each under the part of the row that uses it
set x 1.0
foreach device $capacitors {
    lassign $device name side top bottom group
    set x [expr {max($x, $anchor($group))}]
    capacitor $name $side $top $bottom [expr {$x + $side / 2.0 + 0.6}] [expr {$channel_bottom - 5.0}]
    set x [expr {$x + $side + 1.2 + 3.0}]
}
if {$x > $row_end} {set row_end $x}

draw_buses

select top cell
writeall force
gds write bias_gen.gds
quit -noprompt

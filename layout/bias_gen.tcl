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
    {M6   nmos 4    0.13 2  su    vbn   vss}
    {M7   nmos 1    0.13 1  vpr   su    vss}
    {M11  nmos 2    1    1  vbb   vbb   vss}
    {M28  nmos 2    0.5  1  cd    cd    vss}
    {M17  nmos 16   0.5  4  oa    oa    vss}
    {M18  nmos 16   0.5  4  vbp   oa    vss}
    {M19  nmos 10   0.4  2  bd    vcmi  bt}
    {M21  nmos 16   0.5  4  ob    bds   ctail}
    {M22  nmos 16   0.5  4  vcmi  ref50 ctail}
    {M30  nmos 20   0.5  4  pd    ref65 cst}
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
    {R3  rppd 2 26   vdd  bd}
    {R4  rppd 2 14.5 bt   vss}
}

# Folded rhigh chains: width, segment length, segments, and the nets tapped at chain
# nodes; LVS joins the segments between taps into the schematic's resistors
set chains {
    {0.5 9  20 {0 vss 4 ref20 5 vmix 7 ref35 10 ref50 13 ref65 20 vdd}}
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
set buses {vdd vss vbn vbp vmix vcmi vbb nref vpr nrs su srep rep tail oa ref20 ref35 ref50 ref65 ctail bd bds bt ob cd cf ctl pd cst}
set ports {vbn vbp vmix vcmi vbb vdd vss}

set gap 2.0
set channel_top -17.0

source [file join [file dirname [info script]] draw.tcl]

# Drop a Metal4 line from ytop to the bus of net
proc drop {net x ytop} {
    global bus_y
    set y $bus_y($net)
    reach $net $x
    rect metal4 [expr {$x - 0.14}] [expr {$y - 0.25}] [expr {$x + 0.14}] $ytop
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Record how far a bus must run
proc reach {net x} {
    global bus_start bus_end
    if {![info exists bus_start($net)] || $x < $bus_start($net)} {set bus_start($net) $x}
    if {![info exists bus_end($net)] || $x > $bus_end($net)} {set bus_end($net) $x}
}

# Stack Metal2 up to Metal4 on a small pad
proc stack {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc transistor {name type width length fingers x y drain gate source} {
    set finger [expr {double($width) / $fingers}]
    # Shorten the contact columns of wide fingers, because at full coverage their
    # Metal2 ends come within 0.15 um of the gate strap stubs
    set coverage [expr {$finger < 0.6 ? 100 : 90}]
    set size [place sg13_lv_$type $name $x $y w $finger l $length nf $fingers \
        conn_gates [expr {$fingers > 1}] guard 0 viasrc $coverage viadrn $coverage]
    set pitch [expr {$length + 0.38}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set column($i) [expr {$x + ($i - $fingers / 2.0) * $pitch}]
    }
    set gate_y [expr {$y + $finger / 2.0 + 0.22}]

    # Single finger: a pad on each column, gate taken out beside the device
    if {$fingers == 1} {
        foreach i {0 1} net [list $drain $source] side {-1 1} {
            set cx $column($i)
            if {$finger < 0.6} {
                set outer [expr {$cx + $side * 0.5}]
                rect metal1 [expr {min($cx, $outer)}] [expr {$y - 0.105}] [expr {max($cx, $outer)}] [expr {$y + 0.105}]
                rect metal2 [expr {min($cx - 0.1, $outer)}] [expr {$y - 0.145}] [expr {max($cx + 0.1, $outer)}] [expr {$y + 0.145}]
                set cx [expr {$cx + $side * 0.25}]
            } else {
                rect metal2 [expr {$cx - 0.14}] [expr {$y - 0.3}] [expr {$cx + 0.14}] [expr {$y + 0.3}]
            }
            stack $cx $y
            drop $net $cx [expr {$y + 0.25}]
        }
        if {$finger < 0.6} {
            set gate_x $x
        } else {
            set gate_x [expr {$column(0) - 0.55}]
            foreach side {1 -1} {
                rect metal2 [expr {$x - 0.4}] [expr {$y + $side * ($finger / 2.0 + 0.12)}] \
                    [expr {$x + 0.4}] [expr {$y + $side * ($finger / 2.0 + 0.365)}]
            }
            rect via2 [expr {$x - 0.1}] [expr {$gate_y - 0.1}] [expr {$x + 0.1}] [expr {$gate_y + 0.1}]
        }
        rect metal3 [expr {min($x, $gate_x) - 0.15}] [expr {$gate_y - 0.15}] [expr {max($x, $gate_x) + 0.15}] [expr {$gate_y + 0.35}]
        rect via2 [expr {$x - 0.1}] [expr {$gate_y - 0.1}] [expr {$x + 0.1}] [expr {$gate_y + 0.1}]
        rect via3 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.1}]
        drop $gate $gate_x [expr {$gate_y + 0.15}]
        return $size
    }

    # Several fingers: drain strap above the centre line, source strap below
    set top [expr {$y + 0.4 * $finger - 0.1}]
    set bottom [expr {$y - 0.4 * $finger + 0.1}]
    set last_drain [expr {$fingers - $fingers % 2}]
    set last_source [expr {$fingers - 1 + $fingers % 2}]
    rect metal3 [expr {$column(0) - 0.15}] [expr {$y + 0.15}] [expr {$column($last_drain) + 0.15}] $top
    rect metal3 [expr {$column(1) - 0.15}] $bottom [expr {$column($last_source) + 0.15}] [expr {$y - 0.15}]
    for {set i 0} {$i <= $fingers} {incr i} {
        if {$i % 2 == 0} {
            rect via2 [expr {$column($i) - 0.1}] [expr {$y + 0.2}] [expr {$column($i) + 0.1}] [expr {$top - 0.05}]
        } else {
            rect via2 [expr {$column($i) - 0.1}] [expr {$bottom + 0.05}] [expr {$column($i) + 0.1}] [expr {$y - 0.2}]
        }
    }
    rect via3 [expr {$column(0) - 0.1}] [expr {$y + 0.2}] [expr {$column(0) + 0.1}] [expr {$top - 0.05}]
    drop $drain $column(0) $top
    rect via3 [expr {$column(1) - 0.1}] [expr {$bottom + 0.05}] [expr {$column(1) + 0.1}] [expr {$y - 0.2}]
    drop $source $column(1) [expr {$y - 0.15}]

    # Gate from the top strap
    set gate_x $column(2)
    rect metal2 [expr {$gate_x - 0.3}] [expr {$gate_y - 0.1}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.1}]
    rect metal3 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.15}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.35}]
    rect via2 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.1}]
    rect via3 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.1}]
    drop $gate $gate_x [expr {$gate_y + 0.15}]
    return $size
}

# Resistor with both ends on the channel, the top one beside the body
proc resistor {name type width length x y top bottom} {
    set size [place $type $name $x $y w $width l $length bar 0 guard 0]
    set end [expr {$length / 2.0 + 0.24}]
    if {$bottom ne ""} {
        rect metal2 [expr {$x - 0.25}] [expr {$y - $end - 0.185}] [expr {$x + 0.25}] [expr {$y - $end + 0.185}]
        stack $x [expr {$y - $end}]
        drop $bottom $x [expr {$y - $end + 0.25}]
    }
    if {$top ne ""} {
        top_tap $x [expr {$y + $end}] [expr {$x + [lindex $size 0] / 2.0 + 0.45}] $top
    }
    return $size
}

proc top_tap {x y tap_x net} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.185}] [expr {$x + 0.25}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$tap_x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via3 [expr {$tap_x - 0.1}] [expr {$y - 0.1}] [expr {$tap_x + 0.1}] [expr {$y + 0.1}]
    drop $net $tap_x [expr {$y + 0.15}]
}

# Substrate or well tap strip joined to its supply bus at the west end
proc tap_strip {kind x1 x2 y net} {
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect ${kind}d $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect ${kind}c [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
    set x [expr {$x1 + 0.5}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    stack $x $y
    drop $net $x [expr {$y + 0.25}]
}

# MIM with both plates taken north to the channel on Metal2
proc capacitor {name side top bottom x y_top} {
    global bus_y
    set half [expr {$side / 2.0}]
    set y [expr {$y_top - $half - 0.6}]
    place cap_cmim $name $x $y w $side l $side wmax 75 lmax 75
    set edge [expr {$y + $half + 0.6}]
    set via_y [expr {$edge + 2.0}]

    # Top plate out on TopMetal1, down through TopVia1
    set tx [expr {$x - $half + 1.4}]
    rect metal6 [expr {$tx - 1.0}] [expr {$y + $half - 1.5}] [expr {$tx + 1.0}] [expr {$via_y + 0.8}]
    rect metal5 [expr {$tx - 0.6}] [expr {$via_y - 0.6}] [expr {$tx + 0.6}] [expr {$via_y + 0.6}]
    rect via5 [expr {$tx - 0.31}] [expr {$via_y - 0.31}] [expr {$tx + 0.31}] [expr {$via_y + 0.31}]

    # Bottom plate out on a Metal5 tab
    set bx [expr {$x + $half - 1.0}]
    rect metal5 [expr {$bx - 0.6}] [expr {$edge - 0.5}] [expr {$bx + 0.6}] [expr {$via_y + 0.6}]

    foreach px [list $tx $bx] net [list $top $bottom] {
        rect metal4 [expr {$px - 0.3}] [expr {$via_y - 0.3}] [expr {$px + 0.3}] [expr {$via_y + 0.3}]
        rect metal3 [expr {$px - 0.3}] [expr {$via_y - 0.3}] [expr {$px + 0.3}] [expr {$via_y + 0.3}]
        rect via4 [expr {$px - 0.1}] [expr {$via_y - 0.1}] [expr {$px + 0.1}] [expr {$via_y + 0.1}]
        rect via3 [expr {$px - 0.1}] [expr {$via_y - 0.1}] [expr {$px + 0.1}] [expr {$via_y + 0.1}]
        rect via2 [expr {$px - 0.1}] [expr {$via_y - 0.1}] [expr {$px + 0.1}] [expr {$via_y + 0.1}]
        set bus $bus_y($net)
        reach $net $px
        rect metal2 [expr {$px - 0.15}] [expr {$via_y - 0.3}] [expr {$px + 0.15}] [expr {$bus + 0.25}]
        rect via2 [expr {$px - 0.1}] [expr {$bus - 0.1}] [expr {$px + 0.1}] [expr {$bus + 0.1}]
    }
}

# Start from an empty cell
load bias_gen
select top cell
erase *

# Bus heights
set y $channel_top
foreach net $buses {
    set width [expr {$net in {vdd vss} ? 1.2 : 0.6}]
    set bus_y($net) [expr {$y - $width / 2.0}]
    set bus_width($net) $width
    set y [expr {$y - $width - 0.6}]
}
set channel_bottom $y

# Transistor rows; NAME.K is part K of a device split into equal parts
set nmos_order {M21 M19 M30 M22 M31 M20 M32 M33 M28 M29 M9 M13A M13B M13C M13D M13E M13F M13G M13H M6 M7 M11
    M17.1 M18.1 M18.2 M17.2 M2A M2B M1A M2C M2D M1B M1C M2E M2F M1D M2G M2H}
set pmos_order {M5 M34 M35 M23 M24 M12A M12B M12C M12D M12E M12F M12G M12H M10 M14 M25 M8.1 M3.1 M4.1 M4.2 M3.2 M8.2
    M15.1 M16.1 M16.2 M15.2 M26 M27}
foreach device $transistors {
    set table([lindex $device 0]) [lrange $device 1 end]
}

proc transistor_row {order x margin} {
    global table gap
    foreach item $order {
        set name [lindex [split $item .] 0]
        set parts [llength [lsearch -all -glob $order $name.*]]
        if {$parts == 0} {set parts 1}
        lassign $table($name) type width length fingers drain gate source
        set fingers [expr {$fingers / $parts}]
        set width [expr {double($width) / $parts}]
        set span [expr {($length + 0.38) * $fingers + $margin}]
        transistor [string map {. _} $item] $type $width $length $fingers \
            [expr {$x + $span / 2.0}] 0 $drain $gate $source
        set x [expr {$x + $span + $gap}]
    }
    return $x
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
set pitch 2.4
set count 0
foreach chain $chains {
    lassign $chain width length segments taps
    set end [expr {$length / 2.0 + 0.24}]
    for {set i 0} {$i < $segments} {incr i} {
        set segment_x($i) [expr {$x + $i * $pitch}]
        place rhigh chain_[incr count] $segment_x($i) 0 w $width l $length bar 0 guard 0
    }
    for {set node 1} {$node < $segments} {incr node} {
        set side [expr {$node % 2 ? 1 : -1}]
        rect metal2 [expr {$segment_x([expr {$node - 1}]) - 0.18}] [expr {$side * $end - 0.185}] \
            [expr {$segment_x($node) + 0.18}] [expr {$side * $end + 0.185}]
    }
    foreach {node net} $taps {
        if {$node % 2} {
            set segment [expr {$node - 1}]
            top_tap $segment_x($segment) $end [expr {$segment_x($segment) + 0.9}] $net
        } else {
            set segment [expr {min($node, $segments - 1)}]
            rect metal2 [expr {$segment_x($segment) - 0.25}] [expr {-$end - 0.185}] [expr {$segment_x($segment) + 0.25}] [expr {-$end + 0.185}]
            stack $segment_x($segment) [expr {-$end}]
            drop $net $segment_x($segment) [expr {-$end + 0.25}]
        }
    }
    set x [expr {$x + $segments * $pitch + 2.0}]
}

# Resistors
foreach device $resistors {
    lassign $device name type width length top bottom
    set span [expr {$width + 2.5}]
    resistor $name $type $width $length [expr {$x + $span / 2.0}] 0 $top $bottom
    set x [expr {$x + $span + $gap}]
}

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

# Buses, each only as long as its connections need, ports out to the west edge
set index 1
foreach net $buses {
    set half [expr {$bus_width($net) / 2.0}]
    set start [expr {$net in $ports ? 0 : $bus_start($net) - 0.5}]
    rect metal3 $start [expr {$bus_y($net) - $half}] [expr {$bus_end($net) + 0.5}] [expr {$bus_y($net) + $half}]
    if {$net in $ports} {
        box values 0 [snap [expr {$bus_y($net) - $half}]]um 1um [snap [expr {$bus_y($net) + $half}]]um
        label $net c metal3
        port make $index
        incr index
    }
}

select top cell
writeall force
gds write bias_gen.gds
quit -noprompt

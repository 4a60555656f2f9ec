# Row and channel procedures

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
    global rail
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
    if {[info exists rail($gate)]} {
        join_rail $gate $gate_x $gate_y
    } else {
        rect via3 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.1}]
        drop $gate $gate_x [expr {$gate_y + 0.15}]
    }
    return $size
}

# Join a Metal3 pad at x y to the rail of net, on the rail's own layer
proc join_rail {net x y} {
    global rail
    lassign $rail($net) rail_y layer
    reach $net $x
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$layer eq "metal5"} {
        rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect $layer [expr {$x - 0.15}] [expr {min($y, $rail_y) - 0.2}] [expr {$x + 0.15}] [expr {max($y, $rail_y) + 0.2}]
}

# Draw each rail as long as its connections need
proc draw_rails {} {
    global rail bus_start bus_end
    foreach net [array names rail] {
        lassign $rail($net) y layer
        rect $layer [expr {$bus_start($net) - 0.3}] [expr {$y - 0.2}] [expr {$bus_end($net) + 0.3}] [expr {$y + 0.2}]
    }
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

# Place the buses from the channel top down and return the channel bottom
proc bus_heights {top} {
    global buses bus_y bus_width
    set y $top
    foreach net $buses {
        set width [expr {$net in {vdd vss} ? 1.2 : 0.6}]
        set bus_y($net) [expr {$y - $width / 2.0}]
        set bus_width($net) $width
        set y [expr {$y - $width - 0.6}]
    }
    return $y
}

# Place a row of transistors from x; NAME.K is part K of a device split into equal parts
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

# Fold each rhigh chain into a row of segments joined on Metal2, from x
proc chain_row {chains x} {
    global chain_count
    if {![info exists chain_count]} {set chain_count 0}
    set pitch 2.4
    foreach chain $chains {
        lassign $chain width length segments taps
        set end [expr {$length / 2.0 + 0.24}]
        for {set i 0} {$i < $segments} {incr i} {
            set segment_x($i) [expr {$x + $i * $pitch}]
            place rhigh chain_[incr chain_count] $segment_x($i) 0 w $width l $length bar 0 guard 0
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
    return $x
}

# Place a row of resistors from x
proc resistor_row {resistors x} {
    global gap
    foreach device $resistors {
        lassign $device name type width length top bottom
        set span [expr {$width + 2.5}]
        resistor $name $type $width $length [expr {$x + $span / 2.0}] 0 $top $bottom
        set x [expr {$x + $span + $gap}]
    }
    return $x
}

# Draw each bus only as long as its connections need, and take the ports out to the west edge
proc draw_buses {} {
    global buses ports bus_y bus_width bus_start bus_end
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
}

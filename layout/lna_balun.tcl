# Balun LNA core layout

# Row devices: name, type, total width, length, fingers, drain, gate, source
set devices {
    {cg       nmos 60 0.13 6 out_p vbn rfin}
    {cs       nmos 80 0.13 8 out_n csg vss}
    {cs_off   nmos 80 0.13 8 out_p csg csg}
    {cg_dummy nmos 60 0.13 6 out_n vss vss}
    {source_p pmos 40 0.13 5 out_p vbp sp}
    {source_n pmos 64 0.13 8 out_n vbp sn}
    {pmos_dummy pmos 24 0.13 3 out_p vdd vdd}
}

# Common-centroid order of the instances in each row, four of each device
set nmos_order {cg cg_dummy cs cs_off cs_off cs cg_dummy cg cg cg_dummy cs cs_off cs_off cs cg_dummy cg}
set pmos_order {source_p pmos_dummy source_n source_n pmos_dummy source_p source_p pmos_dummy source_n source_n pmos_dummy source_p}

# Resistors: width, length and, for the degeneration, count
set degeneration_p {5 13 4}
set degeneration_n {8 13 4}
set output_pull {}
set load_width 1
set load_length 100
set load_segments 8
set gate_feed {0.5 7.5}

# MIM capacitors: side, and count for the arrays
set input_cap 60
set vbn_decoupling {40 4}
set vbp_decoupling 50
set tuning_unit {3 6}
set trim_cap 5
set vdd_decoupling {70 63.8}

set bus_space 1.2

source [file join [file dirname [info script]] draw.tcl]

# Run Metal4 from y to the bus of net and drop a via on it
proc drop {net x y} {
    global bus_y
    set bus $bus_y($net)
    set reach [expr {$bus > $y ? 0.25 : -0.25}]
    rect metal4 [expr {$x - 0.14}] [expr {$y - $reach * 0.6}] [expr {$x + 0.14}] [expr {$bus + $reach}]
    rect via3 [expr {$x - 0.1}] [expr {$bus - 0.1}] [expr {$x + 0.1}] [expr {$bus + 0.1}]
}

# Run Metal2 of a given width from y to height target and drop a via there
proc riser {x y target width} {
    set half [expr {$width / 2.0}]
    set reach [expr {$target > $y ? 0.25 : -0.25}]
    rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$target + $reach}]
    set cut [expr {max($half - 0.1, 0.1)}]
    rect via2 [expr {$x - $cut}] [expr {$target - 0.1}] [expr {$x + $cut}] [expr {$target + 0.1}]
}

# Stack Metal2 up to Metal4 on a small pad
proc stack {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via2 $x $y 0.1
    square via3 $x $y 0.1
}

# Transistor with drains taken to one side and sources and gates to the other.
# Each contact column gets its own short stack instead of the generator's Metal2 and a
# strap, because drain and source metal side by side couples the outputs unequally.
proc transistor {name type finger length fingers x y drain gate source side} {
    # Contact the gates of a multi-finger device on the source side only, which keeps
    # the gate strap away from the drain lines, then centre the device itself
    set several [expr {$fingers > 1}]
    set size [place sg13_lv_$type $name $x $y w $finger l $length nf $fingers \
        conn_gates $several guard 0 viasrc 0 viadrn 0 \
        topc [expr {!$several || $side > 0}] botc [expr {!$several || $side < 0}]]
    set missing [expr {$finger + 0.74 - [lindex $size 1]}]
    if {$missing > 0.001} {
        select cell $name
        move [expr {$side > 0 ? "n" : "s"}] [snap [expr {$missing / 2.0}]]um
        select clear
    }
    set pitch [expr {$length + 0.38}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set column($i) [expr {$x + ($i - $fingers / 2.0) * $pitch}]
    }
    set gate_y [expr {$y + $side * ($finger / 2.0 + 0.22)}]

    # Single finger: a pad on each column, gate taken out beside the device
    if {$fingers == 1} {
        foreach i {0 1} net [list $drain $source] {
            column_stack $column($i) $y
            drop $net $column($i) $y
        }
        set gate_x [expr {$column(0) - 0.55}]
        foreach end {1 -1} {
            rect metal2 [expr {$x - 0.4}] [expr {$y + $end * ($finger / 2.0 + 0.12)}] \
                [expr {$x + 0.4}] [expr {$y + $end * ($finger / 2.0 + 0.365)}]
        }
        rect metal3 [expr {$gate_x - 0.15}] [expr {$gate_y - $side * 0.15}] [expr {$x + 0.15}] [expr {$gate_y + $side * 0.35}]
        square via2 $x $gate_y 0.1
        square via3 $gate_x $gate_y 0.1
        drop $gate $gate_x $gate_y
        return
    }

    # Several fingers: sources on the even columns, the outer ones included, so that
    # the outputs see the smaller diffusion. Drains and sources each share a strap in
    # their own half and leave on few lines, which keeps the gate lines away from the
    # source lines and the drain lines few where they cross the other output.
    set offset [expr {$finger / 4.0}]
    set source_y [expr {$y + $side * $offset}]
    set drain_y [expr {$y - $side * $offset}]
    set last_source [expr {$fingers - $fingers % 2}]
    set last_drain [expr {$fingers - 1 + $fingers % 2}]
    rect metal3 [expr {$column(0) - 0.14}] [expr {$source_y - 0.3}] [expr {$column($last_source) + 0.14}] [expr {$source_y + 0.3}]
    rect metal3 [expr {$column(1) - 0.14}] [expr {$drain_y - 0.3}] [expr {$column($last_drain) + 0.14}] [expr {$drain_y + 0.3}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set cx $column($i)
        if {$i % 4 == 1} {
            column_stack $cx $drain_y
            drop $drain $cx $drain_y
        } elseif {$i % 2} {
            column_stack $cx $drain_y metal3
        } elseif {$i % 16 == 0} {
            column_stack $cx $source_y
            drop $source $cx $source_y
        } else {
            column_stack $cx $source_y metal3
        }

        # Gate out from the strap on the source side between the source lines
        if {$i % 16 == 2} {
            rect metal2 [expr {$cx - 0.3}] [expr {$gate_y - 0.1}] [expr {$cx + 0.3}] [expr {$gate_y + 0.1}]
            rect metal3 [expr {$cx - 0.15}] [expr {$gate_y - $side * 0.15}] [expr {$cx + 0.15}] [expr {$gate_y + $side * 0.35}]
            square via2 $cx $gate_y 0.1
            square via3 $cx $gate_y 0.1
            drop $gate $cx $gate_y
        }
    }
}

# Stack a contact column up to Metal3, or to Metal4 where a line leaves
proc column_stack {x y {top metal4}} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.3}] [expr {$x + 0.14}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.14}] [expr {$y - 0.3}] [expr {$x + 0.14}] [expr {$y + 0.3}]
    square via1 $x $y 0.1
    square via2 $x $y 0.1
    if {$top eq "metal4"} {
        square via3 $x $y 0.1
    }
}

# Place a row of instances with their first columns on a grid, return its end
proc transistor_row {order start grid_offset y side} {
    global table
    set x $start
    foreach item [concat end_dummy $order end_dummy] {
        lassign $table($item) type width length fingers drain gate source
        set finger [expr {double($width) / $fingers}]
        set pitch [expr {$length + 0.38}]

        # First column on a two-column grid, so that drain lines of the two rows alternate
        set step [expr {2 * $pitch}]
        set first [expr {ceil(($x + 1.3 - $grid_offset) / $step) * $step + $grid_offset}]
        set centre [expr {$first + $fingers * $pitch / 2.0}]
        incr table(count,$item)
        transistor ${item}_$table(count,$item) $type $finger $length $fingers $centre $y $drain $gate $source $side
        set x [expr {$first + $fingers * $pitch}]
    }
    return $x
}

# Join a tap ring corner to its supply bus
proc ring_tap {x y net} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via1 $x $y 0.1
    stack $x $y
    drop $net $x $y
}

# MIM with each plate taken out to a Metal2 riser: plate exits north (1) or south (-1)
proc capacitor {name side x y top_target bottom_target} {
    set half [expr {$side / 2.0}]
    place cap_cmim $name $x $y w $side l $side wmax 75 lmax 75
    set top_dir [expr {$top_target > $y ? 1 : -1}]
    set bottom_dir [expr {$bottom_target > $y ? 1 : -1}]
    if {$top_dir == $bottom_dir} {
        set top_x [expr {$x - $half + 1.4}]
        set bottom_x [expr {$x + $half - 1.0}]
    } else {
        set top_x $x
        set bottom_x $x
    }

    # Top plate out on TopMetal1, down through TopVia1
    set edge [expr {$y + $top_dir * ($half + 0.6)}]
    set via_y [expr {$edge + $top_dir * 2.0}]
    rect metal6 [expr {$top_x - 1.0}] [expr {$y + $top_dir * ($half - 1.5)}] [expr {$top_x + 1.0}] [expr {$via_y + $top_dir * 0.8}]
    square metal5 $top_x $via_y 0.6
    square via5 $top_x $via_y 0.31
    plate_stack $top_x $via_y $top_target

    # Bottom plate out on a Metal5 tab
    set edge [expr {$y + $bottom_dir * ($half + 0.6)}]
    set via_y [expr {$edge + $bottom_dir * 2.0}]
    rect metal5 [expr {$bottom_x - 0.6}] [expr {$edge - $bottom_dir * 0.5}] [expr {$bottom_x + 0.6}] [expr {$via_y + $bottom_dir * 0.6}]
    plate_stack $bottom_x $via_y $bottom_target
}

proc plate_stack {x y target} {
    square metal4 $x $y 0.3
    square metal3 $x $y 0.3
    square via4 $x $y 0.1
    square via3 $x $y 0.1
    square via2 $x $y 0.1
    riser $x [expr {$y + ($target > $y ? -0.3 : 0.3)}] $target 0.3
}

# Wide MIM between two Metal3 straps: the bottom plate to the strap at y_low, the top plate to the
# strap at y_high, each through a row of via stacks across the whole plate for a small series resistance
proc strap_capacitor {name width length x y_low y_high pitch} {
    set bottom_edge [expr {$y_low + 2.6}]
    set top_edge [expr {$bottom_edge + $length}]
    if {$top_edge > $y_high - 2.6 + 0.001} {
        error "$name: $length um does not fit between the straps at $y_low and $y_high"
    }
    place cap_cmim $name $x [expr {($bottom_edge + $top_edge) / 2.0}] w $width l $length wmax 75 lmax 75
    set half [expr {$width / 2.0}]
    set count [expr {int(($width - 3.0) / $pitch) + 1}]
    set first [expr {$x - ($count - 1) * $pitch / 2.0}]

    # Top plate out on TopMetal1 over its whole width, down through TopVia1 to a Metal5 strip
    rect metal6 [expr {$x - $half + 0.5}] [expr {$top_edge - 1.5}] [expr {$x + $half - 0.5}] [expr {$y_high + 0.8}]
    rect metal5 [expr {$first - 0.6}] [expr {$y_high - 0.6}] [expr {$first + ($count - 1) * $pitch + 0.6}] [expr {$y_high + 0.6}]

    # Bottom plate out on a Metal5 tab over its whole width
    rect metal5 [expr {$x - $half}] [expr {$bottom_edge - 0.6 + 0.5}] [expr {$x + $half}] [expr {$y_low - 0.6}]
    for {set i 0} {$i < $count} {incr i} {
        set cx [expr {$first + $i * $pitch}]
        square via5 $cx $y_high 0.31
        foreach y [list $y_high $y_low] {
            square metal4 $cx $y 0.3
            square metal3 $cx $y 0.3
            square via4 $cx $y 0.1
            square via3 $cx $y 0.1
        }
    }
}

# Vertical resistor with Metal2 risers from both ends
proc resistor {type name width length x y top_target bottom_target} {
    place $type $name $x $y w $width l $length bar 0 guard 0
    set end [expr {$length / 2.0 + 0.24}]
    set riser_width [expr {min($width - 0.14, 2.0)}]
    if {$riser_width < 0.5} {set riser_width 0.5}
    foreach sign {1 -1} target [list $top_target $bottom_target] {
        set pad [expr {$y + $sign * $end}]
        rect metal2 [expr {$x - $riser_width / 2.0}] [expr {$pad - 0.185}] [expr {$x + $riser_width / 2.0}] [expr {$pad + 0.185}]
        if {($target - $y) * $sign > 0} {
            riser $x $pad $target $riser_width
        } else {
            # Take the end beside the body, away from the other end's riser
            set side_x [expr {$x + $width / 2.0 + 0.9}]
            rect metal2 $x [expr {$pad - 0.185}] [expr {$side_x + 0.25}] [expr {$pad + 0.185}]
            riser $side_x [expr {$pad - $sign * 0.185}] $target 0.5
        }
    }
}

# Start from an empty cell
load lna_balun
select top cell
erase *

foreach device $devices {
    set table([lindex $device 0]) [lrange $device 1 end]
    set table(count,[lindex $device 0]) 0
}

# Heights of the rows and buses
set nmos_finger [expr {double([lindex $table(cg) 1]) / [lindex $table(cg) 3]}]
set pmos_finger [expr {double([lindex $table(source_p) 1]) / [lindex $table(source_p) 3]}]
set nmos_half [expr {$nmos_finger / 2.0 + 0.37}]
set pmos_half [expr {$pmos_finger / 2.0 + 0.37}]
set column_pitch [expr {[lindex $table(cg) 2] + 0.38}]
set nmos_y 0.0
set nmos_ring [expr {$nmos_half + 1.3}]

proc stack_buses {names widths start direction} {
    global bus_y bus_width bus_space
    set y $start
    foreach net $names width $widths {
        set bus_y($net) [expr {$y + $direction * $width / 2.0}]
        set bus_width($net) $width
        set y [expr {$y + $direction * ($width + $bus_space)}]
    }
    return $y
}

set south_end [stack_buses {vss rfin csg vbn} {1.5 0.8 0.4 0.4} [expr {$nmos_y - $nmos_ring - 2.0}] -1]
set output_end [stack_buses {out_n out_p} {1.5 1.5} [expr {$nmos_y + $nmos_ring + 2.0}] 1]
set pmos_ring [expr {$pmos_half + 1.3}]
set pmos_y [expr {$output_end + 1.7 + $pmos_ring}]
set north_end [stack_buses {vbp sp sn vdd} {0.8 1.0 1.0 1.5} [expr {$pmos_y + $pmos_ring + 2.2}] 1]
set table(end_dummy) [list nmos $nmos_finger 0.13 1 vss vss vss]

# NMOS row in its substrate ring
set row_start 60.0
set nmos_end [transistor_row $nmos_order $row_start 0.0 $nmos_y -1]
set ring [list [expr {$row_start - 1.5}] [expr {$nmos_y - $nmos_ring - 0.3}] [expr {$nmos_end + 1.5}] [expr {$nmos_y + $nmos_ring + 0.3}]]
tap_ring ps {*}$ring
ring_tap [expr {[lindex $ring 0] + 0.3}] [expr {[lindex $ring 1] + 0.3}] vss
ring_tap [expr {[lindex $ring 2] - 0.3}] [expr {[lindex $ring 1] + 0.3}] vss

# PMOS row centred over it, in one well with its tap ring
set table(end_dummy) [list pmos $pmos_finger 0.13 1 vdd vdd vdd]
set pmos_width 0.0
foreach item [concat end_dummy $pmos_order end_dummy] {
    set pmos_width [expr {$pmos_width + ([lindex $table($item) 3] + 4) * $column_pitch}]
}
set pmos_start [expr {($row_start + $nmos_end - $pmos_width) / 2.0}]
set pmos_end [transistor_row $pmos_order $pmos_start $column_pitch $pmos_y 1]
set ring [list [expr {$pmos_start - 1.5}] [expr {$pmos_y - $pmos_ring - 0.3}] [expr {$pmos_end + 1.5}] [expr {$pmos_y + $pmos_ring + 0.3}]]
tap_ring ns {*}$ring
rect nwell [expr {[lindex $ring 0] - 0.5}] [expr {[lindex $ring 1] - 0.5}] [expr {[lindex $ring 2] + 0.5}] [expr {[lindex $ring 3] + 0.5}]
ring_tap [expr {[lindex $ring 0] + 0.3}] [expr {[lindex $ring 3] - 0.3}] vdd
ring_tap [expr {[lindex $ring 2] - 0.3}] [expr {[lindex $ring 3] - 0.3}] vdd

# Degeneration resistors above the PMOS row, p and n segments interleaved
lassign $degeneration_p width_p length_p count_p
lassign $degeneration_n width_n length_n count_n
set resistor_base [expr {$north_end + 3.0}]
set top_vdd [expr {max($resistor_base + max($length_p, $length_n) + 4.0, $north_end + $vbp_decoupling + 7.7)}]
set order {}
set placed(p) 0
set placed(n) 0
for {set i 0} {$i < max($count_p, $count_n)} {incr i} {
    foreach kind [expr {$i % 2 ? {n p} : {p n}}] {
        if {$placed($kind) < [set count_$kind]} {
            lappend order $kind
            incr placed($kind)
        }
    }
}
set span 0.0
foreach kind $order {
    set span [expr {$span + [set width_$kind] + 3.0}]
}
set x [expr {$pmos_start + ($pmos_width - $span) / 2.0}]
set index 0
foreach kind $order {
    set width [set width_$kind]
    set length [set length_$kind]
    set centre [expr {$x + $width / 2.0 + 1.5}]
    resistor rppd degeneration_[incr index] $width $length $centre [expr {$resistor_base + $length / 2.0}] $top_vdd $bus_y(s$kind)
    set x [expr {$x + $width + 3.0}]
}

set north_east [expr {max($x, $pmos_end + 2.0) + 3.0}]

# Pull-up to out_p, where there is one, east of the PMOS row and the resistors
if {[llength $output_pull]} {
    lassign $output_pull width length
    set x [expr {$north_east + 3.0}]
    resistor rppd pull_up $width $length $x [expr {$resistor_base + $length / 2.0}] $top_vdd $bus_y(out_p)
    set north_east [expr {$x + 3.0}]
}

# vbp decoupling west of the resistors
set side $vbp_decoupling
set x [expr {$row_start - $side / 2.0 - 4.0}]
set cap_y [expr {$north_end + 3.5 + $side / 2.0 + 0.6}]
capacitor vbp_decoupling $side $x $cap_y $bus_y(vdd) $bus_y(vbp)
set west [expr {$x - $side / 2.0 - 3.0}]

# Input capacitor, vbn decoupling and gate feed below the south buses
set side $input_cap
set south_top [expr {$south_end - 3.5}]
set x [expr {$west + 3.0 + $side / 2.0}]
set cap_y [expr {$south_top - $side / 2.0 - 0.6}]
capacitor input_cap $side $x $cap_y $bus_y(rfin) $bus_y(csg)
set x [expr {$x + $side / 2.0 + 4.0}]
lassign $vbn_decoupling side count
set bottom [expr {$south_top - max($side, $input_cap) - 1.2 - 3.5}]
for {set i 1} {$i <= $count} {incr i} {
    set x [expr {$x + $side / 2.0 + 0.6}]
    capacitor vbn_decoupling_$i $side $x [expr {$south_top - $side / 2.0 - 0.6}] $bus_y(vbn) $bottom
    set x [expr {$x + $side / 2.0 + 0.6 + 3.0}]
}
lassign $gate_feed width length
set x [expr {$x + 2.0}]
resistor rhigh gate_feed $width $length $x [expr {$south_top - $length / 2.0 - 1.0}] $bus_y(csg) $bus_y(vbn)
set south_east [expr {$x + 3.0}]

# Output pair to the east with its tuning arrays beside it
set east [expr {max($nmos_end, $north_east) + 4.0}]
lassign $tuning_unit side count
set unit_pitch [expr {$side + 5.0}]
set array_gap [expr {$side / 2.0 + 0.6 + 3.5}]
set high_vss [expr {$bus_y(out_p) + 2 * $array_gap + $bus_width(out_p) / 2.0 + 3.0}]
set low_vss [expr {max($bus_y(out_n) - 2 * $array_gap - $bus_width(out_n) / 2.0 - 3.0, $bus_y(vss) + $bus_width(vss) / 2.0 + 2.0)}]
set x [expr {$east + 2.0}]
for {set i 1} {$i <= $count} {incr i} {
    set unit_x [expr {$x + $side / 2.0}]
    capacitor tuning_p_$i $side $unit_x [expr {$bus_y(out_p) + $bus_width(out_p) / 2.0 + $array_gap}] $bus_y(out_p) $high_vss
    capacitor tuning_n_$i $side $unit_x [expr {$bus_y(out_n) - $bus_width(out_n) / 2.0 - $array_gap}] $bus_y(out_n) $low_vss
    set x [expr {$x + $unit_pitch}]
}
set x [expr {$x + $trim_cap / 2.0}]
capacitor trim $trim_cap $x [expr {$bus_y(out_p) + $bus_width(out_p) / 2.0 + $array_gap + 1.0}] $bus_y(out_p) $high_vss
set x [expr {$x + $trim_cap / 2.0 + 4.0}]

# vss spine joining the array straps to the south bus
set spine $x
rect metal4 [expr {$spine - 0.5}] [expr {$bus_y(vss) - 0.5}] [expr {$spine + 0.5}] [expr {$high_vss + 1.0}]
foreach y [list $high_vss $low_vss $bus_y(vss)] {
    rect via3 [expr {$spine - 0.4}] [expr {$y - 0.4}] [expr {$spine + 0.4}] [expr {$y + 0.4}]
}
rect metal3 [expr {$east + 1.0}] [expr {$high_vss - 1.0}] [expr {$spine + 0.5}] [expr {$high_vss + 1.0}]
rect metal3 [expr {$east + 1.0}] [expr {$low_vss - 1.0}] [expr {$spine + 0.5}] [expr {$low_vss + 1.0}]
set x [expr {$spine + 3.0}]

# vdd decoupling over the output arrays, between the vss strap above them and the top vdd strap
lassign $vdd_decoupling width length
set decoupling_x [expr {max($north_east + 2.5, $spine + 0.5 - 56.0) + $width / 2.0}]
strap_capacitor vdd_decoupling $width $length $decoupling_x $high_vss $top_vdd 5.0
set decoupling_east [expr {$decoupling_x + $width / 2.0 + 0.6}]
rect metal3 $spine [expr {$high_vss - 1.0}] $decoupling_east [expr {$high_vss + 1.0}]

# Bottom vss strap under the south capacitors, joined to the south bus at both ends
set bottom_end [expr {$south_east + 2.0}]
rect metal3 $west [expr {$bottom - 1.0}] $bottom_end [expr {$bottom + 1.0}]
foreach riser_x [list [expr {$west + 1.0}] [expr {$bottom_end - 1.0}]] {
    riser $riser_x $bottom $bus_y(vss) 1.0
    rect via2 [expr {$riser_x - 0.4}] [expr {$bottom - 0.4}] [expr {$riser_x + 0.4}] [expr {$bottom + 0.4}]
}

# Load resistor folded across the centre line of the pair, ends to the west
set segment_length [expr {double($load_length) / $load_segments}]
set centre_y [expr {($bus_y(out_p) + $bus_y(out_n)) / 2.0}]
set load_pitch 2.2
set load_x [expr {$x + $segment_length / 2.0 + 1.0}]
set end [expr {$segment_length / 2.0 + 0.24}]
for {set i 0} {$i < $load_segments} {incr i} {
    set segment_y($i) [expr {$centre_y + ($load_segments / 2.0 - 0.5 - $i) * $load_pitch}]
    place rppd load_$i $load_x $segment_y($i) w $load_width l $segment_length bar 0 guard 0
    select cell load_$i
    clockwise 90
    lassign [select bbox] x1 y1 x2 y2
    move e [snap [expr {$load_x - ($x1 + $x2) / 2.0}]]um
    move n [snap [expr {$segment_y($i) - ($y1 + $y2) / 2.0}]]um
    select clear
}
set pad_half [expr {$load_width / 2.0 - 0.07}]
for {set i 1} {$i < $load_segments} {incr i} {
    set ex [expr {$i % 2 ? $load_x + $end : $load_x - $end}]
    rect metal2 [expr {$ex - 0.185}] [expr {$segment_y($i) - $pad_half}] [expr {$ex + 0.185}] [expr {$segment_y([expr {$i - 1}]) + $pad_half}]
}
set west_end [expr {$load_x - $end}]
foreach i [list 0 [expr {$load_segments - 1}]] net {out_p out_n} {
    rect metal3 [expr {$west_end - 0.3}] $segment_y($i) [expr {$west_end + 0.3}] $bus_y($net)
    rect via2 [expr {$west_end - 0.1}] [expr {$segment_y($i) - $pad_half + 0.05}] [expr {$west_end + 0.1}] [expr {$segment_y($i) + $pad_half - 0.05}]
}

# Buses
foreach net {vss rfin csg vbn} {
    set reach [expr {$net eq "vss" ? max($spine + 0.5, $bottom_end) : max($south_east, $nmos_end + 2.0)}]
    set half [expr {$bus_width($net) / 2.0}]
    rect metal3 $west [expr {$bus_y($net) - $half}] $reach [expr {$bus_y($net) + $half}]
}
foreach net {out_n out_p} {
    set half [expr {$bus_width($net) / 2.0}]
    rect metal3 [expr {$row_start - 2.0}] [expr {$bus_y($net) - $half}] [expr {$west_end + 0.3}] [expr {$bus_y($net) + $half}]
}
foreach net {vbp sp sn vdd} {
    set half [expr {$bus_width($net) / 2.0}]
    rect metal3 $west [expr {$bus_y($net) - $half}] $north_east [expr {$bus_y($net) + $half}]
}
rect metal3 $west [expr {$top_vdd - 1.0}] $decoupling_east [expr {$top_vdd + 1.0}]
foreach x [list [expr {$west + 1.0}] [expr {$north_east - 1.0}]] {
    riser $x $bus_y(vdd) $top_vdd 1.0
    rect via2 [expr {$x - 0.4}] [expr {$bus_y(vdd) - 0.4}] [expr {$x + 0.4}] [expr {$bus_y(vdd) + 0.4}]
}

# Port labels on metal
set index 1
foreach {net x y} [list rfin $west $bus_y(rfin) out_p $west_end $bus_y(out_p) out_n $west_end $bus_y(out_n) \
        vbn $west $bus_y(vbn) vbp $west $bus_y(vbp) vdd $west $top_vdd vss $west $bottom] {
    set left [expr {$x == $west ? $west : $x - 1.0}]
    box values [snap $left]um [snap [expr {$y - 0.2}]]um [snap [expr {$left + 1.0}]]um [snap [expr {$y + 0.2}]]um
    label $net c metal3
    port make $index
    incr index
}

select top cell
writeall force
gds write lna_balun.gds
quit -noprompt

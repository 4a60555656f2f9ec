# Double-balanced mixer layout

# Switch halves: finger width, length
set switch_finger 5
set switch_length 0.13

# Cross-quad by column, top row then bottom row: instance, gate, left column, right column.
# The bottom row is the top row mirrored with p and n exchanged, so each LO column drives
# one switch on each RF side, and every switch has one half in each row.
set top_row {
    {M1 lo_p if_p sw_p}
    {M3 lo_n sw_p if_n}
    {M4 lo_n if_p sw_n}
    {M2 lo_p sw_n if_n}
}
set bottom_row {
    {M2 lo_p if_n sw_n}
    {M4 lo_n sw_n if_p}
    {M3 lo_n if_n sw_p}
    {M1 lo_p sw_p if_p}
}
set column_pitch 1.5

# Coupling capacitors and bias resistors
set coupling_side 36.5
set bias_width 1
set bias_length 14

# Buses above the top row, nearest first; the bottom row takes the mirror image
set buses_above {sw_p sw_n if_p if_n}
set buses_below {sw_n sw_p if_n if_p}
set bus_start 7.8
set bus_pitch 1.2
set bus_width 0.6

source [file join [file dirname [info script]] draw.tcl]

# Stack from Metal2 to Metal3 on pads
proc via_m2_m3 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.3}] [expr {$x + 0.14}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    square via2 $x $y 0.1
}

# Stack from Metal3 to Metal4 on pads
proc via_m3_m4 {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    square via3 $x $y 0.1
}

# Vertical Metal4 line between two heights
proc riser {x y1 y2} {
    rect metal4 [expr {$x - 0.14}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.14}] [expr {max($y1, $y2) + 0.3}]
}

# MIM with its top plate taken out east and its bottom plate west, each down to Metal3
proc capacitor {name side x y top_y bottom_y} {
    set half [expr {$side / 2.0}]
    place cap_cmim $name $x $y w $side l $side wmax 75 lmax 75

    # Top plate out on TopMetal1, down through TopVia1
    set top_x [expr {$x + $half + 2.6}]
    rect metal6 [expr {$x + $half - 1.5}] [expr {$top_y - 1.0}] [expr {$top_x + 0.8}] [expr {$top_y + 1.0}]
    square via5 $top_x $top_y 0.31
    square metal5 $top_x $top_y 0.6

    # Bottom plate out on a Metal5 tab
    set bottom_x [expr {$x - $half - 2.6}]
    rect metal5 [expr {$bottom_x - 0.6}] [expr {$bottom_y - 0.6}] [expr {$x - $half}] [expr {$bottom_y + 0.6}]

    foreach px [list $top_x $bottom_x] py [list $top_y $bottom_y] {
        square metal4 $px $py 0.3
        square metal3 $px $py 0.3
        square via4 $px $py 0.1
        square via3 $px $py 0.1
    }
    return [list $top_x $bottom_x]
}

# Start from an empty cell
load mixer
select top cell
erase *

# Switch rows about the centre line, gates contacted on the channel side
set pad_y 0.8
set row_y [expr {$pad_y + 2.625}]
set columns [llength $top_row]
set count(M1) 0
set count(M2) 0
set count(M3) 0
set count(M4) 0
foreach row [list $top_row $bottom_row] side {1 -1} {
    for {set i 0} {$i < $columns} {incr i} {
        lassign [lindex $row $i] device gate left right
        set x [expr {($i - ($columns - 1) / 2.0) * $column_pitch}]
        set gate_x($i) $x
        set gate_net($i) $gate
        set name ${device}_[incr count($device)]
        place sg13_lv_nmos $name $x [expr {$side * $row_y}] w $switch_finger l $switch_length nf 1 \
            conn_gates 0 guard 0 topc [expr {$side < 0}] botc [expr {$side > 0}]
        lappend contacts($side) [list [expr {$x - 0.255}] $left] [list [expr {$x + 0.255}] $right]
    }
}

# Bus heights, mirrored about the centre line
for {set i 0} {$i < [llength $buses_above]} {incr i} {
    set offset [expr {$bus_start + $i * $bus_pitch}]
    set bus_y(1,[lindex $buses_above $i]) $offset
    set bus_y(-1,[lindex $buses_below $i]) [expr {-$offset}]
}

# Source and drain columns up or down to their buses on Metal2
set column_end [expr {$row_y + 2.46}]
foreach side {1 -1} {
    foreach contact $contacts($side) {
        lassign $contact x net
        set target $bus_y($side,$net)
        rect metal2 [expr {$x - 0.14}] [expr {$side * ($column_end - 0.3)}] [expr {$x + 0.14}] [expr {$target + $side * 0.3}]
        square via2 $x $target 0.1
        lappend reach($side,$net) $x
    }
}

# Gate straps in the channel. The lo_n columns join on Metal1 through a bar on the centre
# line, which leaves west under the lo_p straps; the lo_p straps are Metal2 and join on Metal3.
set west_gate $gate_x(0)
set east_gate $gate_x([expr {$columns - 1}])
set lo_n_via [expr {$west_gate - 0.65}]
foreach i [array names gate_x] {
    set x $gate_x($i)
    if {$gate_net($i) eq "lo_n"} {
        rect metal1 [expr {$x - 0.215}] [expr {-$pad_y - 0.105}] [expr {$x + 0.215}] [expr {$pad_y + 0.105}]
        foreach side {1 -1} {
            set y [expr {$side * $pad_y}]
            rect metal2 [expr {$x - 0.3}] [expr {min($y - $side * 0.2, $y + $side * 0.145)}] \
                [expr {$x + 0.3}] [expr {max($y - $side * 0.2, $y + $side * 0.145)}]
        }
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {-$pad_y - 0.145}] [expr {$x + 0.1}] [expr {$pad_y + 0.145}]
        rect metal2 [expr {$x - 0.15}] -0.2 [expr {$x + 0.15}] 0.2
        square via2 $x 0 0.1
    }
}
set lo_n_east [expr {max($gate_x(1), $gate_x(2)) + 0.215}]
rect metal1 [expr {$lo_n_via - 0.15}] -0.15 $lo_n_east 0.15
square via1 $lo_n_via 0 0.1
rect metal2 [expr {$lo_n_via - 0.15}] -0.15 [expr {$lo_n_via + 0.2}] 0.15

# Substrate ring around the quad, tied to vss on the east side
set ring_x [expr {$east_gate + 1.65}]
set ring_y [expr {$row_y + 3.75}]
tap_ring ps [expr {-$ring_x}] [expr {-$ring_y}] $ring_x $ring_y
set tap_x [expr {$ring_x - 0.3}]
rect metal2 [expr {$tap_x - 0.15}] -0.3 [expr {$tap_x + 0.15}] 0.3
square via1 $tap_x 0 0.1
via_m2_m3 $tap_x 0

# West side, inward: coupling capacitor, bias resistor, sw joins, LO feeds
set lo_p_x [expr {-$ring_x - 0.9}]
set lo_n_x [expr {$lo_p_x - 1.2}]
set sw_p_x [expr {$lo_n_x - 1.2}]
set sw_n_x [expr {$sw_p_x - 1.2}]
set bias_x [expr {$sw_n_x - 1.6}]
set cap_exit [expr {$bias_x - 2.0}]
set cap_x [expr {$cap_exit - 2.6 - $coupling_side / 2.0}]
set cap_y [expr {$coupling_side / 2.0 + 2.3}]
set end [expr {$bias_length / 2.0 + 0.28}]
set vmix_y 2.0
set sw_y [expr {$vmix_y + 2 * $end}]

# East side, outward: if joins, then the if pair and vss to the edge
set if_p_x [expr {$ring_x + 1.1}]
set if_n_x [expr {$if_p_x + 1.2}]
set east_edge [expr {$if_n_x + 2.0}]

# LO straps joined on the centre line and taken south on Metal4, clear of the buses
set west_edge [expr {$cap_x - $coupling_side / 2.0 - 3.5}]
set lo_end [expr {$bus_y(-1,if_p) - 2.0}]
rect metal3 [expr {$lo_p_x - 0.15}] -0.15 [expr {$east_gate + 0.15}] 0.15
via_m3_m4 $lo_p_x 0
rect metal2 [expr {$lo_n_x - 0.14}] -0.15 [expr {$lo_n_via + 0.2}] 0.15
via_m2_m3 $lo_n_x 0
via_m3_m4 $lo_n_x 0
foreach x [list $lo_p_x $lo_n_x] {
    rect metal4 [expr {$x - 0.14}] $lo_end [expr {$x + 0.14}] 0.3
}

# Buses on Metal3. Each pair of p and n buses runs to the same ends, so both sides carry equal wire.
foreach net {sw_p sw_n} {
    set x_start($net) [expr {$sw_n_x - 0.5}]
}
foreach net {if_p if_n} {
    set x_end($net) [expr {$if_n_x + 0.5}]
}
set x_end(1,if_p) $east_edge
set x_end(-1,if_n) $east_edge
foreach side {1 -1} {
    foreach net {sw_p sw_n if_p if_n} {
        set xs [lsort -real $reach($side,$net)]
        if {[string match sw_* $net]} {
            set first $x_start($net)
            set last [expr {[lindex $xs end] + 0.15}]
        } else {
            set first [expr {[lindex $xs 0] - 0.15}]
            set last [expr {[info exists x_end($side,$net)] ? $x_end($side,$net) : $x_end($net)}]
        }
        set y $bus_y($side,$net)
        rect metal3 $first [expr {$y - $bus_width / 2.0}] $last [expr {$y + $bus_width / 2.0}]
    }
}

# Joins between the buses above and below, and to the resistors and capacitors
riser $sw_p_x $bus_y(-1,sw_p) $sw_y
via_m3_m4 $sw_p_x $bus_y(1,sw_p)
via_m3_m4 $sw_p_x $bus_y(-1,sw_p)
via_m3_m4 $sw_p_x $sw_y
riser $sw_n_x $bus_y(1,sw_n) [expr {-$sw_y}]
via_m3_m4 $sw_n_x $bus_y(1,sw_n)
via_m3_m4 $sw_n_x $bus_y(-1,sw_n)
via_m3_m4 $sw_n_x [expr {-$sw_y}]
riser $if_p_x $bus_y(-1,if_p) $bus_y(1,if_p)
via_m3_m4 $if_p_x $bus_y(1,if_p)
via_m3_m4 $if_p_x $bus_y(-1,if_p)
riser $if_n_x $bus_y(1,if_n) $bus_y(-1,if_n)
via_m3_m4 $if_n_x $bus_y(1,if_n)
via_m3_m4 $if_n_x $bus_y(-1,if_n)

# Bias resistors, sw ends outward and vmix ends joined across the centre line
foreach side {1 -1} name {R1 R2} {
    place rhigh $name $bias_x [expr {$side * ($vmix_y + $end)}] w $bias_width l $bias_length bar 0 guard 0
}
rect metal2 [expr {$bias_x - 0.43}] [expr {-$vmix_y - 0.185}] [expr {$bias_x + 0.43}] [expr {$vmix_y + 0.185}]
via_m2_m3 $bias_x 0
foreach side {1 -1} {
    via_m2_m3 $bias_x [expr {$side * $sw_y}]
}

# Coupling capacitors, top plates to the switch nodes
foreach side {1 -1} name {C1 C2} {
    lassign [capacitor $name $coupling_side $cap_x [expr {$side * $cap_y}] [expr {$side * $sw_y}] [expr {$side * $cap_y}]] top_x bottom_x
    rect metal3 [expr {$top_x - 0.3}] [expr {$side * $sw_y - 0.3}] [expr {$sw_p_x + 0.3}] [expr {$side * $sw_y + 0.3}]
    rect metal3 $west_edge [expr {$side * $cap_y - 0.3}] [expr {$bottom_x + 0.3}] [expr {$side * $cap_y + 0.3}]
}
rect metal3 $west_edge -0.3 [expr {$bias_x + 0.15}] 0.3
rect metal3 $tap_x -0.3 $east_edge 0.3

# Port labels on metal
set index 1
foreach {net layer x y} [list rf_p metal3 $west_edge $cap_y rf_n metal3 $west_edge [expr {-$cap_y}] \
        lo_p metal4 $lo_p_x $lo_end lo_n metal4 $lo_n_x $lo_end vmix metal3 $west_edge 0 \
        if_p metal3 $east_edge $bus_y(1,if_p) if_n metal3 $east_edge $bus_y(-1,if_n) vss metal3 $east_edge 0] {
    if {$layer eq "metal4"} {
        box values [snap [expr {$x - 0.14}]]um [snap $y]um [snap [expr {$x + 0.14}]]um [snap [expr {$y + 0.5}]]um
    } else {
        set left [expr {$x == $west_edge ? $x : $x - 1.0}]
        box values [snap $left]um [snap [expr {$y - 0.2}]]um [snap [expr {$left + 1.0}]]um [snap [expr {$y + 0.2}]]um
    }
    label $net c $layer
    port make $index
    incr index
}

select top cell
writeall force
gds write mixer.gds
quit -noprompt

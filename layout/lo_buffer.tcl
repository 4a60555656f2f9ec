# LO buffer layout

# Inverter stages from the input outward: PMOS width, NMOS width, fingers of each, length
set stages {
    {20 4 8 2}
    {38 8 18 4}
}
set length 0.13

# Decoupling: PMOS width, length and fingers of one copy, copies of each block; damping rppd width and length
set decoupling {250 1 25}
set copies {across 5 damped 3}
set damping {64 2}

# Return capacitors from ground to vdd and vss: MIM width and length
set return_mim {72 38}

set bus_space 1.2
set centre_gap 3.0
set stage_gap 2.5

source [file join [file dirname [info script]] draw.tcl]

# Run Metal4 from y to the bus of net and drop a via on it
proc drop {net x y} {
    global bus_y reach
    set bus $bus_y($net)
    set extent [expr {$bus > $y ? 0.25 : -0.25}]
    rect metal4 [expr {$x - 0.14}] [expr {$y - $extent * 0.6}] [expr {$x + 0.14}] [expr {$bus + $extent}]
    square via3 $x $bus 0.1
    lappend reach($net) $x
}

# Stack Metal2 up to Metal4 on a small pad
proc stack {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via2 $x $y 0.1
    square via3 $x $y 0.1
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

# Multi-finger transistor from its first column, sources on the even columns. Drains and
# sources share a Metal3 strap each in their own half, and the gate is contacted on the
# source side only. A mirrored device counts its columns from the east, so that the two
# chains are exact mirror images.
proc transistor {name type finger length fingers first y drain gate source side mirror} {
    set pitch [expr {$length + 0.38}]
    set x [expr {$first + $fingers * $pitch / 2.0}]
    set size [place sg13_lv_$type $name $x $y w $finger l $length nf $fingers \
        conn_gates 1 guard 0 viasrc 0 viadrn 0 topc [expr {$side > 0}] botc [expr {$side < 0}]]
    set missing [expr {$finger + 0.74 - [lindex $size 1]}]
    if {$missing > 0.001} {
        select cell $name
        move [expr {$side > 0 ? "n" : "s"}] [snap [expr {$missing / 2.0}]]um
        select clear
    }
    set gate_y [expr {$y + $side * ($finger / 2.0 + 0.22)}]
    set offset [expr {$finger / 4.0}]
    set source_y [expr {$y + $side * $offset}]
    set drain_y [expr {$y - $side * $offset}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set column($i) [expr {$first + $i * $pitch}]
    }
    rect metal3 [expr {$column(0) - 0.14}] [expr {$source_y - 0.3}] [expr {$column($fingers) + 0.14}] [expr {$source_y + 0.3}]
    rect metal3 [expr {$column(1) - 0.14}] [expr {$drain_y - 0.3}] [expr {$column([expr {$fingers - 1}]) + 0.14}] [expr {$drain_y + 0.3}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set cx $column($i)
        set role [expr {$mirror ? $fingers - $i : $i}]
        if {$role % 4 == 1} {
            column_stack $cx $drain_y
            drop $drain $cx $drain_y
        } elseif {$role % 2} {
            column_stack $cx $drain_y metal3
        } elseif {$role % 4 == 0} {
            column_stack $cx $source_y
            drop $source $cx $source_y
        } else {
            column_stack $cx $source_y metal3
        }

        # Gate out from the strap beside the source line
        if {$role == 2} {
            rect metal2 [expr {$cx - 0.3}] [expr {$gate_y - 0.1}] [expr {$cx + 0.3}] [expr {$gate_y + 0.1}]
            rect metal3 [expr {$cx - 0.15}] [expr {$gate_y - $side * 0.15}] [expr {$cx + 0.15}] [expr {$gate_y + $side * 0.35}]
            square via2 $cx $gate_y 0.1
            square via3 $cx $gate_y 0.1
            drop $gate $cx $gate_y
        }
    }
}

# Join a tap to its supply bus
proc ring_tap {x y net} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via1 $x $y 0.1
    stack $x $y
    drop $net $x $y
}

# Stack Metal1 up to a Metal4 spine
proc spine_tap {x y} {
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    square via1 $x $y 0.1
    square via2 $x $y 0.1
    square via3 $x $y 0.1
}

# Block of PMOS capacitor copies in two columns, each in its n-well with a tap below it.
# Sources, drains and well go to the centre spine, the gate straps to the outer spines.
proc decoupling_block {prefix left bottom copies} {
    global decoupling spine
    lassign $decoupling width length fingers
    set finger [expr {double($width) / $fingers}]
    set pitch [expr {$length + 0.38}]
    set span [expr {$fingers * $pitch + 0.92}]
    set height [expr {$finger + 0.68}]
    set row_pitch [expr {$height + 2.0}]
    set spine(outer_west) [expr {$left + 0.5}]
    set spine(centre) [expr {$left + 2.0 + $span + 1.5}]
    set spine(outer_east) [expr {$spine(centre) + 1.5 + $span + 1.5}]
    set index 0
    for {set copy 0} {$copy < $copies} {incr copy} {
        set column [expr {$copy % 2}]
        set row [expr {$copy / 2}]
        set direction [expr {$column ? 1 : -1}]
        set x [expr {$spine(centre) + $direction * (1.5 + $span / 2.0)}]
        set tap_y [expr {$bottom + 0.3 + $row * $row_pitch}]
        set y [expr {$tap_y + 1.3 + $height / 2.0}]
        place sg13_lv_pmos ${prefix}_[incr index] $x $y w $finger l $length nf $fingers conn_gates 1 guard 0 \
            topc 1 botc 0 viasrc 90 viadrn 90

        # Sources and drains on one Metal3 strap to the centre spine
        for {set i 0} {$i <= $fingers} {incr i} {
            set cx [expr {$x + ($i - $fingers / 2.0) * $pitch}]
            rect metal2 [expr {$cx - 0.14}] [expr {$y - 0.3}] [expr {$cx + 0.14}] [expr {$y + 0.3}]
            square via2 $cx $y 0.1
        }
        set inner [expr {$x - $direction * $span / 2.0}]
        set outer [expr {$x + $direction * $span / 2.0}]
        rect metal3 [expr {min($outer, $spine(centre) - 0.4)}] [expr {$y - 0.3}] [expr {max($outer, $spine(centre) + 0.4)}] [expr {$y + 0.3}]
        square via3 $spine(centre) $y 0.1

        # Gate strap out on Metal1 to the outer spine
        set gate_y [expr {$y + $finger / 2.0 + 0.195}]
        set spine_x [expr {$column ? $spine(outer_east) : $spine(outer_west)}]
        set inside [expr {$outer - $direction * 1.0}]
        rect metal1 [expr {min($inside, $spine_x)}] [expr {$gate_y - 0.1}] [expr {max($inside, $spine_x)}] [expr {$gate_y + 0.1}]
        spine_tap $spine_x $gate_y

        # Well tap strip under the copy, joined to the centre spine
        set strip_west [expr {min($outer, $spine(centre)) - 0.3}]
        set strip_east [expr {max($outer, $spine(centre)) + 0.3}]
        rect metal1 $strip_west [expr {$tap_y - 0.3}] $strip_east [expr {$tap_y + 0.3}]
        rect nsd $strip_west [expr {$tap_y - 0.3}] $strip_east [expr {$tap_y + 0.3}]
        rect nsc [expr {$strip_west + 0.15}] [expr {$tap_y - 0.15}] [expr {$strip_east - 0.15}] [expr {$tap_y + 0.15}]
        spine_tap $spine(centre) $tap_y
    }
    set top [expr {$bottom + (($copies + 1) / 2) * $row_pitch}]
    rect nwell [expr {$spine(outer_west) + 0.8}] [expr {$bottom - 0.5}] [expr {$spine(outer_east) - 0.8}] [expr {$top + 0.3}]
    return [list $spine(outer_east) $top]
}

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

# Start from an empty cell
load lo_buffer
select top cell
erase *

# Heights of the rows and buses
set pmos_finger 0.0
set nmos_finger 0.0
foreach stage $stages {
    lassign $stage pmos_width pmos_fingers nmos_width nmos_fingers
    set pmos_finger [expr {max($pmos_finger, double($pmos_width) / $pmos_fingers)}]
    set nmos_finger [expr {max($nmos_finger, double($nmos_width) / $nmos_fingers)}]
}
set pitch [expr {$length + 0.38}]
set nmos_ring [expr {$nmos_finger / 2.0 + 0.37 + 1.3}]
set pmos_ring [expr {$pmos_finger / 2.0 + 0.37 + 1.3}]
set nmos_y 0.0
set south_end [stack_buses {vss} {1.5} [expr {$nmos_y - $nmos_ring - 2.0}] -1]
set channel_end [stack_buses {input middle output} {0.6 0.6 0.6} [expr {$nmos_y + $nmos_ring + 2.0}] 1]
set pmos_y [expr {$channel_end + 1.7 + $pmos_ring}]

# Raise vdd where the decoupling rows and the damping resistor need more height
lassign $decoupling width dlength fingers
set row_pitch [expr {double($width) / $fingers + 2.68}]
set block_bottom [expr {$bus_y(vss) + 1.6}]
set rows [expr {(max([dict get $copies across], [dict get $copies damped]) + 1) / 2}]
set block_top [expr {$block_bottom + $rows * $row_pitch}]
set resistor_end [expr {[lindex $damping 1] / 2.0 + 0.24}]
set decoupling_vdd [expr {$block_top + 1.0 + 1.43 + $resistor_end}]
set north_end [stack_buses {vdd} {1.5} [expr {max($pmos_y + $pmos_ring + 2.2, $decoupling_vdd - 0.75)}] 1]
foreach chain {p n} {
    set bus_y(lo_in_$chain) $bus_y(input)
    set bus_y(mid_$chain) $bus_y(middle)
    set bus_y(lo_$chain) $bus_y(output)
}

# Chains mirrored about x = 0, the output stage nearest the centre. PMOS columns sit on odd
# multiples of the pitch and NMOS columns on even ones, so the lines of the two rows never meet.
proc grid_below {value parity} {
    global pitch
    set k [expr {int(floor($value / $pitch + 1e-6))}]
    if {($k - $parity) % 2} {
        incr k -1
    }
    return [expr {$k * $pitch}]
}

# Columns, in pitches, where a device's lines run into the channel: drains, then the gate
proc channel_lines {first fingers drain gate} {
    set lines {}
    for {set i 1} {$i < $fingers} {incr i 4} {
        lappend lines [expr {$first + $i}] $drain
    }
    lappend lines [expr {$first + 2}] $gate
    return $lines
}

# Whether two rows' lines of different nets share a column
proc clash {upper lower} {
    foreach {column net} $upper {
        foreach {other other_net} $lower {
            if {$column == $other && $net ne $other_net} {
                return 1
            }
        }
    }
    return 0
}

set edge [expr {-$centre_gap / 2.0 - 1.5}]
set index 0
foreach stage [lreverse $stages] gate_net {mid lo_in} drain_net {lo mid} {
    lassign $stage pmos_width pmos_fingers nmos_width nmos_fingers
    set pmos_span [expr {$pmos_fingers * $pitch}]
    set nmos_span [expr {$nmos_fingers * $pitch}]
    set pmos_first [expr {[grid_below $edge 1] - $pmos_span}]
    set pmos_lines [channel_lines [expr {round($pmos_first / $pitch)}] $pmos_fingers $drain_net $gate_net]

    # NMOS centred under the PMOS where its lines miss the PMOS lines, else moved west
    set nmos_last [grid_below [expr {$pmos_first + ($pmos_span + $nmos_span) / 2.0}] 0]
    while {[clash $pmos_lines [channel_lines [expr {round($nmos_last / $pitch) - $nmos_fingers}] $nmos_fingers $drain_net $gate_net]]} {
        set nmos_last [expr {$nmos_last - 2 * $pitch}]
    }
    set nmos_first [expr {$nmos_last - $nmos_span}]
    incr index
    foreach chain {p n} mirror {0 1} {
        set pmos_start [expr {$mirror ? -$pmos_first - $pmos_span : $pmos_first}]
        set nmos_start [expr {$mirror ? -$nmos_first - $nmos_span : $nmos_first}]
        transistor pmos_${chain}_$index pmos [expr {double($pmos_width) / $pmos_fingers}] $length $pmos_fingers \
            $pmos_start $pmos_y ${drain_net}_$chain ${gate_net}_$chain vdd 1 $mirror
        transistor nmos_${chain}_$index nmos [expr {double($nmos_width) / $nmos_fingers}] $length $nmos_fingers \
            $nmos_start $nmos_y ${drain_net}_$chain ${gate_net}_$chain vss -1 $mirror
    }
    set edge [expr {min($pmos_first, $nmos_first) - $stage_gap}]
}
set chain_west [expr {$edge + $stage_gap - 1.5}]

# Input lines south and output lines north, each pair mirrored
set input_x [expr {$chain_west - 1.0}]
set output_x [expr {$centre_gap / 2.0}]

# NMOS row in its substrate ring on vss, PMOS row in one well with its tap ring on vdd
set ring_west [expr {$input_x - 1.5}]
tap_ring ps $ring_west [expr {$nmos_y - $nmos_ring - 0.3}] [expr {-$ring_west}] [expr {$nmos_y + $nmos_ring + 0.3}]
ring_tap [expr {$ring_west + 0.3}] [expr {$nmos_y - $nmos_ring}] vss
ring_tap [expr {-$ring_west - 0.3}] [expr {$nmos_y - $nmos_ring}] vss
set ring [list $ring_west [expr {$pmos_y - $pmos_ring - 0.3}] [expr {-$ring_west}] [expr {$pmos_y + $pmos_ring + 0.3}]]
tap_ring ns {*}$ring
rect nwell [expr {[lindex $ring 0] - 0.5}] [expr {[lindex $ring 1] - 0.5}] [expr {[lindex $ring 2] + 0.5}] [expr {[lindex $ring 3] + 0.5}]
ring_tap [expr {$ring_west + 0.3}] [expr {$pmos_y + $pmos_ring}] vdd
ring_tap [expr {-$ring_west - 0.3}] [expr {$pmos_y + $pmos_ring}] vdd

# Channel buses of each chain, with the lines to the edges
set south_edge [expr {$bus_y(vss) - 2.0}]
set north_edge [expr {$bus_y(vdd) + 2.0}]
foreach chain {p n} sign {-1 1} {
    lappend reach(lo_in_$chain) [expr {$sign * -$input_x}]
    lappend reach(lo_$chain) [expr {$sign * $output_x}]
    foreach net [list lo_in_$chain mid_$chain lo_$chain] {
        set xs [lsort -real $reach($net)]
        rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$bus_y($net) - 0.3}] [expr {[lindex $xs end] + 0.3}] [expr {$bus_y($net) + 0.3}]
    }
    set x [expr {$sign * -$input_x}]
    rect metal4 [expr {$x - 0.14}] $south_edge [expr {$x + 0.14}] [expr {$bus_y(input) + 0.3}]
    square via3 $x $bus_y(input) 0.1
    set x [expr {$sign * $output_x}]
    rect metal4 [expr {$x - 0.14}] [expr {$bus_y(output) - 0.3}] [expr {$x + 0.14}] $north_edge
    square via3 $x $bus_y(output) 0.1
}

# Decoupling beside the chains: straight across vdd and vss to the west, behind the damping
# resistor to the east
set block_width [expr {2 * ($fingers * ($dlength + 0.38) + 0.92) + 7.0}]
set west_block [expr {$ring_west - 4.0 - $block_width}]
lassign [decoupling_block across $west_block $block_bottom [dict get $copies across]] west_end across_top
array set across [array get spine]
set east_block [expr {-$ring_west + 4.0}]
lassign [decoupling_block damped $east_block $block_bottom [dict get $copies damped]] east_end damped_top
set block_top [expr {max($across_top, $damped_top)}]
array set damped [array get spine]

# Damping resistor above the east block, its top end under vdd
lassign $damping rwidth rlength
set resistor_y [expr {$bus_y(vdd) - $resistor_end}]
place rppd damping $damped(centre) $resistor_y w $rwidth l $rlength bar 0 guard 0
set resistor_top $bus_y(vdd)
set resistor_bottom [expr {$resistor_y - $resistor_end}]

# Spines: vss on the outer sides of both blocks, vdd in the west centre, damp in the east centre
set vss_y $bus_y(vss)
foreach x [list $across(outer_west) $across(outer_east) $damped(outer_west) $damped(outer_east)] {
    rect metal4 [expr {$x - 0.5}] [expr {$vss_y - 0.5}] [expr {$x + 0.5}] [expr {$block_top + 0.5}]
    rect via3 [expr {$x - 0.3}] [expr {$vss_y - 0.3}] [expr {$x + 0.3}] [expr {$vss_y + 0.3}]
}
set x $across(centre)
rect metal4 [expr {$x - 0.5}] [expr {$block_bottom - 0.5}] [expr {$x + 0.5}] [expr {$bus_y(vdd) + 0.5}]
rect via3 [expr {$x - 0.3}] [expr {$bus_y(vdd) - 0.3}] [expr {$x + 0.3}] [expr {$bus_y(vdd) + 0.3}]
set x $damped(centre)
rect metal4 [expr {$x - 0.5}] [expr {$block_bottom - 0.5}] [expr {$x + 0.5}] [expr {$resistor_bottom + 0.3}]
rect metal3 [expr {$x - 0.5}] [expr {$resistor_bottom - 0.3}] [expr {$x + 0.5}] [expr {$resistor_bottom + 0.3}]
rect via3 [expr {$x - 0.3}] [expr {$resistor_bottom - 0.1}] [expr {$x + 0.3}] [expr {$resistor_bottom + 0.1}]
set half_width [expr {$rwidth / 2.0 - 0.2}]
rect via2 [expr {$x - 0.3}] [expr {$resistor_bottom - 0.1}] [expr {$x + 0.3}] [expr {$resistor_bottom + 0.1}]
for {set offset [expr {-$half_width + 0.5}]} {$offset < $half_width} {set offset [expr {$offset + 2.0}]} {
    square via2 [expr {$damped(centre) + $offset}] $resistor_top 0.1
}

# Supply buses across the whole cell
set west_edge $west_block
set east_edge [expr {$east_end + 0.5}]
rect metal3 $west_edge [expr {$bus_y(vss) - 0.75}] $east_edge [expr {$bus_y(vss) + 0.75}]
rect metal3 $west_edge [expr {$bus_y(vdd) - 0.75}] $east_edge [expr {$bus_y(vdd) + 0.75}]

# Return capacitors over the decoupling blocks, the one to vdd to the west and the one to vss to the
# east. Each bottom plate leaves on a Metal5 tab to its supply's spine, clear of the MIM by more than
# MIM.i, and the top plates share one TopMetal1 strap, the ground port.
lassign $return_mim mim_width mim_length
set mim_south [expr {$bus_y(vss) + 1.6}]
set mim_north [expr {min($bus_y(vdd), $resistor_bottom) - 1.6}]
set mim_y [expr {($mim_south + $mim_north) / 2.0}]
set mim_half_length [expr {$mim_length / 2.0}]
set mim_half_width [expr {$mim_width / 2.0}]
set mim_west_x [expr {$across(centre) + 0.5}]
set mim_east_x [expr {$damped(centre) - 0.5}]
place cap_cmim return_vdd $mim_west_x $mim_y w $mim_width l $mim_length wmax 75 lmax 75
place cap_cmim return_vss $mim_east_x $mim_y w $mim_width l $mim_length wmax 75 lmax 75

# Bottom plate tabs out over the supply buses and across to the spines
set tab_east [expr {$mim_east_x + $mim_half_width - 1.0}]
foreach {x spine_x via_y} [list $across(centre) $across(centre) $bus_y(vdd) $tab_east $damped(outer_east) $bus_y(vss)] {
    set out [expr {$via_y > $mim_y ? 1 : -1}]
    rect metal5 [expr {$x - 0.6}] [expr {$mim_y + $out * $mim_half_length}] [expr {$x + 0.6}] [expr {$via_y + $out * 0.6}]
    rect metal5 [expr {min($x, $spine_x) - 0.6}] [expr {$via_y - 0.6}] [expr {max($x, $spine_x) + 0.6}] [expr {$via_y + 0.6}]
    square via4 $spine_x $via_y 0.1
    square metal4 $spine_x $via_y 0.3
}

# Top plates joined on TopMetal1
rect metal6 [expr {$mim_west_x + $mim_half_width - 1.5}] [expr {$mim_y - 1.0}] [expr {$mim_east_x - $mim_half_width + 1.5}] [expr {$mim_y + 1.0}]

# Port labels on metal
set index 1
foreach {net layer x y} [list lo_in_p metal4 [expr {$input_x}] $south_edge lo_in_n metal4 [expr {-$input_x}] $south_edge \
        lo_p metal4 [expr {-$output_x}] [expr {$north_edge - 0.5}] lo_n metal4 $output_x [expr {$north_edge - 0.5}] \
        vdd metal3 $west_edge [expr {$bus_y(vdd) - 0.2}] vss metal3 $west_edge [expr {$bus_y(vss) - 0.2}] \
        ground metal6 -1.0 [expr {$mim_y - 0.8}]] {
    if {$layer eq "metal4"} {
        box values [snap [expr {$x - 0.14}]]um [snap $y]um [snap [expr {$x + 0.14}]]um [snap [expr {$y + 0.5}]]um
    } else {
        box values [snap $x]um [snap $y]um [snap [expr {$x + 1.0}]]um [snap [expr {$y + 0.4}]]um
    }
    label $net c $layer
    port make $index
    incr index
}

select top cell
writeall force
gds write lo_buffer.gds
quit -noprompt

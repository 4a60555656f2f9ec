# Baseband amplifier layout

# Transistors: name, type, total width, length, fingers, drain, gate, source
set transistors {
    {M1  nmos 10  0.4 2  out_n gp   tail_p}
    {M2  nmos 10  0.4 2  out_n gp   tail_p}
    {M3  nmos 10  0.4 2  out_n gp   tail_p}
    {M4  nmos 10  0.4 2  out_n gp   tail_p}
    {M5  nmos 10  0.4 2  out_p gn   tail_n}
    {M6  nmos 10  0.4 2  out_p gn   tail_n}
    {M7  nmos 10  0.4 2  out_p gn   tail_n}
    {M8  nmos 10  0.4 2  out_p gn   tail_n}
    {M9  nmos 240 0.2 48 tail  ctl  vss}
    {M15 nmos 4   0.5 1  d1    cm   ct}
    {M16 nmos 4   0.5 1  d2    ref  ct}
    {M14 nmos 2   1   1  ct    vbb  vss}
    {M21 nmos 2   1   1  ctl   nd   vss}
    {M22 nmos 2   1   1  nd    nd   vss}
    {M17 pmos 8   0.5 1  d1    d1   vdd}
    {M18 pmos 8   0.5 1  d2    d2   vdd}
    {M19 pmos 4   0.5 1  ctl   d1   vdd}
    {M20 pmos 4   0.5 1  nd    d2   vdd}
}

# Resistors: name, type, width, length, top end, bottom end
set resistors {
    {R9   rppd 4 3.15 tail_p tail}
    {R10  rppd 4 3.15 tail_n tail}
    {R3_1 rppd 2 14  vdd    out_n}
    {R4_1 rppd 2 14  vdd    out_p}
    {R4_0 rppd 2 14  vdd    out_p}
    {R3_0 rppd 2 14  vdd    out_n}
}

# Folded rhigh chains: width, segment length, segments, and the nets tapped at chain nodes
set chains {
    {0.5 35   2 {0 out_p 2 cm}}
    {0.5 35   2 {0 out_n 2 cm}}
    {0.5 20   2 {0 vdd 2 ref}}
    {0.5 31   3 {0 ref 3 vss}}
}

# Input bias chains: width, segment length, segments
set input_chain {0.5 29.5 4}

# MIM capacitors: name, side, top plate, bottom plate
set capacitors {
    {C1 50 in_p  gp}
    {C3 8  out_p cm}
    {C5 30 ctl   vss}
    {C4 8  out_n cm}
    {C2 50 in_n  gn}
}

# Channel buses from the top down, below the ends of the longest chain segments
set buses {vdd ctl vss out_p out_n vcmi vbb tail_p tail_n tail ref cm ct d2 nd d1}
set ports {out_p out_n vcmi vbb vdd vss}

# Gate rails above the pair: height and layer
array set rail {gp {5.4 metal4} gn {4.2 metal5}}

set gap 2.0
set channel_top -21.0

source [file join [file dirname [info script]] rows.tcl]

# Start from an empty cell
load bb_amp
select top cell
erase *

set channel_bottom [bus_heights $channel_top]

foreach device $transistors {
    set table([lindex $device 0]) [lrange $device 1 end]
}

# Pair in common centroid between the halves of the tail, at the west end
set group_start 32.0
set x [transistor_row {M9.1 M1 M5 M6 M2 M3 M7 M8 M4 M9.2} $group_start 1.2]
tap_strip ps [expr {$group_start - 1.0}] $x -6.5 vss
set centre [expr {($group_start + $x - $gap) / 2.0}]

# Tail resistors and loads, then the sense and reference chains
set x [resistor_row $resistors [expr {$x + 1.0}]]
set x [chain_row $chains [expr {$x + 1.0}]]

# CMFB NMOS devices next to their loads, because long d1, d2 and nd buses cost phase margin
set group_start [expr {$x + 2.0}]
set x [transistor_row {M15 M16 M14 M22 M21} $group_start 1.2]
tap_strip ps [expr {$group_start - 1.0}] $x -6.5 vss

# PMOS row of the CMFB amplifier in one well
set group_start [expr {$x + 3.0}]
set x [transistor_row {M17 M19 M20 M18} $group_start 1.8]
tap_strip ns [expr {$group_start - 1.0}] $x -6.5 vdd
rect nwell [expr {$group_start - 1.5}] -7.3 [expr {$x + 0.5}] 6.0

# Input bias chains above the pair centre, mirrored, the vcmi ends innermost
lassign $input_chain width length segments
set end [expr {$length / 2.0 + 0.24}]
set chain_y [expr {9.2 + $length / 2.0 + 0.37}]
set bottom [expr {$chain_y - $end}]
foreach net {gp gn} side {-1 1} {
    for {set i 0} {$i < $segments} {incr i} {
        set segment_x($i) [expr {$centre + $side * (1.6 + ($segments - 1 - $i) * 2.4)}]
        place rhigh ${net}_chain_$i $segment_x($i) $chain_y w $width l $length bar 0 guard 0
    }
    for {set node 1} {$node < $segments} {incr node} {
        set y [expr {$chain_y + ($node % 2 ? $end : -$end)}]
        set x1 [expr {min($segment_x([expr {$node - 1}]), $segment_x($node)) - 0.18}]
        set x2 [expr {max($segment_x([expr {$node - 1}]), $segment_x($node)) + 0.18}]
        rect metal2 $x1 [expr {$y - 0.185}] $x2 [expr {$y + 0.185}]
    }
    rect metal2 [expr {$segment_x(0) - 0.25}] [expr {$bottom - 0.185}] [expr {$segment_x(0) + 0.25}] [expr {$bottom + 0.185}]
    stack $segment_x(0) $bottom
    join_rail $net $segment_x(0) $bottom
    set inner_x([expr {$side > 0}]) $segment_x([expr {$segments - 1}])
}

# vcmi down between the middle devices of the pair to its bus
rect metal2 [expr {$inner_x(0) - 0.25}] [expr {$bottom - 0.185}] [expr {$inner_x(1) + 0.25}] [expr {$bottom + 0.185}]
rect metal3 [expr {$centre - 0.15}] [expr {$bottom + 0.25}] [expr {$centre + 0.15}] -12.25
rect via2 [expr {$centre - 0.1}] [expr {$bottom - 0.1}] [expr {$centre + 0.1}] [expr {$bottom + 0.1}]
rect via3 [expr {$centre - 0.1}] -12.1 [expr {$centre + 0.1}] -11.9
drop vcmi $centre -11.75

# Coupling capacitors above the pair on either side of the chains, bottom plates down to the rails
foreach device $capacitors {
    lassign $device name side top bottom
    if {$bottom ni {gp gn}} continue
    set sign [expr {$bottom eq "gp" ? -1 : 1}]
    set half [expr {$side / 2.0 + 0.6}]
    set x [expr {$centre + $sign * (11.0 + $half)}]
    set y [expr {8.0 + $half}]
    place cap_cmim $name $x $y w $side l $side wmax 75 lmax 75
    set tab_x [expr {$centre + $sign * 13.0}]
    set rail_y [lindex $rail($bottom) 0]
    reach $bottom $tab_x
    rect metal5 [expr {$tab_x - 0.3}] [expr {$rail_y - 0.2}] [expr {$tab_x + 0.3}] 8.5
    if {[lindex $rail($bottom) 1] eq "metal4"} {
        rect via4 [expr {$tab_x - 0.1}] [expr {$rail_y - 0.1}] [expr {$tab_x + 0.1}] [expr {$rail_y + 0.1}]
    }
    set inner_edge [expr {$x - $sign * ($half - 2.5)}]
    if {$top eq "in_p"} {
        rect metal6 0 [expr {$y - 1.0}] [expr {$x - $half + 3.0}] [expr {$y + 1.0}]
        box values 0 [snap [expr {$y - 1.0}]]um 1um [snap [expr {$y + 1.0}]]um
        label in_p c metal6
    } else {
        # Take in_n round C1 on TopMetal2 to a port beside in_p, because across C1 it couples 4.5 fF to in_p
        set cross_y [expr {$y + $half + 3.0}]
        rect metal6 [expr {$inner_edge - 1.0}] $y [expr {$inner_edge + 1.0}] [expr {$cross_y + 1.0}]
        rect via6 [expr {$inner_edge - 0.95}] [expr {$cross_y - 0.95}] [expr {$inner_edge + 0.95}] [expr {$cross_y + 0.95}]
        rect metal7 0 [expr {$cross_y - 1.0}] [expr {$inner_edge + 1.0}] [expr {$cross_y + 1.0}]
        set port_y [expr {$y + 5.0}]
        rect metal7 0 [expr {$port_y - 1.0}] 2.0 [expr {$cross_y + 1.0}]
        box values 0 [snap [expr {$port_y - 1.0}]]um 1um [snap [expr {$port_y + 1.0}]]um
        label in_n c metal7
    }
    port make
}
draw_rails

# Other capacitors below the channel
set x 1.0
foreach device $capacitors {
    lassign $device name side top bottom
    if {$bottom in {gp gn}} continue
    capacitor $name $side $top $bottom [expr {$x + $side / 2.0 + 0.6}] [expr {$channel_bottom - 5.0}]
    set x [expr {$x + $side + 1.2 + 3.0}]
}

draw_buses

select top cell
writeall force
gds write bb_amp.gds
quit -noprompt

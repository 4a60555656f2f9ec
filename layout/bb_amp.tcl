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
    {R3_1 rppd 2 14  vdd    out_n}
    {R4_1 rppd 2 14  vdd    out_p}
    {R4_0 rppd 2 14  vdd    out_p}
    {R3_0 rppd 2 14  vdd    out_n}
    {R9   rppd 4 3.15 tail_p tail}
    {R10  rppd 4 3.15 tail_n tail}
}

# Folded rhigh chains: width, segment length, segments, and the nets tapped at chain nodes
set chains {
    {0.5 29.5 4 {0 gp 4 vcmi}}
    {0.5 35   2 {0 out_p 2 cm}}
    {0.5 35   2 {0 out_n 2 cm}}
    {0.5 29.5 4 {0 gn 4 vcmi}}
    {0.5 20   2 {0 vdd 2 ref}}
    {0.5 31   3 {0 ref 3 vss}}
}

# MIM capacitors: name, side, top plate, bottom plate
set capacitors {
    {C1 50 in_p  gp}
    {C3 8  out_p cm}
    {C5 30 ctl   vss}
    {C4 8  out_n cm}
    {C2 50 in_n  gn}
}

# Channel buses from the top down, below the ends of the longest chain segments
set buses {vdd ctl vss in_p in_n out_p out_n vcmi vbb gp gn tail_p tail_n tail ref cm ct d2 nd d1}
set ports {in_p in_n out_p out_n vcmi vbb vdd vss}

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

# PMOS row of the CMFB amplifier in one well
set group_start 2.0
set x [transistor_row {M17 M19 M20 M18} $group_start 1.8]
tap_strip ns [expr {$group_start - 1.0}] $x -6.5 vdd
rect nwell [expr {$group_start - 1.5}] -7.3 [expr {$x + 0.5}] 6.0

# CMFB NMOS devices next to their loads, because long d1, d2 and nd buses cost phase margin
set group_start [expr {$x + 3.0}]
set x [transistor_row {M15 M16 M14 M22 M21} $group_start 1.2]
tap_strip ps [expr {$group_start - 1.0}] $x -6.5 vss

# Bias, sense and reference chains, then the loads interdigitated
set x [chain_row $chains [expr {$x + 3.0}]]
set x [resistor_row $resistors $x]

# Pair in common centroid between the halves of the tail
set group_start [expr {$x + 3.0}]
set x [transistor_row {M9.1 M1 M5 M6 M2 M3 M7 M8 M4 M9.2} $group_start 1.2]
tap_strip ps [expr {$group_start - 1.0}] $x -6.5 vss

# Capacitors below the channel, the coupling pair at both ends
set x 1.0
foreach device $capacitors {
    lassign $device name side top bottom
    capacitor $name $side $top $bottom [expr {$x + $side / 2.0 + 0.6}] [expr {$channel_bottom - 5.0}]
    set x [expr {$x + $side + 1.2 + 3.0}]
}

draw_buses

select top cell
writeall force
gds write bb_amp.gds
quit -noprompt

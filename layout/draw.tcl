# Drawing procedures shared by the layout scripts

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set lower [snap [expr {min($y1, $y2)}]]
    set upper [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${lower}um ${right}um ${upper}um
    paint $layer
}

# Place a generated cell centred on x y and return its size
proc place {device name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    select cell $name
    move e [snap [expr {$x - $width / 2.0}]]um
    move n [snap [expr {$y - $height / 2.0}]]um
    select clear
    return [list $width $height]
}

# Square of half-width half centred on x y
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Tap ring of kind ps or ns around a box
proc tap_ring {kind x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect metal1 $a $b $c $d
        rect ${kind}d $a $b $c $d
        rect ${kind}c [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
}

# ============================================================================
# shapes.tcl  Drawing procedures shared by the layout scripts
# ============================================================================

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

proc um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc at {x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# horizontal and vertical wires, centred on the coordinate given
proc hwire {layer y x1 x2 {w 0.5}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.5}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] \
                [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# via stack from metal a to metal b (1 to 4), centred on x y; a metal passed
# through gets a pad, as a bare via leaves it under its minimum area
proc via {x y a b} {
    set sizes {1 0.26 2 0.28 3 0.32}
    for {set m $a} {$m < $b} {incr m} {
        set h [expr {[dict get $sizes $m] / 2.0}]
        at [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        sky130::via${m}_draw
        if {$m > $a} {
            rect metal$m [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}

proc pin {name layer x y} {
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

proc dw {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

# one generator cell for each device size, placed as often as needed
proc generate {device args} {
    global gencells
    set key "$device $args"
    if {![dict exists $gencells $key]} {
        box 0 0 0 0
        magic::gencell sky130::$device scratch {*}$args
        select cell scratch
        dict set gencells $key [lindex [lindex [lindex [what -list] 2] 0] 1]
        delete
        select clear
    }
    return [dict get $gencells $key]
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

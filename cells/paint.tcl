# ==============================================================================
# paint.tcl   Shape helpers shared by the Magic layout scripts
# ==============================================================================
# Sourced by each cells/NAME/NAME.tcl. Coordinates are um.

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Centred box of the given size
proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc hwire {layer x1 x2 y {width 0.2}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Cut of 0.2 um. Each metal is 0.21 um across and 0.3 um long along its own
# direction (x or y), which gives the end-cap enclosure on that side.
proc cut {via lower upper x y lower_dir upper_dir} {
    foreach {layer dir} [list $lower $lower_dir $upper $upper_dir] {
        if {$dir eq "x"} {
            pad $layer $x $y 0.3 0.21
        } else {
            pad $layer $x $y 0.21 0.3
        }
    }
    pad $via $x $y 0.2 0.2
}

proc tag {name layer x y {port 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port} {
        port make
    }
}

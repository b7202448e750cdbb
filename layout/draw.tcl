# Layout drawing helpers

# Snap a length in um to the 5 nm grid
proc um {value} {
    return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]]
}

# Read Magic's internal units per um
proc per_um {} {
    box values 0 0 1um 1um
    return [lindex [box values] 2]
}

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Label a port
proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

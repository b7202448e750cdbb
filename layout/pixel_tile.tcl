# Pixel tile: Magic generator for the 4x4 array of pixels.
#
# Run from the project root after layout/pixel.tcl (the Makefile's layout rule does this):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pixel_tile.tcl </dev/null
# Reads build/mag/pixel.mag, writes build/mag/pixel_tile.mag and build/gds/pixel_tile.gds,
# and exits non-zero on failure.
#
# Sixteen pixels xr{row}c{col} abut on one pitch, the pixel's own width and
# height, with row 0 at the bottom and column 0 at the left. Abutment joins
# the n-well strips and the shared rails (VDD, GND, VRESET, and COL along a
# column). Each row's RST and SELB are met3 wires drawn here, in the tile,
# across the met3 pads that every pixel holds under them; a row line is cut
# by editing this file alone. Every port is labelled on metal in this cell.

set rows 4
set cols 4
set row_wire 0.30   ;# met3 row wire width, um (met3.1 0.30); the pixel's pads are wider

proc fail {message} {
    error "pixel_tile.tcl: $message"
}

# Magic's internal units per um.
proc per_um {} {
    box values 0 0 1um 1um
    return [lindex [box values] 2]
}

proc um {value} {
    return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]]
}

# Centre (x y) in um of the label $name in the edit cell.
proc label_at {name scale} {
    if {[catch {findlabel $name}]} {
        fail "the pixel has no label $name"
    }
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0 / $scale}] [expr {($y1 + $y2) / 2.0 / $scale}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

proc build {} {
    global rows cols row_wire
    set scale [per_um]

    # the pixel: its size is the pitch, its labels mark the rails and pads
    load pixel
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} {
        fail "the pixel's lower left corner is not at the origin"
    }
    set W [expr {$x2 / $scale}]
    set H [expr {$y2 / $scale}]
    foreach name {VDD GND VRESET RST SELB COL} {
        set at($name) [label_at $name $scale]
    }

    load pixel_tile
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            box values [um [expr {$c * $W}]] [um [expr {$r * $H}]] [um [expr {$c * $W}]] [um [expr {$r * $H}]]
            getcell pixel
            identify xr${r}c${c}
        }
    }
    select clear

    # row wires over the pixels' met3 pads
    set width [expr {$cols * $W}]
    set index 4
    foreach name {RST SELB} {
        for {set r 0} {$r < $rows} {incr r} {
            set y [expr {$r * $H + [lindex $at($name) 1]}]
            rect m3 0 [expr {$y - $row_wire / 2}] $width [expr {$y + $row_wire / 2}]
            set x [lindex $at($name) 0]
            pin "$name\[$r\]" $index m3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            incr index
        }
    }
    # column lines: a piece of met4 over each pixel column's COL line, top row
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$c * $W + [lindex $at(COL) 0]}]
        set y [expr {($rows - 1) * $H + [lindex $at(COL) 1]}]
        rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        pin "COL\[$c\]" $index m4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        incr index
    }
    # shared rails: a piece of each rail's own layer over pixel xr0c0's label
    set index 1
    foreach {name layer} {VDD m1 GND li VRESET m2} {
        lassign $at($name) x y
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.05}] [expr {$x + 0.1}] [expr {$y + 0.05}]
        pin $name $index $layer [expr {$x - 0.1}] [expr {$y - 0.05}] [expr {$x + 0.1}] [expr {$y + 0.05}]
        incr index
    }
    puts [format "pixel_tile: %d x %d pixels on a %.3f x %.3f um pitch, %.3f x %.3f um" \
        $cols $rows $W $H [expr {$cols * $W}] [expr {$rows * $H}]]
}

if {[catch {
    drc off
    # a new, empty tile cell first, then the pixel from build/mag
    if {[file exists pixel_tile.mag]} {
        fail "pixel_tile.mag in the working folder would be read instead of a new cell"
    }
    load pixel_tile
    path search build/mag
    build
    select top cell
    set root [pwd]
    cd build/mag
    save pixel_tile
    cd $root
    gds write build/gds/pixel_tile.gds
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt

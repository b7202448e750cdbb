# Pixel tile layout

set rows 4
set cols 4
set row_wire 0.30

source layout/draw.tcl

proc fail {message} {
    error "pixel_tile.tcl: $message"
}

# locate a label's centre in um
proc label_at {name scale} {
    if {[catch {findlabel $name}]} {
        fail "the pixel has no label $name"
    }
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0 / $scale}] [expr {($y1 + $y2) / 2.0 / $scale}]]
}

proc build {} {
    global rows cols row_wire
    set scale [per_um]

    # read the pitch and pad positions from the pixel
    if {![file isfile $::out_folder/mag/pixel.mag]} {
        fail "no pixel in $::out_folder/mag; draw layout/pixel.tcl into the same folder first"
    }
    load pixel
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} {
        fail "the pixel's lower left corner is not at the origin"
    }
    set W [expr {double($x2) / $scale}]
    set H [expr {double($y2) / $scale}]
    foreach name {VDD GND VRESET RST SELB COL} {
        set at($name) [label_at $name $scale]
    }

    # place sixteen pixels, row 0 at the bottom
    load pixel_tile
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            box values [um [expr {$c * $W}]] [um [expr {$r * $H}]] [um [expr {$c * $W}]] [um [expr {$r * $H}]]
            getcell pixel
            identify xr${r}c${c}
        }
    }
    select clear

    # draw row wires over the met3 pads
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
    # label the column lines in the top row
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$c * $W + [lindex $at(COL) 0]}]
        set y [expr {($rows - 1) * $H + [lindex $at(COL) 1]}]
        rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        pin "COL\[$c\]" $index m4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        incr index
    }
    # label the shared rails over pixel xr0c0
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
    # start from an empty cell so a stale tile is never read
    if {[file exists pixel_tile.mag]} {
        fail "pixel_tile.mag in the working folder would be read instead of a new cell"
    }
    load pixel_tile
    path search $out_folder/mag
    read_symbol pixel_tile
    build
    select top cell
    file mkdir $out_folder/mag $out_folder/gds
    set root [pwd]
    cd $out_folder/mag
    save pixel_tile
    cd $root
    gds write $out_folder/gds/pixel_tile.gds
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt

# Layout drawing helpers

# Take the parameter file and the output folder from the environment
# Magic's batch mode passes a script no arguments, so make sets PARAMS and OUT.
set params_file design/params.tcl
if {[info exists env(PARAMS)] && $env(PARAMS) ne ""} {
    set params_file $env(PARAMS)
}
set out_folder build
if {[info exists env(OUT)] && $env(OUT) ne ""} {
    set out_folder $env(OUT)
}
set layout_file design/layout.tcl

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

# Read each port's direction from the cell's xschem symbol into ::port_class
# A bus such as RST[0:3] gives its direction to every RST[n].
proc read_symbol {cell} {
    global port_class
    array unset port_class
    set symbol xschem/$cell.sym
    if {![file isfile $symbol]} {
        fail "no symbol $symbol for the ports' directions"
    }
    set handle [open $symbol r]
    set lines [split [read $handle] "\n"]
    close $handle
    foreach line $lines {
        if {[string match "B 5 *" $line]} {
            if {![regexp {\{name=([A-Za-z0-9_]+)(\[[0-9:]+\])? dir=(in|out|inout)\}} $line -> base bus dir]} {
                fail "$symbol: pin line not understood: $line"
            }
            set port_class($base) [dict get {in input out output inout inout} $dir]
        }
    }
    if {![array size port_class]} {
        fail "$symbol has no pins"
    }
}

# Label a port, with the symbol's direction as its class and its use:
# power for VDD, ground for GND, signal for the rest
proc pin {name index layer x1 y1 x2 y2} {
    global port_class
    regsub {\[[0-9]+\]$} $name "" base
    if {![info exists port_class($base)]} {
        fail "port $name is not a pin of the cell's symbol"
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    # name the port, because another port's label may share the box
    port $name class $port_class($base)
    set uses {VDD power GND ground}
    port $name use [expr {[dict exists $uses $base] ? [dict get $uses $base] : "signal"}]
}

# Drop via2 from met3 onto met2
proc via2_at {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.37}] [expr {$y - 0.17}] [expr {$x + 0.37}] [expr {$y + 0.17}]
}

# Source the parameter file into the global scope
proc read_params {} {
    if {![file isfile $::params_file]} {
        fail "no parameter file $::params_file"
    }
    if {[catch {uplevel #0 [list source $::params_file]} message]} {
        fail "$::params_file: $message"
    }
}

# Read the named figures of design/layout.tcl into the caller's variables
# The file is sourced in an interpreter of its own, because the conveyor's
# rules reuse some of the pixel's names (tap_w, mv_tap) with other values.
proc read_layout {names} {
    if {![file isfile $::layout_file]} {
        fail "no layout figures $::layout_file"
    }
    set reader [interp create]
    set status [catch {$reader eval [list source $::layout_file]} message]
    if {!$status} {
        foreach name $names {
            if {![$reader eval [list info exists $name]]} {
                set status 1
                set message "$::layout_file does not set $name"
                break
            }
            uplevel 1 [list set $name [$reader eval [list set $name]]]
        }
    }
    interp delete $reader
    if {$status} {
        fail $message
    }
}

# Refuse a transistor size that the kit's generator would draw larger
proc check_grid {names grid} {
    foreach name $names {
        set value [uplevel 1 [list set $name]]
        set steps [expr {$value / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            fail "$name = $value um is off the $grid um grid of the kit's transistor generator"
        }
    }
}

# Draw a device with the kit generator into a cell of its own
# The kit's draw procedures ignore the box and always draw around the origin,
# so each device is drawn alone and placed afterwards. The result holds the
# centre of the first named layer and, relative to it, the bounding box of
# each named layer in um, in the generator's frame (channel length along x).
proc generate {cell device options layers} {
    if {[file exists $cell.mag]} {
        fail "$cell.mag in the working folder would be read instead of a new cell"
    }
    puts "$::layout_name: drawing $cell with sky130::${device}_draw"
    load $cell
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $options]
    set scale [per_um]
    set found {}
    foreach {name layer} $layers {
        select top cell
        select area $layer
        set bounds [select bbox]
        if {[llength $bounds] != 4 || [lindex $bounds 0] >= [lindex $bounds 2]} {
            fail "the $device generator drew no $layer"
        }
        dict set found $name [lmap value $bounds {expr {$value / double($scale)}}]
    }
    select clear
    lassign [dict get $found [lindex $layers 0]] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    dict for {name bounds} $found {
        lassign $bounds x1 y1 x2 y2
        dict set found $name [list [expr {$x1 - $cx}] [expr {$y1 - $cy}] [expr {$x2 - $cx}] [expr {$y2 - $cy}]]
    }
    dict set found centre [list $cx $cy]
    return $found
}

# Place a generated cell flat in the edit cell with its centre at (x, y)
# Orientation 90 turns the generator's west side to the north.
proc place {cell device orientation x y} {
    lassign [dict get $device centre] cx cy
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orientation child [um $cx] [um $cy] parent [um $x] [um $y]
    identify ${cell}_0
    flatten -doinplace ${cell}_0
    select clear
}

# Build a cell with its build proc, save it and run Magic's full DRC on it
# Any error stops Magic with exit status 1, so make sees the failure.
proc build_cell {name} {
    if {[catch {
        drc off
        if {[file exists $name.mag]} {
            fail "$name.mag in the working folder would be read instead of a new cell"
        }
        read_symbol $name
        build
        select top cell
        file mkdir $::out_folder/mag $::out_folder/gds
        set root [pwd]
        cd $::out_folder/mag
        save $name
        cd $root
        gds write $::out_folder/gds/$name.gds
        drc on
        drc style drc(full)
        drc check
        drc catchup
        set errors [drc list count total]
        puts "$name: Magic DRC (full) finds $errors errors"
    } message]} {
        puts stderr $message
        exit 1
    }
}

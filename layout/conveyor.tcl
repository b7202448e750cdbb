# Conveyor layout

source layout/draw.tcl
set layout_name conveyor

# Set the other design rules (um)
set licon 0.17       ;# contact size (licon.1)
set nw_ndiff 0.34    ;# n-well to MV n+ diffusion (diff/tap.9)
set row_poly 0.38    ;# diffusion to the poly of the row below
set m1_space 0.14    ;# met1 spacing (m1.2)
set band 0.32        ;# met1 routing band, as tall as via1 with its long enclosure
set stub 0.115       ;# half width of a source or drain strap on met1
set trunk 0.15       ;# half width of a met2 trunk
set plate_edge 0.60  ;# MIM bottom plate to the cell edge, half the plate spacing (capm.2b)
set plate_gap 1.20   ;# other met3 to a MIM bottom plate (capm.2b_a)
set metal_edge 0.15  ;# met3 and met4 to the cell edge, half their spacing (m3.2, m4.2)

# Stop the build with a message
proc fail {message} {
    error "conveyor.tcl: $message"
}

# Take the rules that the sizer's floorplan shares from design/layout.tcl (um)
read_layout {cv_ring cv_mv_tap cv_tap_tap cv_nw_edge cv_dev_gap cv_trunk_pitch cv_sd cv_nx0 cv_px0 cv_mf_reach nw_mv}
set tap_w $cv_ring
set mv_tap $cv_mv_tap
set tap_tap $cv_tap_tap
set nw_edge $cv_nw_edge
set dev_gap $cv_dev_gap

# Draw a transistor with its gate contacts on top
proc transistor {cell kind w l nf} {
    set options [list guard 0 topc 1 botc 0 viagate 0 w $w l $l nf $nf]
    set layers [list gate mv${kind}fet diffusion mv${kind}diff contacts mv${kind}diffc gates pc poly poly]
    set device [generate $cell sky130_fd_pr__${kind}fet_g5v0d10v5 $options $layers]
    dict set device cell $cell
    dict set device nf $nf
    set model [expr {$nf * $l + ($nf + 1) * $::cv_sd}]
    if {abs([span $device] - $model) > 0.006} {
        fail [format "%s spans %.3f um, and the sizer's floorplan takes %.3f um (cv_sd in %s)" \
            $cell [span $device] $model $::layout_file]
    }
    return $device
}

# Find where a transistor lands with its diffusion's left and top edges given
# The result holds, in the cell's um, the contact and gate centres along x,
# the diffusion edges, the gate contacts' box and the top of the poly.
proc plan {device left top} {
    global licon
    lassign [dict get $device diffusion] dx1 dy1 dx2 dy2
    set x [expr {$left - $dx1}]
    set y [expr {$top - $dy2}]
    set nf [dict get $device nf]
    lassign [dict get $device contacts] cx1 cy1 cx2 cy2
    set step [expr {($cx2 - $cx1 - $licon) / $nf}]
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$x + $cx1 + $licon / 2.0 + $k * $step}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {([lindex $contacts $k] + [lindex $contacts $k+1]) / 2.0}]
    }
    lassign [dict get $device gates] px1 py1 px2 py2
    lassign [dict get $device poly] - - - ly2
    return [dict create cell [dict get $device cell] x $x y $y \
        contacts $contacts gates $gates left $left right [expr {$x + $dx2}] top $top \
        bottom [expr {$y + $dy1}] poly_top [expr {$y + $ly2}] \
        pc [list [expr {$x + $px1}] [expr {$y + $py1}] [expr {$x + $px2}] [expr {$y + $py2}]]]
}

# Place a transistor where plan puts it
proc put {device left top} {
    set placed [plan $device $left $top]
    place [dict get $placed cell] $device 0 [dict get $placed x] [dict get $placed y]
    return $placed
}

# Draw a bank of units as one multi-finger device, or as rows of them where it is too wide
proc bank {cell kind w l count room} {
    global licon
    set whole [transistor $cell $kind $w $l $count]
    if {[span $whole] <= $room} {
        return [list $whole]
    }
    lassign [dict get $whole contacts] x1 - x2
    set step [expr {($x2 - $x1 - $licon) / $count}]
    set fit [expr {int(($room - [span $whole] + $count * $step) / $step + 1e-6)}]
    if {$fit < 1} {
        fail [format "one unit of %s is wider than the %.2f um across" $cell $room]
    }
    set rows [expr {($count + $fit - 1) / $fit}]
    set devices {}
    for {set k 0} {$k < $rows} {incr k} {
        set fingers [expr {$count / $rows + ($k < $count % $rows)}]
        lappend devices [transistor ${cell}_[expr {$k + 1}] $kind $w $l $fingers]
    }
    return $devices
}

# Measure the width of a transistor's diffusion
proc span {device} {
    lassign [dict get $device diffusion] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# Split a multi-finger device's contacts into sources and drains
# The last contact is a source, so the last finger's gate contact is free of drain met1.
proc sources {placed} {
    set contacts [dict get $placed contacts]
    set n [expr {[llength $contacts] - 1}]
    set sources {}
    set drains {}
    for {set k 0} {$k <= $n} {incr k} {
        if {($n - $k) % 2 == 0} {
            lappend sources [lindex $contacts $k]
        } else {
            lappend drains [lindex $contacts $k]
        }
    }
    return [list $sources $drains]
}

# Find the met1 band above a row's gate contacts and the one below its widest device
proc band_above {top} {
    global m1_space band
    return [list [expr {$top + $m1_space}] [expr {$top + $m1_space + $band}]]
}

proc band_below {bottom} {
    global m1_space band
    return [list [expr {$bottom - $m1_space - $band}] [expr {$bottom - $m1_space}]]
}

# Strap a source or drain contact up or down to a band
proc strap {x from to} {
    global stub
    if {$from > $to} {
        lassign [list $to $from] from to
    }
    rect m1 [expr {$x - $stub}] $from [expr {$x + $stub}] $to
}

# Join the gate contacts of a row on li1
proc gate_strap {first last} {
    lassign [dict get $first pc] x1 y1
    lassign [dict get $last pc] x2 y2 x3 y3
    rect li $x1 $y1 $x3 $y3
}

# Contact a gate strap to met1 at x
proc gate_contact {placed x} {
    lassign [dict get $placed pc] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Drop via1 from a met2 trunk onto met1
proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
}

# Paint a tap ring with its contacts, li1 and met1
# Each side gets its own contact strip, kept clear of the corners, so that
# Magic cuts every strip into a regular contact array.
proc tap_ring {tap contact x0 y0 x1 y1} {
    global tap_w licon
    set inset [expr {($tap_w - $licon) / 2.0}]
    set end [expr {$tap_w + $licon}]
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $tap_w}] $x0 [expr {$y1 - $tap_w}] $x1 $y1 \
            $x0 $y0 [expr {$x0 + $tap_w}] $y1 [expr {$x1 - $tap_w}] $y0 $x1 $y1] {
        rect $tap $a $b $c $d
        rect li $a $b $c $d
        rect m1 $a $b $c $d
    }
    foreach y [list [expr {$y0 + $inset}] [expr {$y1 - $tap_w + $inset}]] {
        rect $contact [expr {$x0 + $inset}] $y [expr {$x1 - $inset}] [expr {$y + $licon}]
        rect mcon [expr {$x0 + $inset}] $y [expr {$x1 - $inset}] [expr {$y + $licon}]
    }
    foreach x [list [expr {$x0 + $inset}] [expr {$x1 - $tap_w + $inset}]] {
        rect $contact $x [expr {$y0 + $end}] [expr {$x + $licon}] [expr {$y1 - $end}]
        rect mcon $x [expr {$y0 + $end}] [expr {$x + $licon}] [expr {$y1 - $end}]
    }
}

# Wire the rows of a bank
# Sources go down to a rail, drains up to a band that reaches the drain
# trunk, and each row's last gate contact goes up to the gate trunk.
proc wire_bank {rows drain x_drain gate x_gate rail} {
    global band stub
    set centres {}
    foreach row $rows {
        lassign [sources $row] row_sources row_drains
        set below [band_below [dict get $row bottom]]
        set above [band_above [dict get $row top]]
        rect m1 [lindex $rail 0] [lindex $below 0] [lindex $rail 1] [lindex $below 1]
        foreach x $row_sources {
            strap $x [lindex $below 1] [expr {[dict get $row bottom] + $stub}]
        }
        foreach x $row_drains {
            strap $x [expr {[dict get $row top] - $stub}] [lindex $above 1]
        }
        gate_strap $row $row
        gate_contact $row $x_gate
        set extents [list $x_drain 0.16]
        foreach x $row_drains {
            lappend extents $x $stub
        }
        set drawn [draw_band "$drain row" $above [list $drain $extents $gate [list $x_gate 0.16]]]
        set y [expr {[lindex $above 0] + $band / 2.0}]
        via1_at $x_drain $y
        via1_at $x_gate $y
        lappend centres $y
    }
    return [list $centres $drawn $above]
}

# Check that the met1 pieces of one band keep their spacing
proc check_band {name pieces} {
    global m1_space
    set sorted [lsort -real -index 1 $pieces]
    for {set k 1} {$k < [llength $sorted]} {incr k} {
        lassign [lindex $sorted $k-1] net1 a1 b1
        lassign [lindex $sorted $k] net2 a2 b2
        if {$a2 - $b1 < $m1_space} {
            fail "$net1 and $net2 collide in the $name band ($b1 and $a2 um)"
        }
    }
}

# Draw the pieces of one band, each from the least to the greatest x it joins
proc draw_band {name y pieces} {
    lassign $y y0 y1
    set drawn {}
    foreach {net extents} $pieces {
        set a [tcl::mathfunc::min {*}[lmap {x half} $extents {expr {$x - $half}}]]
        set b [tcl::mathfunc::max {*}[lmap {x half} $extents {expr {$x + $half}}]]
        rect m1 $a $y0 $b $y1
        lappend drawn [list $net $a $b]
    }
    check_band $name $drawn
    return $drawn
}

proc build {} {
    global licon tap_w mv_tap tap_tap nw_mv nw_ndiff nw_edge row_poly dev_gap m1_space band stub \
        trunk cv_trunk_pitch plate_edge plate_gap metal_edge cv_sd cv_nx0 cv_px0 cv_mf_reach
    read_params
    set sizes {cv_bias_w cv_bias_l cv_tail_n cv_sink_n cv_pair_w cv_pair_l cv_load_w cv_load_l
        cv_drive_w cv_drive_l cv_mf_w cv_mf_l cv_std_w cv_std_l cv_std_n cv_cc_w cv_cc_l cv_cc_n}
    foreach name $sizes {
        upvar #0 $name $name
        if {![info exists $name]} {
            fail "$::params_file does not set $name"
        }
        if {![string is double -strict [set $name]] || [set $name] <= 0} {
            fail "$name = [set $name] is not a positive number"
        }
    }
    read_layout {cv_tail_max cv_sink_max cv_std_max cv_cc_max gate_grid}
    foreach bank {tail sink std cc} {
        set name cv_${bank}_n
        if {![string is integer -strict [set $name]]} {
            fail "$name = [set $name] is not a whole count"
        }
        set most [set cv_${bank}_max]
        if {[set $name] > $most} {
            fail "$name = [set $name] is above the $most units that xschem/conveyor.sch holds (cv_${bank}_max in $::layout_file)"
        }
    }
    foreach {prefix device} {cv_bias nfet cv_pair nfet cv_load pfet cv_drive pfet cv_mf pfet cv_std pfet} {
        set defaults [sky130::sky130_fd_pr__${device}_g5v0d10v5_defaults]
        foreach {size limit} {w wmin l lmin} {
            set name ${prefix}_$size
            set least [dict get $defaults $limit]
            if {[set $name] < $least} {
                fail "$name = [set $name] um is below the kit's $least um for ${device}_g5v0d10v5"
            }
        }
    }
    check_grid {cv_bias_w cv_bias_l cv_pair_w cv_pair_l cv_load_w cv_load_l cv_drive_w cv_drive_l cv_mf_w cv_mf_l
        cv_std_w cv_std_l} $gate_grid
    set defaults [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    foreach {size least most} {w wmin wmax l lmin lmax} {
        set name cv_cc_$size
        if {[set $name] < [dict get $defaults $least] || [set $name] > [dict get $defaults $most]} {
            fail "$name = [set $name] um is outside the kit's [dict get $defaults $least] to [dict get $defaults $most] um"
        }
    }

    # Generate the devices
    set mb [transistor conveyor_mb n $cv_bias_w $cv_bias_l 1]
    set mg [transistor conveyor_mg n $cv_bias_w $cv_bias_l 1]
    set pair [transistor conveyor_pair n $cv_pair_w $cv_pair_l 2]
    set md [transistor conveyor_md p $cv_drive_w $cv_drive_l 1]
    set ml [transistor conveyor_ml p $cv_load_w $cv_load_l 2]
    set mp [transistor conveyor_mp p $cv_std_w $cv_std_l 1]
    set mf [generate conveyor_mf sky130_fd_pr__pfet_g5v0d10v5 \
        [list guard 0 topc 0 botc 1 viagate 0 w $cv_mf_w l $cv_mf_l nf 1] \
        {gate mvpfet diffusion mvpdiff contacts mvpdiffc gates pc}]
    set cc [generate conveyor_cc sky130_fd_pr__cap_mim_m3_1 \
        [list w $cv_cc_w l $cv_cc_l nx 1 ny $cv_cc_n bconnect 1 tconnect 1] \
        {plate mimcap bottom m3 top m4}]

    # Size the cell from the MIM array
    # The bottom plate stays half the plate spacing inside each side, so
    # conveyors abut under the columns without a plate spacing error.
    lassign [dict get $cc bottom] bx1 by1 bx2 by2
    set W [expr {round(($bx2 - $bx1 + 2 * $plate_edge) / 0.005) * 0.005}]

    # Set the limits of n+ and p+ diffusion across the cell
    set nx0 $cv_nx0
    set nx1 [expr {$W - $nx0}]
    set wx0 [expr {max($nw_edge, $tap_w + $tap_tap - $nw_mv)}]
    set tx0 [expr {$wx0 + $nw_mv}]
    set tx1 [expr {$tx0 + $tap_w}]
    set px0 $cv_px0
    set px1 [expr {$W - $px0}]
    if {abs($px0 - ($tx1 + $mv_tap)) > 1e-6} {
        fail "cv_px0 in $::layout_file ($cv_px0 um) is not the n-well's tap ring plus the MV tap spacing"
    }

    # Plan the n-well row: MD, then the mirror ML, and MP at the right
    set md_x $px0
    set ml_x [expr {$md_x + [span $md] + $dev_gap}]
    set mp_x [expr {$px1 - [span $mp]}]
    if {$ml_x + [span $ml] + $dev_gap > $mp_x} {
        fail [format "MD, ML and MP need %.2f um, the n-well has %.2f um" \
            [expr {[span $md] + [span $ml] + [span $mp] + 2 * $dev_gap}] [expr {$px1 - $px0}]]
    }
    set ms_rows [bank conveyor_ms p $cv_std_w $cv_std_l $cv_std_n [expr {$px1 - $px0}]]

    # Plan the bias rows: MG and the diode MB at the right, then the MT and MK banks
    set mb_x [expr {$nx1 - [span $mb]}]
    set mg_x [expr {$mb_x - $dev_gap - [span $mg]}]
    set mt_rows [bank conveyor_mt n $cv_bias_w $cv_bias_l $cv_tail_n [expr {$nx1 - $nx0}]]
    set mk_rows [bank conveyor_mk n $cv_bias_w $cv_bias_l $cv_sink_n [expr {$nx1 - $nx0}]]

    load conveyor

    # Stack the rows from the bottom, above the GATE via stack
    set y_gate [expr {$metal_edge + 0.3}]
    set pitch [expr {2 * $band + 3 * $m1_space}]
    set top1 [expr {$tap_w + $mv_tap + $cv_bias_w}]
    set top $top1
    set bias_tops {}
    foreach device [concat $mt_rows $mk_rows] {
        set top [expr {$top + $pitch + $cv_bias_w}]
        lappend bias_tops $top
    }
    set top3 [expr {$top + $pitch + $cv_pair_w}]
    set wy0 [expr {$top3 + $nw_ndiff}]
    set ty0 [expr {$wy0 + $nw_mv}]
    set ty1 [expr {$ty0 + $tap_w}]
    set tallest [expr {max($cv_drive_w, $cv_load_w, $cv_std_w)}]
    set top4 [expr {$ty1 + $mv_tap + $tallest}]
    set top $top4
    set ms_tops {}
    foreach device $ms_rows {
        set top [expr {$top + $pitch + $cv_std_w}]
        lappend ms_tops $top
    }

    # Place the bias rows, each bank row ending at the right under MB's gate
    set MG [put $mg $mg_x $top1]
    set MB [put $mb $mb_x $top1]
    set BANK {}
    foreach device [concat $mt_rows $mk_rows] top $bias_tops {
        lappend BANK [put $device [expr {$nx1 - [span $device]}] $top]
    }
    set MT [lrange $BANK 0 [llength $mt_rows]-1]
    set MK [lrange $BANK [llength $mt_rows] end]

    # Place the n-well rows
    # MS ends at the right like MP, so the last finger of each MS row lines
    # up with the gate of MP and one PBIAS trunk serves them all.
    set MD [put $md $md_x $top4]
    set ML [put $ml $ml_x $top4]
    set MP [put $mp $mp_x $top4]
    set MS {}
    foreach device $ms_rows top $ms_tops {
        lappend MS [put $device [expr {$px1 - [span $device]}] $top]
    }

    # Set the trunks that the placed rows fix
    set x_gate [lindex [dict get $MD contacts] 0]
    set x_mir [lindex [dict get $ML contacts] 2]
    set x_pbias [lindex [dict get $MP gates] 0]
    set x_ibias [lindex [dict get $MB gates] 0]
    foreach row $MS {
        if {abs([lindex [dict get $row gates] end] - $x_pbias) > 0.001} {
            fail "the last gate of an MS row is not above the gate of MP"
        }
    }
    foreach row $BANK {
        if {abs([lindex [dict get $row gates] end] - $x_ibias) > 0.001} {
            fail "the last gate of an MT or MK row is not above the gate of MB"
        }
    }

    # Place the input pair with its X gate one trunk left of MIR
    # MV sits on the left, so the pair reads OUT1, VREF, TAIL, X, MIR from left to right.
    set trial [plan $pair 0 $top3]
    set pair_x [expr {$x_mir - $cv_trunk_pitch - [lindex [dict get $trial gates] 1]}]
    if {$pair_x < $nx0 || $pair_x + [span $pair] > $nx1} {
        fail [format "the input pair (%.2f um) does not fit under the mirror at x = %.2f um" [span $pair] $pair_x]
    }
    set PAIR [put $pair $pair_x $top3]
    lassign [dict get $PAIR gates] x_vref x_x
    set x_tail [lindex [dict get $PAIR contacts] 1]
    set x_out1 [expr {min([lindex [dict get $ML contacts] 0], $x_vref - $cv_trunk_pitch)}]

    # Plan the MIM array, mirrored
    # Via2 may not sit under capm (capm.8), so the array's capm-free bottom
    # plate strip goes to the left, where OUT1 drops onto it beside the GATE trunk.
    set y_plate [expr {$y_gate + 0.245 + $plate_gap}]
    lassign [dict get $cc plate] cx1 cy1 cx2 cy2
    set xc [expr {$plate_edge + $bx2}]
    set yc [expr {$y_plate - $by1}]
    set x_plate [expr {$xc + $cx1}]
    set x_drop [expr {$x_gate - $cv_trunk_pitch}]
    if {$x_drop + 0.14 + 0.1 > $x_plate} {
        fail [format "no room for the OUT1 via left of capm at x = %.2f um" $x_plate]
    }

    # Wire the bias row
    # Both gates are on IBIAS, and MB's gate contact is its diode.
    set below [band_below [dict get $MB bottom]]
    set above [band_above $top1]
    rect m1 0 [lindex $below 0] $W [lindex $below 1]
    foreach x [list [lindex [dict get $MG contacts] 0] [lindex [dict get $MB contacts] 0]] {
        strap $x [lindex $below 1] [expr {[dict get $MB bottom] + $stub}]
    }
    set pbias_drain [lindex [dict get $MG contacts] 1]
    set ibias_drain [lindex [dict get $MB contacts] 1]
    foreach x [list $pbias_drain $ibias_drain] {
        strap $x [expr {$top1 - $stub}] [lindex $above 1]
    }
    gate_strap $MG $MB
    gate_contact $MB $x_ibias
    draw_band "bias row" $above [list PBIAS [list $pbias_drain $stub $x_pbias 0.16] \
        IBIAS [list $x_ibias 0.16 $ibias_drain $stub]]
    set y1 [expr {[lindex $above 0] + $band / 2.0}]
    foreach x [list $x_pbias $x_ibias] {
        via1_at $x $y1
    }

    # Wire the tail and sink banks
    lassign [wire_bank $MT TAIL $x_tail IBIAS $x_ibias [list 0 $W]] y_tail
    lassign [wire_bank $MK GATE $x_gate IBIAS $x_ibias [list 0 $W]] y_sink

    # Wire the input pair
    lassign [dict get $PAIR contacts] out1_drain tail_source mir_drain
    set below [band_below [dict get $PAIR bottom]]
    set above [band_above $top3]
    strap $tail_source [lindex $below 0] [expr {[dict get $PAIR bottom] + $stub}]
    foreach x [list $out1_drain $mir_drain] {
        strap $x [expr {$top3 - $stub}] [lindex $above 1]
    }
    gate_contact $PAIR $x_vref
    gate_contact $PAIR $x_x
    draw_band "pair source" $below [list TAIL [list $tail_source $stub $x_tail 0.16]]
    draw_band "pair drain" $above [list OUT1 [list $x_drop 0.16 $out1_drain $stub $x_out1 0.16] \
        VREF [list $x_vref 0.145] X [list $x_x 0.16] MIR [list $x_mir 0.16 $mir_drain $stub]]
    set y3s [expr {[lindex $below 0] + $band / 2.0}]
    set y3 [expr {[lindex $above 0] + $band / 2.0}]
    via1_at $x_tail $y3s
    foreach x [list $x_out1 $x_x $x_mir] {
        via1_at $x $y3
    }

    # Wire the n-well row
    # ML's diode is the gate contact next to its MIR drain.
    set below [band_below [expr {$top4 - $tallest}]]
    set above [band_above $top4]
    rect m1 $tx0 [lindex $below 0] [expr {$W - $tx0}] [lindex $below 1]
    lassign [dict get $MD contacts] gate_drain md_source
    lassign [dict get $ML contacts] ml_out1 ml_source ml_mir
    lassign [dict get $MP contacts] mp_source mp_drain
    foreach {x device} [list $md_source $MD $ml_source $ML $mp_source $MP] {
        strap $x [lindex $below 1] [expr {[dict get $device bottom] + $stub}]
    }
    foreach x [list $gate_drain $ml_out1 $ml_mir $mp_drain] {
        strap $x [expr {$top4 - $stub}] [lindex $above 1]
    }
    set x_md [lindex [dict get $MD gates] 0]
    set x_diode [lindex [dict get $ML gates] 1]
    gate_strap $ML $ML
    gate_contact $MD $x_md
    gate_contact $ML $x_diode
    gate_contact $MP $x_pbias
    draw_band "n-well row" $above [list GATE [list $x_gate 0.16 $gate_drain $stub] \
        OUT1 [list $x_md 0.145 $ml_out1 $stub $x_out1 0.16] \
        MIR [list $x_diode 0.145 $ml_mir $stub $x_mir 0.16] \
        PBIAS [list $x_pbias 0.16 $mp_drain $stub]]
    set y4 [expr {[lindex $above 0] + $band / 2.0}]
    foreach x [list $x_gate $x_out1 $x_mir $x_pbias] {
        via1_at $x $y4
    }

    # Wire the standing-current bank
    lassign [wire_bank $MS X $x_x PBIAS $x_pbias [list $tx0 [expr {$W - $tx0}]]] y_std drawn above

    # Place MF turned, gate contact west on the GATE trunk, source south on X
    lassign [dict get $mf diffusion] fx1 fy1 fx2 fy2
    lassign [dict get $mf gates] gx1 gy1 gx2 gy2
    lassign [dict get $mf contacts] kx1 ky1 kx2 ky2
    set xm [expr {$x_gate - ($gy1 + $gy2) / 2.0}]
    set ym [expr {[dict get [lindex $MS end] poly_top] + $row_poly + $fx2}]
    if {abs($xm + $fy2 - ($x_gate + $cv_mf_reach + $cv_mf_w)) > 0.006} {
        fail [format "MF reaches x = %.3f um, and the sizer's floorplan takes %.3f um (cv_mf_reach in %s)" \
            [expr {$xm + $fy2}] [expr {$x_gate + $cv_mf_reach + $cv_mf_w}] $::layout_file]
    }
    if {$xm + $fy2 > $px1} {
        fail [format "MF (cv_mf_w = %.2f um) reaches x = %.2f um, past the n-well's %.2f um" \
            $cv_mf_w [expr {$xm + $fy2}] $px1]
    }
    place conveyor_mf $mf 90 $xm $ym
    set y_z [expr {$ym - $kx1 - $licon / 2.0}]
    set y_x [expr {$ym - $kx2 + $licon / 2.0}]
    set mf_top [expr {$ym - $fx1}]

    # Join the last MS row's drains to MF's source
    lassign [lindex $drawn 0] - a b
    rect m1 $a [lindex $above 0] $b [expr {$y_x + $stub}]

    # Contact MF's gate
    rect mcon [expr {$x_gate - 0.085}] [expr {$ym - 0.085}] [expr {$x_gate + 0.085}] [expr {$ym + 0.085}]
    via1_at $x_gate $ym

    # Paint the n-well and its n+ tap ring on VDD
    set ty2 [expr {$mf_top + $mv_tap}]
    set ty3 [expr {$ty2 + $tap_w}]
    if {$y_z + $stub + $m1_space > $ty2} {
        fail "MF's drain strap comes too close to the n-tap ring"
    }
    rect nwell $wx0 $wy0 [expr {$W - $wx0}] [expr {$ty3 + $nw_mv}]
    tap_ring mvnsd mvnsc $tx0 $ty0 [expr {$W - $tx0}] $ty3

    # Run the met2 trunks
    set trunks [list \
        GATE $x_gate $y_gate $ym \
        IBIAS $x_ibias $y1 [lindex $y_sink end] \
        TAIL $x_tail [lindex $y_tail 0] $y3s \
        PBIAS $x_pbias $y1 [lindex $y_std end] \
        OUT1 $x_out1 $y3 $y4 \
        X $x_x $y3 [lindex $y_std end] \
        MIR $x_mir $y3 $y4]
    foreach {net x from to} $trunks {
        rect m2 [expr {$x - $trunk}] [expr {$from - 0.16}] [expr {$x + $trunk}] [expr {$to + 0.16}]
    }
    foreach {net1 x1 a1 b1} $trunks {
        foreach {net2 x2 a2 b2} $trunks {
            if {$net1 ne $net2 && $a1 < $b2 && $a2 < $b1 && abs($x1 - $x2) < $cv_trunk_pitch - 0.001} {
                fail [format "the %s and %s trunks are %.3f um apart" $net1 $net2 [expr {abs($x1 - $x2)}]]
            }
        }
    }

    # Place the MIM array over the transistors
    place conveyor_cc $cc h $xc $yc

    # Take the top plate (GATE) down to met2 below the array
    rect m4 [expr {$x_gate - 0.3}] [expr {$y_gate - 0.3}] [expr {max($x_gate + 0.3, $x_plate + 0.6)}] [expr {$yc + $cy1 + 0.6}]
    rect m3 [expr {$x_gate - 0.245}] [expr {$y_gate - 0.245}] [expr {$x_gate + 0.245}] [expr {$y_gate + 0.245}]
    via2_at $x_gate $y_gate
    rect via3 [expr {$x_gate - 0.16}] [expr {$y_gate - 0.16}] [expr {$x_gate + 0.16}] [expr {$y_gate + 0.16}]

    # Drop the bottom plate (OUT1) onto the pair's OUT1 band
    via1_at $x_drop $y3
    via2_at $x_drop $y3

    # Size the height from the MIM array
    lassign [dict get $cc top] - - - ty
    set H [expr {max($yc + $by2 + $plate_edge, $yc + $ty + $metal_edge, $ty3 + $tap_tap + $tap_w)}]
    set H [expr {ceil($H / 0.005 - 0.001) * 0.005}]

    # Paint the p+ guard ring on GND round the whole cell
    # The ring is the only substrate tie, so every nMOS body depends on it.
    tap_ring mvpsd mvpsc 0 0 $W $H

    # Label the ports in schematic order
    set xl [expr {$W / 2.0}]
    pin VDD 1 m1 $xl $ty0 [expr {$xl + 0.2}] $ty1
    pin GND 2 m1 $xl 0 [expr {$xl + 0.2}] $tap_w
    pin IBIAS 3 m1 [expr {$ibias_drain - 0.1}] [expr {$y1 - 0.1}] [expr {$ibias_drain + 0.1}] [expr {$y1 + 0.1}]
    pin VREF 4 m1 [expr {$x_vref - 0.1}] [expr {$y3 - 0.1}] [expr {$x_vref + 0.1}] [expr {$y3 + 0.1}]
    set y5 [lindex $y_std end]
    pin X 5 m1 [expr {$a + 0.05}] [expr {$y5 - 0.1}] [expr {$a + 0.25}] [expr {$y5 + 0.1}]
    pin Z 6 m1 $xl [expr {$y_z - 0.1}] [expr {$xl + 0.2}] [expr {$y_z + 0.1}]

    set kit [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set unit [expr {[dict get $kit carea] * $cv_cc_w * $cv_cc_l + [dict get $kit cperi] * 2 * ($cv_cc_w + $cv_cc_l)}]
    puts [format "conveyor: cell %.3f x %.3f um, area %.1f um2, transistors up to y = %.3f um, Miller capacitor %d x %.2f x %.2f um (%.0f fF)" \
        $W $H [expr {$W * $H}] [expr {$ty3 + $tap_tap + $tap_w}] $cv_cc_n $cv_cc_w $cv_cc_l [expr {$cv_cc_n * $unit}]]
}

# Build, save and check the conveyor
build_cell conveyor
quit -noprompt

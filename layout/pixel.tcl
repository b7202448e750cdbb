# Pixel layout

source layout/draw.tcl
set layout_name pixel

# Stop the build with a message
proc fail {message} {
    error "pixel.tcl: $message"
}

# Paint a poly contact with li1, mcon and met1 over it
proc poly_contact {cx cy} {
    rect pc [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    rect li [expr {$cx - 0.165}] [expr {$cy - 0.085}] [expr {$cx + 0.165}] [expr {$cy + 0.085}]
    rect mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    rect m1 [expr {$cx - 0.145}] [expr {$cy - 0.16}] [expr {$cx + 0.145}] [expr {$cy + 0.16}]
}

# Stack vias from met1 up to a met3 pad
# Magic paints a via as its cut plus the minimum enclosure, so the met1 and met2
# pads here only add the longer enclosure that via1 and via2 need on one side.
proc via_stack {cx cy} {
    rect m1 [expr {$cx - 0.145}] [expr {$cy - 0.16}] [expr {$cx + 0.145}] [expr {$cy + 0.16}]
    rect via1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
    via2_at $cx $cy
}

proc build {} {
    read_params
    foreach name {mr_w mr_l mr_nf m2_w m2_l m2_nf m3_w m3_l m3_nf d1_w d1_l} {
        upvar #0 $name $name
        if {![info exists $name]} {
            fail "$::params_file does not set $name"
        }
    }
    read_layout {nw_mv hvnw_n hvnw_p mv_tap endcap pc_p mv_lv tap_h tap_w liw yd0 tap_lift m3_space col_pad
        rst_pad gate_grid pfet_extension pfet_reach cy_selb li_gnd m_rail cy_rst strip_overhead_y strip_equal_width}
    foreach name {mr_nf m2_nf m3_nf} {
        if {[set $name] != 1} {
            fail "$name = [set $name]: the pixel has room for one finger"
        }
    }
    foreach {prefix device} {mr nfet_g5v0d10v5 m2 pfet_g5v0d10v5 m3 pfet_g5v0d10v5} {
        set defaults [sky130::sky130_fd_pr__${device}_defaults]
        foreach {size limit} {w wmin l lmin} {
            set name ${prefix}_$size
            set least [dict get $defaults $limit]
            if {[set $name] < $least} {
                fail "$name = [set $name] um is below the kit's $least um for $device"
            }
        }
    }
    if {$strip_equal_width && $m2_w != $m3_w} {
        fail "m2_w = $m2_w and m3_w = $m3_w: M2 and M3 share one diffusion column of one width"
    }
    check_grid {mr_w mr_l m2_w m2_l m3_w m3_l} $gate_grid

    # Generate the transistors
    # Single minimum S/D contacts keep their li1 clear of the GND rail at the
    # cell edge. Gate contacts are painted, because the generator grows its
    # n-well around its own gate contact toward the photodiode.
    set plain {guard 0 diffcov 0 viasrc 1 viadrn 1 topc 0 botc 0}
    set layers {gate mvpfet diffusion mvpdiff contacts mvpdiffc}
    set m2 [generate pixel_m2 sky130_fd_pr__pfet_g5v0d10v5 \
        [dict merge $plain [list w $m2_w l $m2_l viadrn 0]] $layers]
    set m3 [generate pixel_m3 sky130_fd_pr__pfet_g5v0d10v5 \
        [dict merge $plain [list w $m3_w l $m3_l viasrc 0]] $layers]
    set mr [generate pixel_mr sky130_fd_pr__nfet_g5v0d10v5 \
        [dict merge $plain [list w $mr_w l $mr_l viadrn 0]] \
        {gate mvnfet diffusion mvndiff contacts mvndiffc}]

    # Measure diffusion past the gate and gate to contact centre
    foreach name {m2 m3 mr} {
        lassign [dict get [set $name] diffusion] x1 y1 x2 y2
        set extension($name) [expr {$x2 - [set ${name}_l] / 2.0}]
        lassign [dict get [set $name] contacts] x1 y1 x2 y2
        set reach($name) [expr {$x2 - ($y2 - $y1) / 2.0}]
    }

    # Hold the strip's figures in design/layout.tcl to the generator
    # strip_overhead_y is built from them, so a kit whose generator draws
    # otherwise would give the sizer a wrong length budget.
    foreach name {m2 m3} {
        set past [expr {$reach($name) - [set ${name}_l] / 2.0}]
        if {abs($extension($name) - $pfet_extension) > 1e-6 || abs($past - $pfet_reach) > 1e-6} {
            fail [format "the kit draws %s with %.3f um of diffusion past the gate and its contact %.3f um from it, not %.3f and %.3f um as in %s" \
                [string toupper $name] $extension($name) $past $pfet_extension $pfet_reach $::layout_file]
        }
    }

    load pixel

    # Size the cell from the photodiode
    set wc $m2_w
    set xcm [expr {$nw_mv + $wc / 2.0}]
    set xn1 [expr {$xcm + $wc / 2.0 + $nw_mv}]
    set xd0 [expr {$xn1 + $hvnw_n}]
    set W [expr {$xd0 + $d1_w + $hvnw_n}]

    # Measure the top band down from the upper edge
    set H [expr {$yd0 + $d1_l + $mv_lv + $cy_rst + $mr_w / 2.0}]
    set W [expr {round($W / 0.005) * 0.005}]
    set H [expr {round($H / 0.005) * 0.005}]
    set yd1 [expr {$yd0 + $d1_l}]

    # Check M2 and M3 against the strip's length budget
    set budget [expr {$H - $strip_overhead_y}]
    if {$m2_l + $m3_l > $budget + 1e-6} {
        fail [format "the M2/M3 strip does not fit below the band: m2_l + m3_l = %.3f um is over the length budget of %.3f um in a pixel %.3f um high; enlarge d1_l or shorten M2 or M3" \
            [expr {$m2_l + $m3_l}] $budget $H]
    }

    # Paint the n-well strip and n-tap
    rect nwell 0 0 $xn1 $H
    set yt0 [expr {$nw_mv + $tap_lift}]
    set yt1 [expr {$yt0 + $tap_h}]
    rect mvnsd [expr {$xcm - $tap_w / 2}] $yt0 [expr {$xcm + $tap_w / 2}] $yt1
    rect mvnsc [expr {$xcm - 0.085}] [expr {$yt0 + 0.12}] [expr {$xcm + 0.085}] [expr {$yt1 - 0.12}]

    # Place M2 and M3 in one p+ column
    # M3's source contact lands on M2's drain contact, so node A is one shared diffusion.
    set xcb [expr {$xcm + $wc / 2.0}]
    set ys0 [expr {$yt1 + $mv_tap}]
    set yc2 [expr {$ys0 + $extension(m2) + $m2_l / 2.0}]
    set ya [expr {$yc2 + $reach(m2)}]
    set yc3 [expr {$ya + $reach(m3)}]
    set ysc [expr {$yc2 - $reach(m2)}]
    set ydc [expr {$yc3 + $reach(m3)}]
    set ytop [expr {$yc3 + $m3_l / 2.0 + $extension(m3)}]
    place pixel_m2 $m2 90 $xcm $yc2
    place pixel_m3 $m3 90 $xcm $yc3

    # Tie the n-tap and M2's source to the VDD rail
    rect li [expr {$xcm - 0.085}] [expr {$yt0 + 0.04}] [expr {$xcm + 0.085}] $ysc
    rect m1 0 [expr {$ysc - 0.115}] [expr {$xcm + 0.145}] [expr {$ysc + 0.115}]

    # Take M3's drain up to the COL line on met4
    via_stack $xcm $ydc
    rect m3 [expr {$xcm - $col_pad}] [expr {$ydc - $col_pad}] [expr {$xcm + $col_pad}] [expr {$ydc + $col_pad}]
    rect via3 [expr {$xcm - 0.16}] [expr {$ydc - 0.16}] [expr {$xcm + 0.16}] [expr {$ydc + 0.16}]
    rect m4 [expr {$xcm - 0.17}] 0 [expr {$xcm + 0.17}] $H

    # Run M3's gate poly up the n-well edge to the SELB stack
    set pcx [expr {$xcb + $pc_p + 0.085}]
    set px0 [expr {$pcx - 0.135}]
    set px1 [expr {$pcx + 0.135}]
    set cys [expr {$H - $cy_selb}]
    rect poly $xcb [expr {$yc3 - $m3_l / 2.0}] $px1 [expr {$yc3 + $m3_l / 2.0}]
    rect poly $px0 [expr {$yc3 - $m3_l / 2.0}] $px1 [expr {$cys + 0.165}]
    poly_contact $pcx $cys
    via_stack $pcx $cys

    # Paint the rails along the top band and the left edge
    set yg_lo [expr {$H - [lindex $li_gnd 1]}]
    set yg_hi [expr {$H - [lindex $li_gnd 0]}]
    set yr_lo [expr {$H - [lindex $m_rail 1]}]
    set yr_hi [expr {$H - [lindex $m_rail 0]}]
    rect li 0 $yg_lo $W $yg_hi
    rect m1 0 $yr_lo $W $yr_hi
    rect m2 0 $yr_lo $W $yr_hi
    rect li 0 0 $liw $H
    rect m1 0 0 0.14 $H
    rect m2 0 0 0.14 $H

    # Place MR along x in the band, drain (PIX) to the left
    set cyr [expr {$H - $cy_rst}]
    set ym1 [expr {$cyr + $mr_w / 2.0}]
    set xmr [expr {$xd0 + $extension(mr) + $mr_l / 2.0}]
    set xg0 [expr {$xmr - $mr_l / 2.0}]
    set xg1 [expr {$xmr + $mr_l / 2.0}]
    set xs1 [expr {$xg1 + $extension(mr)}]
    set cxd [expr {$xmr - $reach(mr)}]
    set cxs [expr {$xmr + $reach(mr)}]
    place pixel_mr $mr 0 $xmr $cyr

    # Take MR's source (VRESET) up to the met2 rail
    rect m1 [expr {$cxs - 0.145}] [expr {$cyr - 0.16}] [expr {$cxs + 0.145}] [expr {$cyr + 0.16}]
    rect via1 [expr {$cxs - 0.13}] [expr {$cyr - 0.13}] [expr {$cxs + 0.13}] [expr {$cyr + 0.13}]
    rect m2 [expr {$cxs - 0.13}] [expr {$cyr - 0.16}] [expr {$cxs + 0.13}] $yr_hi

    # Run MR's gate poly over its top to the RST stack
    set cxr [expr {$xs1 + 0.36}]
    set yl0 [expr {$ym1 + $endcap}]
    set yl1 [expr {$yl0 + 0.20}]
    rect poly $xg0 $ym1 $xg1 $yl1
    rect poly $xg0 $yl0 [expr {$cxr + 0.135}] $yl1
    rect poly [expr {$cxr - 0.135}] [expr {$cyr - 0.165}] [expr {$cxr + 0.135}] $yl1
    poly_contact $cxr $cyr
    via_stack $cxr $cyr

    # Paint the p+ tap under the GND rail
    set xp0 [expr {$cxr + 0.135 + 0.20}]
    set xp1 [expr {$W - $hvnw_p}]
    set ypm [expr {($yg_lo + $yg_hi) / 2.0}]
    rect psd $xp0 [expr {$ypm - $tap_h / 2}] $xp1 [expr {$ypm + $tap_h / 2}]
    rect psc [expr {$xp0 + 0.06}] [expr {$ypm - 0.085}] [expr {$xp1 - 0.06}] [expr {$ypm + 0.085}]

    # Paint the photodiode
    # D1 stays a painted n+ rectangle with one corner contact, because the kit's
    # diode generator covers the whole diode with a contact array and li1 that shade it.
    rect ndiode $xd0 $yd0 [expr {$xd0 + $d1_w}] $yd1
    set cyd [expr {$yd1 - 0.06 - 0.085}]
    rect ndiodec [expr {$xd0 + 0.06}] [expr {$cyd - 0.085}] [expr {$xd0 + 0.23}] [expr {$cyd + 0.085}]

    # Contact M2's gate beside the column
    set pcy $yc2
    rect poly $xcb [expr {$pcy - 0.165}] $px1 [expr {$pcy + 0.165}]
    rect pc [expr {$pcx - 0.085}] [expr {$pcy - 0.085}] [expr {$pcx + 0.085}] [expr {$pcy + 0.085}]

    # Wire PIX on li1 in the gap between the n-well and the photodiode
    # The strap on MR's drain is as tall as the generator's li1 there, to avoid a notch.
    set xv1 [expr {$xd0 - 0.04}]
    set xv0 [expr {$xv1 - $liw}]
    set pix_end [expr {$cxd + 0.085}]
    rect li [expr {$pcx - 0.165}] [expr {$pcy - 0.085}] $xv1 [expr {$pcy + 0.085}]
    rect li $xv0 [expr {$pcy - 0.085}] $xv1 [expr {$cyr + 0.165}]
    rect li $xv0 [expr {$cyd - 0.085}] [expr {$xd0 + 0.31}] [expr {$cyd + 0.085}]
    rect li $xv0 [expr {$cyr - 0.165}] $pix_end [expr {$cyr + 0.165}]

    # Check the floorplan
    if {$ytop + $col_pad + $m3_space > $cyr - $rst_pad} {
        fail "the M2/M3 column (top at $ytop um) does not fit below the band; enlarge d1_l"
    }
    if {$yl1 > $H - 0.2} {
        fail "MR's gate route (top at $yl1 um) leaves the band; mr_w = $mr_w um is too wide"
    }
    if {$xp1 - $xp0 < 0.5} {
        fail "no room for the p+ tap; enlarge d1_w"
    }

    # Label the ports in schematic order
    set xl [expr {$W / 2.0}]
    pin VDD 1 m1 $xl $yr_lo [expr {$xl + 0.2}] $yr_hi
    pin GND 2 li $xl $yg_lo [expr {$xl + 0.2}] $yg_hi
    pin VRESET 3 m2 $xl $yr_lo [expr {$xl + 0.2}] $yr_hi
    pin RST 4 m3 [expr {$cxr - 0.1}] [expr {$cyr - 0.1}] [expr {$cxr + 0.1}] [expr {$cyr + 0.1}]
    pin SELB 5 m3 [expr {$pcx - 0.1}] [expr {$cys - 0.1}] [expr {$pcx + 0.1}] [expr {$cys + 0.1}]
    pin COL 6 m4 [expr {$xcm - 0.1}] [expr {$H / 2.0}] [expr {$xcm + 0.1}] [expr {$H / 2.0 + 0.2}]

    puts [format "pixel: cell %.3f x %.3f um, photodiode %.3f x %.3f um at (%.3f, %.3f), fill factor %.1f %%" \
        $W $H $d1_w $d1_l $xd0 $yd0 [expr {100.0 * $d1_w * $d1_l / ($W * $H)}]]
}

# Build, save and check the pixel
build_cell pixel
quit -noprompt

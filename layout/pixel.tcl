# Pixel layout: Magic generator for the linear current-mode pixel.
#
# Run from the project root (the Makefile's layout rule does this):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pixel.tcl </dev/null
# Writes build/mag/pixel.mag and build/gds/pixel.gds, and exits non-zero on failure.
#
# Devices (sizes from design/params.tcl, nothing typed here):
#   MR  nfet_g5v0d10v5  PIX RST VRESET GND   reset switch
#   M2  pfet_g5v0d10v5  A PIX VDD VDD        readout in triode
#   M3  pfet_g5v0d10v5  COL SELB A VDD       row select
#   D1  diode_pw2nd_05v5 GND PIX             photodiode, one n+ rectangle d1_w x d1_l
#
# Floorplan (x to the right, y up, origin at the lower left corner):
#   - A vertical n-well strip at the left edge runs the full cell height, so
#     that it is continuous between vertically abutted pixels. It holds an
#     MV n-tap (VDD), then M2 and M3 stacked in one p+ column with their
#     channels along y (M2's source at the bottom, the shared node A between
#     the gates with no contact, M3's drain at the top).
#   - The photodiode, a thin-oxide n+ rectangle in the p-substrate, fills the
#     rest of the cell below a band along the top edge.
#   - The top band holds, from the top: the SELB via stack, the horizontal
#     rails (GND on li1 over a p+ tap strip, VDD on met1, VRESET on met2),
#     then MR lying along x with its RST via stack beside it.
#   - Vertical rails run over the n-well strip: GND on li1, VDD on met1,
#     VRESET on met2 at the left edge, COL on met4 over the device column.
#     Each shared rail is a cross of a horizontal and a vertical piece on one
#     layer, so abutted pixels join every shared rail into one net.
#   - RST and SELB end on met3 pads under the row wires that the tile draws;
#     the pads stay clear of the cell edges, so only the tile's wire joins a row.
# The cell width and height follow from d1_w and d1_l; they are the pitch.

proc fail {message} {
    error "pixel.tcl: $message"
}

# Snap a length in um to the 5 nm grid and print it for Magic.
proc um {value} {
    return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# A via stack from a contact on poly or diffusion up to metal3, centred at
# (cx, cy): licon, li1, mcon, met1, via1, met2, via2 and a met3 pad of area
# at least 0.24 um2. top is the highest layer drawn: met1, met2 or met3.
# Magic draws a via as the cut with its minimum metal enclosure (via1 0.26,
# via2 0.28, via3 0.32 um square) and places the cut in it when it writes GDS.
proc stack {contact cx cy top} {
    set h 0.085
    rect $contact [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    # li1 encloses licon by 0.08 along x (li.5)
    rect li [expr {$cx - $h - 0.08}] [expr {$cy - $h}] [expr {$cx + $h + 0.08}] [expr {$cy + $h}]
    rect mcon [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    # met1: mcon enclosure 0.06/0.075, via1 enclosure 0.07/0.085
    rect m1 [expr {$cx - 0.145}] [expr {$cy - 0.16}] [expr {$cx + 0.145}] [expr {$cy + 0.16}]
    if {$top eq "met1"} { return }
    rect via1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
    # met2: via1 enclosure 0.11/0.065, via2 enclosure 0.085/0.04
    rect m2 [expr {$cx - 0.185}] [expr {$cy - 0.14}] [expr {$cx + 0.185}] [expr {$cy + 0.14}]
    if {$top eq "met2"} { return }
    rect via2 [expr {$cx - 0.14}] [expr {$cy - 0.14}] [expr {$cx + 0.14}] [expr {$cy + 0.14}]
    # met3 pad: via2 enclosure 0.065, area 0.74 x 0.34 > 0.24 um2
    rect m3 [expr {$cx - 0.37}] [expr {$cy - 0.17}] [expr {$cx + 0.37}] [expr {$cy + 0.17}]
}

proc build {} {
    uplevel #0 {source design/params.tcl}
    foreach name {mr_w mr_l mr_nf m2_w m2_l m2_nf m3_w m3_l m3_nf d1_w d1_l} {
        upvar #0 $name $name
        if {![info exists $name]} {
            fail "design/params.tcl does not set $name"
        }
    }
    foreach name {mr_nf m2_nf m3_nf} {
        if {[set $name] != 1} {
            fail "$name = [set $name]: this generator draws one finger"
        }
    }
    foreach name {mr_w m2_w m3_w} {
        if {[set $name] < 0.29} {
            fail "$name = [set $name] um is below the MV diffusion width of 0.29 um (diff/tap.14)"
        }
    }
    if {$m2_w != $m3_w} {
        fail "m2_w = $m2_w and m3_w = $m3_w: this generator draws M2 and M3 in one column of one width"
    }

    # Design rules used below (um); the rule names are the kit's.
    set nw_mv 0.33      ;# n-well enclosure of MV p+ diffusion and MV n-tap (diff/tap.17, .19)
    set hvnw_n 0.43     ;# HV n-well to n+ diffusion (hvdifftap.18)
    set hvnw_p 0.43     ;# HV n-well to p+ tap (hvdifftap.20)
    set mv_tap 0.27     ;# MV diffusion to MV tap (diff/tap.3)
    set sd 0.30         ;# contacted source or drain: 0.06 + licon 0.17 + 0.07 to the gate (licon.11)
    set gap_a 0.30      ;# uncontacted diffusion between two gates (poly.2, poly.7 0.25)
    set endcap 0.13     ;# poly past diffusion (poly.8)
    set pc_p 0.25       ;# poly contact to p+ diffusion (licon.9 + psdm.5a 0.235)
    set mv_lv 0.40      ;# MV n+ diffusion to thin-oxide diffusion: HVI and HVNTM grow 0.185, then 0.18
    set tap_h 0.41      ;# tap height: licon 0.17 enclosed by 0.12 (licon.7)
    set tap_w 0.42      ;# n-tap width
    set liw 0.17        ;# li1 width and spacing (li.1, li.3)
    set yd0 0.13        ;# photodiode above the lower cell edge, so that its nsdm (0.125 around it) stays in the cell

    # --- cell size from the photodiode ---
    set wc $m2_w
    set xcm [expr {$nw_mv + $wc / 2.0}]            ;# centre of the p+ column
    set xn1 [expr {$xcm + $wc / 2.0 + $nw_mv}]     ;# right edge of the n-well strip
    set xd0 [expr {$xn1 + $hvnw_n}]                 ;# photodiode left edge
    set W [expr {$xd0 + $d1_w + $hvnw_n}]           ;# next pixel's n-well starts at W
    # band at the top, measured down from the upper edge
    set cy_selb 0.35                                 ;# SELB stack and row wire centre
    set li_gnd {0.69 0.86}                           ;# GND li1 rail
    set m_rail {0.69 0.83}                           ;# VDD met1 and VRESET met2 rails
    set cy_rst 1.13                                  ;# RST stack, row wire and MR centre
    set H [expr {$yd0 + $d1_l + $mv_lv + $cy_rst + $mr_w / 2.0}]
    set W [expr {round($W / 0.005) * 0.005}]
    set H [expr {round($H / 0.005) * 0.005}]
    set yd1 [expr {$yd0 + $d1_l}]

    # --- n-well strip and n-tap ---
    rect nwell 0 0 $xn1 $H
    set yt0 [expr {$nw_mv + 0.02}]
    set yt1 [expr {$yt0 + $tap_h}]
    rect mvnsd [expr {$xcm - $tap_w / 2}] $yt0 [expr {$xcm + $tap_w / 2}] $yt1
    rect mvnsc [expr {$xcm - 0.085}] [expr {$yt0 + 0.12}] [expr {$xcm + 0.085}] [expr {$yt1 - 0.12}]

    # --- p+ column: M2 source, M2 gate, A, M3 gate, M3 drain ---
    set x2a [expr {$xcm - $m2_w / 2.0}]
    set x2b [expr {$xcm + $m2_w / 2.0}]
    set x3a $x2a
    set x3b $x2b
    set xcb $x2b
    set ys0 [expr {$yt1 + $mv_tap}]
    set yg2 [expr {$ys0 + $sd}]
    set yg2e [expr {$yg2 + $m2_l}]
    set yg3 [expr {$yg2e + $gap_a}]
    set yg3e [expr {$yg3 + $m3_l}]
    set ytop [expr {$yg3e + $sd}]
    rect mvpdiff $x2a $ys0 $x2b $yg2
    rect mvpdiff $x2a $yg2e $x2b $yg3
    rect mvpdiff $x3a $yg3e $x3b $ytop
    rect mvpfet $x2a $yg2 $x2b $yg2e
    rect mvpfet $x3a $yg3 $x3b $yg3e
    set ysc [expr {$ys0 + 0.06 + 0.085}]           ;# source contact centre
    set ydc [expr {$ytop - 0.06 - 0.085}]          ;# drain contact centre
    rect mvpdc [expr {$xcm - 0.085}] [expr {$ysc - 0.085}] [expr {$xcm + 0.085}] [expr {$ysc + 0.085}]
    rect mvpdc [expr {$xcm - 0.085}] [expr {$ydc - 0.085}] [expr {$xcm + 0.085}] [expr {$ydc + 0.085}]

    # VDD: n-tap and M2 source on one li1 strip, met1 to the rail at the left edge
    rect li [expr {$xcm - 0.085}] [expr {$yt0 + 0.04}] [expr {$xcm + 0.085}] [expr {$ysc + 0.165}]
    rect mcon [expr {$xcm - 0.085}] [expr {$ysc - 0.085}] [expr {$xcm + 0.085}] [expr {$ysc + 0.085}]
    rect m1 0 [expr {$ysc - 0.115}] [expr {$xcm + 0.145}] [expr {$ysc + 0.115}]

    # COL: M3 drain up to met4
    stack mvpdc $xcm $ydc met3
    rect m3 [expr {$xcm - 0.245}] [expr {$ydc - 0.245}] [expr {$xcm + 0.245}] [expr {$ydc + 0.245}]
    rect via3 [expr {$xcm - 0.16}] [expr {$ydc - 0.16}] [expr {$xcm + 0.16}] [expr {$ydc + 0.16}]
    rect m4 [expr {$xcm - 0.17}] 0 [expr {$xcm + 0.17}] $H

    # --- gates ---
    # poly contacts sit right of the column, 0.25 from the p+ diffusion
    set pcx [expr {$xcb + $pc_p + 0.085}]           ;# their centre
    set px0 [expr {$pcx - 0.135}]
    set px1 [expr {$pcx + 0.135}]
    # M2 gate (PIX): end caps, and a contact at the top of the gate
    rect poly [expr {$x2a - $endcap}] $yg2 $x2a $yg2e
    rect poly $x2b $yg2 [expr {$x2b + $endcap}] $yg2e
    set pcy [expr {$yg2e - 0.08 - 0.085}]
    rect poly $x2b [expr {$pcy - 0.165}] $px1 $yg2e
    rect pc [expr {$pcx - 0.085}] [expr {$pcy - 0.085}] [expr {$pcx + 0.085}] [expr {$pcy + 0.085}]
    # M3 gate (SELB): end cap, then poly up the n-well edge to the SELB stack
    set cys [expr {$H - $cy_selb}]
    rect poly [expr {$x3a - $endcap}] $yg3 $x3a $yg3e
    rect poly $x3b $yg3 $px1 $yg3e
    rect poly $px0 $yg3 $px1 [expr {$cys + 0.165}]
    stack pc $pcx $cys met3

    # --- top band rails ---
    set yg_lo [expr {$H - [lindex $li_gnd 1]}]
    set yg_hi [expr {$H - [lindex $li_gnd 0]}]
    set yr_lo [expr {$H - [lindex $m_rail 1]}]
    set yr_hi [expr {$H - [lindex $m_rail 0]}]
    rect li 0 $yg_lo $W $yg_hi
    rect m1 0 $yr_lo $W $yr_hi
    rect m2 0 $yr_lo $W $yr_hi
    # vertical rails at the left edge
    rect li 0 0 $liw $H
    rect m1 0 0 0.14 $H
    rect m2 0 0 0.14 $H

    # --- MR along x: drain (PIX), gate (RST), source (VRESET) ---
    set cyr [expr {$H - $cy_rst}]
    set ym0 [expr {$cyr - $mr_w / 2.0}]
    set ym1 [expr {$cyr + $mr_w / 2.0}]
    set xm0 $xd0
    set xg0 [expr {$xm0 + $sd}]
    set xg1 [expr {$xg0 + $mr_l}]
    set xs1 [expr {$xg1 + $sd}]
    rect mvndiff $xm0 $ym0 $xg0 $ym1
    rect mvndiff $xg1 $ym0 $xs1 $ym1
    rect mvnfet $xg0 $ym0 $xg1 $ym1
    set cxd [expr {$xm0 + 0.06 + 0.085}]
    set cxs [expr {$xs1 - 0.06 - 0.085}]
    rect mvndc [expr {$cxd - 0.085}] [expr {$cyr - 0.085}] [expr {$cxd + 0.085}] [expr {$cyr + 0.085}]
    # VRESET: source up to the met2 rail
    stack mvndc $cxs $cyr met1
    rect via1 [expr {$cxs - 0.13}] [expr {$cyr - 0.13}] [expr {$cxs + 0.13}] [expr {$cyr + 0.13}]
    rect m2 [expr {$cxs - 0.13}] [expr {$cyr - 0.16}] [expr {$cxs + 0.13}] $yr_hi
    # RST: gate poly over the top of MR to a stack on its right
    set cxr [expr {$xs1 + 0.36}]
    set yl0 [expr {$ym1 + $endcap}]
    set yl1 [expr {$yl0 + 0.20}]
    rect poly $xg0 [expr {$ym0 - $endcap}] $xg1 $ym0
    rect poly $xg0 $ym1 $xg1 $yl1
    rect poly $xg0 $yl0 [expr {$cxr + 0.135}] $yl1
    rect poly [expr {$cxr - 0.135}] [expr {$cyr - 0.165}] [expr {$cxr + 0.135}] $yl1
    stack pc $cxr $cyr met3

    # --- p+ tap strip under the GND rail ---
    set xp0 [expr {$cxr + 0.135 + 0.20}]
    set xp1 [expr {$W - $hvnw_p}]
    set ypm [expr {($yg_lo + $yg_hi) / 2.0}]
    rect psd $xp0 [expr {$ypm - $tap_h / 2}] $xp1 [expr {$ypm + $tap_h / 2}]
    rect psc [expr {$xp0 + 0.06}] [expr {$ypm - 0.085}] [expr {$xp1 - 0.06}] [expr {$ypm + 0.085}]

    # --- photodiode and PIX wiring ---
    rect ndiode $xd0 $yd0 [expr {$xd0 + $d1_w}] $yd1
    set cyd [expr {$yd1 - 0.06 - 0.085}]
    rect ndiodec [expr {$xd0 + 0.06}] [expr {$cyd - 0.085}] [expr {$xd0 + 0.23}] [expr {$cyd + 0.085}]
    # li1 column in the gap between the n-well strip and the photodiode
    set xv1 [expr {$xd0 - 0.04}]
    set xv0 [expr {$xv1 - $liw}]
    rect li [expr {$pcx - 0.165}] [expr {$pcy - 0.085}] $xv1 [expr {$pcy + 0.085}]
    rect li $xv0 [expr {$pcy - 0.085}] $xv1 [expr {$cyr + 0.085}]
    rect li $xv0 [expr {$cyd - 0.085}] [expr {$xd0 + 0.31}] [expr {$cyd + 0.085}]
    rect li $xv0 [expr {$cyr - 0.085}] [expr {$cxd + 0.165}] [expr {$cyr + 0.085}]

    # --- checks of the floorplan ---
    if {$ytop + 0.245 + 0.3 > $cyr - 0.17} {
        fail "the M2/M3 column (top at $ytop um) does not fit below the band; enlarge d1_l"
    }
    if {$yl1 > $H - 0.2} {
        fail "MR's gate route (top at $yl1 um) leaves the band; mr_w = $mr_w um is too wide"
    }
    if {$xp1 - $xp0 < 0.5} {
        fail "no room for the p+ tap; enlarge d1_w"
    }

    # --- ports, in the order of the schematic ---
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

if {[catch {
    drc off
    if {[file exists pixel.mag]} {
        fail "pixel.mag in the working folder would be read instead of a new cell"
    }
    load pixel
    build
    select top cell
    file mkdir build/mag build/gds
    set root [pwd]
    cd build/mag
    save pixel
    cd $root
    gds write build/gds/pixel.gds
    drc on
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "pixel: Magic DRC (full) finds $errors errors"
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt

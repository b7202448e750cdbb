# Layout rules and wiring
# Lengths in um, capacitances in fF.

# pixel design rules
set nw_mv 0.33      ;# n-well enclosure of MV p+ diffusion and MV n-tap (diff/tap.17, .19)
set hvnw_n 0.43     ;# HV n-well to n+ diffusion (hvdifftap.18)
set hvnw_p 0.43     ;# HV n-well to p+ tap (hvdifftap.20)
set mv_tap 0.27     ;# MV diffusion to MV tap (diff/tap.3)
set endcap 0.13     ;# poly past diffusion (poly.8)
set pc_p 0.25       ;# poly contact to p+ diffusion (licon.9 + psdm.5a 0.235)
set mv_lv 0.40      ;# MV n+ diffusion to thin-oxide diffusion, after HVI and HVNTM grow 0.185
set tap_h 0.41      ;# tap height, licon 0.17 enclosed by 0.12 (licon.7)
set tap_w 0.42      ;# n-tap width
set liw 0.17        ;# li1 width and spacing (li.1, li.3)
set yd0 0.13        ;# keeps the photodiode's nsdm (0.125 around it) inside the cell
set tap_lift 0.02   ;# n-tap bottom above the n-well's enclosure
set m3_space 0.30   ;# met3 spacing (m3.2)
set col_pad 0.245   ;# half the met3 pad under via3 of the COL stack
set rst_pad 0.17    ;# half the met3 pad of the RST stack, which the tile's RST wire overlaps

# MOS devices as the kit's generators draw them
# A generator centres the gate on its origin and snaps each half to the 5 nm
# grid, so a W or L off the 10 nm grid comes out 5 nm larger than asked.
set gate_grid 0.01

# pfet_g5v0d10v5 with one S/D contact, as sky130::sky130_fd_pr__pfet_g5v0d10v5_draw draws it at any W and L
set pfet_extension 0.29 ;# diffusion past the gate
set pfet_reach 0.145    ;# gate edge to the contact's centre

# top band of the pixel, down from its upper edge
set cy_selb 0.35
set li_gnd {0.62 0.79}
set m_rail {0.69 0.83}
set cy_rst 1.13

# pixel floorplan for the sizer
# A pixel of width W and height H holds d1_w = W - m2_w - pixel_gap_x and
# d1_l = H - mr_w / 2 - pixel_gap_y, and its strip holds M2 and M3 while
# m2_l + m3_l <= H - strip_overhead_y. M2 and M3 share one width.
set pixel_gap_x [expr {2 * $nw_mv + 2 * $hvnw_n}]
set pixel_gap_y [expr {$yd0 + $mv_lv + $cy_rst}]
set strip_overhead_y [expr {$nw_mv + $tap_lift + $tap_h + $mv_tap + 2 * ($pfet_extension + $pfet_reach)
    + $col_pad + $m3_space + $rst_pad + $cy_rst}]
set strip_equal_width 1

# wiring read from the extracted cells
# The Miller wiring is held per MIM unit, because the sizer changes the unit
# count. On the conveyor that step 7 sized, signoff extract gives 36.24 fF from
# GATE to OUT1 at cv_cc_n = 1, 69.91 fF at 2 and 100.74 fF at 3, so 34.9 fF a unit
# is 3.7 %, 0.2 % and 3.9 % off them.
set c_rst_wire 0.412        ;# RST row wire to PIX, per pixel of the tile
set c_cc_wire_unit 34.9     ;# GATE to OUT1 across the Miller capacitor, per MIM unit

# conveyor rules and floorplan, read by layout/conveyor.tcl and by the sizer
# A row of devices spans, for each device, fingers x L + (fingers + 1) x cv_sd
# across the column; the n-well row holds the drive, the mirror load and the
# standing diode between cv_px0 from each edge, and the input pair sits under
# the mirror with its X gate one trunk left of the mirror's drain.
set cv_ring 0.41        ;# tap ring width, licon enclosed by 0.12 (licon.7)
set cv_mv_tap 0.37      ;# MV diffusion to MV tap of the other type (diff/tap.15b)
set cv_tap_tap 0.76     ;# MV n-tap to MV p+ tap (diff/tap.20 with diff/tap.19)
set cv_nw_edge 1.00     ;# n-well to the cell edge, half the HV n-well spacing (nwell.8)
set cv_dev_gap 0.50     ;# diffusion gap between devices in a row
set cv_trunk_pitch 0.50 ;# met2 trunk to trunk, centre to centre
set cv_sd 0.29          ;# MV diffusion at each end and between fingers, as the kit's generators draw it
set cv_mf_reach 0.315   ;# MF turned: the GATE trunk's centre to the start of its cv_mf_w of diffusion
set cv_nx0 [expr {$cv_ring + $cv_mv_tap}]
set cv_px0 [expr {max($cv_nw_edge, $cv_ring + $cv_tap_tap - $nw_mv) + $nw_mv + $cv_ring + $cv_mv_tap}]

# most units of each conveyor bank that xschem/conveyor.sch holds
set cv_tail_max 8
set cv_sink_max 8
set cv_std_max 8
set cv_cc_max 6

# Column sizes and biases
#
# First cut from the hand calculations in Pixel design, section Hand
# calculation, and Conveyor design, section Hand calculation, kept here until
# the sizing tool (pixel-sizer) writes this file.
# Lengths and widths in um, areas in um2, voltages in V, currents in uA.

# supply and references
set vdd 3.3
set vreset 1.8
set vcol 3.0

# reset switch MR, nfet_g5v0d10v5
set mr_w 0.42
set mr_l 0.5
set mr_nf 1

# readout transconductor M2, pfet_g5v0d10v5 in triode
set m2_w 0.42
set m2_l 8.0
set m2_nf 1

# row select M3, pfet_g5v0d10v5
set m3_w 0.42
set m3_l 0.5
set m3_nf 1

# photodiode D1, diode_pw2nd_05v5, drawn as one rectangle
set d1_w 13.06
set d1_l 13.13
set d1_area [expr {$d1_w * $d1_l}]
set d1_perim [expr {2.0 * ($d1_w + $d1_l)}]

# conveyor bias: nfet_g5v0d10v5 units mirrored from IBIAS
set cv_ibias 0.25
set cv_bias_w 1.0
set cv_bias_l 2.0
set cv_tail_n 2
set cv_sink_n 4

# conveyor input pair, nfet_g5v0d10v5
set cv_pair_w 1.0
set cv_pair_l 4.0

# conveyor mirror load, pfet_g5v0d10v5
set cv_load_w 1.0
set cv_load_l 2.0

# conveyor second stage, pfet_g5v0d10v5
set cv_drive_w 2.0
set cv_drive_l 1.0

# feedback transistor MF, pfet_g5v0d10v5
set cv_mf_w 10.0
set cv_mf_l 0.5

# standing current into X: pfet_g5v0d10v5 units on a diode fed by one bias unit
set cv_std_w 3.0
set cv_std_l 2.0
set cv_std_n 4

# Miller capacitor, cap_mim_m3_1 units in parallel
# cv_cc_w sets the array with its bottom-plate contact to the 15 um column pitch.
set cv_cc_w 11.94
set cv_cc_l 27.5
set cv_cc_n 3

# Column sizes and biases
#
# First cut from the hand calculation in Pixel design, section Hand
# calculation, kept here until the sizing tool (pixel-sizer) writes this file.
# Lengths and widths in um, areas in um2, voltages in V, capacitances in fF.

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

# RST row wire to PIX in the tile, coupling read from the extracted layout
set c_rst_wire 0.412

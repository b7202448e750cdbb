# Pixel design

The pixel is the linear current-mode pixel of "Linear Current-Mode Active Pixel Sensor" (section II, Fig. 1). A reset switch MR sets the photodiode node PIX to VRESET. The photocurrent then discharges PIX, and the readout transistor M2, held in triode by the small source-drain voltage that the column line allows, turns Vpix into a current. The row-select transistor M3 passes that current to the column line COL, which the conveyor holds at VREF.

| Device | Model | Terminals (d g s b) | W (um) | L (um) |
|---|---|---|---|---|
| MR | nfet_g5v0d10v5 | PIX RST VRESET GND | 0.42 | 0.5 |
| M2 | pfet_g5v0d10v5 | A PIX VDD VDD | 0.42 | 8.0 |
| M3 | pfet_g5v0d10v5 | COL SELB A VDD | 0.42 | 0.5 |
| D1 | diode_pw2nd_05v5 | GND PIX | see below | |

| Bias | Value |
|---|---|
| VDD | 3.3 V |
| VRESET | 1.8 V |
| VREF (Vcol) | 3.0 V |

These values are a first cut from the hand calculation below, set in design/params.tcl until the sizing tool writes that file. The photodiode size is set by the layout pitch (see Layout).

## Hand calculation

The figures in this section come from `python3 scripts/handcalc.py`, which runs the decks in design/handcalc/ with ngspice on the kit's sky130.lib.spice at every corner of the specification. |VtP| is M2's threshold from a sweep at |Vds| = 50 mV, extrapolated linearly at the gm peak.

### Full-scale current

The output current is eq. (2) of the paper, I = beta2 ((Vdd - Vpix - |VtP|) Vsd2 - Vsd2^2 / 2). With Vdd - Vcol = 0.3 V, M3 takes about 20 mV at full scale, so Vsd2 is about 0.28 V. M2 is a minimum-width device (0.42 um), and its length sets beta2. With L = 8 um the full-scale current (Vpix = 0 V) is 1.03 uA at tt 27 C and stays between 0.78 and 1.36 uA over the corners, inside the 0.5 to 2 uA window. A longer M2 lowers the current and costs pitch, and the design review found that halving L puts the current at 1.83 to 3.08 uA, so the window catches that error.

### Reset level

The reset condition, eq. (1), needs VRESET < Vdd - |VtP| at every corner. The largest |VtP| is 1.081 V at sf -20 C, so Vdd - |VtP| is 2.22 V and VRESET = 1.8 V leaves 0.42 V. M2 must also stay in triode at the reset level, which needs Vdd - VRESET - |VtP| > Vsd2. At sf -20 C the overdrive is 0.419 V against a Vsd2 of 0.297 V, a margin of 0.12 V. The margin is 0.27 V at tt 27 C.

VRESET also bounds the integration range from above. The range is Vpix 1 us after RST falls, so charge injection and clock feedthrough of MR lower it below VRESET. MR is a minimum device (0.42/0.5 um) on a node of about 150 fF, which keeps this loss to tens of millivolts against the 1.6 V row. VRESET stays at or below 2.1 V, because a higher level is not reached in a 1 us reset at the cold corners.

### Results by corner

| Corner | Temp (C) | abs(VtP) (V) | I_fs (uA) | I at VRESET (uA) | Vsd2 at full scale (mV) | Vsd2 at VRESET (mV) | Triode margin at VRESET (V) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 0.932 | 1.031 | 0.231 | 280.0 | 295.5 | 0.273 |
| tt | -20 | 1.013 | 1.227 | 0.229 | 279.1 | 296.1 | 0.191 |
| tt | 85 | 0.836 | 0.870 | 0.229 | 280.8 | 294.9 | 0.369 |
| ss | -20 | 1.044 | 1.098 | 0.186 | 278.6 | 296.4 | 0.159 |
| ss | 85 | 0.867 | 0.779 | 0.194 | 280.3 | 295.1 | 0.338 |
| ff | -20 | 0.982 | 1.362 | 0.277 | 279.5 | 295.8 | 0.223 |
| ff | 85 | 0.805 | 0.964 | 0.268 | 281.2 | 294.8 | 0.400 |
| sf | -20 | 1.081 | 1.174 | 0.178 | 278.6 | 296.7 | 0.122 |
| sf | 85 | 0.904 | 0.836 | 0.196 | 280.3 | 295.4 | 0.300 |
| fs | -20 | 0.945 | 1.281 | 0.282 | 279.5 | 295.5 | 0.259 |
| fs | 85 | 0.768 | 0.904 | 0.263 | 281.2 | 294.5 | 0.438 |

The column is held at VREF by an ideal source in these decks, so the conveyor's own input resistance is left out.

### Pixel capacitance

The pixel capacitance at the reset level is the photodiode junction plus M2's gate in inversion. With the kit's tt values for the n+ to p-well diode (area capacitance 1.35 fF/um2, grading 0.44, built-in 0.729 V, sidewall 0.036 fF/um) and an oxide of 11.6 nm (2.98 fF/um2), the hand calculation in `scripts/handcalc.py` gives

C_pix = A Cj (1 + Vpix/pb)^-mj + P Cjsw + W2 L2 Cox

For the 13.06 x 13.13 um diode (171.5 um2, 52.4 um perimeter) at Vpix = 1.8 V this is 145.8 fF: 133.9 fF junction, 1.9 fF sidewall and 10.0 fF gate. The reset testbench measures 148.6 fF at tt on the extracted tile (see Reset testbench), and tests/test_cpix.py holds the schematic's figure within 25 % of the hand value.

## Layout

layout/pixel.tcl draws the pixel in Magic from design/params.tcl. MR, M2 and M3 come from the kit's generators for nfet_g5v0d10v5 and pfet_g5v0d10v5. M2 and M3 stand in one column inside an n-well strip along the left edge, with M3's source on M2's drain, so node A is one diffusion. The photodiode is a painted n+ rectangle with a single contact in its upper left corner, because the kit's diode generator covers the whole junction with contacts and li1. MR, its RST contact and the rails run in a band along the top edge.

| Figure | Value |
|---|---|
| Pitch | 15.000 x 15.000 um |
| Photodiode | 13.06 x 13.13 um, 171.5 um2 |
| Fill factor | 76.2 % (photodiode area over cell area) |
| Tile | 60.000 x 60.000 um, 16 pixels |

The cell size follows from the photodiode, so you change the pitch through d1_w and d1_l. The n-well strip is continuous between vertically abutted pixels, and the VDD (met1), GND (li1) and VRESET (met2) rails cross both cell edges, so abutment joins them. layout/pixel_tile.tcl places the 16 pixels on this pitch and draws the row lines RST[3:0] and SELB[3:0] on met3 across pads in each pixel. Each column line COL[3:0] is the pixels' own met4 strip. Every port is labelled on metal in the top cell of both layouts.

| Port | Layer | Direction |
|---|---|---|
| VDD | met1 | supply |
| GND | li1 | supply |
| VRESET | met2 | input |
| RST[3:0] | met3, one line a row | input |
| SELB[3:0] | met3, one line a row | input |
| COL[3:0] | met4, one line a column | output |

The pitch and fill factor above are printed by `make layout`, and `signoff run signoff/column.toml` reports the same pitch in the rows pitch_x and pitch_y. In that run drc, lvs and pex pass for pixel and pixel_tile, with 14.0 fF of wiring capacitance extracted in the pixel and 286.5 fF in the tile.

## Reset testbench

xschem/tb_reset.sch, netlisted to benches/reset.spice, drives the tile with every pixel starting at 0 V. VRESET steps to 1.8 V at 1 us with every RST high, and RST falls at 2 us, so each pixel is reset from full scale in 1 us. range_v is Vpix of the four corner pixels 1 us after RST falls, which includes MR's charge injection and feedthrough. cpix_ff is the difference of the charge drawn from VRESET for a 50 mV step with row 0 in reset and with every row released, divided by four.

The figures below come from `signoff run signoff/column.toml` on the extracted tile.

| Corner | range_v, least (V) | cpix_ff (fF) |
|---|---|---|
| tt 27 C | 1.7870 | 148.6 |
| tt -20 C | 1.7869 | 146.7 |
| tt 85 C | 1.7865 | 150.2 |
| ss -20 C | 1.7886 | 166.4 |
| ss 85 C | 1.7882 | 170.4 |
| ff -20 C | 1.7845 | 125.0 |
| ff 85 C | 1.7840 | 127.9 |
| sf -20 C | 1.7833 | 115.8 |
| sf 85 C | 1.7828 | 118.6 |
| fs -20 C | 1.7892 | 175.6 |
| fs 85 C | 1.7888 | 179.7 |

The integration_range row needs at least 1.6 V, and the worst corner, sf at 85 C, leaves 0.18 V. The reset loses only 11 to 17 mV to charge injection because the pixel capacitance is large. The capacitance is highest at the corners whose second letter is s (ss, fs) and lowest where it is f (ff, sf), because the kit's corner files scale the diode's junction capacitance with the corner.

## Corner crossings

The reset bench was run once more outside CI at the supply crossings that the specification allows, with `signoff sim signoff/column.toml reset --corner NAME --at vdd=3.0,3.3,3.6` on the extracted tile.

| Corner | range_v at 3.0 / 3.3 / 3.6 V (V) | cpix_ff at 3.0 / 3.3 / 3.6 V (fF) |
|---|---|---|
| tt 27 C | 1.7884 / 1.7870 / 1.7858 | 147.3 / 148.6 / 149.0 |
| sf -20 C | 1.7848 / 1.7833 / 1.7822 | 113.7 / 115.8 / 116.5 |
| ss -20 C | 1.7898 / 1.7886 / 1.7874 | 150.8 / 166.4 / 166.9 |
| ff 85 C | 1.7855 / 1.7840 / 1.7826 | 127.1 / 127.9 / 128.4 |
| fs 85 C | 1.7900 / 1.7888 / 1.7877 | 178.0 / 179.7 / 180.0 |

The range stays within 8 mV of its nominal value everywhere. At ss -20 C and 3.0 V the measured capacitance drops to 150.8 fF because RST at 3.0 V leaves MR barely on during the 50 mV step, so part of the charge does not reach the pixel in the 1 us window. This is a limit of the capacitance measurement, not of the reset, and the reset level at that crossing is still 1.7898 V. The conveyor's crossings wait for the conveyor.

## Tool predictions

`pixel-sizer predict` computes the pixel's figures from design/params.tcl and the device table at every corner, and writes them to design/predicted.csv. tests/test_prediction.py runs the same prediction at tt and measures the schematic pixel with ngspice, with the column held at VREF by a source. The figures below are printed by `python3 -m pytest -s tests/test_prediction.py`.

| Figure | Tool | ngspice | Tolerance in the test |
|---|---|---|---|
| G_pix, slope over the linearity window (uA/V) | -0.547 | -0.490 | 35 %, same sign |
| Full-scale current (uA) | 1.043 | 1.019 | 25 % |
| Pixel capacitance (fF) | 145.4 | 144.2 | 25 % |
| Integration range (V) | 1.800 | 1.796 | 5 % |
| Linearity over the window (% of full scale) | 0.64 | 0.87 | 40 % |

The tool's G_pix is eq. (5) at the middle of the window, which leaves out the drop across M3 and the square term of eq. (2), so it reads about 12 % high. The full-scale current uses the exact transfer with M3, which is why it agrees more closely. The measured range here is on the schematic, without the wiring of the tile, and is 9 mV above the extracted figure.

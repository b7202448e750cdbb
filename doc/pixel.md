# Pixel design

The pixel is the linear current-mode pixel of "Linear Current-Mode Active Pixel Sensor" (section II, Fig. 1). A reset switch MR sets the photodiode node PIX to VRESET. The photocurrent then discharges PIX, and the readout transistor M2, held in triode by the small source-drain voltage that the column line allows, turns Vpix into a current. The row-select transistor M3 passes that current to the column line COL, which the conveyor holds at the column voltage Vcol (its VREF input).

| Device | Model | Terminals (d g s b) | W (um) | L (um) |
|---|---|---|---|---|
| MR | nfet_g5v0d10v5 | PIX RST VRESET GND | 0.42 | 0.5 |
| M2 | pfet_g5v0d10v5 | A PIX VDD VDD | 0.42 | 8.37 |
| M3 | pfet_g5v0d10v5 | COL SELB A VDD | 0.42 | 0.5 |
| D1 | diode_pw2nd_05v5 | GND PIX | see below | |

| Bias | Value |
|---|---|
| VDD | 3.3 V |
| VRESET | 1.618 V |
| Vcol (vcol, the conveyor's VREF) | 3.0 V |

`pixel-sizer size` chooses these values from design/targets.toml and writes them to design/params.tcl (Sizing guide). The hand calculation below and the results by corner in the sections that follow were made on the first cut, which had M2 = 0.42 x 8.0 um and VRESET = 1.8 V. The sized pixel's worst corners are in the README, section Results. The photodiode size is set by the layout pitch (see Layout).

## Hand calculation

The figures in this section come from `python3 scripts/handcalc.py`, which runs the decks in design/handcalc/ with ngspice at every corner of the specification.

Every simulation of the project uses the kit's combined model set, `libs.tech/combined/sky130.lib.spice` under the sky130A kit. The device table, the tests, the hand calculation and `signoff` all load it. The kit's other set, `libs.tech/ngspice/sky130.lib.spice`, gives a 21 % lower minimum pixel current at sf -20 C (0.14 against 0.18 uA, design review R24), so the conveyor is designed to 0.14 uA and that set is run once as a corner crossing. |VtP| is M2's threshold from a sweep at |Vds| = 50 mV, extrapolated linearly at the gm peak.

### Full-scale current

The output current is eq. (2) of the paper, I = beta2 ((Vdd - Vpix - |VtP|) Vsd2 - Vsd2^2 / 2). With Vdd - Vcol = 0.3 V, M3 takes about 20 mV at full scale, so Vsd2 is about 0.28 V. M2 is a minimum-width device (0.42 um), and its length sets beta2. With L = 8 um the full-scale current (Vpix = 0 V) is 1.03 uA at tt 27 C and stays between 0.78 and 1.36 uA over the corners, inside the 0.5 to 2 uA window. A longer M2 lowers the current and costs pitch, and the design review found that halving L puts the current at 1.83 to 3.08 uA, so the window catches that error.

### Reset level

The reset condition, eq. (1), needs VRESET < Vdd - |VtP| at every corner. The largest |VtP| is 1.081 V at sf -20 C, so Vdd - |VtP| is 2.22 V and VRESET = 1.8 V leaves 0.42 V. M2 must also stay in triode at the reset level, which needs Vdd - VRESET - |VtP| > Vsd2. At sf -20 C the overdrive is 0.419 V against a Vsd2 of 0.297 V, a margin of 0.12 V. The margin is 0.27 V at tt 27 C.

VRESET also bounds the integration range from above. The range is Vpix 1 us after RST falls, so MR's channel charge and the feedthrough of RST lower it below VRESET (see Reset loss). MR is a minimum device (0.42/0.5 um) on a node of about 150 fF, which keeps this loss to 11 to 17 mV against the 1.6 V row. VRESET stays at or below 2.1 V, because a higher level is not reached in a 1 us reset at the cold corners.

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

The column is held at Vcol by an ideal source in these decks, so the conveyor's own input resistance is left out.

### Pixel capacitance

The pixel capacitance at the reset level is the photodiode junction plus M2's gate in inversion. With the kit's tt values for the n+ to p-well diode (area capacitance 1.35 fF/um2, grading 0.44, built-in 0.729 V, sidewall 0.036 fF/um) and an oxide of 11.6 nm (2.98 fF/um2), the hand calculation in `scripts/handcalc.py` gives

C_pix = A Cj (1 + Vpix/pb)^-mj + P Cjsw + W2 L2 Cox

For the 13.06 x 13.13 um diode (171.5 um2, 52.4 um perimeter) at Vpix = 1.8 V this is 145.8 fF: 133.9 fF junction, 1.9 fF sidewall and 10.0 fF gate. The reset testbench measures 148.6 fF at tt on the extracted tile (see Reset testbench), and tests/test_cpix.py holds the schematic's figure within 25 % of the hand value.

## Layout

layout/pixel.tcl draws the pixel in Magic from the parameter file (design/params.tcl, or the file that PARAMS names) and the layout rules in design/layout.tcl. MR, M2 and M3 come from the kit's generators for nfet_g5v0d10v5 and pfet_g5v0d10v5. M2 and M3 stand in one column inside an n-well strip along the left edge, with M3's source on M2's drain, so node A is one diffusion. The photodiode is a painted n+ rectangle with a single contact in its upper left corner, because the kit's diode generator covers the whole junction with contacts and li1. MR, its RST contact and the rails run in a band along the top edge.

| Figure | Value |
|---|---|
| Pitch | 15.000 x 15.000 um |
| Photodiode | 13.06 x 13.13 um, 171.5 um2 |
| Fill factor | 76.2 % (photodiode area over cell area) |
| Tile | 60.000 x 60.000 um, 16 pixels |

The cell size follows from the photodiode, so you change the pitch through d1_w and d1_l.

Every rule figure of the floorplan (well and diffusion spacings, the tap, the top band and the kit generator's diffusion extension of 0.29 um and contact reach of 0.145 um for pfet_g5v0d10v5) is set once in design/layout.tcl. The same file derives from them the figures that the sizing tool reads:

| Figure | Value | Use |
|---|---|---|
| pixel_gap_x | 1.52 um | d1_w = W - m2_w - pixel_gap_x for a pixel W wide |
| pixel_gap_y | 1.66 um | d1_l = H - mr_w / 2 - pixel_gap_y for a pixel H high |
| strip_overhead_y | 3.745 um | M2 and M3 fit while m2_l + m3_l <= H - strip_overhead_y, 11.255 um at a 15 um pitch |
| strip_equal_width | 1 | M2 and M3 share one width |
| gate_grid | 0.01 um | every W and L is a multiple of it |

layout/pixel.tcl stops with a message that names the length budget and the pixel height when M2 and M3 are too long, before it checks the drawn floorplan. It also stops when the kit's generator draws another diffusion extension or contact reach than design/layout.tcl holds, because the budget would then be wrong. The kit's generators centre each gate and snap each half to the 5 nm grid, so a W or L off the 10 nm grid would come out 5 nm larger than asked, and the layout generators refuse it. At a 15 um pitch the longest M2 and M3 on that grid therefore add up to 11.25 um.

The n-well strip is continuous between vertically abutted pixels, and the VDD (met1), GND (li1) and VRESET (met2) rails cross both cell edges, so abutment joins them. layout/pixel_tile.tcl places the 16 pixels on this pitch and draws the row lines RST[3:0] and SELB[3:0] on met3 across pads in each pixel. Each column line COL[3:0] is the pixels' own met4 strip. Every port is labelled on metal in the top cell of both layouts.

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

xschem/tb_reset.sch, netlisted to benches/reset.spice, drives the tile with every pixel starting at 0 V. VRESET steps to the reset level at 1 us with every RST high (VDD less vreset_drop, which the netlister takes from design/params.tcl as 3.3 V less vreset, so 1.618 V at 3.3 V, and COL sits at VDD less vcol_drop, 3.0 V at 3.3 V; both follow the supply at a crossing), and RST falls at 2 us, so each pixel is reset from full scale in 1 us. range_v is Vpix of the four corner pixels 1 us after RST falls, which includes MR's charge injection and feedthrough. cpix_ff is the difference of the charge drawn from VRESET for a 50 mV step with row 0 in reset and with every row released, divided by four.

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

The integration_range row needs at least 1.6 V, and the worst corner, sf at 85 C, leaves 0.18 V. The reset loses only 11 to 17 mV because the pixel capacitance is large. The capacitance is highest at the corners whose second letter is s (ss, fs) and lowest where it is f (ff, sf), because the kit's corner files scale the diode's junction capacitance with the corner.

## Reset loss

Three charges reach the pixel when RST falls from 3.3 V to 0 V. MR stays on until RST reaches VRESET + VtN, about 3.1 V at tt with VtN at MR's own source-bulk voltage of 1.8 V. Half of the channel charge left at that point lands on the pixel. Below it, RST couples to PIX through MR's overlap capacitance, which the kit models as bias dependent (0.29 fF/um with the gate at 0 V, 0.82 fF/um near turn-off), and in the tile through the RST row wire, which runs on met3 across each pixel of its row. The extracted tile holds 0.412 fF from each RST line to each pixel of its row, against 0.061 fF in the lone pixel. The tool sums the three terms (Equations of the sizing tool, section Reset loss), taking the wire coupling from `c_rst_wire` in design/layout.tcl.

Feedthrough, not charge injection, sets the loss. The table below compares the tool's terms from `pixel-sizer predict` with the least range_v of the sign-off run above (`signoff run signoff/column.toml`, extracted tile).

| Corner | Measured loss (mV) | Channel (mV) | MR overlap (mV) | RST wire (mV) | Predicted loss (mV) |
|---|---|---|---|---|---|
| tt 27 C | 13.0 | 0.4 | 3.6 | 8.8 | 12.8 |
| tt -20 C | 13.1 | 0.3 | 3.7 | 9.1 | 13.1 |
| tt 85 C | 13.5 | 0.5 | 3.5 | 8.5 | 12.5 |
| ss -20 C | 11.4 | 0.2 | 3.1 | 8.1 | 11.4 |
| ss 85 C | 11.8 | 0.4 | 3.0 | 7.6 | 10.9 |
| ff -20 C | 15.5 | 0.4 | 4.5 | 10.6 | 15.6 |
| ff 85 C | 16.0 | 0.7 | 4.3 | 9.9 | 14.9 |
| sf -20 C | 16.7 | 0.6 | 4.7 | 11.2 | 16.6 |
| sf 85 C | 17.2 | 0.9 | 4.4 | 10.5 | 15.9 |
| fs -20 C | 10.8 | 0.1 | 3.1 | 7.8 | 10.9 |
| fs 85 C | 11.2 | 0.3 | 2.9 | 7.3 | 10.5 |

The RST wire takes about two thirds of the loss and MR's overlap most of the rest, while the channel charge is under 1 mV at every corner. The prediction reads 0.7 to 1.3 mV low at 85 C. The photodiode's own leakage of about 93 pA, which the tool leaves out of the reset loss, discharges the pixel by about 0.6 mV in the 1 us before range_v is read and accounts for most of that difference. A narrower RST wire, or one routed off the photodiode, would recover most of the loss, but the row already meets its limit with 0.18 V to spare.

## Mismatch

### Monte Carlo beyond 40 samples

`make mc SAMPLES=300 JOBS=4` ran the fpn testbench on the extracted tile and conveyor of the default design over seeds 1 to 300 at tt 27 C (a clone of commit 4ea41b9 after its sign-off; 49 s on 4 cores with the extraction and the 40-sample signoff sim included). Its summary (build/mc/summary.md) against the 40-sample sign-off figures of the same cells and the predictions:

| Figure | 300 samples | 95 % interval | Sign-off, 40 samples | Device-table prediction at tt (design/predicted.csv) | Limit | Worst sample |
|---|---|---|---|---|---|---|
| fpn: sigma of pair_pct | 0.3507 % | 0.3247 to 0.3812 % | 0.3043 % | 0.382 % | at most 1.5 % | seed 180, -1.162 % |
| column_fpn: sigma/mean of ia_ua, each column's own dark output subtracted | 0.0115 | 0.01065 to 0.0125 | 0.00967 | 0.01197 | at most 0.015 | seed 297, 3.66 % below the mean |

![pair figure over 300 samples](pixel/mc_fpn_hist.png)

![column current over 300 samples](pixel/mc_column_fpn_hist.png)

The two pictures are copies of build/mc/fpn_hist.png and build/mc/column_fpn_hist.png from that run, written by `pixel-sizer mc summary`. Both rows hold with the upper end of their interval inside the limit. Seeds 1 to 40 of this run are the sign-off's own 40 draws, because both run ngspice in its HSPICE mode (their sigma is 0.30426 % and 0.009674, as signoff reports), and both figures read low in that draw: a 40-sample sigma is itself uncertain by about 11 % (its 95 % interval runs from 0.82 to 1.28 times it). The device-table prediction of the column figure reads 24 % above the 40-sample figure and 4 % above the 300-sample one; the sizer's column margin (20.17 %, Sizing guide, section Margins) was measured against 40-sample figures. The pair figure has a mean of -0.029 % over the 300 samples, 1.4 times its standard error of 0.020 %. An earlier run of the same design without HSPICE mode (the working tree that became the commit adding make mc) gave 0.355 % and 0.01186 on another draw.

### FPN against M2's area

`python3 scripts/fpn_area.py --samples 100` sized the pixel at eight FPN targets (design/targets.toml with `fpn_pct` set under [goals], `pixel-sizer size --no-checks`, which writes the sizes of steps 1 to 8; step 9 only checks them), and ran `make mc SAMPLES=100 MC_CELLS=schematic` once for each design with sizes of its own, on its schematic netlists (the working tree that became the commit adding make mc). The predictions are the sizer's own look-up FPN (`pixel_sizer.sizing.fpn_at`), at tt and at the worst corner.

| FPN target (%) | M2 W x L (um) | 1/sqrt(W L) (1/um) | Predicted at tt (%) | Predicted worst (%) | Measured sigma, 100 samples (%) | 95 % interval (%) | 40 samples, signoff sim on the schematic (%) | column_fpn, 100 samples |
|---|---|---|---|---|---|---|---|---|
| 1.5, 1.0 and 0.5 | 0.42 x 8.37 | 0.5334 | 0.367 | 0.393 (sf -20 C) | 0.351 | 0.308 to 0.408 | 0.380 | 0.0112 |
| 0.45 | 0.45 x 8.88 | 0.5003 | 0.341 | 0.366 (sf -20 C) | 0.330 | 0.290 to 0.383 | 0.357 | 0.0111 |
| 0.40 | 0.51 x 9.90 | 0.4450 | 0.300 | 0.322 (sf -20 C) | 0.295 | 0.259 to 0.342 | 0.318 | 0.0110 |
| 0.38 | 0.54 x 10.42 | 0.4216 | 0.283 | 0.304 (sf -20 C) | 0.280 | 0.246 to 0.325 | 0.302 | 0.0109 |
| 0.36 | not sized: 1.0 uA at vcol = 3.0 V needs M2 = 0.56 x 10.76 um, and with M3's 0.5 um the strip's 11.255 um is exceeded | | | | | | | |
| 0.30 | not sized: the target less its margin, 0.244 %, is missed by the widest M2 that the strip holds, 0.56 x 10.75 um at 0.293 % at sf -20 C | | | | | | | |

![FPN against M2's area](pixel/fpn_area.png)

The plot (doc/pixel/fpn_area.png, written by scripts/fpn_area.py) marks the strip's budget at the widest M2 that its 11.255 um length holds beside M3 at a 15 um pitch. The targets of 1.5, 1.0 and 0.5 % all give the default sizes, because the full-scale current already sets M2 at the kit's least width and its FPN, 0.39 % at the worst corner, lies inside all three; the sizer tightens M2 only below about 0.48 %. Between 0.45 and 0.38 % it grows W and L together at a fixed W/L, and the measured sigma falls with 1/sqrt(W L), from 0.351 to 0.280 %. The sizer's prediction at tt reads 1 to 5 % above the measurement at every point, well inside each 100-sample interval. The strip can no longer hold a target of 0.36 % or less: with the FPN row's 18.59 % margin (Sizing guide, section Margins) a 0.36 % target asks for 0.293 % at sf -20 C, which needs 10 nm more length than the strip has, so 0.38 % is the tightest target that this pitch and full-scale current can take. The conveyor's sizes and MIM count came out the same for every target that was sized; the photodiode narrows with the strip (13.06 to 12.94 um), and the 0.40 % design's reset level is 1.617 V against 1.618 V.

## Corner crossings

`python3 scripts/crossings.py` ran every crossing once, outside CI, on the extracted tile and conveyor of the default design (the working tree that became the commit adding make mc), each with `signoff sim` at the corners and supplies of the crossing, or `pixel-sizer run --models ngspice` for the kit's other model set. The reset testbench ties VRESET to VDD by the design's own difference (VDD - 1.682 V) and COL to VDD - 0.3 V, so a supply crossing moves both; the plan's VDD - 1.5 V, written before step 2 set the reset level at 1.618 V, was run as well.

| Corner | range_v at 3.0 / 3.6 V, VRESET = VDD - 1.682 V (V) | range_v at 3.0 / 3.6 V, VRESET = VDD - 1.5 V (V) | range_v at 3.0 / 3.6 V, VRESET held at 1.618 V (V) | cpix_ff at 3.0 / 3.6 V (fF) |
|---|---|---|---|---|
| tt 27 C | 1.3070 / 1.9036 | 1.4887 / 2.0854 | 1.6066 / 1.6042 | 162.2 / 146.7 |
| sf -20 C | 1.3040 / 1.8998 | 1.4856 / 2.0813 | 1.6032 / 1.6008 | 126.4 / 114.9 |
| ss -20 C | 1.3083 / 1.9053 | 1.4901 / 2.0872 | 1.6080 / 1.6058 | 181.4 / 164.3 |
| ff 85 C | 1.3044 / 1.9004 | 1.4860 / 2.0820 | 1.6038 / 1.6012 | 140.0 / 126.4 |
| fs 85 C | 1.3084 / 1.9056 | 1.4902 / 2.0875 | 1.6082 / 1.6060 | 196.7 / 177.1 |

The integration range is missed at 3.0 V at every corner when VRESET follows the supply, as the plan expected for 3.0 V (design review R23): the reset level falls with VDD, and the range with it, to 1.304 V at sf -20 C against at least 1.6 V, or to 1.486 V with the plan's VDD - 1.5 V. The miss stands in signoff/pending as crossing:integration_range_3v0. A VRESET held at 1.618 V keeps the range at every corner at both supplies (least 1.6008 V at sf -20 C and 3.6 V), but at 3.0 V its reset-level current is smaller, and the conveyor's overshoot with 1 pF at sf -20 C rises to 10.41 % against at most 10 % (Conveyor design, section Corner crossings), so neither way of setting VRESET meets both rows at 3.0 V with these sizes. The cpix_ff figures at the plan's VDD - 1.5 V run 2.7 to 3.6 % below these.

Passives against transistors (a scratch configuration, build/cross/passives.toml, whose corners set ss devices with the kit's low resistance and capacitance parameters and ff devices with the high ones) gave range_v 1.6068 V and 172.1 fF with ss -20 C devices and 1.6024 V and 132.5 fF with ff 85 C devices, both inside the row. The kit's other model set at sf -20 C and 3.3 V gave range_v 1.6018 V and 118.6 fF on the extracted tile.

The fpn testbench ran at sf -20 C and ff 85 C at both supplies with the sign-off's 40 samples each:

| Crossing | fpn, sigma of pair_pct (%) | column_fpn, sigma/mean of ia_ua |
|---|---|---|
| sf -20 C, 3.0 V | 0.375 | 0.00947 |
| sf -20 C, 3.6 V | 0.292 | 0.00959 |
| ff 85 C, 3.0 V | 0.317 | 0.00970 |
| ff 85 C, 3.6 V | 0.254 | 0.00980 |

Both rows hold at every crossing. The pair figure grows as the supply falls, because M2's gate drive at full scale falls with VDD while its threshold mismatch does not. The conveyor's crossings are in Conveyor design, section Corner crossings.

## Dark current and dynamic range

The photodiode's dark current at the reset level is 0.36 pA at tt 27 C in the full-pitch pixel and 93.3 pA at every 85 C corner (the kit's diode model, taken into the device table with gmin at 1e-18 S). The leakage does not depend on the reset level, because the model's saturation current dominates far below breakdown. At 85 C it fills the whole integration range in 2.05 to 3.15 ms, so a pixel left in the dark for the specification's 33 ms is saturated by its own leakage and its dynamic range is 0 dB.

MR leaks from the reset level into a pixel that light has discharged to 0 V. The leak flows against the photocurrent, so it is the dark signal near full scale: 2.1 pA at tt 27 C, 111 pA at ff 85 C and 315 pA at sf 85 C. tests/test_prediction.py holds the tool's figure at ff 85 C against an ngspice operating point of MR with PIX held at 0 V (tests/cases/mr_leak.spice).

The figures below were worked out with the pixel's dynamic-range formula before the noise testbench was written (VRESET = 1.618 V), so their dynamic range counts kT/C and the dark shot noise only, and takes the diode's dark signal, not MR's leak, off the swing. The section Temporal noise and dynamic range gives the figures with the readout noise and MR's leak counted.

| Corner | Dark current (pA) | Saturation time (ms) | MR leak at Vpix = 0 V (pA) | Pixel dynamic range (dB) |
|---|---|---|---|---|
| tt 27 C | 0.361 | 669 | 2.09 | 73.2 |
| tt -20 C | 0.0008 | 307000 | 0.077 | 80.4 |
| tt 85 C | 93.3 | 2.62 | 37.0 | 0 |
| ss -20 C | 0.0008 | 349000 | 0.018 | 80.9 |
| ss 85 C | 93.3 | 2.98 | 12.4 | 0 |
| ff -20 C | 0.0008 | 260000 | 0.34 | 79.6 |
| ff 85 C | 93.3 | 2.22 | 111 | 0 |
| sf -20 C | 0.0008 | 241000 | 1.55 | 79.3 |
| sf 85 C | 93.3 | 2.05 | 315 | 0 |
| fs -20 C | 0.0008 | 369000 | 0.004 | 81.2 |
| fs 85 C | 93.3 | 3.15 | 4.3 | 0 |

### Attempts at 85 C

The row stretch:dynamic_range needs at least 60 dB at every corner. Three attempts were made at the 85 C corners. The first is the committed design above. The second and third are analysis only, made by `python3 scripts/dark_range.py` from the look-up table (data/lookup.json) with the same formula as the prediction: the swing left after 33 ms in the dark over kT/C and the dark shot noise, and 0 dB once the swing is below that floor. The script reports each condition at the hot corner with the least range, and also the range with MR's leak taken off the swing (design review R27). tests/test_dark_range.py holds its floorplan, MIM and range arithmetic against hand calculations.

The diode model gives 0.42 pA/um2 over the area and 0.40 pA/um along the perimeter at 85 C, against about 0.8 fF/um2 and 0.036 fF/um of junction capacitance. The perimeter therefore leaks about 20 times more per fF than the area, and M2's gate (about 10 fF) adds capacitance without leakage. A higher reset level helps only a little, because the range grows with VRESET while the junction capacitance falls as (1 + V/0.73)^-0.44. M2 leaves triode at sf -20 C above a reset level of 1.90 V (of the levels swept in 0.05 V steps), so 1.90 V is the highest usable level.

The second attempt swept VRESET over 1.6 to 2.1 V and the photodiode's shape inside the 15 um pixel:

| Photodiode | Area (um2) | Drawable today | Saturation time, VRESET = 1.90 V (ms) | Saturation time, VRESET = 2.10 V (ms) |
|---|---|---|---|---|
| Full rectangle, 13.06 x 13.13 um | 171.5 | yes | 2.30 | 2.47 |
| Strip, 6 x 13.13 um | 78.8 | no | | 2.41 |
| Strip, 3 x 13.13 um | 39.4 | no | | 2.33 |
| Strip, 1.5 x 13.13 um | 19.7 | no | | 2.23 |
| Square, 8 x 8 um | 64.0 | no | | 2.48 |
| Square, 4 x 4 um | 16.0 | no | | 3.00 |
| Square, 2 x 2 um | 4.0 | no | 4.52 | 4.99 |
| 2 x 2 rectangles at 0.27 um spacing (diff/tap.3) | 164.5 | no | | 2.04 |
| 3 x 3 rectangles | 157.6 | no | | 1.73 |
| 4 x 4 rectangles | 150.9 | no | | 1.50 |

Every saturation time is at sf 85 C, the corner with the least junction capacitance, and every condition gives 0 dB at 33 ms. Strips and split rectangles add perimeter and saturate sooner. Only a small photodiode lengthens the time, because M2's gate then holds much of the charge, and a 2 x 2 um diode still saturates in 5 ms. layout/pixel.tcl draws the photodiode as one rectangle and derives the cell from it, so at a 15 um pitch only the full rectangle is drawable. The other shapes would need the generator to hold the pitch and fill the rest of the cell. The best figure of attempt 2 is therefore 0 dB, with the longest saturation time 4.5 ms (2 x 2 um square at 1.90 V, analysis only) and 2.3 ms for the drawable full rectangle at 1.90 V.

The third attempt added a cap_mim_m3_1 capacitor on PIX (the kit's model, 2.0 fF/um2 with 0.15 um edge growth at the nominal capacitor corner, 1.78 fF/um2 at ff and 2.23 fF/um2 at ss), which adds capacitance without leakage. The MIM must not cover the photodiode, because it would shade it. Its met3 plate keeps 1.34 um (capm.11) from the neighbours' plates and from the RST and SELB row wires of the pixel and of the pixel below, and the MIM sits 0.14 um (capm.3) inside its plate. A 15 um pixel thus holds a MIM of at most 13.38 x 10.96 um (147 um2) over the strip and the photodiode's area. The full-pitch photodiode leaves no plate at least 1 um wide (capm.1) beside it, so the photodiode was shrunk to a square in the lower right corner and the MIM fills the L beside it. The MIM would sit on the met3 level that the tile's row wires use, so this layout is analysis only.

| Photodiode square (um) | Fill factor (%) | MIM (um2) | Pixel capacitance at ff 85 C (fF) | Dark current (pA) | Saturation time (ms) | Dynamic range at 33 ms (dB) |
|---|---|---|---|---|---|---|
| 0.5 | 0.1 | 146.6 | 273.7 | 0.91 | 570 | 75.9 |
| 1 | 0.4 | 146.6 | 274.2 | 2.03 | 256 | 72.3 |
| 2 | 1.8 | 145.3 | 274.8 | 4.90 | 106 | 66.7 |
| 3 | 4.0 | 141.8 | 271.9 | 8.61 | 59.8 | 60.5 |
| 4 | 7.1 | 136.3 | 266.8 | 13.2 | 38.3 | 48.4 |
| 5 | 11.1 | 128.9 | 259.3 | 18.6 | 26.4 | 0 |
| 8 | 28.4 | 94.4 | 223.5 | 39.8 | 10.6 | 0 |
| 10 | 44.4 | 61.5 | 188.4 | 58.2 | 6.1 | 0 |

The rows are at VRESET = 1.90 V, which gives the longest times within the triode limit, and at ff 85 C, the hot corner with the least range once the MIM dominates. A 15 um pixel therefore reaches 33 ms at 85 C with a photodiode of up to 4.25 um square (8.0 % fill, 34.8 ms), and 60 dB at 33 ms with one of up to 3 um square (4.0 % fill, 60.5 dB at ff 85 C and 62.9 to 65.0 dB at the other hot corners). The best figure of attempt 3 is 75.9 dB, with a 0.5 um photodiode that collects almost no light.

The MIM costs signal and noise in electrons. At the 3 um point the pixel holds 272 fF at ff 85 C against 129 fF in the committed pixel, so the conversion gain falls from 1.24 to 0.59 uV per electron. kT/C falls from 196 to 135 uV but rises from 158 to 229 electrons, and the photocurrent falls with the fill factor from 76 % to 4 %, so the signal for a given light level is about 40 times smaller on the node.

The third attempt does not survive MR's leak. Taken off the swing as R27 asks, the leak gives 0 dB at every hot corner except fs (56.7 dB at the 3 um point), because MR carries 42 pA at tt, 127 pA at ff and 358 pA at sf 85 C at VRESET = 1.90 V, which lifts a discharged 300 fF pixel by 4.6 to 39 V in 33 ms. Keeping that lift under 0.2 V at sf 85 C needs MR's leak about 200 times lower.

All three attempts fail at 85 C, so the row stays out of reach with a best figure of 0 dB for the committed, drawable pixel (signoff/pending). None of the attempts was simulated as a whole pixel in ngspice.

### Range against temperature and integration time

The look-up table holds only -20, 27 and 85 C. For the table below `python3 scripts/dark_range.py` runs one ngspice deck for each process and temperature (build/dark_range/PROCESS_TEMP, one thread) with three diode shapes at the committed reset level (1.618 V) and gmin at 1e-18 S, and splits the leakage and the junction capacitance into area and perimeter parts as the device table does. The same deck measures MR's leak at Vpix = 0 V. The integration range is taken linearly in temperature between the look-up table's corners of the same process, and M2's gate from the table. At -20, 27 and 85 C the runs reproduce the prediction's dark current and saturation time to the digits shown. The dark current does not depend on the process corner.

| Temperature (C) | Dark current (pA) | Saturation time, tt (ms) | Saturation time, sf, the shortest (ms) | Dynamic range at 33 ms, tt / sf (dB) | MR leak at Vpix = 0 V, tt / sf (pA) |
|---|---|---|---|---|---|
| -20 | 0.00078 | 307000 | 241000 | 80.4 / 79.3 | 0.077 / 1.55 |
| 0 | 0.0135 | 17700 | 13900 | 79.6 / 78.4 | 0.36 / 5.84 |
| 27 | 0.361 | 669 | 525 | 73.2 / 71.2 | 2.09 / 26.5 |
| 50 | 4.00 | 60.8 | 47.6 | 57.5 / 52.0 | 7.39 / 78.6 |
| 70 | 25.8 | 9.46 | 7.41 | 0 / 0 | 19.3 / 180 |
| 85 | 93.3 | 2.62 | 2.05 | 0 / 0 | 37.0 / 315 |

The pixel reaches 60 dB at 33 ms up to 27 C at every process, and at 50 C only at fs (60.7 dB, 59.8 dB at ss). Taken exponentially between 50 and 70 C, the saturation time falls to 33 ms at about 54 C at sf and 58 C at fs.

At 85 C the committed pixel holds its range for short integration times, from the same script:

| Integration time (ms) | tt (dB) | ss (dB) | ff (dB) | sf (dB) | fs (dB) |
|---|---|---|---|---|---|
| 0.1 | 73.9 | 74.9 | 72.6 | 72.0 | 75.3 |
| 0.3 | 69.5 | 70.7 | 68.0 | 67.2 | 71.2 |
| 1 | 61.6 | 63.4 | 59.2 | 57.9 | 64.0 |
| 2 | 50.4 | 54.4 | 41.3 | 29.0 | 55.7 |
| 3 | 0 | 0 | 0 | 0 | 36.2 |
| 10 | 0 | 0 | 0 | 0 | 0 |

At 85 C you get 60 dB at every corner with 0.3 ms of integration but not with 1 ms (57.9 dB at sf). These figures take the diode's dark signal only, as the prediction does.

## Temporal noise and dynamic range

xschem/tb_noise.sch (benches/noise.spice) reads pixel (row 0, column 0) through the conveyor with 1 pF on X. HNZ turns the Z current into a voltage for `.noise`, which is integrated from 10 Hz to 10 MHz and referred to PIX by |G_pix| from two operating points 10 mV apart. At full scale RST and VRESET are both at 0 V, so MR is off and PIX sits at 0 V, because a fully-on nfet_g5v0d10v5 gives negative thermal noise in the kit's model. At the reset level RST is high, and MR's share is taken out as G_pix^2 kT/C, the whole of MR's noise at PIX over every frequency, because the extracted netlist renumbers MR and its own term cannot be named (on the schematic its term in the band is 0.015 nA of the 5.76 nA at Z). A dark transient with gmin at 1e-18 S then resets every pixel to 0 V, releases rows 1 to 3 there and row 0 at the reset level, and takes Cpix from a 50 mV step of VRESET with row 0 held and again with every row released. The slopes of the two released pixels over 1 ms give the diode's dark current at the reset level and MR's leak into a pixel at 0 V.

| Figure | Meaning |
|---|---|
| vn_in_mv | noise at Z at full scale over \|G_pix\|, added in power to kT/C |
| vn_reset_mv | the same at the reset level, MR's share left out |
| ktc_mv, cpix_ff | kT/C of the measured Cpix, and Cpix |
| idark_fa | the released pixel's slope at the reset level times Cpix |
| dr_db | the range 1 us after release less both dark signals over 33 ms, over kT/C, the dark shot noise and the readout noise at the reset level; 0 dB when the swing does not clear the floor |
| zn_fs_na, zn_reset_na, gpix_fs_ua_v, gpix_reset_ua_v, dark_mv | the parts, for the prediction test |

The figures below are from the whole `signoff run` of the default design in a clone of commit 4ea41b9 (Sizing guide, section Target sets through sign-off), on the extracted tile and conveyor, with the prediction of `pixel-sizer predict` at the same commit beside each.

| Corner | vn_in_mv | predicted | vn_reset_mv | predicted | dr_db | predicted | idark_fa | cpix_ff |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 16.8 | 15.9 | 9.1 | 9.7 | 43.1 | 42.2 | 350 | 151.4 |
| tt -20 C | 14.3 | 12.8 | 7.3 | 7.7 | 46.8 | 46.3 | 0.89 | 148.8 |
| tt 85 C | 19.6 | 19.8 | 11.4 | 12.1 | 0.0 | 0.0 | 87067 | 156.0 |
| ss -20 C | 15.1 | 13.6 | 7.8 | 8.3 | 46.3 | 45.7 | 0.85 | 170.4 |
| ss 85 C | 20.6 | 20.7 | 12.2 | 13.0 | 0.0 | 0.0 | 88283 | 178.0 |
| ff -20 C | 13.5 | 12.1 | 6.8 | 7.2 | 47.1 | 46.6 | 0.77 | 128.5 |
| ff 85 C | 18.7 | 19.0 | 10.8 | 11.4 | 0.0 | 0.0 | 85614 | 132.2 |
| sf -20 C | 14.1 | 12.7 | 7.1 | 7.6 | 45.8 | 44.8 | 0.84 | 119.4 |
| sf 85 C | 19.4 | 19.6 | 11.2 | 12.0 | 0.0 | 0.0 | 85896 | 123.8 |
| fs -20 C | 14.4 | 12.9 | 7.4 | 7.8 | 46.7 | 46.2 | 0.90 | 180.7 |
| fs 85 C | 19.7 | 20.0 | 11.6 | 12.3 | 0.0 | 0.0 | 88494 | 187.5 |

The temporal noise misses the specification's 6 mV at every corner, worst 20.6 mV at ss 85 C. kT/C is only 0.17 mV, and M2 and M3 put about 0.5 nA at Z. The rest is the conveyor's own noise at Z, 5.9 nA rms on the schematic at tt. Most of it comes from the bias diode, the standing sources with the leg and diode that feed them, and the second stage and its sinks on MF's gate, whose noise passes to Z above the loop's bandwidth. Divided by |G_pix| of about 0.33 uA/V at full scale, 1 nA at Z is 3 mV at PIX. The dynamic range is 0 dB at every 85 C corner, because the dark current fills the range well within 33 ms, and 43.1 dB at tt 27 C, where MR's leak near full scale and the readout noise at the reset level set it.

The prediction adds eqs. (14) to (17) for M2 and M3 and the conveyor's own noise at Z: the op-amp's pair and load, MF with the second stage and the sinks on its gate, the standing sources with the leg and diode behind the mirror, and the bias diode on both of its paths in one sum. Each device's thermal and flicker noise, gm and gate capacitance come from the device table at its own bias, carried to Z with 1 pF on X (Conveyor design, section Noise at Z). tests/test_noise.py runs the testbench once at tt on the schematic netlists and holds the prediction of vn_in_mv, vn_reset_mv, ktc_mv and idark_fa within 0.30 of it, and dr_db within 3 dB. At tt the tool reads the noise at Z at 0.98 of the testbench on this design (5.78 against 5.91 nA). vn_in_mv reads 0.90, because the predicted |G_pix| at full scale is 9 % high.

## Tool predictions

`pixel-sizer predict` computes the pixel's figures from design/params.tcl and the device table at every corner, and writes them to design/predicted.csv. The column figures (G_pix, full-scale current, linearity and FPN) are read through the conveyor, with the column line at vcol plus the pixel current times the conveyor's r_col. tests/test_prediction.py runs the same prediction at tt and measures the schematic netlists with ngspice: the transfer testbench (tile and conveyor) for the column figures, the fpn testbench's 40 samples for the FPN, and a pixel with its column held at Vcol by a source for the capacitance and the reset loss. Every relative tolerance is at most 0.30, because a symmetric tolerance above 1/3 cannot catch a factor of 2 in both directions. The figures below are printed by `python3 -m pytest -s tests/test_prediction.py`.

| Figure | Tool | ngspice | Tolerance in the test |
|---|---|---|---|
| G_pix through the conveyor, slope over the linearity window (uA/V) | -0.547 | -0.490 | 30 %, same sign |
| Full-scale current through the conveyor (uA) | 1.043 | 1.020 | 25 % |
| Pixel capacitance (fF) | 145.4 | 144.2 | 25 % |
| Reset loss, schematic pixel (mV) | 3.99 | 4.07 | 30 % |
| Reset loss, extracted tile (mV) | 12.81 | 12.97 | 30 % |
| Linearity through the conveyor (% of full scale) | 0.64 | 0.88 | 30 % |
| MR leak at ff 85 C (pA) | 121.3 | 121.3 | 30 % |
| FPN at full scale, fpn testbench, 40 samples at tt (%) | 0.389 | 0.387 | 30 % |

The tool's G_pix is eq. (5) at the middle of the window, which leaves out the drop across M3 and the square term of eq. (2), so it reads about 12 % high. The full-scale current uses the exact transfer with M3, which is why it agrees more closely. The linearity is a small difference of large currents and reads 27 % low, close to its tolerance. The tool's current is 1.8 % high at the reset level and 0.1 % off in the middle of the window, where the fitted triode law departs least from the kit's model, so the line through the predicted points bends less than the measured one. The conveyor's r_col moves the column line by a few microvolts over the whole range, so it changes none of these figures in the digits shown.

The reset loss is compared by itself rather than through the range, because 5 % of 1.8 V would hide the whole loss. The schematic pixel has no RST wire, so its loss is MR's channel and overlap alone. The extracted tile comes from `signoff extract signoff/column.toml pixel_tile`, and the same test holds `c_rst_wire` within 5 % of its extracted coupling. The channel term is about a tenth of the schematic loss, so the test catches that term multiplied by 10 but not that term with its sign flipped.

The FPN is threshold mismatch only, because the kit models no other mismatch for these devices. The device table takes Avt at M2's and M3's own sizes (12.8 and 12.3 mV um) and the slope of each device's current against its own threshold at its full-scale bias, which is 1.30 times what eq. (2) gives for M2. The test runs `signoff sim signoff/column.toml fpn --schematic`, which draws the 40 fixed-seed samples of the fpn row on the schematic netlists, and compares the sigma of pair_pct with the prediction. With 40 samples that sigma is itself uncertain by about 11 %.

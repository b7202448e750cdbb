# Conveyor design

The conveyor is the column's second-generation current conveyor (CCII+) of "Linear Current-Mode Active Pixel Sensor" (section III.B, Fig. 3). It holds the column line X at VREF and passes the pixel current to its output Z. A two-stage Miller op-amp compares X with VREF and drives the gate of the feedback transistor MF, a pfet_g5v0d10v5 with its source on X and its drain on Z. The selected pixel's M3 sources current into X, and that current leaves through MF to Z, where the next stage holds the voltage (a 1.5 V testbench source for now).

A rise of X turns on the X side of the nfet input pair harder, which lifts the first-stage output OUT1 through the pMOS mirror. The second stage, a pMOS common-source stage MD, then pulls GATE down, MF conducts more and X falls back. A standing current from four long pfet units flows into X and through MF to Z, so MF stays on with the least pixel current and the pole at X stays high. Every pixel-current figure subtracts it, because the benches take the output less the output with every SELB high.

| Device | Model | Terminals (d g s b) | Units | W (um) | L (um) | Role |
|---|---|---|---|---|---|---|
| MB | nfet_g5v0d10v5 | IBIAS IBIAS GND GND | 1 | 1.0 | 2.0 | bias diode |
| MT | nfet_g5v0d10v5 | TAIL IBIAS GND GND | 2 | 1.0 | 2.0 | tail |
| MX | nfet_g5v0d10v5 | MIR X TAIL GND | 1 | 1.0 | 4.0 | input pair, X side |
| MV | nfet_g5v0d10v5 | OUT1 VREF TAIL GND | 1 | 1.0 | 4.0 | input pair, VREF side |
| ML1, ML2 | pfet_g5v0d10v5 | MIR/OUT1 MIR VDD VDD | 1 each | 1.0 | 2.0 | mirror load |
| MD | pfet_g5v0d10v5 | GATE OUT1 VDD VDD | 1 | 2.0 | 1.0 | second stage |
| MK | nfet_g5v0d10v5 | GATE IBIAS GND GND | 5 | 1.0 | 2.0 | second-stage sink |
| C | cap_mim_m3_1 | GATE (top) OUT1 (bottom) | 2 | 11.94 | 27.5 | Miller capacitor, 1.34 pF |
| MF | pfet_g5v0d10v5 | Z GATE X VDD | 1 | 10.0 | 0.5 | feedback transistor |
| MG | nfet_g5v0d10v5 | PBIAS IBIAS GND GND | 1 | 1.0 | 2.0 | leg into the standing-current diode |
| MP | pfet_g5v0d10v5 | PBIAS PBIAS VDD VDD | 1 | 3.0 | 2.0 | standing-current diode |
| MS | pfet_g5v0d10v5 | X PBIAS VDD VDD | 3 | 3.0 | 2.0 | standing current into X |

The unit counts come from the parameter file (cv_tail_n, cv_sink_n, cv_std_n and cv_cc_n). Each unit is drawn as its own single-finger instance (MT1 to MT8, MK1 to MK8, MS1 to MS8 and C1 to C6), and an instance whose index lies above its count carries `spice_ignore`, so xschem leaves it out of the netlist. The schematic holds at most the counts below, which design/layout.tcl sets, and scripts/netlist.sh and layout/conveyor.tcl stop on a count above them. tests/test_netlist.py holds the netlisted units to the parameter file.

| Bank | Count | Most units |
|---|---|---|
| tail, MT | cv_tail_n | 8 (cv_tail_max) |
| sink, MK | cv_sink_n | 8 (cv_sink_max) |
| standing current, MS | cv_std_n | 8 (cv_std_max) |
| Miller capacitor, C | cv_cc_n | 6 (cv_cc_max) |

With the most units of every bank the conveyor is 15.000 x 176.045 um, and `signoff run signoff/column.toml --only drc,lvs` passes on that build (39 devices matched). The Miller capacitor's bottom plate (met3) sits on the high-impedance node OUT1, where its parasitic capacitance to the substrate adds to the Miller capacitance, and its top plate on GATE. No zero-nulling resistor is placed (see Hand calculation).

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.3 V |
| GND | supply | ground and the p+ guard ring |
| IBIAS | input | 0.25 uA sunk into MB (cv_ibias) |
| VREF | input | column voltage vcol, 3.0 V at 3.3 V, VDD - 0.5 V to VDD - 0.2 V |
| X | input | column line |
| Z | output | copy of the column current plus the standing current, held at most VREF - 0.3 V. The standing current differs from column to column by far more than the column FPN, so a reading subtracts its own column's output with every SELB high. |

`pixel-sizer size` chooses the bias unit current, the tail, sink, standing and MIM unit counts and every device size of the conveyor (steps 6 to 8 of Sizing guide; step 7 sizes the op-amp, MF and the units by gm/ID and the pair and load for the column offset) and writes them to design/params.tcl. The hand calculation below is the first cut, where the sizer's search starts. The hand calculation, the testbench results and the results by corner in the sections below were made on the first cut, which had four sink, four standing and three MIM units (2.01 pF). The sized conveyor's worst corners are in the README, section Results.

## Hand calculation

The figures of this section come from `python3 scripts/conveyor_handcalc.py`, which reads design/params.tcl, the device table data/devices.json and the tool's predictions. The device table holds each stage of the conveyor biased apart at every corner (pixel_sizer.devices, the conveyor operating points), with MF diode-connected from X at 0.25 to 4 uA.

### Bias and quiescent current

IBIAS sets every current through nfet units of one size, so the tail carries 2 x 0.25 = 0.5 uA, the second stage 4 x 0.25 = 1.0 uA and the leg into the standing-current diode 0.25 uA. The diode MP mirrors that leg into four units MS, about 1.0 uA into X. The quiescent current is therefore 0.25 x (1 + 2 + 4 + 1) + 1.0 = 3.0 uA, against the limit of 5 uA. The device table gives 3.00 to 3.06 uA over the corners, because the units' drains sit at other voltages than their diodes.

The standing current and the Miller capacitor follow the second design-review round (R20), not the first (R16): a 0.2 to 0.25 uA standing current cannot meet the stability and settling rows together. The standing current is about 1.0 uA, a little above R20's 0.75 uA, because the four MS units have only VDD - VREF across them (0.2 V at VREF = 3.1 V) and lose a few percent of their current there. The Miller capacitor is 2.01 pF at the typical corners: three MIM units of 11.94 x 27.5 um in the kit's model, which takes 2.0 fF/um2 over the plate with each side grown by 0.15 um. The kit's high-capacitance parameters, which the ss corners use, give 2.26 pF and the low ones, at the ff corners, 1.77 pF. The layout adds wiring from GATE to OUT1 in parallel, 31.6 fF for each MIM unit (c_cc_wire_unit in design/layout.tcl), and tests/test_prediction.py holds 3 x 31.6 fF within 5 % of the extracted conveyor. `signoff extract` gives 94.74 fF with three units and 64.13 fF with two.

### Input-pair headroom

The input pair's drain sits at the mirror node, VDD less the mirror's Vsg, and its gate at VREF. The pair stays saturated while the mirror node lies above VREF - VtN, with VtN taken at the pair's own source-bulk voltage (about 1.6 V, which lifts VtN to 1.1 to 1.4 V). The worst case is sf -20 C, which has the largest |VtP| (so the lowest mirror node) and VREF at its top of 3.1 V. There the margin is 213 mV. Every other corner has 265 to 599 mV. With VtN at zero source-bulk voltage the same check reads negative, which is why the device table holds VtN against Vsb (design review, R1).

### MF's operating region

MF carries the pixel current plus the standing current. The least pixel current is 0.14 uA, the figure of the kit's other model set at sf -20 C (design review, R24), below the 0.19 uA that the combined set gives there, so every loop figure below is taken at 0.14 uA plus the standing current. MF then carries 1.09 to 1.13 uA with 20 to 91 mV of overdrive, and at full scale 1.76 to 2.35 uA with 52 to 124 mV. It stays in moderate inversion over the whole range, and its ratio I / (gm Ut), which the overshoot estimate takes as n, is 2.0 to 2.2 at the least current.

### X pole, crossover and overshoot

MF is driven at its source, so the pole at X is gm_F / (2 pi C_col). The op-amp's unity-gain frequency is gm_pair / (2 pi Cc). The current also passes from X to Z through MF as a common-gate stage, which puts a zero near the crossover. The overshoot estimate is I_tail C_col / (2 n^2 Cc I_F), with n the ratio I / (gm Ut) of MF from the previous section.

| Corner | Pair margin, VREF 3.1 V (mV) | MF current, least (uA) | MF overdrive, least (mV) | MF I / (gm Ut), least | MF current, full scale (uA) | MF overdrive, full scale (mV) | X pole, 10 fF (MHz) | X pole, 1 pF (MHz) | Crossover (MHz) | Overshoot estimate, 10 fF (%) | Overshoot estimate, 1 pF (%) | Iq (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | 403 | 1.11 | 58.6 | 2.08 | 2.02 | 90.5 | 329 | 3.29 | 0.247 | 0.0266 | 2.66 | 3.03 |
| tt -20 C | 380 | 1.1 | 63.9 | 2.18 | 2.21 | 97.6 | 368 | 3.68 | 0.285 | 0.0244 | 2.44 | 3.01 |
| tt 85 C | 432 | 1.13 | 47.7 | 2.01 | 1.86 | 78.5 | 289 | 2.89 | 0.212 | 0.0282 | 2.82 | 3.05 |
| ss -20 C | 373 | 1.09 | 87.6 | 2.18 | 2.07 | 118 | 365 | 3.65 | 0.278 | 0.0247 | 2.47 | 3 |
| ss 85 C | 424 | 1.12 | 71.1 | 2.01 | 1.76 | 99.2 | 287 | 2.87 | 0.207 | 0.0282 | 2.82 | 3.04 |
| ff -20 C | 386 | 1.1 | 39.8 | 2.18 | 2.35 | 76.4 | 369 | 3.69 | 0.292 | 0.0243 | 2.43 | 3.02 |
| ff 85 C | 440 | 1.13 | 24.1 | 2.01 | 1.96 | 57.6 | 291 | 2.91 | 0.217 | 0.0282 | 2.82 | 3.06 |
| sf -20 C | 213 | 1.09 | 91.1 | 2.18 | 2.15 | 124 | 365 | 3.65 | 0.285 | 0.0245 | 2.45 | 3.01 |
| sf 85 C | 265 | 1.12 | 75 | 2.01 | 1.82 | 105 | 288 | 2.88 | 0.212 | 0.0283 | 2.83 | 3.06 |
| fs -20 C | 547 | 1.1 | 36.7 | 2.17 | 2.26 | 71.5 | 370 | 3.7 | 0.285 | 0.0243 | 2.43 | 3.01 |
| fs 85 C | 599 | 1.13 | 20.5 | 2.01 | 1.9 | 52.2 | 291 | 2.91 | 0.211 | 0.0281 | 2.81 | 3.05 |

With 1 pF on the column the X pole sits 12 to 14 times above the crossover, and the estimate gives 2.4 to 2.8 % overshoot. A transient of the schematic conveyor with an ideal pixel current, `pixel-sizer run design/handcalc/conveyor_step.spice --section sf --temp -20` (a 5 % step of 0.14 uA into X), gives 5.4 % at sf -20 C with 1 pF, 5.5 % at ss -20 C, 5.0 % at tt 27 C and 4.7 % at ff 85 C, and no overshoot with 10 fF.

The estimate reads about half of that transient for two reasons. MF in moderate inversion has an I / (gm Ut) near 2.1 while its slope factor, the ratio of its source conductance to its gate transconductance (gm + gmb + gds over gm), is only about 1.3, and the input pair is not in weak inversion either. The Miller capacitor also puts a right-half-plane zero at gm_drive / Cc (about 1 MHz, four times the crossover) into the op-amp, which the estimate leaves out. The tool therefore predicts the step from the small-signal loop itself. With the op-amp taken as gm_pair / (s Cc) times (1 - s Cc / gm_drive), X loaded by MF's source conductance g_s = gm_F + gmb_F + gds_F, the standing source's gds_MS, the selected pixel's own conductance g_pix and C_col, the Z current follows a step into X as

    Iz / Ix = ((g_s - k) s + gm_F wu) / (C_col s^2 + (g_s + gds_MS + g_pix - k) s + gm_F wu),   wu = gm_pair / Cc,   k = gm_F gm_pair / gm_drive

and the overshoot is the peak of its step response, summed from the residues of its two poles (pixel_sizer.conveyor, `step_response` and `overshoot`). The pixel's conductance at the reset level (0.28 to 0.66 uS, from the exact transfer) damps the loop's slow doublet, so the step with the pixel rings less than the one with an ideal source: 3.2 % against 4.7 % at tt 27 C with 1 pF. The prediction takes Cc from the kit's MIM model at each corner's capacitor corner plus the layout's wiring across it (cc_pf, 1.86 to 2.36 pF), and gives overshoot_10f_pct and overshoot_1p_pct in design/predicted.csv, 1.5 to 3.9 % with 1 pF and none with 10 fF.

The input pair is long (L = 4 um at W = 1 um) to lower its transconductance and with it the crossover, which keeps the crossover well below both the X pole and the right-half-plane zero. With the long pair the step stays under 5 % without a zero-nulling resistor, so none is placed.

### Input resistance

With the loop closed, the resistance at X is 1 / (gm_F (1 + A0) + g_X), where A0 is the op-amp's gain, gm_pair / (gds_pair + gds_load) times gm_drive / (gds_drive + gds_sink), and g_X holds MF's body and output conductance and the standing source. The device table gives A0 of 79 to 85 dB over the corners, so r_col is 2.3 to 5.6 Ohm at the reset level. The tool puts M3's on-resistance there at 13 to 24 kOhm, so the ratio is about 2e-4 against the limit of 0.25.

## Testbenches

xschem/tb_quiescent.sch and xschem/tb_rin.sch, netlisted to benches/quiescent.spice and benches/rin.spice, hold the tile and the conveyor. The conveyor has a VDD source of its own, IBIAS comes from a 0.25 uA source fed from another, and Z is held at 1.5 V. COL[0] reaches X through a 0 V source that reads the pixel current, and COL[1] to COL[3] are held at VREF. VREF and VRESET follow the supply, at VDD less 0.3 V and VDD less 1.682 V (the differences that the netlister takes from design/params.tcl at 3.3 V), so a supply crossing moves them with it. Every RST is high, so every pixel sits at the reset level and no node floats.

| Testbench | Select | Prints |
|---|---|---|
| quiescent | every SELB high | iq_ua, the conveyor's supply current plus its IBIAS current |
| rin | SELB[0] low, pixel (row 0, column 0) at the reset level | rcol_ohm from `.tf` at X, ron3_ohm as M3's source-drain voltage over its current, and their ratio |
| transfer | SELB[0] low, then every SELB high, VRESET swept from the reset level to 0 V | linearity_pct, i_fs_ua and gpix_ua_per_v, through `python3 -m pixel_sizer.transfer` |
| fpn | SELB[0] low, then SELB[1] low, then every SELB high, VRESET at 0 V | pair_pct, with ia_ua and ib_ua |
| step | SELB[0] low at the reset level, 5 % of its current stepped into X, ccol on X | overshoot_pct and step_na |
| settle | SELB[0] low at the reset level, then SELB[1] low at 0 V, ccol on X | t_settle_us |

The rin testbench prints its three figures only when r_col and Ron3 are both defined and positive, because a negative ratio would pass a lone maximum (design review, R7).

The transfer, fpn and step testbenches count as pixel current only the Z current less the Z current with every SELB high, taken in the same run (design review, R8), so the standing current and the leakage of the deselected pixels drop out. In the transfer testbench RST is high, so MR forces Vpix of every pixel to VRESET, which is swept from the reset level to 0 V in 10 mV steps, first with row 0 selected and then with every SELB high. The difference goes to transfer.txt in the run folder, and signoff runs `python3 -m pixel_sizer.transfer` after each run, which fits a straight line from the reset level down to half of it and prints the largest deviation in % of the current at 0 V (linearity_pct), that current (i_fs_ua) and the line's slope (gpix_ua_per_v). On a run by hand, give it the file: `python3 -m pixel_sizer.transfer build/run/transfer_schematic_combined_tt_27/transfer.txt`. The script stops with a message on a missing or empty file, a line that is not numbers, fewer than 21 points, a sweep that does not fall to 0 V, or no current at 0 V.

The fpn testbench holds every pixel at 0 V and takes three operating points in one run: pixel (row 0, column 0) selected, then pixel (row 1, column 0), then neither. Both pixels pass the same conveyor, so its offset drops out of (Ia - Ib) / (sqrt(2) mean). signoff runs it over the 40 fixed-seed mismatch samples of the fpn row at tt.

The step testbench first takes the least pixel current from two operating points (row 0 selected and then deselected), sets ISTEP to 5 % of it with `alterparam`, and runs a 10 us transient with the step at 2 us. The deck sets reltol to 1e-5 and abstol to 1 fA, because the step is about 10 nA on a Z current of 1.2 uA (design review, R21). The overshoot is (peak - final) / (final - initial) of the Z current, with the initial value averaged over 1.5 to 2 us and the final one over 9.5 to 10 us, so it is judged against the step and never against the whole output. The row's `at` table runs it with ccol of 10 fF and 1 pF on X, and it prints nothing unless the Z current rose.

The settle testbench holds row 1 in reset throughout and releases row 0 at 0.5 us, so pixel (row 0, column 0) floats at the reset level. VRESET then falls to 0 V at 1 us, which pulls pixel (row 1, column 0) to 0 V through its own reset switch. At 3 us SELB[0] rises and SELB[1] falls, with 1 pF on X (ccol), and the transient runs to 13 us. Row 1 is held at 0 V rather than left floating, because MR's leak would charge a floating pixel by tens of millivolts within the window at the hot corners. The pixel current is the Z current less the Z current of an operating point taken first in the same run, in which every SELB is high at its source's dc value. t_settle_us is the time from the select edge to the last exit of the pixel current from 0.5 % of its final value, which is averaged over 12.5 to 13 us. The deck uses the step testbench's reltol and abstol, and prints nothing unless the current rose and stayed in its band from before 12.5 us (design review, R21).

## Layout

layout/conveyor.tcl draws the conveyor in Magic from the parameter file, with every transistor from the kit's generators for nfet_g5v0d10v5 and pfet_g5v0d10v5 and the Miller capacitor from the generator for cap_mim_m3_1. The transistors fill the bottom of the cell in rows, wired on li1, met1 and met2. From the bottom up, the bias row holds MG and the diode MB, then come the tail and sink banks, then the input pair with MV and MX on one shared source, and above them one n-well that holds MD, the mirror ML1 and ML2, MP, the MS bank and, across the top, MF. A repeated unit is drawn as one multi-finger device of as many fingers as the parameter file's count, which wraps onto another row when a row is full. The MIM units stand in a column over the whole cell on met3 and met4, above the transistors.

A continuous p+ substrate-tap ring on GND runs along the cell's edge and is the cell's only substrate tie. The n-well has its own n+ tap ring on VDD. Every port is labelled on met1 in the top cell, because the MIM array covers the cell on met3 and met4, so a cell above reaches the ports on met1 or met2.

| Figure | Value |
|---|---|
| Cell | 15.000 x 88.745 um, 1331.2 um2 (as drawn) |
| Area in sign-off | 1375.5 um2 (the GDS bounding box, with the thick-oxide marker that Magic grows 0.215 um past the ring) |
| Miller capacitor | 3 x 11.94 x 27.50 um, 2.006 pF in the kit's typical SPICE model (`make layout` prints 2015 fF from the layout generator's area and perimeter figures) |
| Extracted wiring capacitance | 193.9 fF, of which 94.5 fF from GATE to OUT1 (the MIM array's fringe, which adds to Cc) |

The cell is as wide as the pixel, so one conveyor can stand under each column of a larger array. The MIM array sets both the width and the height. Each bottom plate stays 0.6 um inside the cell's sides, half the plate-to-plate spacing, so that two conveyors abut at a 15 um pitch without a spacing error, and that leaves 11.94 um for the plate. The transistors need only the bottom 25 um, and the rest of the height is the 2 pF capacitor at 2 fF/um2. The ring sits on the cell's edge, so neighbouring conveyors share it.

`make layout` prints the cell size and the capacitor. In `signoff run signoff/column.toml`, drc, lvs and pex pass for the conveyor (22 devices and 6 ports matched).

### Guard-ring check

checks/guard_ring.py reads build/gds/conveyor.gds with KLayout's Python module and checks that one closed p+ tap ring (tap with psdm, outside the n-well) holds every diffusion, n-tap, MIM capacitor and poly resistor of the flattened cell. `make test` runs it before pytest. It exits 1 with the cause on a gap (with the side and the box of the missing stretch), on a missing ring and on a device outside the ring (with its place), and 2 on a missing, empty or unreadable file. On the conveyor it prints:

```
guard ring: pass, cell conveyor, p+ ring 15.000 x 88.745 um outside, 14.180 x 87.925 um inside, 14 device shapes enclosed
```

tests/test_guard_ring.py builds small layouts with klayout.db and runs the check on each: a good ring, a ring one 0.29 um tap short of closing, a ring with a side missing, no ring, a device overlapping the ring's inner edge by 5 nm, a device wholly outside, two rings each holding part of the devices in both drawing orders, and missing, empty and garbled files. The planted fault guard_ring_gap erases 0.6 um of the ring's right side in layout/conveyor.tcl, and the check reports `the p+ ring has a gap on the right side` on the rebuilt layout.

## Results by corner

The figures below come from `signoff run signoff/column.toml` on the extracted tile and conveyor at every corner of the specification, in the clean-clone CI run of commit 14bea17.

| Corner | iq_ua (uA) | rcol_ohm (Ohm) | ron3_ohm (kOhm) | ratio |
|---|---|---|---|---|
| tt 27 C | 3.032 | 3.48 | 19.46 | 1.79e-4 |
| tt -20 C | 3.012 | 2.48 | 17.11 | 1.45e-4 |
| tt 85 C | 3.054 | 5.31 | 22.17 | 2.40e-4 |
| ss -20 C | 2.996 | 2.64 | 19.58 | 1.35e-4 |
| ss 85 C | 3.041 | 5.53 | 25.36 | 2.18e-4 |
| ff -20 C | 3.022 | 2.35 | 15.09 | 1.56e-4 |
| ff 85 C | 3.064 | 5.15 | 19.53 | 2.64e-4 |
| sf -20 C | 3.011 | 3.09 | 18.32 | 1.68e-4 |
| sf 85 C | 3.055 | 5.84 | 23.63 | 2.47e-4 |
| fs -20 C | 3.013 | 2.29 | 16.05 | 1.43e-4 |
| fs 85 C | 3.053 | 5.36 | 20.87 | 2.57e-4 |

The conveyor_iq row (at most 5 uA) is met at every corner with 1.94 uA to spare, and the rin_ratio row (at most 0.25) with a ratio about a thousand times below its limit. r_col roughly doubles from -20 C to 85 C, because the op-amp's gain and MF's gm both fall with temperature (a0_db and gm_f_us in design/predicted.csv).

The column rows read through the tile and the conveyor together. The table below gives the transfer and step figures at every corner, with the tool's step prediction beside the measurement.

| Corner | linearity_pct (%) | i_fs_ua (uA) | gpix_ua_per_v (uA/V) | overshoot_pct, 10 fF (%) | overshoot_pct, 1 pF (%) | Predicted, 1 pF (%) |
|---|---|---|---|---|---|---|
| tt 27 C | 0.835 | 1.031 | -0.495 | 0 | 3.08 | 2.60 |
| tt -20 C | 0.955 | 1.228 | -0.626 | 0 | 3.80 | 3.25 |
| tt 85 C | 0.703 | 0.870 | -0.390 | 0 | 2.37 | 1.96 |
| ss -20 C | 0.944 | 1.099 | -0.570 | 0 | 3.61 | 3.12 |
| ss 85 C | 0.692 | 0.780 | -0.356 | 0 | 2.21 | 1.84 |
| ff -20 C | 0.971 | 1.362 | -0.681 | 0 | 4.02 | 3.44 |
| ff 85 C | 0.709 | 0.964 | -0.424 | 0 | 2.57 | 2.13 |
| sf -20 C | 0.980 | 1.175 | -0.625 | 0 | 4.46 | 3.93 |
| sf 85 C | 0.727 | 0.837 | -0.390 | 0 | 2.88 | 2.46 |
| fs -20 C | 0.944 | 1.281 | -0.626 | 0 | 3.12 | 2.61 |
| fs 85 C | 0.679 | 0.904 | -0.390 | 0 | 1.87 | 1.48 |

The linearity row (at most 3 %) holds with the worst corner at 0.98 %, and the full-scale current stays between 0.78 and 1.36 uA against 0.5 to 2 uA. The largest overshoot is 4.46 % at sf -20 C with 1 pF, against at most 10 %, and no corner overshoots with 10 fF. The extracted conveyor adds 94.7 fF of wiring across the Miller capacitor, and the ss corners take the kit's high MIM capacitance and the ff corners the low one, so the ff corners ring a little more than the ss ones at the same temperature. The tool reads the overshoot 12 to 21 % low at every corner, for the reason given under Tool predictions. The fpn row gives a sigma of 0.331 % over its 40 samples at tt (at most 1.5 %), with pair_pct between -0.75 and 0.77 %.

### Worst corners

The worst point of each measured row, beside the tool's prediction at that corner, is printed by `pixel-sizer worst` (`make report` after a sign-off). The table below is its output for the sign-off of the clean-clone CI run of commit 14bea17 and design/predicted.csv as committed since 4866a9b.

| Row | Where | Measured | Predicted | Limit | Margin % | Error % | Status |
|---|---|---|---|---|---|---|---|
| linearity | sf_cold | 0.980355 | 0.719588 | at most 3 % | +67.32 | -26.60 | met |
| integration_range | sf_hot | 1.78284 | 1.7841 | at least 1.6 V | +11.43 | +0.07 | met |
| fullscale_current | ff_cold | 1.36198 | 1.3832 | 0.5 to 2 uA | +31.90 | +1.56 | met |
| conveyor_iq | ff_hot | 3.064 | 3.06358 | at most 5 uA | +38.72 | -0.01 | met |
| rin_ratio | ff_hot | 0.000263757 | 0.000263963 | at most 0.25 | +99.89 | +0.08 | met |
| fpn | tt, sigma of 40 samples | 0.330957 | 0.389194 | at most 1.5 % | +77.94 | +17.60 | met |
| stability | sf_cold ccol=1p | 4.46419 | 3.93165 | at most 10 % | +55.36 | -11.93 | met |
| pitch_x | the bounding box of pixel | 15 | not predicted | at most 15 um | +0.00 |  | met |
| pitch_y | the bounding box of pixel | 15 | not predicted | at most 15 um | +0.00 |  | met |

Temporal noise and dynamic range are not measured yet (signoff/pending), and settling is given under Settling. The margin of a two-limit row is taken against the nearer limit in % of that limit, so the report names ff -20 C for the full-scale current (31.9 % below 2 uA), while the least current, 0.780 uA at ss 85 C, sits 56 % above 0.5 uA. The linearity prediction reads 27 % low, close to the 30 % that its test allows, for the reason given in Pixel design, section Tool predictions.

## Tool predictions

`pixel-sizer predict` writes iq_ua, rcol_ohm, ron3_kohm, rin_ratio, overshoot_10f_pct and overshoot_1p_pct at every corner to design/predicted.csv, together with the standing current, the op-amp gain a0_db, MF's gm at the reset level, the Miller capacitance cc_pf and the selected pixel's conductance g_pixel_us. tests/test_prediction.py runs the quiescent, rin and step testbenches at tt on the schematic netlists and holds each prediction within 30 %. The figures below are printed by `python3 -m pytest -s tests/test_prediction.py`.

| Figure | Tool | ngspice | Tolerance in the test |
|---|---|---|---|
| Quiescent current (uA) | 3.032 | 3.032 | 30 % |
| r_col at the reset level (Ohm) | 3.404 | 3.487 | 30 % |
| M3 on-resistance (kOhm) | 17.8 | 21.1 | 30 % |
| Input-resistance ratio | 1.91e-4 | 1.65e-4 | 30 % |

The quiescent current agrees to the digit, because the device table measures each mirror leg at its own drain voltage. The tool's M3 on-resistance comes from the pixel's exact transfer with the triode law and reads 16 % low, and the ratio 16 % high with it.

The step prediction is held against the step testbench at tt on the schematic netlists, where the conveyor has no wiring across its Miller capacitor, so the test predicts with c_cc_wire_unit set to 0. The design-review estimate is held against the same measurement.

| Figure | Tool | ngspice | Tolerance in the test |
|---|---|---|---|
| Overshoot with 1 pF (%) | 2.80 | 3.20 | 30 % |
| Overshoot with 10 fF (%) | 0 | 0 | 0.3 points of percent, because both sit at the floor |
| Overshoot with 1 pF, estimate I_tail C_col / (2 n^2 Cc I_F) (%) | 2.41 | 3.20 | 30 % |
| Selected pixel's conductance at the reset level (uS) | 0.508 | 0.428 | 30 % |
| Wiring from GATE to OUT1 in the extracted conveyor (fF) | 94.8 | 94.74 | 5 % |

The estimate passes at 25 % low, close to its tolerance, for the reasons given in the hand calculation. The tool's loop model reads 12.5 % low. Most of that comes from the pixel's conductance at the reset level, which the fitted triode law puts at 0.508 uS and a 2 mV step of the column line on the schematic tile at 0.428 uS (`pixel-sizer run design/handcalc/pixel_conductance.spice`). Each 1 % of MF's source conductance that the load takes from the loop removes about one point of overshoot, so the 0.08 uS difference alone lowers the prediction by about 0.3 points.

The op-amp's input offset moves X, and with it every pixel current of its column, so column_fpn in design/predicted.csv is the offset's sigma times the full-scale current's relative slope against the column voltage. At tt the offset is 12.8 mV, from Avt at each device's own size in the look-up table. The input pair gives 5.9 mV of it and the mirror load 11.4 mV, referred to the input by gm_load/gm_pair = 0.90, so the load is four fifths of the variance. The slope is 3.11 per V from the exact transfer, against 1 / (VDD - vcol) = 3.33 per V. The prediction is 0.0400 at tt and 0.0428 at ff 85 C, the worst corner. The 40 samples of `signoff sim signoff/column.toml fpn --schematic` at tt, on the schematic netlists of commit 4446da4, give 0.0368 as sigma/mean of ia_ua. tests/test_prediction.py holds the prediction within 30 % of that run. The pixel's own mismatch (0.38 % in the same run) is left out of the prediction.

### Noise at Z

The tool predicts the conveyor's own noise at Z from each device's drain current noise and its transfer to Z. `pixel-sizer extract` places a twin of every role of the conveyor (the bias diode, a tail unit, the input pair, the mirror load, the second stage, a sink unit, the leg, the standing diode, a standing source, and MF at each current of the table) on the gate and source of the device it copies, with its drain held at a copy of that device's drain voltage through a sense source. The twins' drain currents are summed into one output for `.noise` at 1 kHz and 1 MHz, and ngspice's parts of that output are the twins' own densities. The device table therefore holds, for one device of each role at its own bias, the thermal density, the flicker density at 1 kHz and the flicker's slope, beside its gm and gate capacitance.

The kit's thick-oxide models use BSIM4's holistic thermal noise, which does not follow 4kT (2/3) gm. At the default design's biases at tt the ratio of the thermal density to 4kT gm is 1.21 to 1.23 for the 1 x 1.5 um bias, sink and leg units, 0.75 for the input pair, 0.51 to 0.53 for the standing devices and the second stage, 0.34 for the mirror load and 0.33 to 0.46 for MF. The bias units' flicker corner is near 200 kHz, so flicker noise makes 10 to 18 % of the power at Z on the designs below, although most of the power lies between 1 and 10 MHz.

| Source | Density | Transfer to Z |
|---|---|---|
| op-amp pair and load | 2 (S_pair + S_load) / gm_pair^2 | gm_F A H |
| MF, with the second stage and the sinks on its gate | S_MF + (gm_F / gm_drive)^2 (S_drive + N_sink S_sink) | H |
| standing sources, leg and diode | N_std S_source + abs(M)^2 (S_diode + S_leg) | 1 - H |
| bias diode | S_bias | (N_sink gm_sink (gm_F / gm_drive) H + gm_leg M (1 - H)) / (gm_bias + s C_IBIAS) |

H = (g_pixel + s C_col) / (g_pixel + s C_col + gm_F (1 + A) + g_x) is the share of a current in MF's channel that reaches Z. g_x is MF's body and output conductance and the standing source's output conductance. M = N_std gm_source / (gm_diode + s C_PBIAS) is the standing mirror with the gate capacitance on PBIAS, and C_IBIAS is the gate capacitance of every unit on the bias line. Each density S is the thermal part plus the flicker part at 1 kHz times (1 kHz / f) to the power of its slope. The bias diode's noise reaches MF's gate through the sinks and X through the leg, so the two paths are summed before squaring. The tail's noise is common to both halves of the pair and is left out.

| Source (nA at Z, full scale, tt) | default, ngspice | default, tool | set C, ngspice | set C, tool |
|---|---|---|---|---|
| bias diode | 4.645 | 4.477 | 6.888 | 6.332 |
| standing sources, leg and diode | 2.547 | 2.764 | 4.900 | 5.504 |
| MF, second stage and sinks | 2.318 | 2.241 | 2.831 | 2.577 |
| op-amp pair and load | 1.059 | 0.432 | 1.349 | 0.685 |
| total, with M2 and M3 | 5.906 | 5.780 | 9.039 | 8.844 |

The ngspice column is the sum of each device's part of benches/noise.spice on the schematic at tt (the working tree that became the commit adding this model), and set C is vcol 3.1 V, 0.9 uA and 0.5 pF (tests/cases/sizing/set_c.toml). The op-amp's term reads 0.3 to 0.5 of its share, because the Miller op-amp's right-half-plane zero (gm_drive / Cc, 1.4 to 2.8 MHz) keeps its gain up in the band while the tool takes it as a single pole. It is 1 to 3 % of the power. Before this model the tool took every device as 4kT (2/3) gm from the look-up table and left out flicker noise, MF's body conductance and the bias lines' gate capacitance. It also read the standing units' gm between the table's 0.05 V and 0.3 V drain columns, which at vcol = 3.1 V gave the standing mirror a gain of 4.35 against 5.46 in an AC run. The noise at Z then read 0.75 of the testbench on set C and 0.79 to 0.86 on the default design and sets A and B. It now reads 0.97 to 1.02 on all four, and the input-referred noise at full scale 0.88 to 0.93, because the predicted |G_pix| at full scale is 9 to 11 % high.

| Design | vn_in_mv, ngspice | tool, before | tool, after | vn_reset_mv, ngspice | tool, after |
|---|---|---|---|---|---|
| default | 17.66 | 13.75 (0.779) | 15.90 (0.900) | 9.396 | 9.693 (1.032) |
| set A | 24.21 | 17.65 (0.729) | 21.60 (0.892) | 13.07 | 13.32 (1.019) |
| set B | 24.78 | 19.43 (0.784) | 23.11 (0.933) | 15.20 | 16.15 (1.063) |
| set C | 32.13 | 21.76 (0.677) | 28.33 (0.882) | 18.62 | 19.20 (1.031) |

tests/test_noise.py holds vn_in_mv and vn_reset_mv within 0.30, so the set-C design, whose old prediction read 0.677 of the measurement, now passes it, and the noise_gain_unsquared fault can run on every design.

## Settling

The settling row (at most 2 us, stretch) measures the rise from the reset level to full scale; the fall back is slower and is not measured. The row is met at every corner. The figures below come from `signoff sim signoff/column.toml settle` on the extracted tile and conveyor of commit b257ed8 and, with `--schematic`, on the schematic netlists of the same commit. The prediction is settle_us in design/predicted.csv.

| Corner | Extracted (us) | Schematic (us) | Predicted (us) |
|---|---|---|---|
| tt 27 C | 0.800 | 0.731 | 0.795 |
| tt -20 C | 0.713 | 0.654 | 0.700 |
| tt 85 C | 0.932 | 0.852 | 0.929 |
| ss -20 C | 0.843 | 0.786 | 0.819 |
| ss 85 C | 1.101 | 1.024 | 1.088 |
| ff -20 C | 0.584 | 0.520 | 0.584 |
| ff 85 C | 0.761 | 0.674 | 0.771 |
| sf -20 C | 0.670 | 0.608 | 0.671 |
| sf 85 C | 0.868 | 0.785 | 0.889 |
| fs -20 C | 0.750 | 0.693 | 0.725 |
| fs 85 C | 0.987 | 0.909 | 0.964 |

The worst corner is ss 85 C at 1.101 us on the extracted cells, 45 % inside the limit. The current does not overshoot. Most of the step arrives within about 0.1 us, set by the X pole gm_F / C_col, but while X sits above VREF the selected pixel's own conductance keeps a few percent of its current, and that share returns only as the op-amp pulls X back. This tail decays at about the op-amp's unity-gain rate gm_pair / Cc and sets the figure, so the hot corners, with less gm in the input pair, settle slowest. The extracted cells read 7 to 13 % slower than the schematic. The wiring across the Miller capacitor accounts for most of it in the tool, which gives 0.795 us at tt with that wiring and 0.716 us without.

The tool linearizes the loop of the step prediction at the full-scale current, with the selected pixel's conductance at Vpix = 0 V on X and 1 pF, applies the step from the reset-level current to full scale and reads the last exit from a band of 0.5 % of the full-scale current. It assumes no slewing. X moves by about 20 mV at tt on the schematic (a copy of the deck that also wrote v(x)), well inside the input pair's linear range. tests/test_prediction.py runs the settle testbench at tt on the schematic netlists and holds the prediction, with c_cc_wire_unit set to 0, within 30 %: 0.716 us against 0.731 us.

## Corner crossings

`python3 scripts/crossings.py` ran the quiescent, rin, transfer, step and settle testbenches once, outside CI, on the extracted cells of the default design (the working tree that became the commit adding make mc), with `signoff sim signoff/column.toml BENCH --corner NAME --at vdd=3.0,3.6` for the combined model set and `pixel-sizer run benches/BENCH.spice --extracted --models ngspice --section sf --temp -20` for the kit's other set. VREF and VRESET follow the supply (VDD - 0.3 V and VDD - 1.682 V, the differences of design/params.tcl at 3.3 V). The passives-against-transistors crossings ran on a scratch configuration (build/cross/passives.toml, written by the script) whose corners set ss devices with the kit's low resistance and capacitance parameters and ff devices with the high ones. The step testbench ran with 1 pF and with 10 fF on X.

| Crossing | iq_ua (uA) | rcol_ohm (Ohm) | ron3_ohm (kOhm) | ratio | linearity_pct (%) | i_fs_ua (uA) | overshoot, 1 pF (%) | overshoot, 10 fF (%) | t_settle_us (us) |
|---|---|---|---|---|---|---|---|---|---|
| sf -20 C, 3.0 V | 3.294 | 3.28 | 20.87 | 1.57e-4 | 0.622 | 0.994 | 7.28 | 0 | 0.188 |
| sf -20 C, 3.6 V | 3.349 | 2.22 | 16.46 | 1.35e-4 | 0.951 | 1.257 | 7.57 | 0 | 0.328 |
| ss -20 C, 3.0 V | 3.276 | 2.43 | 22.26 | 1.09e-4 | 0.597 | 0.931 | 6.24 | 0 | 0.212 |
| ss -20 C, 3.6 V | 3.330 | 1.96 | 17.61 | 1.11e-4 | 0.914 | 1.173 | 6.53 | 0 | 0.468 |
| ff 85 C, 3.0 V | 3.357 | 4.96 | 21.68 | 2.29e-4 | 0.417 | 0.829 | 5.29 | 0 | 0.259 |
| ff 85 C, 3.6 V | 3.404 | 4.38 | 17.87 | 2.45e-4 | 0.651 | 1.023 | 5.56 | 0 | 0.464 |
| fs 85 C, 3.0 V | 3.337 | 4.72 | 23.14 | 2.04e-4 | 0.400 | 0.779 | 4.42 | 0 | 0.311 |
| fs 85 C, 3.6 V | 3.383 | 4.30 | 19.10 | 2.25e-4 | 0.625 | 0.959 | 4.68 | 0 | 0.673 |
| ff -20 C, 3.6 V (transfer only) | | | | | 0.937 | 1.446 | | | |
| ss -20 C devices, low R and C | 3.305 | 2.14 | 19.58 | 1.09e-4 | 0.746 | 1.056 | 8.20 | 0 | 0.454 |
| ff 85 C devices, high R and C | 3.381 | 4.61 | 19.54 | 2.36e-4 | 0.529 | 0.928 | 3.79 | 0 | 0.853 |
| sf -20 C, 3.3 V, other model set | 3.328 | 2.82 | 23.11 | 1.22e-4 | 0.689 | 0.906 | 7.96 | | 0.530 |

Every figure meets its row at every crossing, so no conveyor crossing is kept as a row. The full-scale current at ff -20 C and 3.6 V is 1.446 uA, well below the 2.8 uA that the plan expected there (design review R23), because VREF follows the supply and M2's source-drain voltage stays near 0.3 V, so only its gate drive grows. The low-capacitance parameters shrink the Miller capacitor against the ss corners' own high ones and raise the overshoot with 1 pF at ss -20 C to 8.20 %, the largest of these crossings; the high-capacitance ones slow the settling at ff 85 C to 0.853 us. With the other model set the overshoot is 7.96 %, from its smaller least pixel current (design review R24); the other set's run of the step testbench took its default 1 pF only.

The tile's supply crossings miss the integration range at 3.0 V (Pixel design, section Corner crossings). A VRESET held at 1.618 V, in place of one that follows VDD, would keep that range; the same testbenches were therefore run with VRESET held there (vreset_drop = 1.382 V at 3.0 V and 1.982 V at 3.6 V):

| Crossing, VRESET held at 1.618 V | rcol_ohm (Ohm) | ratio | linearity_pct (%) | overshoot, 1 pF (%) | overshoot, 10 fF (%) | t_settle_us (us) |
|---|---|---|---|---|---|---|
| sf -20 C, 3.0 V | 4.00 | 1.91e-4 | 0.804 | 10.41, missed | 0.58 | 0.202 |
| ss -20 C, 3.0 V | 2.91 | 1.31e-4 | 0.814 | 9.16 | 0.33 | 0.235 |
| ff 85 C, 3.0 V | 5.64 | 2.60e-4 | 0.660 | 7.64 | 0 | 0.278 |
| fs 85 C, 3.0 V | 5.32 | 2.30e-4 | 0.632 | 6.53 | 0 | 0.351 |
| sf -20 C, 3.6 V | 1.90 | 1.15e-4 | 0.646 | 5.04 | 0 | 0.265 |
| ss -20 C, 3.6 V | 1.69 | 9.62e-5 | 0.617 | 4.27 | 0 | 0.371 |
| ff 85 C, 3.6 V | 3.94 | 2.20e-4 | 0.427 | 3.80 | 0 | 0.384 |
| fs 85 C, 3.6 V | 3.89 | 2.04e-4 | 0.410 | 3.07 | 0 | 0.560 |

At 3.0 V the held reset level leaves M2 only 1.382 V of gate drive at the reset level, so the least pixel current falls and the overshoot with 1 pF at sf -20 C reaches 10.41 % against at most 10 %. The quiescent current and the full-scale current do not depend on the reset level and equal those of the table above. So at 3.0 V and sf -20 C the design has no reset level that meets both the integration range and the stability row, as design review R23 foresaw; the plan's VRESET that follows VDD is kept, and the integration range at 3.0 V stands as a crossing miss in signoff/pending. The noise testbench was not run at any crossing (its two rows are stretch rows, already missed at the corners).

## Views

### LEF

`make lef` writes build/lef/pixel_tile.lef and build/lef/conveyor.lef with Magic's `lef write` (layout/lef.tcl) from the built cells, with their subcells read, and copies them into lef/, where they are committed. Each port is a pin that holds all of its net's metal, on every layer the net uses, and every other shape is an obstruction on its layer. Each pin declares its use and direction: VDD USE POWER and GND USE GROUND, both DIRECTION INOUT, and every other pin USE SIGNAL with the direction of the cell's xschem symbol (the conveyor's IBIAS, VREF and X INPUT and Z OUTPUT; the tile's VRESET, RST and SELB INPUT and COL OUTPUT). The layout generators give each port that class and use (layout/draw.tcl reads the directions from the symbol), and checks/lef_pins.py, run by tests/test_lef_pins.py on the committed views, fails a pin whose USE or DIRECTION is missing or differs. signoff/column.toml names both files for signoff's lef check, and its `[[rebuilt]]` entry holds lef/*.lef equal to the abstracts just built from the layouts, so a layout change that is not carried into lef/ fails the sign-off. `signoff run signoff/column.toml --only lef` passes 6 of 6 items on the default design (the pixel alone has no LEF, which signoff notes).

The conveyor's ports are on met1 (IBIAS and X also on met2) under the Miller capacitor, whose met3 bottom plates and met4 top plates cover the cell from y = 1.9 to 88.0 um across x = 0.6 to 14.4 um; the LEF holds those plates as met3 and met4 obstructions, so no via from met3 or above can land on a port. A block above reaches the ports in met2, which the conveyor uses only for a few vertical wires, and drops a via1 onto the port's met1: in lef/conveyor.lef, VDD, X and Z can each be reached by a straight met2 track from the cell's top edge, and IBIAS and VREF from its bottom edge, without crossing the met2 of another net (tracks 0.14 um wide with 0.14 um spacing, found once by a short script over the LEF's rectangles, which is not committed). GND is the guard ring, on li1 and met1 along all four edges. The tile's row lines RST[3:0] and SELB[3:0] are met3 pins across its whole width and its column lines COL[3:0] met4 pins across its whole height, so the tile abuts on both.

### Verilog-A column model

veriloga/column.va models one column for a larger imager: the selected pixel's current from Vpix by the exact transfer with M3 in series (M2 and M3 both in triode with their quadratic terms, M2's mobility degradation, and their common node solved by the simulator), the standing current into X, and MF carrying all that enters X out to Z, with the op-amp as an integrator of unity-gain frequency gm_pair / Cc, its DC gain and the Miller stage's feed-forward. At DC the loop gives the input resistance r_col; with the capacitance on X it gives the pole at X, gm_F / C_col, and the second-order step of the step prediction (Tool predictions), because the model carries the same linearized loop. The supply carries the rest of the quiescent current. Its ports are VDD, GND, VPIX, SELB (M3's gate, low selects), VREF, X and Z.

`pixel-sizer veriloga` (`make veriloga`) writes the parameters into veriloga/column_tt.spice from the tt row of data/devices.json at the sizes of design/params.tcl, with the same functions that `pixel-sizer predict` uses, so the model follows the sizer; it stops when the device table was extracted at other sizes. OpenVAF compiles the model (`openvaf veriloga/column.va -o build/veriloga/column.osdi`, OpenVAF-reloaded, whose `openvaf --version` prints 'unknown'), and ngspice loads it with `pre_osdi`. xschem/column_model.sym is its symbol, and xschem/tb_model_transfer.sch and xschem/tb_model_step.sch (netlisted to benches/model_transfer.spice and benches/model_step.spice) run the transfer and step testbenches with the model in place of the tile and the conveyor.

tests/test_column_model.py compiles the model, writes a fresh parameter card, and runs both testbenches at tt on the model and on the extracted tile and conveyor. On the default design (the working tree that became the commit adding the model):

| Figure | Model | Extracted cells | Departure | Test |
|---|---|---|---|---|
| pixel current over the transfer sweep | | | at most 0.842 % of full scale, at Vpix = 0 V | within 2 % of full scale at every point |
| Z current after the step, 1 pF | 1.0643 uA | 1.0647 uA | 0.039 % | within 1 % |
| overshoot, 1 pF | 4.47 % | 5.85 % | 0.237 of the cells' | within 0.30 of the cells' |

The model's overshoot equals the tool's prediction (4.46 % in design/predicted.csv), because both carry the same linearized loop, and reads low against the cells as that prediction does (section Tool predictions). The planted fault column_model_sign, which gives M3 the column voltage's effect on the pixel current with the wrong sign, takes the transfer departure to 13.5 % of full scale and is caught by the transfer comparison. One transfer sweep (two sweeps of 181 points) took 0.55 to 0.64 s on the model and 1.99 to 2.12 s on the extracted cells with `pixel-sizer run` under `taskset -c 6,7` (three runs each, with the kit's models loaded in both), one ngspice thread each.

# Pixel first cut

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

VRESET also bounds the integration range from above. The range is Vpix 1 us after RST falls, so charge injection and clock feedthrough of MR lower it below VRESET. MR is a minimum device (0.42/0.5 um) on a node of about 70 fF, which keeps this loss to tens of millivolts against the 1.6 V row. VRESET stays at or below 2.1 V, because a higher level is not reached in a 1 us reset at the cold corners.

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

which is 71.4 fF for the 7 x 11 um diode at Vpix = 1.8 V (60.2 fF junction, 1.3 fF sidewall, 10.0 fF gate). The reset testbench measures the same quantity on the tile, and tests/test_cpix.py compares the two.

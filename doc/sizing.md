# Sizing guide

`pixel-sizer size` sizes the column from a handful of targets and writes the whole parameter file, design/params.tcl, which the schematics, the layout generators, the testbenches and the predictions read. It chooses MR, the reset level, M2 and M3 and the photodiode, then the conveyor's bias unit current and unit counts, the op-amp's and MF's device sizes by gm/ID, and the MIM units of its Miller capacitor. Only the MIM unit's own width and length are fixed (the column pitch sets them); the conveyor's search starts from the hand calculation of Conveyor design (START in pixel_sizer/sizing.py), and no size is read back from design/params.tcl.

While it searches, the sizer interpolates a size-independent look-up table, data/lookup.json, and predicts each figure at every corner of the specification with the same equations as `pixel-sizer predict`. It then writes the candidate's netlists and runs five short testbenches in ngspice, six where the targets' c_col is above 1 pF (step 9), before it writes design/params.tcl. Once the sizes are chosen, you re-extract the fixed-size device table at those sizes and judge the result with `signoff run`.

## Sizing a column

| Step | Command | Writes |
|---|---|---|
| size | `make size` (or `pixel-sizer size`) | design/params.tcl |
| device table at the new sizes | `make devices` | data/devices.json |
| netlists, layouts, predictions | `make netlist layout predict` | netlist/, benches/, build/mag/, build/gds/, design/predicted.csv |
| sign-off | `signoff run signoff/column.toml` | build/signoff/column/ |
| worst corners | `pixel-sizer worst` | the worst point of each row beside its prediction |

`make` alone runs the sizer and then netlists, draws and predicts the default design. The sizer leaves an unchanged parameter file untouched, so a second `make` rebuilds nothing. `pixel-sizer predict` stops and names every size or bias of design/params.tcl that differs from the one data/devices.json was extracted at (MR, M2, M3, vreset, vcol and the conveyor's values), so run `make devices` after every sizing that changes one of them and commit both files.

To try targets without touching the committed design, give the sizer another targets file and an output folder, then netlist and draw the candidate from its own parameter file:

```
pixel-sizer size --targets my_targets.toml --output build/size
make netlist layout PARAMS=build/size/params.tcl OUT=build/size
```

The candidate's predictions need a device table at its sizes. `pixel-sizer extract --params build/size/params.tcl --output build/size/devices.json` writes one, and `pixel-sizer predict --params build/size/params.tcl --devices build/size/devices.json --output build/size/predicted.csv` predicts from it. `pixel-sizer predict --params build/size/params.tcl` with the committed table stops and names this extract command, with its output beside the candidate's parameter file, never data/devices.json.

## Targets

design/targets.toml holds the targets of the requirements, the pitch and optional goals. A value outside its range, an unknown name or a missing one stops the sizer and names the field.

| Target | Default | Range | Meaning |
|---|---|---|---|
| fullscale_current_ua | 1.0 | 0.5 to 2.0 | pixel current at Vpix = 0 V at tt 27 C, uA |
| vcol | 3.0 | 2.8 to 3.1 | column voltage that the conveyor holds at VREF, V |
| integration_range_v | 1.6 | 1.6 to 2.1 | integration range below the reset level, V |
| c_col_pf | 1.0 | 0.01 to 2.0 | column-line capacitance, pF; the X pole of step 6 is placed with the larger of this and 1 pF, and step 8 also holds the overshoot at this load |
| pitch_um | 15.0 | 5.0 to 15.0 | pixel pitch in both directions, um |

A goal in the `[goals]` table tightens its own row and never loosens it. The sizer takes the tighter of the goal and the specification's limit, less the row's margin.

| Goal | Row |
|---|---|
| fpn_pct | fpn |
| linearity_pct | linearity |

The reset level is the sizer's choice, not a target.

## Procedure

Each row is sized at its worst predicted corner to its limit less a margin. The margin is the largest departure of the look-up table's prediction from a sign-off measurement of that row at any corner, plus 5 points, and each entry of the margins table (MARGINS in pixel_sizer/sizing.py) names the run that measured it.

| Step | Chooses | How |
|---|---|---|
| 1 | MR | the kit's least W and L, because charge injection, overlap feedthrough and leakage all grow with its size |
| 2 | vreset | the least level, on a 1 mV grid, that leaves the integration range below it after the reset loss and the dark signal of the row's own 1 us window at the worst corner, with the margin on that loss; refused above 2.1 V or where MR cannot pass it (RST at VDD less VtN at Vsb = vreset) |
| 3 | M2 and M3 width, M2 length | M2's length from the full-scale target at tt with M3 in series (a root search on the exact transfer); the least width that meets the FPN target at the worst corner, with Avt and dI/dVt at the device's own size; the strip's length budget must hold M2 and M3 |
| 4 | M3 length | the shortest device, because a longer M3 only adds drop; its predicted linearity must meet the target |
| 5 | D1 | the largest rectangle that the pitch leaves beside the strip, on a 5 nm grid |
| 6 | IBIAS unit, tail, sink and standing units | for each unit current of 0.1 to 0.5 uA, the fewest tail units that keep the first cut's 0.5 uA tail, the fewest sink units that put the Miller zero at least 4 times above the crossover, and the fewest standing units (from a floor that step 8 may raise) that put MF's X pole at least 5 times above the crossover with 1 pF at the least pixel current (0.14 uA, design review R24), at every corner; of these, the unit current with the least worst-corner quiescent current inside its target |
| 7 | the units' sizes, the input pair and its load, the second stage, MF | see Step 7 below: the units long enough for their output resistance; the pair and load of least gate area that meet the column FPN target at every corner with the pair's headroom at vcol = VDD - 0.2 V; the drive at the load's length and the least width that keeps that headroom on its side; MF by gm/ID at the shortest length; every length and width inside the floorplan that layout/conveyor.tcl draws in the 15 um column |
| 8 | MIM units of the Miller capacitor | the fewest units that hold the predicted overshoot within its target at 10 fF, 1 pF and the targets' c_col, and the predicted settling time at 1 pF within its target, at every corner; when no count holds both, steps 6 to 8 run again with one standing unit more, until the settling time is held or the bank or the quiescent budget stops it, and the sizer keeps the least settling time it reached and says so |
| 9 | checks | the candidate's own netlists, written from build/size/candidate1/params.tcl, run in ngspice on one thread each, in HSPICE mode as signoff runs it, and in parallel, each corner with its process, temperature and resistor and capacitor corner as signoff sets them: transfer, quiescent and rin at tt, step with 1 pF at the corner of the worst predicted overshoot with 1 pF, settle with 1 pF at the corner of the worst predicted settling time, and, where the targets' c_col is above 1 pF, step once more with that load at the corner of its own worst predicted overshoot |

Steps 2 to 5 repeat until the sizes settle, because the pixel capacitance ties them together (two passes for the default targets). Widths and lengths are snapped to the 10 nm grid that the layout generators accept. The sizer then checks that every corner's full-scale current lies inside 0.5 to 2 uA with the margin, and that M2 stays in triode at the reset level at every corner. Steps 6, 7 and 8 repeat in the same way, because the crossover moves with the Miller capacitor and the pair's gm, the X pole with the standing current and MF, and the drive's width with the sink current. Within one sizing the drive and MF never narrow from one pass to the next: the sink count and the drive's width, and the standing count and MF's width, otherwise move each other round a cycle of two passes (seen on target set A before this rule).

Step 9 judges each measured row against its limit in the specification. The step run at the targets' own column load is no point of the stability row, which names 10 fF and 1 pF, but it is judged against that row's 10 % as well, because step 8 holds the overshoot at that load (a 1.5 pF column overshoots more than a 1 pF one at the same corner). A row that misses has its margin set to its measured departure from the look-up prediction plus 5 points, and steps 1 to 8 run once more on a second candidate in build/size/candidate2/. A second miss stops the sizer with the row, its corner and the better of the two figures, and design/params.tcl is left as it was, as it is when an ngspice run fails. `pixel-sizer size --no-checks` skips step 9, and `--jobs` sets how many of its runs go at once (4 unless given).

Each step prints its choice and the figure that set it, and step 9 also prints one line as each ngspice run starts and ends (left out here). For the default targets, `pixel-sizer size --jobs 2` on the commit that added step 7 prints (the design was already sized, so the file is kept):

```
pixel-sizer: step 1: MR = 0.42 x 0.5 um, the kit minimum
pixel-sizer: pass 1
pixel-sizer: step 2: vreset = 1.618 V: the 1.6 V range plus the reset loss and 1 us of dark signal, 15.79 mV at sf_hot, with a 12.3 % margin
pixel-sizer: step 3: M2 and M3 W = 0.42 um, M2 L = 8.37 um: 1.000 uA at tt for the 1.0 uA target; FPN 0.393 % at sf_cold against 1.221 %; strip 8.87 of 11.255 um
pixel-sizer: step 4: M3 L = 0.50 um, the shortest: linearity 0.545 % at sf_cold against 1.986 %
pixel-sizer: step 5: D1 = 13.060 x 13.130 um: C_pix 150.3 fF, 1.066 uV per electron, saturation 1507 ke, kT/C 166 uV rms, dark current 360.9 fA at tt, dark saturation 2.05 ms at the hot corners
pixel-sizer: pass 2
pixel-sizer: step 2: vreset = 1.618 V: the 1.6 V range plus the reset loss and 1 us of dark signal, 15.73 mV at sf_hot, with a 12.3 % margin
pixel-sizer: step 3: M2 and M3 W = 0.42 um, M2 L = 8.37 um: 1.000 uA at tt for the 1.0 uA target; FPN 0.393 % at sf_cold against 1.221 %; strip 8.87 of 11.255 um
pixel-sizer: step 4: M3 L = 0.50 um, the shortest: linearity 0.545 % at sf_cold against 1.986 %
pixel-sizer: step 5: D1 = 13.060 x 13.130 um: C_pix 150.3 fF, 1.066 uV per electron, saturation 1507 ke, kT/C 166 uV rms, dark current 360.9 fA at tt, dark saturation 2.05 ms at the hot corners
pixel-sizer: step 6: IBIAS unit 0.25 uA, 2 tail, 6 sink and 2 standing units: Iq 3.025 uA at sf_hot against 4.638 uA
pixel-sizer: step 7: units 1 x 1.5 um (nfet) and 2.48 x 1.5 um (pfet), nearest their bounds at tail 2.9 % at sf_hot (tail and sink current error within 5 %, standing gds within 10 % of MF's gm)
pixel-sizer: step 7: pair 16 x 2 um, load 32 x 1 um (128 um2 of gate): column FPN 0.0120 at ss_hot against 0.0120
pixel-sizer: step 7: drive 8 x 1 um, MF 10 x 0.5 um, 88 % of its gm/ID kept at full scale against 90 %: the pair's headroom at vcol = 3.10 V is 12 mV over its need at sf_cold
pixel-sizer: step 8: Miller capacitor of 4 MIM units: overshoot 4.66 % at sf_cold with 1 pF against 5.96 %; settling 1.787 us at ss_hot with 1 pF against 1.217 us, missed
pixel-sizer: step 6: IBIAS unit 0.25 uA, 2 tail, 6 sink and 2 standing units: Iq 3.043 uA at sf_hot against 4.638 uA
pixel-sizer: step 7: units 1 x 1.5 um (nfet) and 2.48 x 1.5 um (pfet), nearest their bounds at tail 2.9 % at sf_hot (tail and sink current error within 5 %, standing gds within 10 % of MF's gm)
pixel-sizer: step 7: pair 16 x 2 um, load 32 x 1 um (128 um2 of gate): column FPN 0.0120 at ss_hot against 0.0120
pixel-sizer: step 7: drive 8 x 1 um, MF 10 x 0.5 um, 88 % of its gm/ID kept at full scale against 90 %: the pair's headroom at vcol = 3.10 V is 12 mV over its need at sf_cold
pixel-sizer: step 8: Miller capacitor of 4 MIM units: overshoot 4.66 % at sf_cold with 1 pF against 5.96 %; settling 1.787 us at ss_hot with 1 pF against 1.217 us, missed
pixel-sizer: step 6: IBIAS unit 0.25 uA, 2 tail, 6 sink and 3 standing units: Iq 3.282 uA at sf_hot against 4.638 uA
pixel-sizer: step 7: units 1 x 1.5 um (nfet) and 2.48 x 1.5 um (pfet), nearest their bounds at tail 2.9 % at sf_hot (tail and sink current error within 5 %, standing gds within 10 % of MF's gm)
pixel-sizer: step 7: pair 16 x 2 um, load 32 x 1 um (128 um2 of gate): column FPN 0.0120 at ss_hot against 0.0120
pixel-sizer: step 7: drive 8 x 1 um, MF 10 x 0.5 um, 89 % of its gm/ID kept at full scale against 90 %: the pair's headroom at vcol = 3.10 V is 12 mV over its need at sf_cold
pixel-sizer: step 8: Miller capacitor of 3 MIM units: overshoot 5.51 % at sf_cold with 1 pF against 5.96 %; settling 0.991 us at ss_hot with 1 pF against 1.217 us
pixel-sizer: step 6: IBIAS unit 0.25 uA, 2 tail, 6 sink and 3 standing units: Iq 3.282 uA at sf_hot against 4.638 uA
pixel-sizer: step 7: units 1 x 1.5 um (nfet) and 2.48 x 1.5 um (pfet), nearest their bounds at tail 2.9 % at sf_hot (tail and sink current error within 5 %, standing gds within 10 % of MF's gm)
pixel-sizer: step 7: pair 16 x 2 um, load 32 x 1 um (128 um2 of gate): column FPN 0.0120 at ss_hot against 0.0120
pixel-sizer: step 7: drive 8 x 1 um, MF 10 x 0.5 um, 89 % of its gm/ID kept at full scale against 90 %: the pair's headroom at vcol = 3.10 V is 12 mV over its need at sf_cold
pixel-sizer: step 8: Miller capacitor of 3 MIM units: overshoot 5.51 % at sf_cold with 1 pF against 5.96 %; settling 0.991 us at ss_hot with 1 pF against 1.217 us
pixel-sizer: step 9: candidate 1 in build/size/candidate1
pixel-sizer: step 9: linearity 0.67045 at tt, 27.59 % from the look-up prediction
pixel-sizer: step 9: fullscale_current 0.98115 at tt, 1.91 % from the look-up prediction
pixel-sizer: step 9: stability 7.608 at sf_cold ccol=1p, 27.59 % from the look-up prediction
pixel-sizer: step 9: settling 0.39463 at ss_hot, 151.00 % from the look-up prediction
pixel-sizer: step 9: conveyor_iq 3.341 at tt, 2.50 % from the look-up prediction
pixel-sizer: step 9: rin_ratio 0.00014024 at tt, 64.68 % from the look-up prediction
pixel-sizer: kept, unchanged, design/params.tcl
```

### Step 7

Step 7 sizes every device of the conveyor but the MIM unit (pixel_sizer/opamp.py). Each rule reads the look-up table at every corner, and the trial widths are 0.5, 1, 1.5, 2, 3, 4, 6, 8, 10, 12, 16, 24 and 32 um at the table's lengths.

| Devices | Rule |
|---|---|
| bias, tail and sink units (one nfet size) | the shortest length at which a tail or sink unit's current moves by at most 5 % between its diode's Vds and its own, at every corner, because they set the crossover and the Miller zero; the width at gm/ID = 13.3 S/A at tt, and never under 1 um |
| standing units and their diode (one pfet size) | the shortest length, no shorter than the bias units', at which the standing units' output conductance is at most 10 % of MF's gm at the least pixel current, at every corner, so that MF sets X's pole; the width at gm/ID = 2 / (0.2 V - 0.05 V) = 13.3 S/A at tt, which keeps their Vsd of VDD - vcol saturated with vcol at its top, and never under 1 um. A current bound does not serve here: at vcol 3.05 V the units sit so near saturation that their current moves by 11 to 12 % at every length (target set A) |
| input pair and mirror load | of the trial widths and the lengths that the floorplan holds, the least gate area whose predicted column FPN (below) meets 0.015 less its margin at every corner, with the pair's Vds at least 2 / (gm/ID) + 0.1 V above saturation on the mirror's side at vcol = VDD - 0.2 V at every corner (design review R1, with VtN at the pair's own source-bulk voltage from the table's VtN against Vsb). When no trial meets the target, the least worst-corner FPN of the widest trials is kept and the sizer says so |
| second stage MD | the load's length, so that OUT1 tracks the mirror over the corners, and the least trial width whose Vsg at the sink current keeps the same pair headroom on the OUT1 side |
| MF | the table's shortest length, 0.5 um, for the least capacitance at X, and the least trial width whose gm/ID at the greatest full-scale current (with the standing current) keeps 90 % of its value at the least pixel current at every corner, so MF stays near weak inversion over the whole range; the widest that the column holds when none does |

The 1 um floor on the units' width has two reasons, both seen on a sizing without it, which gave 0.42 x 1 um bias units and 1.46 x 1 um standing units: the look-up table holds every device at W = 4 um, and at 0.42 um the leg current departed 6.0 % from the device table (tests/test_column.py holds currents within 5 %); and the conveyor's noise at full scale rose to 27.5 mV at tt on the schematic against 22.1 mV for the first cut's units, while the noise prediction, which counts thermal noise only, stayed near 17 mV. The look-up table holds gm/ID at Vsb = 0, so the pair's gm, whose source sits at the tail, is scaled by n(0) / n(Vsb) with n = 1 + dVtN/dVsb from the table; without it the pair's gm read 16 % below the device table at these sizes.

The floorplan is the conveyor generator's own arithmetic: a device of n fingers spans n L + (n + 1) cv_sd across the column, the n-well row holds the drive, the mirror load and the standing diode between cv_px0 of each edge, the pair sits under the mirror with its X gate one trunk left of the mirror's drain, the OUT1, GATE, PBIAS and IBIAS trunks keep a trunk pitch, and MF, turned, reaches cv_mf_reach + cv_mf_w right of the GATE trunk. The figures live in design/layout.tcl, which layout/conveyor.tcl also reads, and the generator stops when a device it draws spans other than the floorplan says (cv_sd) or MF reaches elsewhere (cv_mf_reach), so the two cannot drift apart. The widths along the column's height are free: the cell grows taller where the devices need it.

The column offset is the op-amp's input offset, which moves X and so the pixel's current by its slope against the column voltage. The prediction (predict.column_fpn) takes Avt of the pair and of the load at their own sizes (held at the mismatch grid's edge beyond it: over the grid Avt stays within the scatter of its draws, 11.6 to 13.5 mV um for the pfet and 7.7 to 8.9 mV um for the nfet), the load's share carried to the input by gm_load / gm_pair, times the full-scale current's slope, and the pixel's own FPN beside it as an independent part. The column_fpn margin, 20.17 %, is the prediction's largest departure from a sign-off measurement (15.17 % on the settling fixture's run, 8.54 % on the first cut; it reads high both times) plus 5 points.

For the default targets step 7 chose a 16 x 2 um pair and a 32 x 1 um load, whose worst predicted column FPN is 0.0120 at ss 85 C against the target of 0.0120 (0.015 less the 20.17 % margin). The 40-sample fpn testbench measures 0.0115 at tt on the schematic (tests/test_prediction.py, against 0.0120 predicted at tt) and 0.0097 on the extracted cells in the sign-off below, against 0.035 for the first cut's 1 x 4 um pair and 1 x 2 um load. The pair and load fit the 15 um column at these lengths: the conveyor's transistors now reach y = 63.8 um (20.4 um with the first cut's devices), inside the 88.745 um that the three MIM units set, so the cell is 15 x 88.745 um (`make layout` prints both). The first attempt met the target, so no longer column cell or offset-insensitive biasing was tried.

The conveyor's devices at the sized design, from the look-up table at tt at their own sizes and biases (`python3 scripts/gmid_table.py`, which prints this table; a drain voltage above the table's 1.65 V takes the table's value at 1.65 V, so the tail and sink units show the same gds):

| Device | Type | W (um) | L (um) | Units | Id (uA) | gm/ID (S/A) | gm (uS) | gds (nS) | Vgs (V) |
|---|---|---|---|---|---|---|---|---|---|
| MB, bias diode | nfet | 1 | 1.5 | 1 | 0.250 | 15.3 | 3.83 | 9.42 | 0.850 |
| MT, tail unit | nfet | 1 | 1.5 | 2 | 0.255 | 15.3 | 3.91 | 4.90 | 0.850 |
| MK, sink unit | nfet | 1 | 1.5 | 6 | 0.255 | 15.3 | 3.91 | 4.90 | 0.850 |
| input pair, each | nfet | 16 | 2 | 2 | 0.255 | 20.2 | 5.16 | 13.94 | 0.709 |
| ML, mirror load, each | pfet | 32 | 1 | 2 | 0.255 | 20.0 | 5.09 | 36.25 | 0.882 |
| MD, second stage | pfet | 8 | 1 | 1 | 1.532 | 15.2 | 23.26 | 148.65 | 1.055 |
| MF at 0.14 uA of pixel current | pfet | 10 | 0.5 | 1 | 0.849 | 17.9 | 15.20 | 439.56 | 0.878 |
| MG, leg into the standing diode | nfet | 1 | 1.5 | 1 | 0.255 | 15.3 | 3.91 | 4.90 | 0.850 |
| MP, standing diode | pfet | 2.48 | 1.5 | 1 | 0.255 | 15.0 | 3.84 | 21.50 | 1.049 |
| MS, standing unit | pfet | 2.48 | 1.5 | 3 | 0.236 | 15.2 | 3.59 | 38.24 | 1.049 |
| MF at 1 uA of pixel current | pfet | 10 | 0.5 | 1 | 1.709 | 16.7 | 28.58 | 823.65 | 0.918 |

### Margins

The margins were measured on the sign-off of the first-cut design (commit 4f94662, SIGNOFF PASS), whose parameter file and spec/values.csv are kept in tests/fixtures/sizing/. tests/test_sizing.py recomputes each departure from those files and checks the table against it.

| Row | Largest departure | Where | Margin |
|---|---|---|---|
| fullscale_current | 1.93 % | ss -20 C | 6.93 % of the limit |
| integration_range | 7.33 % of the reset loss | sf 85 C | 12.33 % of the reset loss |
| fpn | 13.59 % | tt, sigma of 40 samples | 18.59 % of the limit |
| linearity | 28.81 % | ss -20 C | 33.81 % of the limit |
| conveyor_iq | 2.25 % | ff 85 C | 7.25 % of the limit |
| rin_ratio | 0.57 % | sf 85 C | 5.57 % of the limit |
| stability | 35.43 % | fs 85 C with 1 pF | 40.43 % of the limit |
| settling | 34.17 % | ff -20 C | 39.17 % of the limit |
| column_fpn | 15.17 % | tt, sigma/mean of 40 samples | 20.17 % of the limit |

The first cut had no settle testbench, so the settling margin was measured on the sign-off of the design of commit 4446da4 (`signoff run signoff/column.toml --only spec` after `make layout`, spec passed), whose parameter file and spec/values.csv are kept in tests/fixtures/settling/. The look-up prediction reads 15 to 34 % above the measured settling time at every corner there, on the safe side of a maximum. The column_fpn margin comes from the same run, where its prediction departs further (15.17 %) than on the first cut (8.54 %), and tests/test_sizing.py checks both.

With this margin the settling target is 1.217 us. The design before step 7 predicted 1.267 us at ss 85 C, so step 8 could not have held the row for it; with step 7's devices the default targets meet it (1.174 us predicted at ss 85 C with three MIM units, which the overshoot needs: two give 6.43 % at sf -20 C against 5.96 %). On that design the prediction reads about 2.7 times the measurement (step 9: 0.430 us measured at ss 85 C), far on the safe side, and it is not smooth in the Miller capacitor: two MIM units predict 0.362 us, because the time at which a lightly damped response last leaves the 0.5 % band jumps by a ring when the damping changes. The margin is kept as measured, because it only ever tightens the row.

The table holds the departures as the look-up code measured them before step 7. Step 7 then scaled the pair's gm by its slope factor at its own source-bulk voltage, which moves the look-up's conveyor predictions: recomputed on the same fixtures the departures are now rin_ratio 0.42 %, stability 13.80 %, settling 10.47 % and column_fpn 7.09 % (the pixel rows do not move), all below the margins kept. On the sign-off of the committed design they are larger for stability (34.29 % at fs 85 C, inside its 40.43 % margin), fpn and column_fpn (20.52 % and 23.28 %, both reading high, the safe side) and settling (162 %, reading high). The margins are not renewed in this release, and tests/test_sizing.py::test_margins_cover_the_measured_departures fails and is marked as an expected failure, a listed miss on signoff/pending (tests:margins_renewal) with the reasons.

The stability departure is taken against the measurement, or against a tenth of the limit where the measurement lies below it, so that an overshoot of 0 % with 10 fF gives no division by zero.

The linearity departure is large because the look-up prediction holds the column line at vcol, while the testbench's column line moves with the pixel current through the conveyor's input resistance. The same departures on the sign-off of the pixel sized alone (a clean clone of commit cc33168, SIGNOFF PASS) are 1.91 %, 11.06 %, 20.41 % and 31.65 %. The FPN estimate there reads 20 % above the measurement, on the safe side.

## Full-scale window

A full-scale target at tt meets the 0.5 to 2 uA row at every corner only inside a window, because the corners spread the current from about 0.75 to 1.33 times its tt value. At low targets the strip's length budget also bounds it, because M2 must grow longer. `pixel-sizer size --window` prints the window for the targets' vcol and writes nothing. On commit cc33168 with the default targets, and with vcol changed in a copy of design/targets.toml for the table:

```
pixel-sizer: full-scale window at vcol = 3.0 V: 0.789 to 1.416 uA at tt
pixel-sizer: low edge: the strip's length budget: M2 = 0.42 x 10.76 um beside M3's 0.5 um at pitch_um = 15.0
pixel-sizer: high edge: ff_cold reaches 1.861 uA, the row's 2 uA less its 6.9 % margin
```

| vcol (V) | Window at tt (uA) | Low edge |
|---|---|---|
| 2.8 | 1.257 to 1.405 | strip |
| 2.9 | 1.029 to 1.406 | strip |
| 3.0 | 0.789 to 1.416 | strip |
| 3.1 | 0.711 to 1.436 | ss 85 C |

The high edge is ff -20 C at every vcol. A target outside the window stops the sizer with the corner or the strip that it misses.

## Target sets through sign-off

The default targets, target sets A and B and a set C at the top of the vcol range with a small column (tests/cases/sizing/set_a.toml, set_b.toml and set_c.toml) were each sized, drawn and run through the whole `signoff run signoff/column.toml` in a clone of commit 4ea41b9, not in CI. In each clone the set's targets file became design/targets.toml, then `make size` (with step 9), `make devices`, `make netlist layout predict veriloga lef` and `signoff run signoff/column.toml` ran, and `pixel-sizer worst` wrote the report. In the default design's clone the sizing and the device extraction left every committed file as it was. drc, lvs, pex, lef and rebuilt pass for the pixel, the tile and the conveyor in all four, and every binding row of the specification is met at all 11 corners on the extracted cells.

| Set | fullscale_current_ua | vcol (V) | c_col_pf |
|---|---|---|---|
| Default | 1.0 | 3.0 | 1.0 |
| A | 0.8 | 3.05 | 1.0 |
| B | 1.3 | 2.95 | 2.0 |
| C | 0.9 | 3.1 | 0.5 |

The worst corners, each measured figure with the tool's prediction from the re-extracted device table in parentheses:

| Row | Default | Set A | Set B | Set C | Limit |
|---|---|---|---|---|---|
| linearity | 0.777 % (0.545), sf -20 C | 0.760 % (0.521), sf -20 C | 0.813 % (0.587), sf -20 C | 0.865 % (0.585), sf -20 C | at most 3 % |
| integration_range | 1.6013 V (1.6031), sf 85 C | 1.6014 V (1.6031), sf 85 C | 1.6012 V (1.6029), sf 85 C | 1.6020 V (1.6037), sf 85 C | at least 1.6 V |
| fullscale_current | 0.751 (ss 85 C) to 1.309 uA (ff -20 C) | 0.603 to 1.052 uA | 0.973 to 1.692 uA | 0.682 to 1.178 uA | 0.5 to 2 uA |
| conveyor_iq | 3.381 uA (3.380), ff 85 C | 3.643 uA (3.641), ff 85 C | 4.642 uA (4.642), ff 85 C | 4.372 uA (4.371), ff 85 C | at most 5 uA |
| rin_ratio | 2.36e-4 (2.52e-4), ff 85 C | 2.45e-4 (1.71e-4), ss 85 C | 1.12e-4 (1.22e-4), ff 85 C | 1.58e-4 (1.20e-4), sf 85 C | at most 0.25 |
| fpn, sigma of 40 samples at tt | 0.304 % (0.382) | 0.327 % (0.369) | 0.313 % (0.407) | 0.342 % (0.424) | at most 1.5 % |
| stability, 1 pF, sf -20 C | 7.43 % (5.84) | 7.28 % (5.79) | 2.87 % (2.13) | 7.29 % (4.82) | at most 10 % |
| stability, 10 fF | 0 % | 0 % | 0 % | 0.17 % (sf -20 C) | at most 10 % |
| settling (stretch) | 0.465 us (0.767), fs 85 C | 0.489 us (0.835), fs 85 C | 0.984 us (1.158), ss 85 C | 0.591 us (0.498), sf 85 C | at most 2 us |
| column_fpn (stretch), 40 samples at tt | 0.0097 (0.0120) | 0.0108 (0.0117) | 0.0102 (0.0119) | 0.0120 (0.0124) | at most 0.015 |
| temporal_noise (stretch), ss 85 C | 20.6 mV (20.7), missed | 26.9 mV (27.5), missed | 29.8 mV (30.6), missed | 36.3 mV (36.7), missed | at most 6 mV |
| dynamic_range (stretch), best, ff -20 C | 47.1 dB, missed | 44.2 dB, missed | 43.1 dB, missed | 41.2 dB, missed | at least 60 dB |

| Set | vreset (V) | M2 (um) | Conveyor | Cell |
|---|---|---|---|---|
| Default | 1.618 | 0.42 x 8.37 | pair 16 x 2, load 32 x 1, drive 8 x 1, MF 10 x 0.5, units 1 x 1.5 and 2.48 x 1.5 um; 2 tail, 6 sink, 3 standing and 3 MIM units | 15 x 88.745 um |
| A | 1.618 | 0.42 x 8.84 | pair 10 x 4, load 32 x 2, drive 12 x 2, MF 10 x 0.5, units 1 x 1.5 and 2.48 x 1.5 um; 2 tail, 7 sink, 3 standing and 3 MIM units | 15 x 88.745 um |
| B | 1.618 | 0.42 x 7.39 | pair 10 x 1.5, load 32 x 1, drive 8 x 1, MF 10 x 0.5, units 1 x 1.5 and 2.48 x 1.5 um; 2 tail, 6 sink, 8 standing and 4 MIM units | 15 x 117.845 um |
| C | 1.619 | 0.42 x 6.26 | pair 32 x 4, load 32 x 2, drive 16 x 2, MF 10 x 0.5, units 1 x 1.5 and 2.48 x 1.5 um; 2 tail, 7 sink, 6 standing and 2 MIM units | 15 x 83.385 um |

Set B's column of 2 pF lies outside the stability row's two loads, so step 9 ran the step testbench at 2 pF as well: 6.23 % at sf -20 C against 4.83 % predicted. For set B the sizer could not hold the settling time with the look-up prediction (1.347 us at ss 85 C against its 1.217 us target with all eight standing units, and it says so), while the sign-off measures 0.984 us against the 2 us limit: the prediction reads high (signoff/pending, tests:settling_at_1p). For set C the sizer's column FPN missed its target of 0.0120 (the 0.015 limit less its margin) with the least that the pair and load trials reach (0.0128 predicted at sf 85 C), and the sign-off measures 0.0120 against the 0.015 stretch limit. Set C's overshoot with 1 pF departs 34 % from the prediction, on the unsafe side, inside the stability row's 40.43 % margin (the accuracy of this estimate is the next issue's work, signoff/pending, tests:overshoot_review_estimate).

The faults: every patch changes a generator or a formula, so the same list of eleven applies to every copy, and all eleven are caught on each of the four designs. The runs ended SIGNOFF FAIL only on the pending row of lookup_length_shifted, which was still listed in that commit and under which nothing failed any more; the row was then removed. m2_length_halved is caught by tests/test_prediction.py::test_full_scale_current, because on set A the halved M2 stays inside the 2 uA limit (Faults in the README).

## Target sets on the schematic, before step 7

Two target sets apart from the default were sized, netlisted and simulated on the schematic, to see how the look-up predictions hold away from the default design. The figures of this section were made before step 7, with the first cut's conveyor devices. Their targets files are tests/cases/sizing/set_a.toml and set_b.toml, copies of design/targets.toml with these changes:

| Set | fullscale_current_ua | vcol (V) | c_col_pf | Window at tt (uA) |
|---|---|---|---|---|
| A | 0.8 | 3.05 | 1.0 | 0.711 to 1.425 |
| B | 1.3 | 2.95 | 2.0 | 0.911 to 1.411 |

Both sets pass step 9 with the first candidate. They share MR, the reset level, M3 and the photodiode. Set B's 2 pF column needs a fourth standing unit for the X pole and a third MIM unit for the overshoot at 2 pF:

| Set | vreset (V) | M2 (um) | Conveyor | Worst predicted overshoot (step 8) |
|---|---|---|---|---|
| A | 1.618 | 0.42 x 8.84 | IBIAS unit 0.25 uA, 2 tail, 5 sink and 3 standing units, 2 MIM units | 4.11 % at sf -20 C with 1 pF |
| B | 1.618 | 0.42 x 7.39 | IBIAS unit 0.25 uA, 2 tail, 5 sink and 4 standing units, 3 MIM units | 5.35 % at sf -20 C with 2 pF |

Set A's figures were made on commit 41b5293 and set B's on commit b8673c3 with its c_col_pf at 2 pF, with these commands, run from the project's root with set B's files and folders in place of set A's:

```
python3 -m pixel_sizer.cli size --targets tests/cases/sizing/set_a.toml --output build/sets/A --jobs 2
make netlist PARAMS=build/sets/A/params.tcl OUT=build/sets/A
signoff sim signoff/column.toml BENCH --schematic --corner CORNERS -j 2 -D netlists=build/sets/A/netlist -D benches=build/sets/A/benches --out build/sets/A/sim/BENCH
```

Each bench was run at tt and at sf -20 C, the corner of the worst predicted overshoot and linearity of both sets. For set A, transfer was also run at ss 85 C and ff -20 C, the predicted edges of the full-scale current, quiescent at ff 85 C and sf 85 C, and rin at sf 85 C, the worst predicted corner of its ratio. Set B's step bench was also run with 2 pF, with ccol=2p in a copy of its benches/step.spice run through `pixel_sizer.spice.run_deck` with the set's parameters. The prediction is the sizer's own look-up figure for the same line (`tool_figure` of pixel_sizer.sizing, which step 9 also prints) at the set's params.tcl with data/lookup.json. The departure is the difference in % of the measurement.

| Row | Bench | Corner | A predicted | A measured | A departure | B predicted | B measured | B departure |
|---|---|---|---|---|---|---|---|---|
| fullscale_current (uA) | transfer | tt | 0.800 | 0.786 | 1.9 % | 1.299 | 1.266 | 2.6 % |
| | | sf -20 C | 0.919 | 0.896 | 2.6 % | 1.486 | 1.436 | 3.4 % |
| | | ss 85 C | 0.602 | 0.596 | 1.0 % | not run | | |
| | | ff -20 C | 1.062 | 1.035 | 2.6 % | not run | | |
| linearity (%) | transfer | tt | 0.466 | 0.651 | 28.4 % | 0.517 | 0.709 | 27.1 % |
| | | sf -20 C | 0.522 | 0.795 | 34.4 % | 0.588 | 0.858 | 31.4 % |
| | | ss 85 C | 0.424 | 0.523 | 18.9 % | not run | | |
| | | ff -20 C | 0.516 | 0.774 | 33.4 % | not run | | |
| stability, 1 pF (%) | step | tt | 2.96 | 4.33 | 31.6 % | 1.01 | 1.93 | 47.7 % |
| | | sf -20 C | 4.11 | 5.56 | 26.2 % | 2.01 | 3.08 | 34.9 % |
| stability, 2 pF (%) | step | tt | | | | 4.21 | 5.32 | 21.0 % |
| | | sf -20 C | | | | 5.35 | 6.66 | 19.8 % |
| stability, 10 fF (%) | step | tt and sf -20 C | 0 | 0 | | 0 | 0 | |
| conveyor_iq (uA) | quiescent | tt | 2.934 | 3.046 | 3.7 % | 3.234 | 3.295 | 1.8 % |
| | | sf -20 C | 2.932 | 3.029 | 3.2 % | 3.219 | 3.273 | 1.7 % |
| | | ff 85 C | 2.943 | 3.074 | 4.3 % | not run | | |
| | | sf 85 C | 2.941 | 3.068 | 4.1 % | not run | | |
| rin_ratio | rin | tt | 4.05e-4 | 2.40e-4 | 68.5 % | 2.11e-4 | 1.45e-4 | 45.7 % |
| | | sf -20 C | 4.36e-4 | 2.44e-4 | 78.8 % | 2.21e-4 | 1.31e-4 | 69.1 % |
| | | sf 85 C | 6.68e-4 | 3.69e-4 | 81.3 % | not run | | |

Every measured figure meets its row of the specification, and set B's overshoot with its own 2 pF column stays under 10 %. The full-scale current, the quiescent current and the 1 pF overshoot of set A depart from the look-up by less than their margins (6.93, 7.25 and 40.43 %). The look-up reads low for the linearity, the overshoot and the quiescent current, and high for the full-scale current and rin_ratio. Three departures go past what the margins table shows, and you should keep them in mind when you size a set close to a limit:

- At sf -20 C the linearity look-up falls 34.4 % short of set A's schematic measurement, more than the row's 33.81 % margin. The margin was taken on extracted cells. Set A's own extracted cells (`make layout PARAMS=build/sets/A/params.tcl OUT=build/sets/A`, then the transfer command above without `--schematic` and with `-D layouts=build/sets/A`) read 0.760 % at sf -20 C and 0.626 % at tt, which the look-up falls 31.3 and 25.5 % short of, inside the margin. Step 9 runs transfer at tt only, so it never sees this corner. Both sets predict about 0.5 % against a target of 1.986 %, so their sizes are not affected.
- Set B's 1 pF overshoot at tt departs 47.7 % from the look-up, more than the 40.43 % margin, though at 1.93 % against a 10 % limit. The margin was taken where the overshoot is largest (fs 85 C on the first cut), and the relative error grows where the overshoot is small.
- The rin_ratio look-up reads 1.4 to 1.8 times the measurement, which is on the safe side of a maximum. The margins table takes this row's departure against a tenth of the 0.25 limit, where it is at most 1.2 %, because the measured ratio is about a thousand times below the limit. Set A's look-up at sf 85 C, 1.81 times the measurement, is close to the factor of 2 that a prediction must catch.

A third set, set B with its full-scale target 1 % above the 1.411 uA high edge (1.425 uA at vcol = 2.95 V), is refused with `fullscale_current_ua = 1.425 gives 1.880 uA at ff_cold, outside 0.5 to 2 uA less the 6.9 % margin (0.535 to 1.861 uA)`, and test_set_b_just_past_the_high_edge in tests/test_sizing.py repeats that case on every pytest run with the edge taken from the window.

## Refusals

The sizer stops with a message and leaves design/params.tcl as it was when:

- a target is outside its range, unknown or missing, or the targets file or the look-up table is missing or garbled;
- the full-scale target puts a corner outside 0.5 to 2 uA with the margin (the message names the corner and points at `--window`);
- M2 does not fit the strip's length budget, or the widest M2 that fits misses the FPN goal (the message names the pitch and the target);
- the integration range needs a reset level above 2.1 V, or one that MR cannot pass at some corner;
- the specification names a corner that the look-up table does not hold;
- no bias unit keeps the worst-corner quiescent current within its target with the X pole and the Miller zero placed, or the most MIM units that the layout holds miss the overshoot target;
- step 7 finds no length of the table that holds a bank of units within its bound, no pair and load, or no drive width, that keeps the pair's headroom at vcol = VDD - 0.2 V, no MF width that fits the column, or no lengths that the conveyor's floorplan holds; or steps 6 to 8 do not settle in 8 passes;
- an ngspice run of step 9 fails, or a row misses in step 9 a second time;
- the working directory is not the project's root (the message names it);
- `--output` names a file, or a path through one, where a folder must be;
- `--jobs` is below 1, which is refused before any sizing.

## Look-up table

data/lookup.json is written by `make lookup` (`pixel-sizer lookup --corners all`) and committed. It holds, for pfet_g5v0d10v5 and nfet_g5v0d10v5 at each of the 11 corners:

| Part | Grid |
|---|---|
| ID, GM, GMB, GDS and CGG per um of width, magnitudes, indexed [L][VGS][VDS] as in the gm/ID starter kit | W = 4 um, L from 0.5 to 20.2 um (11 points), VGS 0 to 3.3 V in 0.1 V steps, VDS 0.05, 0.3, 0.8 and 1.65 V, Vsb = 0 |
| pfet triode fit (VtP, mu0, theta, Cox) as the device table fits M2 | W 0.42 to 1.5 um, L 0.5 to 20.2 um |
| VtN against Vsb, MR's overlap capacitance and leak, the photodiode's dark current and junction capacitance | reset level 1.4 to 2.2 V |
| from tt_mm, mean threshold and Avt; for the pfet also the current and dI/dVt | pfet W 0.42 to 1.5 um and L 0.5 to 20 um, Vsd 0.01 to 0.4 V; nfet W 0.42 to 4 um, L 0.5 to 8 um |

An accessor asked for a point outside its grid stops and names the quantity and the range. The triode fit is interpolated in 1 / (mu0 Cox) and theta / (mu0 Cox), in which the predicted current is linear. Rebuild the table after the kit or pixel_sizer/lookup.py changes. tests/test_lookup.py extracts tt again on every run and compares it with the committed table.

tests/test_lookup_interpolation.py holds the interpolation itself against one ngspice operating-point run at tt (tests/cases/lookup_points.spice): both devices at W = 4 um and L = 0.6, 2.5 and 10 um, in saturation (Vgs 1.25 V, Vds 1.2 V) and in triode (Vgs 2.45 V, Vds 0.15 V), and the pfet's triode fit at three sizes between its grid points at Vsg 3.3 and 1.68 V and Vsd 0.28 V, with ID, gm and gds each within 5 %. The gm/ID accessor interpolates the logarithm by a monotone cubic in Vgs and Vds, with Vds on a log scale, because linear steps read about 30 % low in triode between the 0.05 and 0.3 V drain points. The pfet's gds in saturation reads 9.4 % low at 0.6 um and 5.5 % low at 2.5 um, because the grid's lengths and drain points lie too far apart for it, and both points are listed misses (signoff/pending, tests:lookup_gds_saturation). The conveyor's stages (pixel_sizer/stages.py) still read the table linearly in Vds at its own lengths, and that part is not covered by this test.

At the sized design, the look-up prediction at tt agrees with the one from the re-extracted device table within 5 % for currents, capacitances and voltages, 17 % for FPN and 0.05 points for linearity (tests/test_sizing.py).

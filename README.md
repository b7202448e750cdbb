# rim-pixel-sizer

rim-pixel-sizer holds the column of a current-mode event-driven imager on sky130A: a 4x4 tile of linear current-mode pixels, each a photodiode read by a pMOS transistor in triode, and the column current conveyor (CCII+) that holds the column line at a fixed voltage and copies the pixel current. Every device is a 3.3 V thick-oxide device (nfet_g5v0d10v5, pfet_g5v0d10v5, diode_pw2nd_05v5). The design follows "Linear Current-Mode Active Pixel Sensor" (IEEE Journal of Solid-State Circuits, November 2007). A Python sizing tool, `pixel-sizer`, sizes the pixel and the whole conveyor (its bias, unit counts, the op-amp's and MF's devices by gm/ID, the input pair and load for the column offset, and the Miller capacitor) from the targets in design/targets.toml, checks the candidate in ngspice and writes design/params.tcl (Sizing guide).

## Set-up

You need two commands on a fresh machine:

| Command | What it does |
|---|---|
| `make` | sizes the default design from design/targets.toml into design/params.tcl, netlists the schematics and testbenches with xschem, generates the Magic layouts into build/, and writes design/predicted.csv from the committed device table; each step prints the file it writes |
| `make test` | netlists and draws the committed design, runs pytest, then runs `signoff run signoff/column.toml` on what it has just built |

Both need `PDK_ROOT` set to the folder that holds the sky130A kit, and stop with a message that names it when it is not set. Both first install the Python package editable with its pinned dependencies (`python3 -m pip install -e ".[test]"`), so the `pixel-sizer` command runs this checkout's modules and an edit needs no new install. The install runs again only when pyproject.toml changes, through the stamp file build/python.stamp. A copy of the package installed earlier elsewhere on Python's path takes precedence over the editable install, and tests/test_setup.py fails when the command runs any code but this checkout's. `.ci/run` installs the apt packages and then calls `make test`. It works with an empty HOME.

## Tools

The project needs these tools on the PATH, with the sky130A PDK under `$PDK_ROOT`:

| Tool | Use |
|---|---|
| xschem | schematics, symbols and testbenches |
| ngspice | simulation, one thread a run |
| Magic | layout generation, DRC and extraction |
| Netgen | LVS |
| KLayout | the kit's DRC deck, and its Python module (the klayout package from PyPI, pinned in pyproject.toml) for the guard-ring check |
| OpenVAF | compiles the Verilog-A column model (OpenVAF-reloaded at /usr/local/bin/openvaf, whose `openvaf --version` prints 'unknown') |
| signoff | the project's sign-off |

`signoff` is the sign-off of this project. It runs the kit's DRC and LVS, extracts parasitics, runs the testbenches on the extracted netlists at every corner of the specification, and holds each figure against signoff/column.limits.toml. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failing item on signoff/pending, which is the one list of what is not built or not met yet.

Every simulation uses the kit's combined model set, `libs.tech/combined/sky130.lib.spice`. The device table, the tests, the hand calculation and signoff all load it. The kit's other set in `libs.tech/ngspice` is run only as a corner crossing.

## Design flow

| Step | Command | Reads | Writes |
|---|---|---|---|
| size | `make size` | design/targets.toml, data/lookup.json, design/layout.tcl, signoff/column.limits.toml | design/params.tcl, and the checked candidates in build/size/ |
| netlist | `make netlist` | xschem/*.sch, design/params.tcl, design/layout.tcl | netlist/*.spice, benches/*.spice |
| layout | `make layout` | layout/*.tcl, design/params.tcl, design/layout.tcl | build/mag/*.mag, build/gds/*.gds |
| candidate | `make netlist layout PARAMS=FILE OUT=DIR` | xschem/*.sch, layout/*.tcl, FILE, design/layout.tcl | DIR/netlist/, DIR/benches/, DIR/mag/, DIR/gds/ |
| guard ring | `make guard-ring` | build/gds/conveyor.gds | nothing; prints the ring it found or the fault |
| predict | `make predict` | design/params.tcl, design/layout.tcl, data/devices.json | design/predicted.csv |
| device table | `make devices` | the PDK, design/params.tcl | data/devices.json |
| look-up table | `make lookup` | the PDK | data/lookup.json |
| LEF | `make lef` | build/mag/pixel_tile.mag, build/mag/conveyor.mag | build/lef/*.lef, copied into lef/ (committed) |
| column model | `make veriloga` | veriloga/column.va, design/params.tcl, design/layout.tcl, data/devices.json | veriloga/column_tt.spice (committed), build/veriloga/column.osdi |
| datasheet | `make datasheet`, after `make signoff` and `make mc` | build/signoff/column/ (values.csv, report.json and the transfer, step, reset and noise run folders), build/mc/, design/predicted.csv, signoff/pending, the symbols and lef/ | [doc/datasheet.md](doc/datasheet.md) and its plots in doc/datasheet/ |
| Monte Carlo | `make mc SAMPLES=N` (300 unless given; `JOBS`, `MC_CELLS=schematic`, `PARAMS` and `OUT` as for a candidate) | the layouts or the netlists, benches/fpn.spice, design/params.tcl, signoff/column.limits.toml | build/mc/ (OUT/mc/ with OUT): samples/, samples.csv, summary.md, summary.json, fpn_hist.png, column_fpn_hist.png |
| sign-off | `make signoff` | all of the above | build/signoff/column/ |
| worst-corner report | `make report`, after `make signoff` | build/signoff/column/spec/values.csv and the decks of that run, design/predicted.csv, signoff/column.limits.toml | build/report/worst.md |
| test | `make test` | everything | pytest, then `signoff run`, then the worst-corner report |

Every size and unit count is set in design/params.tcl and read from there by the schematics (through `tcleval`), the layout generators, the testbenches and the sizing tool. What the layout imposes is set in design/layout.tcl: the pixel's rule figures, its strip budget, the most units of each conveyor bank and the wiring capacitances read from the extracted cells (c_rst_wire per pixel, c_cc_wire_unit per MIM unit). The column voltage is `vcol` everywhere, and the conveyor's port that takes it is VREF. Netlists and testbench decks are written by xschem and committed, and a test fails when a fresh netlist differs from the committed one. Layouts are generated from Tcl on every build, and only the Tcl is committed.

Each testbench that scripts/netlist.sh writes carries a digest of the sizes and biases of its parameter file as a `.param design_digest` line, and design/predicted.csv names the same digest in a comment line. signoff keeps that line in every deck it runs. `pixel-sizer worst`, `make report` and `make datasheet` therefore stop, naming both digests, when the predictions belong to another design than the run. They also stop when the run's decks or the predictions name no digest, as in a run made before the line existed. `make report` reads the last sign-off run and never starts one.

To netlist and draw a candidate parameter file without touching the committed views, give make the file and an output folder (`make netlist layout PARAMS=build/size/params.tcl OUT=build/size`). `scripts/netlist.sh` takes the parameter file as its third argument and names it in each netlist's header, and the layout generators read it from PARAMS and their output folder from OUT in the environment, because Magic's batch mode passes a script no arguments. Without PARAMS and OUT, make writes the committed netlists and build/ as before. You judge a candidate with the project's own configuration by pointing its folders at the candidate, for example `signoff run signoff/column.toml --only lvs -D layouts=build/size -D netlists=build/size/netlist -D benches=build/size/benches --out build/size/signoff`.

`make size` is phony and stays outside the netlist and layout graph, so a rebuild never re-sizes a parameter file that a fault has patched. Sizing, its targets and its refusals are described in Sizing guide.

data/devices.json is generated and committed, and `make` only reads it. It is extracted at the sizes and biases of design/params.tcl, so rebuild it with `make devices` after every sizing that changes MR, M2, M3, vreset, vcol or a conveyor value other than the Miller capacitor (`pixel-sizer predict` stops and names each one that differs), after a change to pixel_sizer/devices.py, or when the kit changes, and commit the result. data/lookup.json, the size-independent table that the sizer interpolates, is rebuilt with `make lookup` after a change to pixel_sizer/lookup.py or the kit. tests/test_devices.py and tests/test_lookup.py extract tt again on every run and fail when the committed table no longer matches.

## Monte Carlo

`make mc SAMPLES=N` runs the fpn testbench over N mismatch samples at tt 27 C with the kit's tt_mm section, seeds 1 to N, on the extracted tile and conveyor (`MC_CELLS=schematic` takes the schematic netlists). It runs in three make targets, each a command of its own:

| Target | What it does |
|---|---|
| `make mc-setup` | empties build/mc/, writes the extracted cells with `signoff extract` into build/mc/extracted/, and runs `signoff sim signoff/column.toml fpn --corner tt` into build/mc/signoff/ for the 40-sample sign-off figures of the fpn and column_fpn rows |
| `make mc-shard SEEDS=FIRST-LAST` | `pixel-sizer mc run`: one ngspice run on one thread a seed, `JOBS` workers (2 unless given) each in its own run folder under build/mc/work/, one file a seed in build/mc/samples/, with progress printed every twentieth of the shard |
| `make mc-summary SEEDS=FIRST-LAST` | `pixel-sizer mc summary`: reads the sample of every seed of the range and writes samples.csv (seed, ia_ua, ib_ua, pair_pct), summary.md and summary.json (sigma of pair_pct and sigma/mean of ia_ua, each with its 95 % interval from the chi-square law, the worst sample of each, the sign-off figures and the limits) and two histograms with the sign-off figure and the limit marked |

A seed draws the same sample whichever shard or worker runs it, so a batch scheduler can spread the shards over machines: run `make mc-setup` once, give every machine the project and build/mc/extracted/, let job k run `make mc-shard SEEDS=$((100*k+1))-$((100*k+100))`, copy every job's build/mc/samples/ into one folder, and run `make mc-summary SEEDS=1-300` there. Each sample file names its seed and a digest of the testbench, the sizes and the extracted cells, and the summary stops on samples of two designs. A sample that is missing or garbled, or a run that printed no pair, stops the summary or the shard with the seed named; the summary never reports fewer samples than asked. Seeds 1 to 40 are the sign-off's own 40 draws: `pixel-sizer mc run` starts ngspice in its HSPICE mode, as signoff does, and seed 1 gives pair_pct = 0.314835 % in both. Without that mode the same seed drew another sample (0.131352 %).

## Column model

`make veriloga` writes the Verilog-A column model's parameters (`pixel-sizer veriloga`, from the tt row of data/devices.json at the sizes of design/params.tcl) into veriloga/column_tt.spice and compiles veriloga/column.va with `openvaf veriloga/column.va -o build/veriloga/column.osdi`. A deck loads it with `pre_osdi build/veriloga/column.osdi` in its .control section and `.include veriloga/column_tt.spice`, and instantiates it as `Ncol VDD GND VPIX SELB VREF X Z column_tt`; in xschem, place xschem/column_model.sym. `pixel-sizer run benches/model_transfer.spice` runs the transfer sweep on the model in place of the tile and the conveyor: 0.55 to 0.64 s against 1.99 to 2.12 s for `pixel-sizer run benches/transfer.spice --extracted` on the transistor level (three runs each, one ngspice thread each, `taskset -c 6,7`, on the working tree that became the commit adding the model). Conveyor design, section Views, holds the model and its comparison with the extracted cells.

## Running a deck by hand

`pixel-sizer run DECK` runs any deck of the project the way the tests do. It adds the kit's combined model set at a section of the kit's library or at a corner of the specification (`--section`, tt unless given), each .include with its absolute path, because ngspice reads the whole library file for a .lib line, which took about 6 s of each run. A corner such as ff_cold brings its process, temperature, supply and resistor and capacitor corner, whose parameter files replace the section's nominal ones as signoff writes them. `pixel-sizer run benches/step.spice --section ff_cold` prints 7.06323 % of overshoot, as `signoff sim signoff/column.toml step --corner ff_cold --schematic` does, where the plain section ff at -20 C printed 6.0996 %. A plain section takes the temperature from `--temp` (27 C unless given), and a `--temp` that differs from a corner's is refused. tt is both a section and a corner and means the same at 27 C. Every value of design/params.tcl is added as a `.param`, included files are named from the project's root, and ngspice runs on one thread in its HSPICE mode, as signoff runs it, in build/run/DECK_CELLS_MODELS_SECTION_TEMP/, where it leaves the deck it ran. `--models ngspice` takes the kit's other model set instead, for a corner crossing. `--extracted` keeps an xschem testbench's top level and includes build/extracted/CELL.spice in place of each cell it instantiates (write those with `signoff extract signoff/column.toml CELL`), renaming inner nets such as xtile.xr0c0.A to the extracted xtile.xr0c0_a.

| Deck | Command |
|---|---|
| benches/reset.spice, on the schematic | `pixel-sizer run benches/reset.spice` |
| benches/reset.spice, on the extracted tile at one corner | `signoff sim signoff/column.toml reset --corner sf_hot` |
| benches/quiescent.spice and benches/rin.spice | `pixel-sizer run benches/rin.spice`, or `signoff sim signoff/column.toml rin --corner sf_cold --at vdd=3.0,3.6` on the extracted cells |
| any of these with the other model set on the extracted cells | `pixel-sizer run benches/rin.spice --extracted --models ngspice --section sf --temp -20` |
| benches/transfer.spice, which writes transfer.txt in its run folder | `pixel-sizer run benches/transfer.spice`, then `python3 -m pixel_sizer.transfer build/run/transfer_schematic_combined_tt_27/transfer.txt`; `signoff sim signoff/column.toml transfer` runs the reduction itself |
| benches/step.spice, 1 pF on X unless signoff sets ccol | `pixel-sizer run benches/step.spice --section sf_cold`, or `signoff sim signoff/column.toml step --corner sf_cold` for 10 fF and 1 pF |
| benches/settle.spice, 1 pF on X unless ccol is set | `pixel-sizer run benches/settle.spice --section ss_hot`, or `signoff sim signoff/column.toml settle` at every corner on the extracted cells (`--schematic` on the schematic netlists) |
| benches/fpn.spice, one mismatch sample | `pixel-sizer run benches/fpn.spice --section tt_mm`, or `signoff sim signoff/column.toml fpn` for the row's 40 samples on the extracted cells (`--schematic` on the schematic netlists) |
| benches/noise.spice, the temporal noise, dark current and dynamic range | `pixel-sizer run benches/noise.spice --section ff_hot`, or `signoff sim signoff/column.toml noise` at every corner on the extracted cells |
| design/handcalc/conveyor_step.spice | `pixel-sizer run design/handcalc/conveyor_step.spice --section sf --temp -20` |
| design/handcalc/pixel_conductance.spice, the selected pixel's conductance at the column line | `pixel-sizer run design/handcalc/pixel_conductance.spice` |
| the conveyor's hand calculation at every corner | `python3 scripts/conveyor_handcalc.py` |
| the dark-limited dynamic range at 85 C, its attempts and the runs against temperature (build/dark_range/) | `python3 scripts/dark_range.py`, or `--skip-temperature` for the look-up figures alone |
| tests/cases/pixel_predict.spice | `pixel-sizer run tests/cases/pixel_predict.spice` |
| tests/cases/mr_leak.spice | `pixel-sizer run tests/cases/mr_leak.spice --section ff --temp 85` |
| tests/cases/nfet_vth.spice | `pixel-sizer run tests/cases/nfet_vth.spice` |
| design/handcalc/vtp.spice, design/handcalc/fullscale.spice | `pixel-sizer run design/handcalc/fullscale.spice --section sf --temp -20`, or every corner with `python3 scripts/handcalc.py` |
| build/devices/CORNER/sweeps.spice, build/devices/CORNER/conveyor.spice and build/devices/tt/mismatch.spice, written by `make devices` | `ngspice -b -r sweeps.raw sweeps.spice` in that folder, because these decks are complete |

## Sizing tool

`pixel-sizer` is the Python package pixel_sizer, installed editable by `make`. Run it from the project's root. Every command checks that the working directory holds the Makefile, pixel_sizer/, design/ and signoff/column.toml, and stops with a message naming the folder when it does not.

| Command | What it does |
|---|---|
| `pixel-sizer size` (or `make size`) | sizes MR, vreset, M2, M3 and the photodiode, then the conveyor's bias unit, unit counts, device sizes and MIM units, from design/targets.toml with data/lookup.json and design/layout.tcl, checks the candidate with five ngspice runs, six where the targets' c_col is above 1 pF (`--jobs` at once, `--no-checks` skips them), prints each step, and writes the whole design/params.tcl (`--output DIR` writes DIR/params.tcl instead, creating DIR); `--window` prints the full-scale targets that fit at the targets' vcol and writes nothing |
| `pixel-sizer lookup` (or `make lookup`) | runs ngspice at all 11 corners and from tt_mm, `--jobs` runs at once on one thread each, and writes data/lookup.json: current per width, gm, gmb, gds and gate capacitance against Vgs at four Vds over lengths from 0.5 to 20.2 um, the pfet's triode fit against W and L, VtN against Vsb, MR and the photodiode against the reset level, and Avt and dI/dVt against size and bias |
| `pixel-sizer extract` (or `make devices`) | runs ngspice through spicelib at all 11 corners and writes data/devices.json: VtP and VtN, VtN against source-bulk voltage, mobility with its degradation term at M2's own bias, Cox, MR's overlap capacitance and its leak into a discharged pixel, the photodiode's dark current and junction capacitance, each model's W and L limits, from tt_mm the Avt of M2 and M3 at their own sizes with the slope of each one's current against its threshold at its full-scale bias, and each stage of the conveyor biased apart (mirror currents, gm and gds, MF at 0.25 to 4 uA) |
| `pixel-sizer predict` (or `make predict`) | reads design/params.tcl, data/devices.json (the conveyor's stages and each device's noise) and data/lookup.json (the pair and load for the column FPN) and writes design/predicted.csv, one row of predicted figures for each corner, the column's transfer through the conveyor, the conveyor's quiescent current, input resistance and step overshoot among them, with the parameter file's design digest in a comment line; a device table extracted at other sizes stops it with the command that writes one (`make devices` for design/params.tcl, `pixel-sizer extract --params FILE --output DIR/devices.json` for a candidate) |
| `pixel-sizer run DECK` | runs one deck by hand (see above) |
| `pixel-sizer worst` (or `make report`, which reads the last sign-off run) | reads signoff's spec/values.csv, design/predicted.csv and the specification, and prints for each measured row its worst point (the least value of a min row, the greatest of a max row, the one nearest either limit of a two-limit row) with the prediction there, the limit, the margin and the prediction error in %; a corner in one table and not the other is reported as missing, never as met; `--output FILE` also writes the table; column_fpn is among the predicted rows, and a run and predictions of two designs stop it, naming both digests |

Bad input stops each command with a message that names the field, corner, folder or ngspice run, and nothing is written. An output folder that does not exist is created, while a file where a folder must be, or a `--jobs` below 1, is refused before any work. The equations are listed, with their derivations, in Equations of the sizing tool.

## Results

The sized pixel has M2 = 0.42 x 8.37 um, M3 = 0.42 x 0.5 um, MR = 0.42 x 0.5 um and a reset level of 1.618 V. The sized conveyor has a 0.25 uA bias unit with two tail, six sink and three standing units and three MIM units (2.01 pF), a 16 x 2 um input pair, a 32 x 1 um mirror load, an 8 x 1 um second stage, MF at 10 x 0.5 um, and units of 1 x 1.5 um (nfet) and 2.48 x 1.5 um (pfet), all chosen by the sizer (Sizing guide, section Step 7). The pixel is 15.000 x 15.000 um with a fill factor of 76.2 % (a 13.06 x 13.13 um photodiode), the 4x4 tile is 60 x 60 um and the conveyor is 15.000 x 88.745 um, set by its Miller capacitor (1375.5 um2 by signoff's count). `signoff run signoff/column.toml` on this design, in a clone of commit 4ea41b9, passes drc, lvs, pex, lef and rebuilt for pixel, pixel_tile and conveyor, meets every binding row of the specification at all 11 corners on the extracted cells, and catches all 11 planted faults. That run ended `SIGNOFF FAIL` only on signoff/pending's row of the look-up fault, which was still listed and under which nothing failed any more, and the row was then removed. The worst corners, beside those of the design before step 7 (the first cut's conveyor devices with the sized counts; the sign-off of commit 41b5293, and of commit 523d210 for settling, noise and dynamic range) and of the first cut (M2 L = 8 um, reset level 1.8 V, the sign-off of commit 4f94662), are:

| Row | Sized column | Before step 7 | First cut | Where (sized column) | Limit |
|---|---|---|---|---|---|
| linearity | 0.777 % | 0.777 % | 0.980 % | sf -20 C | at most 3 % |
| integration_range | 1.601 V | 1.6013 V | 1.7828 V | sf 85 C | at least 1.6 V |
| fullscale_current | 0.751 and 1.309 uA | 0.748 and 1.306 uA | 0.780 and 1.362 uA | ss 85 C and ff -20 C | 0.5 to 2 uA |
| conveyor_iq | 3.381 uA | 3.077 uA | 3.064 uA | ff 85 C | at most 5 uA |
| rin_ratio | 2.36e-4 | 3.31e-4 | 2.64e-4 | ff 85 C | at most 0.25 |
| fpn | 0.304 % sigma over 40 samples | 0.304 % | 0.331 % | tt | at most 1.5 % |
| stability | 7.43 % with 1 pF, none with 10 fF | 5.60 % | 4.46 % | sf -20 C | at most 10 % |
| settling (stretch) | 0.465 us, the rise from the reset level to full scale; the fall back is slower and is not measured | 1.101 us | not measured | fs 85 C | at most 2 us |
| column_fpn (stretch) | 0.0097, each column's own dark output subtracted | 0.035 | 0.037 | tt, 40 samples | at most 0.015 |
| temporal_noise (stretch) | 20.6 mV, missed | 25.1 mV, missed | not measured | ss 85 C | at most 6 mV |
| dynamic_range (stretch) | 47.1 dB at best, 0 dB at 85 C, missed | 45.5 dB at best | not measured | ff -20 C | at least 60 dB |

Step 7 met the column FPN: the pair and load, 8 and 16 times the first cut's gate area, take the column-to-column sigma from 0.035 to 0.0097, and the transistors now fill 63.8 um of the cell's height, inside the three MIM units' 88.745 um. It cost a third MIM unit, because the wider pair raises the crossover, and about 0.3 uA of quiescent current, mostly the sixth sink unit. The settling time fell from 1.101 to 0.465 us, and the temporal noise from 25.1 to 20.6 mV, still far over its 6 mV stretch limit. The sizer holds the settling time in step 8, with a prediction that reads about 1.9 times the measurement. Target sets A, B and C went through the same sign-off in their own clones, each with every planted fault caught; their worst corners are in Sizing guide, section Target sets through sign-off. Beyond the sign-off's 40 samples, `make mc SAMPLES=300` on the extracted cells (a clone of commit 4ea41b9) measures the pair figure's sigma at 0.3507 % (95 % interval 0.3247 to 0.3812 %) and the column figure at 0.0115 (0.01065 to 0.0125), both inside their limits and beside the device table's predictions of 0.382 % and 0.01197; the 40-sample sign-off figures, 0.304 % and 0.00967, are its first 40 seeds, a draw that reads low (Pixel design, section Mismatch, which also holds the FPN-against-area study).

Every planted fault is caught on the default design and on target sets A, B and C, because each patch changes a generator or a formula (Faults). signoff/pending lists the stretch rows that are missed (temporal noise, dynamic range), seven test cases that fail and are marked as expected failures (three predictions, the margins table, two points of the pfet's gds in the look-up table and the settling time on the schematic against the extracted cells), the integration range at a 3.0 V supply (a corner crossing), and the parts of the next release that are not built (the DRS cell, the gain correction and the array, with their rows and faults), so no release is cut. Pixel design and Conveyor design give the hand calculations of the first cut, the layouts, the results by corner and the worst-corner report beside the tool's predictions.

## Datasheet

[The datasheet](doc/datasheet.md) is generated by `make datasheet` (`pixel-sizer datasheet`, pixel_sizer/datasheet.py with the jinja2 template pixel_sizer/templates/datasheet.md.j2) from a signoff run and a `make mc` run; it says so in its first line and names the runs, their commit and their dates beside each figure. It holds the ports and pins of the symbols and LEF files, every row of the specification with its limit, worst corner, measured value, margin and prediction (a row the run did not measure is printed as not measured), the figures of merit, the plots (transfer curve at every corner, the step with 10 fF and 1 pF, the FPN and column-FPN histograms, the dynamic range against temperature and integration time) and every row of signoff/pending. tests/test_datasheet.py builds it from the fixtures in tests/cases/datasheet/.

## Faults

Each planted fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project. It rebuilds what the patch touches (`make -B netlist` for the netlists, `make -B layout` for the layouts) and runs the named test or check, or both.

| Fault | Patch | Must fail |
|---|---|---|
| m2_length_halved | the netlister and the pixel's layout generator both halve the M2 length that design/params.tcl gives, on the 10 nm gate grid, and the netlists and layouts are rebuilt | tests/test_prediction.py::test_full_scale_current, run alone |
| vpix_vreset_short | a met1 bar across MR joins PIX to VRESET | lvs |
| select_open | SELB[2] is cut between columns 1 and 2 of the tile | lvs |
| diode_well_spacing | the photodiode moves 0.15 um toward the n-well | drc |
| gpix_sense | Vcol in place of Vdd - Vcol in the tool's G_pix | tests/test_prediction.py::test_gpix_sign_and_size, run alone |
| feedback_narrowed | the netlister sets MF's width to the kit's least, 0.42 um, whatever design/params.tcl gives, and the netlists are rebuilt | tests/test_rcol.py::test_rcol_against_the_sizer, run alone |
| noise_gain_unsquared | the tool divides the noise power at Z by \|G_pix\| once, not by its square | tests/test_noise.py::test_noise_at_full_scale, run alone |
| guard_ring_gap | 0.6 um of the conveyor's p+ ring is erased on its right side | checks/guard_ring.py, which must say `the p+ ring has a gap` |
| column_fpn_load_dropped | the op-amp's input offset (conveyor.input_offset) takes the input pair's threshold difference alone and drops the mirror load's | tests/test_load_offset.py::test_load_offset_against_the_schematic, run alone |
| column_model_sign | the Verilog-A column model's M3 takes V(X) - V(A) as its source-drain voltage, so the column voltage moves the pixel current the wrong way | tests/test_column_model.py::test_transfer_against_the_extracted_cells, run alone |
| lookup_length_shifted | the look-up interpolation reads every length axis one grid point long | tests/test_lookup_interpolation.py::test_gmid_against_ngspice, run alone |

Every patch changes a generator or a formula, never a line of design/params.tcl, so it applies to any design the sizer writes. tests/test_fault_patches.py applies each patch with `patch -p1 --dry-run` to a copy of the files it touches, once with the committed parameter file and once each with the parameter files of target sets A and B sized in-process without step 9, and fails on any patch that does not apply. The halved M2 takes the full-scale current out of its window on most designs, but a design near the low edge of the window stays inside it: with the patch, signoff's fault runs in scratch copies of the working tree that became commit 9eb3965 measured 2.480 uA at ff -20 C on the default design's extracted cells and 1.994 uA on set A's. The fault therefore names the prediction test, which holds the tool's full-scale current from design/params.tcl against the rebuilt netlist and fails on every design (tool over netlist 0.533 to 0.547 at tt on the default design and sets A, B and C in the same copies).

## CI budget

CI must finish within 60 minutes on a 2-core machine, which is 120 core-minutes. Each step below was timed with `taskset -c 0,1` on this design, and its core-minutes are twice its wall time, because the step holds both cores.

| Step | Command | Wall time on 2 cores (s) | Core-minutes | Budget (core-minutes) |
|---|---|---|---|---|
| apt packages | `apt-get install make patch rsync` | 2.7 | 0.09 | 10, with pip |
| Python packages, through build/python.stamp | `make build/python.stamp` | 9.9 | 0.33 | |
| netlists, layouts and predictions | `make -B netlist layout predict` (-B also reinstalls the package, because predict depends on the stamp) | 13.8 | 0.46 | 5, with the guard-ring check |
| guard-ring check | `python3 checks/guard_ring.py build/gds/conveyor.gds` | 0.3 | 0.01 | |
| pytest, with device and look-up extraction at tt, the sizer's tests and the fpn row's 40 samples on the schematic | `python3 -m pytest -q tests` | 447.3 | 14.91 | 15 |
| sign-off with 6 faults (7 since the conveyor sizing) | `signoff run signoff/column.toml` | 446.5 | 14.88 | 60 |
| worst-corner report | `python3 -m pixel_sizer.cli worst --output build/report/worst.md` | 1.0 | 0.03 | |
| whole CI | `bash .ci/run` on a clean clone, empty HOME | 943.4 | 31.45 | 120 |

These times come from one run on a clean clone of commit cc33168 with a copy of the shared folder beside it, the whole CI first and then each step again in the same clone. The Python packages were already installed on that machine, so pip only checked them. On a fresh virtual environment with no packages, `make` on the same commit downloaded and installed them through the stamp and then sized, netlisted, drew and predicted in 62.5 s on 2 cores.

The conveyor sizing added the tests of steps 6, 8 and 9 and of the feedback_narrowed fault, and a seventh fault to the sign-off. On a clean clone of commit 5c3b1c0, `bash .ci/run` with an empty HOME took 894 s on 2 cores (29.8 of 120 core-minutes). Inside it pytest reported 499 passed in 562.6 s (18.8 core-minutes, over its 15), and the sign-off's groups took 128 s for spec and 178 s for the seven faults. Each step was not timed alone on that commit. The sizer was then made about a third faster. On a clean clone of commit 523d210, with the settle and noise testbenches and their tests, `bash .ci/run` took 808 s (26.9 core-minutes) and pytest 527.3 s inside it (536 passed, 17.6 core-minutes, still over its 15), and the sign-off's faults group 140 s for eight faults. On commit 45783ac, with the column-offset and settling-margin tests, step 9's settle run and ten faults, `bash .ci/run` took 1249 s (41.6 core-minutes) and pytest 676.6 s inside it (570 passed, 22.6 core-minutes), with other sessions' runs on the machine's other six cores. On commit f52a36b with the machine otherwise idle, `bash .ci/run` took 710 s (23.7 core-minutes) and pytest 443.5 s inside it (570 passed, 14.8 core-minutes, just inside its 15); the run ends `SIGNOFF OPEN` with the listed fault miss. The runs with other work on the machine were up to half as slow again, so pytest has almost no room left in its share.

Decks that name the kit section's files in place of a .lib line (commit 7a26ae3) took about 6 s off each ngspice run of a project deck: on a clean clone of that commit, `bash .ci/run` with an empty HOME under `taskset -c 0,1` took 1244 s (41.5 core-minutes), with pytest at 632 passed and 4 expected failures in 358.4 s (11.9 core-minutes, inside its 15) and the sign-off's spec group at 337 s and its faults group at 524 s, ending `SIGNOFF OPEN` with 9 of 10 faults caught.

On a clean clone of commit 9364a43 (the LEF, its rebuilt check, the column model and its fault), `bash .ci/run` took 1236 s under the same conditions, with pytest at 654 passed and 4 expected failures in 369.9 s (12.3 core-minutes) and the sign-off ending `SIGNOFF OPEN` with lef and rebuilt passing and 10 of 11 faults caught (the faults group 526 s).

Step 7 (commit c33e148) made each in-process sizing slower and added its tests: on a clean clone, `bash .ci/run` with an empty HOME under `taskset -c 0,1` took 1395 s (46.5 of 120 core-minutes), with pytest at 601 passed and 4 expected failures in 568.8 s (18.96 core-minutes, over its 15; signoff/pending, ci:pytest_budget) and the sign-off ending `SIGNOFF OPEN` with 9 of 10 faults caught.

On a clean clone of commit 9b9aae7 (the look-up interpolation test, the noise model with each device's own noise, the fault list for every design, the editable install and its console-script test in a clone, the hand run at a corner and step 9's run at the targets' column load), `bash .ci/run` with an empty HOME under `taskset -c 0,1` took 744 s (24.8 of 120 core-minutes), with pytest at 815 passed and 7 expected failures in 384.9 s (12.8 core-minutes, inside its 15) and the sign-off's spec group at 206 s and its faults group at 135 s for 11 faults, ending `SIGNOFF PASS`. The slowest new test is the installed command's sizing with step 9 in a clone, about 37 s on one core. A second run of the same CI on commit 0502f06 took pytest 467.8 s (15.6 core-minutes, over its share), so the share is listed on signoff/pending (ci:pytest_budget).

The testbenches were timed alone on the extracted cells of commit 14bea17, each with `signoff sim signoff/column.toml BENCH`:

| Testbench | Runs | Wall time on 2 cores (s) | Core-minutes |
|---|---|---|---|
| transfer | 11 corners, two sweeps of 181 points each | 67.9 | 2.26 |
| step | 11 corners at 10 fF and 1 pF, 10 us each | 14.1 | 0.47 |
| settle | 11 corners at 1 pF, 13 us each (commit b257ed8 on `taskset -c 2,3`, extracted cells already written; 22.2 s when the run extracts them first) | 13.9 | 0.46 |
| fpn | 40 mismatch samples at tt, three operating points each | 9.5 | 0.32 |
| noise (commit beb6c15, timed with `taskset -c 4,5`) | 11 corners, six operating points, two .noise sweeps and a 1.02 ms transient each | 10.6 | 0.35 |

The sizing tool's own commands were timed on the same machine and are not part of CI, each as one benchmark run under `taskset` on 2 cores. The two runs on commit 41b5293 shared the machine with a pytest run on two other cores.

| Command | Wall time on 2 cores (s) | Core-minutes |
|---|---|---|
| `pixel-sizer size` (or `make size`), the default targets, two passes of steps 2 to 5, pixel only (commit cc33168) | 5.0 | 0.17 |
| `pixel-sizer size --jobs 2`, the default targets, steps 1 to 9 with the four ngspice runs of step 9 (commit 41b5293) | 40.7 | 1.36 |
| `pixel-sizer size --no-checks`, the same without step 9 (commit 41b5293) | 15.2 | 0.51 |
| `pixel-sizer lookup --corners all --jobs 2` (or `make lookup`), 11 corners and tt_mm | 402.3 | 13.4 |
| `pixel-sizer lookup --corners tt --jobs 2`, as the test runs it | 112.4 | 3.7 |
| `make mc SAMPLES=300` (JOBS=2), on the extracted cells, with the extraction and the 40-sample signoff sim of mc-setup (the working tree that became the commit adding make mc, `taskset -c 6,7`, while other runs used four of the other cores) | 150.9 | 5.0 |

Both look-up runs reproduce the committed data/lookup.json, the all-corner run byte for byte and the tt run in every tt and tt_mm entry. Device extraction (`pixel-sizer extract`) took 68.9 s on 2 cores at all 11 corners and 37.3 s at tt only on commit 14bea17. One evaluation of every predicted figure at all 11 corners (`pixel_sizer.predict.predict`) takes 310 ms, most of it in the step responses.

The sizer's speed claim is measured by `taskset -c 0,1 python3 scripts/race.py --jobs 2`, a benchmark that is not part of CI. In one run it times the sizer's search (steps 1 to 8 in-process), then the whole `pixel-sizer size --jobs 2` with step 9, and then a named part of an ngspice grid search of the same sizes to the same rows at all 11 corners, and it extrapolates the whole grid's time by count. The grid runs in two stages, as the sizer does. The pixel stage has 66220 candidates (vreset 1.600 to 1.660 V in 6 mV steps, M2 and M3 W at 0.42, 0.5, 0.63, 0.79 and 1.0 um, M2 L 7.00 to 10.00 um in 0.01 um steps, M3 L at 0.5, 1.0, 1.5 and 2.0 um), each judged by the transfer and reset testbenches at every corner. The conveyor stage has 1.04e11 candidates: the eight bias units of step 6, 1 to 8 sink and standing units, 1 to 6 MIM units, and step 7's sizes (the units' lengths and the pair's at the look-up table's lengths up to 4 um, the load's up to 2 um, and the pair's, load's and drive's widths at step 7's 13 trial widths, MF's at the nine that the column holds), each judged by the quiescent, rin, step (10 fF and 1 pF) and settle testbenches at every corner. The grid leaves out the 40-sample fpn testbench of the fpn and column_fpn rows and the product of the two stages. In the run on the working tree that became the commit adding step 7 (cores 0 and 1, while sign-off copies and a pytest run used the other cores), the search took 6.51 s and the whole sizing 35.26 s. The part that was run (three pixel and two conveyor candidates through the sizer's own choice) took 263.0 s and 582.8 s, so the whole grid would take about 3.04e13 s on 2 cores, by count only. The search is 4.66e12 times faster and the whole sizing 8.61e11 times, against the goal of 100 for the search; the ratio is that large because step 7's sizes multiply the grid, and it stands for a grid of this kind, not for any smarter search. The part of the grid that was run was picked around the sizer's answer, so what it found does not stand for a blind grid search. It found a design that meets every row it runs, with M2 L = 8.19 um and the sizer's conveyor; one MIM unit fewer fails stability (10.64 % at ff -20 C with 1 pF). The run before step 7 (commit 65bc7d8, a conveyor grid of counts only) gave 1.85e6 for the search.

## Repository

| Folder | Content |
|---|---|
| design/ | parameter file (written by the sizer), targets, layout figures, predictions and hand-calculation decks |
| xschem/ | schematics, symbols and testbench schematics |
| netlist/, benches/ | xschem output, committed |
| layout/ | Magic Tcl generators |
| checks/ | the guard-ring check in KLayout Python, and the LEF pin check (each pin's use and direction against the symbol) |
| scripts/ | netlisting and hand-calculation scripts, and the studies run outside CI: the corner crossings (crossings.py), FPN against M2's area (fpn_area.py), the dark range and the race against a grid search |
| signoff/ | column.toml, column.limits.toml (a locked copy of the specification) and pending |
| tests/ | pytest, tests/cases/ for the project's own inputs, tests/fixtures/ for files from elsewhere, tests/faults/ for planted patches |
| pixel_sizer/ | the sizing tool |
| lef/ | LEF abstracts of the tile and the conveyor, written by `make lef` |
| veriloga/ | the Verilog-A column model and its parameters at tt, written by `pixel-sizer veriloga` |
| data/ | device table and look-up table extracted from the kit, generated |
| doc/ | pixel and conveyor design notes, the sizing guide, equations of the sizing tool and design review table; doc/pixel/ holds the Monte Carlo histograms and the FPN-against-area plot of Pixel design, section Mismatch |

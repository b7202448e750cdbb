Design review findings
======================

The column plan was reviewed before any design work by reviewers who had only
the requirements and the plan. A second round (R17 to R30) reviewed the pixel,
the tile and the equation engine as built, together with the conveyor part of
the plan. A third round (R31 to R39) reviewed the plan of the sizing tool, the
column offset and the views, and a fourth round (R40 to R50) the sized column
on other target sets, the installed tool and the plan of the next release. Each finding below was fixed in the plan, and no requirement or limit
was eased. These tables track the test or run that covers each finding in the
project. A finding marked open is not covered yet, and the step of the plan
that will cover it is named.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The op-amp headroom rule without body effect names the wrong corner and
       falls back to a native nfet_03v3_nvt pair, which sits in triode with a
       first-stage gain near zero at sf -20 C.
     - serious
     - Native pair dropped. VtN is tabulated against source-bulk voltage and
       headroom is checked with it at sf -20 C and VREF = 3.1 V.
     - VtN against Vsb is in the device table (tests/test_devices.py). The
       headroom with the body-effect VtN at sf -20 C and VREF = 3.1 V is
       tests/test_conveyor_model.py::test_headroom_at_sf_cold_needs_body_effect,
       which also shows the zero-Vsb VtN giving the wrong answer. The
       conveyor's nfet_g5v0d10v5 pair keeps 213 mV of saturation margin there
       (Conveyor design, section Input-pair headroom, from
       scripts/conveyor_handcalc.py), and the quiescent and rin rows pass at
       all 11 corners on the extracted cells in ``signoff run``.
   * - R2
     - feedback_narrowed cannot push rin_ratio past 0.25, because MF runs in
       weak inversion at the minimum pixel current.
     - serious
     - The sizer predicts the ratio with MF at the kit minimum before the fault
       is written, and an own r_col check or a listed miss takes its place if
       the row cannot fail.
     - The ratio cannot fail: on the rin testbench at tt it moves from
       0.000155 to 0.000339 with MF at 0.42 um. The r_col prediction test
       (R18) catches the fault instead.
   * - R3
     - MF channel noise reaches Z above the loop bandwidth and dominates the
       input-referred noise over a 1 GHz band.
     - serious
     - Noise band set to 10 Hz to 10 MHz. The noise module models MF and the
       op-amp at Z.
     - The noise module brings MF and op-amp noise to Z over 10 Hz to 10 MHz
       (tests/test_noise.py::test_conveyor_noise_hand and
       test_conveyor_noise_follows_the_column_capacitance). The noise
       prediction test against .noise is open until the noise testbench
       (plan step 7).
   * - R4
     - The noise testbench at full scale reads NaN with MR fully on, and kT/C
       is counted twice at the reset level.
     - serious
     - Full scale is set with RST = 0 V and VRESET = 0 V. MR is left out of the
       reset-level sum and kT/C is added once.
     - kT/C is counted once in tests/test_noise.py::
       test_input_referred_noise_counts_kt_over_c_once. The noise testbench
       with RST = 0 V and VRESET = 0 V at full scale is open (plan step 7).
   * - R5
     - Dark current limits the dynamic range to about 50 dB at 85 C, and the
       default gmin inflates the dark current at 27 C.
     - serious
     - The dark transient sets gmin to 1e-18 S. The hot-corner limit is kept as
       the first attempt toward out of reach.
     - The dark transient is open (noise testbench, plan step 7). The
       hot-corner analysis is the first of the three attempts on the pending
       row stretch:dynamic_range (see R17).
   * - R6
     - The CI time budget does not close on a 2-core machine.
     - serious
     - Every CI step is budgeted in core-minutes on 2 cores and the table is
       kept in the README.
     - Timed runs on 2 cores (taskset -c 0,1), recorded in the README table
       "CI budget".
   * - R7
     - r_col from a small DC step is solver noise at the limit corners and can
       read negative.
     - serious
     - r_col comes from .tf at the reset-level operating point, and the ratio
       is printed only when both values are positive.
     - xschem/tb_rin.sch reads r_col with ``.tf`` at X and Ron3 from the same
       operating point, and prints the three figures only when both are
       positive. tests/test_prediction.py::test_input_resistance holds the
       tool's r_col (1 / (gm_F (1 + A0) + g_X) from the device table) against
       it at tt, 3.40 against 3.49 Ohm.
   * - R8
     - A standing current into X is counted as pixel current, so FPN reads low
       and a low full-scale current reads high.
     - serious
     - Every pixel-current figure subtracts the output with every SELB high in
       the same run and sample.
     - xschem/tb_transfer.sch sweeps VRESET twice in one run, row 0 selected
       and then every SELB high, and reduces the difference;
       xschem/tb_fpn.sch and xschem/tb_step.sch take the same difference from
       operating points of one run and sample. The prediction reads the same
       quantity, and tests/test_prediction.py holds the full-scale current,
       G_pix, linearity and FPN against the schematic testbenches at tt.
       ``signoff run`` measures linearity, fullscale_current and fpn this way
       on the extracted cells.
   * - R9
     - Nothing judged the conveyor's stability, and a small tail current gave
       52 % overshoot at sf -20 C with 1 pF on X.
     - serious
     - Binding row stability, at 10 fF and 1 pF on the column.
     - xschem/tb_step.sch, row spec:stability in ``signoff run`` at all 11
       corners on the extracted cells, with ccol of 10 fF and 1 pF: at most
       4.46 % (sf -20 C, 1 pF) and none with 10 fF.
   * - R10
     - Mobility taken at the gm peak predicts 1.2 to 1.6 times too much
       current.
     - serious
     - beta2 is fitted at the pixel's own Vsg and Vsd with a degradation term.
     - mu0 and theta are fitted at M2's own Vsg and Vsd in data/devices.json
       (tests/test_devices.py), and tests/test_prediction.py holds the
       predicted full-scale current and G_pix within 25 % and 35 % of ngspice
       at tt.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Avt is zero on the plain corners, and the kit carries no beta mismatch
       for these devices.
     - minor
     - Avt comes from tt_mm, and the FPN prediction states that only Vt
       mismatch is modelled.
     - Avt of both devices comes from tt_mm with a few hundred instances in one
       netlist (tests/test_devices.py). The FPN prediction carries the note
       that only threshold mismatch is modelled (pixel_sizer.pixel.fpn_prediction,
       tests/test_pixel_model.py::test_fpn_prediction_hand).
   * - R12
     - A reset target above 2.1 V is not reached after a 1 us reset at fs and
       ss -20 C.
     - minor
     - VRESET range 1.6 to 2.1 V. The tool rejects a higher target.
     - VRESET is 1.8 V in design/params.tcl. The reset testbench measures the
       level 1 us after RST falls on the extracted tile at all 11 corners
       (row spec:integration_range in signoff run). A reset target of 2.11 V
       stops the tool (tests/test_targets.py::test_reset_level_just_above_2v1).
   * - R13
     - The noise deck needs the pixel capacitance, which only the reset deck
       measured.
     - minor
     - C_pix is measured inside the noise deck as well.
     - Open. Noise testbench (plan step 7).
   * - R14
     - gpix_sense is caught only if the predictions are recomputed.
     - minor
     - The prediction test calls pixel_sizer in-process on design/params.tcl.
     - tests/test_prediction.py calls pixel_sizer in-process on design/params.tcl,
       and the fault gpix_sense is caught by it in signoff run.
   * - R15
     - A target inside the stated ranges can need a pfet_g5v0d10v5 longer than
       its largest model bin (L = 20.2 um).
     - minor
     - The device table holds the model-bin W and L limits, and the tool
       rejects such targets by field name.
     - data/devices.json holds each model's W and L limits
       (tests/test_devices.py), and a full-scale target that needs M2 longer
       than the largest bin stops the tool by field name
       (tests/test_bad_input.py). The whole sizing tool is plan step 6.
   * - R16
     - Settling needs the standing current that the plan called optional.
       Without it the X pole at 1 pF sits at 0.57 MHz at 85 C, and 0.5 %
       settling takes at least 2.9 us.
     - minor
     - The standing current is a sized part of the conveyor inside the 5 uA
       budget, and its extra MF noise is in the noise budget.
     - The conveyor carries about 1.0 uA of standing current inside a 3.0 uA
       quiescent current (Conveyor design). The settle testbench is open (plan
       step 7), pending row stretch:settling.

Second round: serious findings
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - At 85 C the photodiode's dark current fills the integration range in
       2.2 to 3.4 ms, yet the dynamic range read 51.5 dB.
     - serious
     - The swing is the range less the dark signal, and a saturated pixel
       gets 0 dB and a saturation time.
     - pixel_sizer.noise.dynamic_range_db and saturation_time_s, with
       tests/test_noise.py::test_dynamic_range_just_below_and_past_saturation
       and test_saturation_time_hand. design/predicted.csv gives t_sat_ms and
       dr_db at every corner. The hot-corner figure is the first
       attempt on the pending row stretch:dynamic_range. The noise testbench
       (xschem/tb_noise.sch) measures dr_db at every corner and prints 0 dB
       for a saturated pixel, and tests/test_noise.py::test_dynamic_range
       holds the prediction against it at tt.
   * - R18
     - feedback_narrowed cannot fail rin_ratio, and an r_col check predicted
       from the patched file moves with the patch.
     - serious
     - The r_col prediction test sizes from design/targets.toml in-process.
     - tests/test_rcol.py::test_rcol_against_the_sizer sizes the column
       in-process from design/targets.toml, extracts the conveyor's stages
       at the sized values at tt and holds r_col against .tf on the
       schematic netlists at the reset level and at full scale within 0.30
       (3.21 against 3.27 Ohm and 2.18 against 2.23 Ohm). With MF at
       0.42 um the netlists give 7.17 and 5.88 Ohm, and the
       feedback_narrowed fault of ``signoff run`` fails the test.
   * - R19
     - MF's polarity, the output node and the standing source were not fixed.
     - serious
     - MF is a pfet with its source on X and drain on Z, Z held at 1.5 V.
     - xschem/conveyor.sch (MF Z GATE X VDD), matched by lvs in ``signoff
       run``. The quiescent and rin testbenches hold Z with a 1.5 V source and
       pass at all 11 corners; the X pole is in Conveyor design, section X
       pole, crossover and overshoot.
   * - R20
     - A 0.25 uA standing current cannot meet stability and settling together.
     - serious
     - About 0.75 uA standing current with Cc about 2 pF, and the overshoot
       estimate I_tail C_col / (2 n^2 Cc I_F).
     - The conveyor has about 1.0 uA of standing current and a 2.01 pF Miller
       capacitor, and scripts/conveyor_handcalc.py gives the estimate at every
       corner (Conveyor design). tests/test_prediction.py holds the estimate
       (2.41 %) and the tool's loop prediction (2.80 %) against the step
       testbench at tt with 1 pF (3.20 %). The sizer now chooses the
       standing units for the X pole (step 6) and the fewest MIM units for
       the overshoot (step 8): three standing units and two MIM units for
       the default targets (tests/test_column.py). Settling is still open
       (pending row stretch:settling).
   * - R21
     - Overshoot and settling can read falsely small.
     - serious
     - Overshoot against the step with reltol at most 1e-5, and settling on
       the pixel current.
     - xschem/tb_step.sch sets reltol 1e-5 and abstol 1 fA and prints
       (peak - final) / (final - initial) of the Z current.
       xschem/tb_settle.sch uses the same reltol and abstol and judges
       t_settle_us on the Z current less its value with every SELB high.
   * - R22
     - The integration-range test could not fail, and two tolerances were
       above 1/3.
     - serious
     - Compare the reset loss itself, model the feedthrough, and keep every
       tolerance at or below 0.30.
     - tests/test_prediction.py::test_reset_loss (schematic pixel, channel
       and overlap) and test_reset_loss_on_the_extracted_tile (with the RST
       wire); every tolerance in that file is 0.30 or less. A run on a copy
       with each loss term multiplied by 10, and with the sign of the overlap
       and of the wire term flipped, failed these tests. The sign of the
       channel term, about a tenth of the schematic loss, is not caught.
   * - R23
     - Fixed VREF and VRESET break the supply crossings.
     - serious
     - VREF = VDD - 0.3 V and VRESET = VDD - 1.5 V at the crossings.
     - Partly. Every testbench ties VREF and VRESET to VDD (VDD - 0.3 V
       and VDD - 1.682 V, the sized reset level's difference), and
       scripts/crossings.py ran the crossings on the extracted cells after
       step 7. The conveyor meets every row at 3.0 and 3.6 V, and the
       full-scale current at ff -20 C and 3.6 V is 1.446 uA, inside the
       row (Conveyor design, section Corner crossings). The fpn testbench
       meets both of its rows at sf -20 C and ff 85 C at both supplies. The
       tile misses the integration range at 3.0 V at every corner (1.304 V
       at sf -20 C), kept as signoff/pending row
       crossing:integration_range_3v0; a VRESET held at 1.618 V keeps the
       range but takes the overshoot at sf -20 C and 3.0 V to 10.41 %
       (Pixel design, section Corner crossings).
   * - R24
     - The model set was never named.
     - serious
     - Every simulation names the combined set, and the conveyor keeps its
       margins down to 0.14 uA.
     - The README and Pixel design name libs.tech/combined/sky130.lib.spice,
       which pixel_sizer.spice loads and signoff's run decks include. The
       conveyor's loop figures are taken at 0.14 uA (Conveyor design, section
       Hand calculation), and ``pixel-sizer run --models ngspice --extracted``
       ran the reset, quiescent, rin, transfer, step and settle testbenches
       with the other set at sf -20 C on the extracted cells after step 7
       (Conveyor design and Pixel design, sections Corner crossings).

Second round: minor findings
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - The FPN prediction read about 16 % low.
     - minor
     - Avt at the devices' own sizes and dI/dVt from a sweep at their own
       bias.
     - data/devices.json holds Avt and the full-scale slope of M2 and M3 at
       their own sizes (tests/test_devices.py).
       tests/test_prediction.py::test_fpn_against_the_column_monte_carlo
       holds the prediction against the fpn row's 40 samples on the
       schematic netlists of the tile and the conveyor (0.389 against
       0.387 %).
   * - R26
     - ``pixel-sizer predict --targets`` printed the sized M2 and predicted
       the old one.
     - minor
     - The predictions use the sized parameters.
     - ``predict --targets`` was removed when ``pixel-sizer size`` took over
       sizing. The sizer writes the whole parameter file, and predict reads
       only that file (tests/test_sizing.py::test_committed_params_equal_a_fresh_sizing
       and test_sized_pixel_meets_its_targets).
   * - R27
     - MR leaks 2.3 pA into a discharged pixel at tt 27 C and 121 pA at
       ff 85 C.
     - minor
     - The dark signal near full scale counts it.
     - data/devices.json holds MR's leak at its own size, design/predicted.csv
       gives i_mr_leak_pa and dark_fs_v, and
       tests/test_prediction.py::test_mr_leak_at_ff_hot holds it against an
       ngspice operating point. The dark transient of the noise testbench
       (xschem/tb_noise.sch) measures it in the same run, and its dr_db counts it.
   * - R28
     - The reset loss was credited to charge injection alone.
     - minor
     - Pixel design names the feedthrough, and the prediction models it.
     - Pixel design, section Reset loss, splits the loss at every corner.
       tests/test_prediction.py::test_rst_wire_matches_the_extracted_tile and
       test_reset_loss_on_the_extracted_tile.
   * - R29
     - One voltage had three names, the decks ran only through a test helper,
       and ``make`` rewrote files without naming them.
     - minor
     - One name for the column voltage, the decks that run alone and how,
       and ``make`` names every file it writes.
     - ``vcol`` in design/targets.toml, design/params.tcl and pixel_sizer.
       The README, section Running a deck by hand, and ``pixel-sizer run``,
       which the tests use too. tests/test_setup.py runs the installed command
       from a copy of the project and ``make`` without PDK_ROOT.
   * - R30
     - The engine had no saturation-charge or voltage-per-electron function.
     - minor
     - Both are functions with tests.
     - pixel_sizer.pixel.saturation_charge and conversion_gain_v, with
       tests/test_pixel_model.py::test_conversion_gain_in_volts_and_saturation_charge_hand,
       and columns of design/predicted.csv. The datasheet is plan step 8.

Third round: sizing tool, column offset and views
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The conveyor's input offset sets a column-to-column FPN about ten
       times the pixel FPN, and no row measured it.
     - serious
     - A stretch row, column_fpn (sigma/mean of one pixel's full-scale
       current through its own conveyor, at most 0.015).
     - The fpn testbench measures it (0.036 on the sign-off of the sized
       design before step 7). Step 7 sizes the pair and the load for it,
       from Avt at their own sizes, and the sign-off of the default design
       after step 7 measures 0.0097 (0.0108 and 0.0102 for target sets A
       and B); tests/test_prediction.py::test_column_fpn_against_the_column_monte_carlo
       holds the prediction within 0.30 and catches column_fpn_load_dropped
       on the default design. ``make mc SAMPLES=300`` on the extracted cells
       measures 0.01186 (95 % interval 0.01098 to 0.0129) against the
       prediction's 0.01197 (Pixel design, section Mismatch).
   * - R32
     - Unit counts chosen by the sizer never reached the schematic, the
       candidate netlists or the wiring figures.
     - serious
     - Every unit count comes from the parameter file, netlist.sh and the
       generators take the parameter file, and design/layout.tcl holds the
       Miller wiring per MIM unit.
     - tests/test_netlist.py::test_conveyor_unit_counts_match_params and
       test_candidate_parameter_file,
       tests/test_prediction.py::test_cc_wire_matches_the_extracted_conveyor
       and test_cc_wire_per_unit_holds_at_another_count. The sized design
       itself now has five sink, three standing and two MIM units, and
       ``signoff run`` passes LVS on it; step 9 netlists each candidate
       from its own parameter file (tests/test_candidate.py).
   * - R33
     - The 33 ms dark signal in step 2 refused every target.
     - serious
     - Step 2 counts the dark signal of the row's own 1 us window only.
     - tests/test_sizing.py::test_sized_pixel_meets_its_targets sizes the
       default targets (vreset 1.618 V).
   * - R34
     - Step 3 ignored the strip's length budget and the shared M2 and M3
       width.
     - serious
     - design/layout.tcl carries the budget and the equal-width rule, and
       step 3 sizes both widths together and refuses a strip that does not
       fit.
     - tests/test_sizing.py::test_m2_past_the_strip,
       test_fpn_goal_past_the_widest_m2_the_strip_holds and
       test_fpn_goal_widens_the_readout_to_the_least_area;
       tests/test_layout_params.py::test_strip_past_its_length_budget_stops.
   * - R35
     - The first sizing step depended on parts that land later, and read
       the op-amp sizes back from the parameter file.
     - serious
     - Settling waits on pending, and the conveyor's values are a fixed
       table in pixel_sizer/sizing.py. Later, step 7 sizes every conveyor
       device from the look-up table and steps 6 to 8 hold the settling
       time; the table START in pixel_sizer/sizing.py only starts their
       search, and the MIM unit's size is set by the column pitch.
     - tests/test_sizing.py::test_committed_params_equal_a_fresh_sizing,
       tests/test_opamp.py, and the feedback_narrowed fault through
       tests/test_rcol.py (R18), whose prediction sizes in-process and
       never reads design/params.tcl.
   * - R36
     - The look-up and the re-extracted predictions could not agree within
       5 %.
     - serious
     - The look-up table holds dI/dVt against size and bias, tolerances
       are set per row, and each margin is measured on the look-up table's
       own prediction.
     - tests/test_sizing.py::test_lookup_estimate_against_the_device_table_at_tt
       and test_margins_cover_the_measured_departures;
       tests/test_lookup.py::test_mismatch_at_m2_against_device_table.
       The conveyor's stages from the look-up table are held against the
       device table at tt (tests/test_column.py), and the margins table
       covers conveyor_iq, rin_ratio, stability, settling and column_fpn
       too. At step 7's sizes the pair's gm read 16 % low until it was
       scaled by its slope factor at its own source-bulk voltage, and the
       units are kept at 1 um or wider, because at the kit's 0.42 um a
       unit's current departed 6.0 % from the device table.
   * - R37
     - The full-scale window was stated without the margins.
     - minor
     - The window comes from the margins table, and ``pixel-sizer size
       --window`` prints it.
     - tests/test_sizing.py::test_window_against_a_hand_calculation and
       test_full_scale_target_just_inside_and_past_the_window.
   * - R38
     - A generated parameter file inside the make graph would erase fault
       patches, and the staleness check covered the conveyor only.
     - minor
     - ``make size`` is phony and outside the netlist and layout graph, and
       the staleness check covers every size and bias.
     - The m2_length_halved fault in ``signoff run``, and
       tests/test_prediction.py::test_stale_table_stops for each size and
       bias.
   * - R39
     - The speed claim did not say what is timed.
     - minor
     - A fixed, named grid, run outside CI, and a benchmark that reports
       the search alone and the whole sizing.
     - scripts/race.py, outside CI, with its grid named in the README
       (section CI budget) and its arithmetic in tests/test_race.py; the
       grid covers step 7's sizes by count.

Fourth round: other target sets, the installed tool and the next release
-------------------------------------------------------------------------

The sized column was tried on other target sets through the whole sign-off,
the tool was tried as a new user would install it, and the plan of the DRS
cell, the gain correction and the array was read. Findings R40 to R44, R48
and R49 concern parts that are not built yet, and the part that will cover
each is named (Order of work in the plan, steps 14 to 17).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R40
     - The fill fault can never fail, because the kit's density deck only
       bounds each metal from above over the whole die.
     - serious
     - The project's own fill check, checks/fill.py, with a minimum density
       in every window and the fill shapes present.
     - Open: the array and its fill (issue 29, Order of work step 16).
       signoff/pending, array:faults.
   * - R41
     - The CI budget did not close once the correction and the array are
       added.
     - serious
     - Forced reads with RST held high, corrected_fpn on 10 samples and the
       array's FPN rows on 2, and one read on the extracted array timed
       before its testbenches are written.
     - Open: the correction and the array (issues 28 to 30). The README's
       CI budget table records each step as it lands.
   * - R42
     - Z floats while the pixel is reset with the DRS output switch open.
     - serious
     - O closes right after S opens and stays closed through the reset.
     - Open: the drs testbench and array_row_time (issues 27 and 30).
   * - R43
     - drs_sample_time misses when the column still settles as the sample
       phase starts.
     - serious
     - The sample phase starts after the column has settled, and the row
       judges the memory's own acquisition.
     - Open: the drs testbench (issue 27).
   * - R44
     - The output-switch fault was caught only by chance.
     - serious
     - A binding row drs_gain (0.9 to 1.1), which the fault fails on any
       design, and the DRS prediction test holds the slope.
     - Open: the drs cell and its faults (issue 27). signoff/pending,
       drs:spec:drs_gain and drs:faults.
   * - R45
     - The fixed fault list did not serve every sized design: a patch named
       one M2 length, the noise prediction read 0.68 of the measurement on a
       set at the top of the vcol range, and the load's share of the column
       offset was not caught on set B.
     - serious
     - Every patch names a generator or a formula. m2_length_halved is
       caught by the full-scale prediction test, because a design near the
       low edge of the window stays inside it with M2 halved (1.994 uA on
       set A). The noise model takes each device's own noise from the
       device table. The load's share is tested by its own sensitivity.
     - tests/test_fault_patches.py (every patch dry-run on the committed
       design and on sets A and B as the sizer writes them);
       tests/test_load_offset.py; tests/test_noise.py on the default
       design and on sets A, B and C (Conveyor design, section Noise at
       Z); the whole ``signoff run`` of the default design and of sets A,
       B and C in copies (Sizing guide, section Target sets through
       sign-off).
   * - R46
     - The sizer's command failed as installed, because the candidate checks
       took the project's root from the module's own file in site-packages.
     - serious
     - The root is the working directory, checked, and ``make`` installs
       the package editable, so the command runs the checkout's code.
     - tests/test_setup.py (the installed command sizes with step 9 into a
       new folder of a clone, the command imports this checkout's files,
       and a run outside the root is refused with the folder named).
   * - R47
     - The sign-off ended OPEN on the default design, because no test caught
       the look-up length fault.
     - serious
     - A test of the look-up interpolation itself between grid points
       against ngspice operating points.
     - tests/test_lookup_interpolation.py, which the lookup_length_shifted
       fault names. The pfet's gds in saturation at 0.6 and 2.5 um is a
       listed miss (signoff/pending, tests:lookup_gds_saturation).
   * - R48
     - drs_iq is met by construction.
     - minor
     - The row stays, and the table says that a cell with no bias of its
       own meets it.
     - Open: the drs cell (issue 27).
   * - R49
     - Step 9 outgrows its run count once settle, noise, the target's C_col
       and a DRS run are added.
     - minor
     - At most eight runs.
     - Step 9 makes five runs, six where the targets' c_col is above 1 pF
       (tests/test_candidate.py::test_target_column_load_gets_a_step_run_of_its_own).
       The noise and DRS runs are open (issues 25 and 27).
   * - R50
     - A hand run could not reproduce a sign-off corner, reports mixed
       designs, and ``make report`` re-ran the whole sign-off.
     - minor
     - ``pixel-sizer run --section`` takes a corner of the specification
       with its res and cap, ``worst`` and the datasheet refuse values and
       predictions of two designs, and ``make report`` reads the last run.
     - tests/test_cli.py (the step testbench at ff_cold by hand against
       ``signoff sim``), tests/test_worst.py and tests/test_datasheet.py
       (equal, unequal and missing digests), and the Makefile's report
       target.
   * - R51
     - Column FPN was called uncorrected, and settling given without saying
       it is the rise only.
     - minor
     - The documents say each column's dark output is subtracted, and the
       fall is slower and not measured.
     - README, Results.

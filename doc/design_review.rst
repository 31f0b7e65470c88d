Design review
=============

This table follows the serious findings of the first design review of the plan, including the review of the antenna diode repair (rows 14 to 18), the cases of the second review, the findings of a review of the landed code and the review of the IBIS plan (rows 19 to 25). Each row gives the finding, its severity, what we changed and the test or run that covers it. "Not built yet" means the part does not exist, and the row stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - 1
     - Transients of the pads stall at the slow corner, and a one-diode deck stalls too.
     - blocking
     - The cause is in how ngspice 45 evaluates the kit's antenna diode card. The soft breakdown of ``darea`` and ``dperim`` puts the breakdown knee on the forward side of zero, so the current and the diffusion charge step at -3 n Vt of reverse bias (design note "Antenna diode repair and deck recipe", section "Cause"). The build writes the kit's io netlist with a repaired card that carries the soft breakdown in a reversed diode without the step, and every deck and signoff run on that file. On that file every deck of the recipe study finishes under ngspice's default options at all six corners. See rows 14 to 18.
     - reports/antenna-repair.md from ``cargo run --release -- check``; reports/deck-recipe.md from ``cargo run --release -- recipe``; ``ngspice -b tests/cases/diode/dc.sp`` shows the step on the kit's card
   * - 2
     - gmin is not neutral, and leakage through it is large.
     - serious
     - ngspice adds gmin to the diode current before it forms the diffusion charge, so each D element with tt gains tt times gmin of capacitance. With the repaired card no deck needs a raised gmin, and every deck of the library and of the recipe study runs at ngspice's default. Leakage is not written yet.
     - reports/deck-recipe.md from ``cargo run --release -- recipe``
   * - 3
     - sg13g2_IOPadIn aborts, and its operating point is singular at the rppd substrate node ``sub!``.
     - serious
     - Both cells are in the study. Every deck declares ``sub!`` global and ties it to iovss, with a comment (templates/arc.sp, templates/pincap.sp).
     - the study's sg13g2_IOPadIn decks
   * - 4
     - The kit headers give process 1 at every corner, and sg13g2_io_dummy.lib has other units.
     - serious
     - The kit reader takes the class from the library name and checks it against the file name, the voltage map and the temperatures. The dummy file is skipped by name.
     - ``kit::liberty`` tests: the dummy header fails as a corner, a class that disagrees with the voltage or file name fails, and temperatures just past -40 and 125 C are flagged
   * - 5
     - The specify point lies below the pad to p2c grid.
     - serious
     - Each specify delay is the typ_1p2V_3p3V_25C table value at its own arc's first transition and load, and the build reads every model back against its tables.
     - ``tests/verilog.rs``; signoff's liberty check, which reads the models
   * - 6
     - pad is inout in the kit's LEF and Verilog.
     - serious
     - pad is inout in our Liberty for both cells, with a function only where the cell drives it. A hand-written probe Liberty of both cells in this form passed ``signoff run --only liberty,logic`` at typ_1p2V_3p3V_25C (liberty 10 of 10 items) before the writer was written.
     - signoff's liberty check on sg13g2_IOPadIn at both fast corners
   * - 7
     - The NMOS-length fault rebuilt every deck.
     - serious
     - Each deck includes only its own cell's subcircuits, from build/netlists, by a relative path, so a changed cell misses the cache and the others do not, in any copy of the project. Until the four other pads were built, each copy's first line named its source by its absolute path, so signoff's copy of the project missed every entry and each fault rebuilt the whole library. The copy now names its source by file name.
     - ``tests/runner.rs`` a_changed_include_misses_the_cache; ``char::netlists`` copies_are_the_same_in_any_copy_of_the_project; the faults step of ``signoff run signoff/wholepad.toml`` in ``bash .ci/run`` on a clean clone of ae856fd, 339 s for the five faults of the six-pad library and its IBIS file
   * - 8
     - The cache key missed the OSDI files, the .spiceinit and nested includes.
     - serious
     - The key hashes the deck, every file it includes at any depth, the .spiceinit, each OSDI file it loads and the libngspice file with its spinit (see the review of the landed code, row 4).
     - ``spice::cache`` tests every_input_changes_the_key and finds_includes_at_any_depth
   * - 9
     - A run could go on for ever.
     - serious
     - The child counts accepted time points and stops past the limit that the deck states, which fails the run and names the deck. The limit is twice the deck's stop time over its largest step, plus 10,000 for the edges.
     - ``tests/runner.rs`` a_deck_past_its_point_limit_fails_and_is_not_cached and a_deck_without_a_stated_limit_fails; ``char::decks`` point_limit_follows_stop_and_step
   * - 10
     - A fixed window missed the 90% point.
     - serious
     - Each arc first runs at its slowest grid point, and every deck of the arc stops at twice that run's last crossing after the start. A missing crossing is a missing measure and fails the run.
     - ``spice::measure`` tests; ``tests/runner.rs`` a_missing_measure_fails
   * - 11
     - Grid settling had no run count, and interpolation could take the whole bound.
     - serious
     - ``cargo run --release -- grids`` runs every arc between its grid values at every corner and cuts each interval whose middles miss half the arc bound into parts by the square root of the miss (design note "Grid settling"). Misses in the last round, or a grid past 24 points on an axis, leave the grid unsettled and fail the command. Its run of this change settled every grid of the six pads, with the worst between-point error of the last round at 42.7% of the arc bound, in 25260 between-point runs. sg13g2_IOPadIn gained 0.75, 1.05 and 2.1 ns, sg13g2_IOPadInOut30mA's pad to p2c grid gained seven transitions and two loads, and every other grid kept its points. The disable arcs are run between transitions on their own.
     - reports/grids.md from ``cargo run --release -- grids``; ``char::settle`` tests. The section "What covers each arc" below says which arcs any other run checks between grid points.
   * - 12
     - The pad to p2c rise delay is negative at large pad transitions, and the kit's rise table is a fill.
     - serious
     - Delays are written as measured. The kit comparison finds a fill from the values and shows it as its own kind. The SDF test design states transitions and loads at which every delay is positive, and the SDF writer fails on a delay that is not.
     - ``check::kit_compare`` fill tests; ``tests/sdf.rs``
   * - 13
     - signoff does not simulate three_state_disable tables or an output's capacitance.
     - serious
     - signoff notes that it does not simulate three_state_disable entries. The c2p capacitance and one Out4mA delay are checked against decks written apart from ours, and so are one disable point of sg13g2_IOPadTriOut16mA on both edges and the pad capacitance of sg13g2_IOPadTriOut16mA with its driver off. The driver-off pad capacitance of an output cell equals its C_comp, and that of sg13g2_IOPadOut4mA is checked against a small-signal run.
     - ``tests/second_simulation.rs``; ``tests/three_state.rs``; ``tests/ibis.rs`` c_comp_equals_the_liberty_pad_capacitance and c_comp_of_out4ma_agrees_with_a_small_signal_run

   * - 14
     - The playback and timed-path references ran on the kit's netlist file, where transients stall.
     - high
     - Every transient reference runs on the whole repaired netlist, never on a per-cell copy. The DC I-V recheck will stay on the kit's own file, where DC sweeps converge.
     - not built yet (the signoff/pending rows of the playback and timed-path checks say where their references run)
   * - 15
     - Copying the recipe into signoff's [spice] options breaks signoff's arcs decks.
     - high
     - The recipe stays in our decks, and signoff/wholepad.toml has no [spice] section. At each corner the recipe study runs one deck with signoff's own options and time step against ours and reports the difference.
     - ``tests/config.rs`` signoff_sets_no_spice_options; reports/deck-recipe.md
   * - 16
     - One sample configuration cannot be judged, because signoff judges every listed cell at every listed corner.
     - medium
     - CI builds the whole library, all six pads at every adopted corner, and runs signoff/wholepad.toml whole. On this machine's 8 cores that fits 30 minutes of CI, so no sample configuration is needed.
     - ``bash .ci/run`` on a clean clone of ae856fd: 22 min 40 s in all, 682 s of it the build (design note "Antenna diode repair and deck recipe", section "Budget")
   * - 17
     - The disable delay defined by the pad current falling to 10% of its on value has no on value.
     - high
     - The disable arc works against a fixed 1 kOhm fixture to the opposite rail with no other load. A first deck finds the pad's driven level, and the delay runs from c2p_en at 50% to the pad moving 10% of iovdd from that level. The Liberty comment states the definition.
     - ``tests/three_state.rs``, where a deck written apart finds the same delay and a pad driven to the wrong level fails
   * - 18
     - The repair was tied to card names, so a kit update could bring the step back unseen.
     - low
     - The repair step computes ngspice's knee for every diode card that the io netlist reaches, at every element geometry and corner temperature, and repairs each card whose knee lies above -3 n Vt. A card it cannot read fails the build.
     - ``kit::repair`` tests darea_and_dperim_are_repaired_and_no_other_card, a_corner_card_with_a_soft_knee_is_repaired and unreadable_cards_fail

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - case
     - severity
     - fix
     - covered by
   * - 1
     - A recipe judged only against a slightly tighter gmin can shift delays by 10%.
     - serious
     - Held. gmin stays at ngspice's default in every deck, and the reference of every figure in the recipe study is the same deck with ngspice's default tolerances and a 1 ps largest step.
     - reports/deck-recipe.md; ``char::recipe`` tests
   * - 2
     - Both IBIS clamp tables would hold the full driver-off current.
     - serious
     - Not built yet. The two tables must split the driver-off current so that their sum equals it, and the I-V recheck must compare the sum.
     - signoff/pending
   * - 3
     - The study left out the decks that must settle.
     - serious
     - The study holds every kind of deck that the library and our checks run: arc, enable, disable, driven-level, pin-charge and timed-path decks of all six pads. Every arc, enable, disable and timed-path deck also runs without autostop to its stop time, and the others run there anyway. The IBIS waveform and playback decks join the study when they are built.
     - reports/deck-recipe.md from ``cargo run --release -- recipe``; ``char::recipe`` test the_list_holds_every_deck_kind_of_the_library; signoff/pending for the IBIS decks
   * - 4
     - OpenSTA adds a driving pad's own capacitance to a load that the tables already hold.
     - serious
     - Every driving pad carries its driver-off capacitance, so the Liberty writer adds that capacitance to its load index, rise_capacitance on rising tables and fall_capacitance on falling ones. OpenSTA's lookup at the stated load plus the pad's capacitance then meets our run at the stated load. signoff's arcs bench takes the index as the whole load, so its slew items that miss on these pads stand as tool rows.
     - ``check::pad_load`` (reports/pad-load.md); tests/pad_load.rs, where a deck written apart agrees at 1 pF and the pad counted twice misses; ``views::liberty`` test a_driving_pin_with_a_capacitance_has_it_in_its_load_index
   * - 5
     - Nothing measures leakage or switching energy.
     - serious
     - Not built yet.
     - signoff/pending
   * - 6
     - A release could be cut from a CI sample.
     - serious
     - Not built yet. CI builds every adopted cell and corner, so it takes no sample, and no release script exists.
     - signoff/pending

Grid settling and the deck recipe
---------------------------------

These findings came from the grid settling and the deck recipe study over every deck kind.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - 1
     - The settling rule cut both axes at every centre that missed, so sg13g2_IOPadIn grew to about 20 by 20 points, where only its transition axis needed points near the zero crossing of the rise delay.
     - serious
     - A centre that misses in a cell whose sides were not cut cuts one axis, the one whose middles on those sides missed by more. An interval is cut into parts by the square root of its worst miss.
     - ``char::settle`` tests a_miss_just_past_half_the_bound_adds_a_point, a_nan_adds_a_point and unequal_misses_in_both_orders_pick_the_same_cut; design note "Grid settling" with the first round of ``cargo run --release -- grids``
   * - 2
     - The pad to p2c rise delay of sg13g2_IOPadInOut30mA lay up to 6.4 ps from ngspice between 1.2 and 2.4 ns at the slow corners, up to 3.2 times the arc bound, on the kit's seven transitions. signoff does not simulate this arc.
     - serious
     - The grid settled at 14 by 8 points, with the last round within 42.7% of the arc bound at every corner. Since the arc took the driver waveform it holds 15 by 8 points, within 42.9%.
     - reports/grids.md from ``cargo run --release -- grids``
   * - 3
     - ngspice 45 ends some transients with "Timestep too small" at their stop time itself, after every measure. Run on to its stop time, the 1 ps reference of sg13g2_IOPadInOut30mA c2p to pad fall at typ_1p2V_3p3V_25C failed at both grid points, so no recipe would have been adopted at that corner.
     - serious
     - A reference ends at autostop where the build's deck does. Every figure of an autostop run equals that of its twin run on to the stop time (2298 of 2298 in the latest study). The decks that a build runs on to their stop time, pin charges and driven levels, finished under every candidate at every corner.
     - reports/deck-recipe.md from ``cargo run --release -- recipe``; ``char::recipe`` tests references_end_where_a_build_ends and autostop_runs_are_compared_with_their_twins; design note "Antenna diode repair and deck recipe", section "ngspice at the stop time", with the stop times tried by hand in ``ngspice -b``

Review of the landed code
-------------------------

This review tried the landed code as a new user would and read it line by line. Each defect could write a wrong library with exit status 0, or stop a build for a reason it did not name.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - 1
     - The writer copies the kit's time and capacitance units while the decks assume ns and pF, and a table's axes were taken without reading its template.
     - serious
     - A kit corner must state time_unit 1ns and capacitive_load_unit (1, pf), or it fails naming the unit. A header value that liberty-db cannot read fails instead of taking Liberty's default. Each table's lu_table_template is read first. A template with the load first is transposed, and any other variable fails.
     - ``kit::liberty`` tests units_must_be_ns_and_pf, unreadable_header_values_fail, load_first_template_is_transposed and other_template_variables_fail
   * - 2
     - The kit's derate of 1 and symmetric 10/90 thresholds let a swapped multiply and divide, or a rise threshold on a fall, pass every test.
     - serious
     - Tests on a made-up header with derate 0.5, rise thresholds 20/80 and fall thresholds 30/70, with the figures worked by hand for both edges. A missing or non-finite measure is an error rather than a panic.
     - ``char::decks`` tests ramp_takes_derate_and_the_edges_own_thresholds, arc_transition_is_divided_by_the_derate, crossings_in_the_wrong_order_fail and charge_of_the_wrong_sign_fails
   * - 3
     - The point-limit tests sat far from the limit, and a measure line with a trailer such as ``targ= junk`` was read.
     - serious
     - The RC deck runs once to learn its count N of accepted points. A deck stating N passes and one stating N-1 fails. A trailer field must hold a finite number.
     - ``tests/runner.rs`` a_deck_past_its_point_limit_fails_and_is_not_cached; ``spice::child`` limit tests; ``spice::measure`` a_trailer_field_must_hold_a_number
   * - 4
     - A cache entry cut in a number or edited was used, and the key held only the ``version -s`` text of ngspice.
     - serious
     - Each entry carries a sha256 of its lines and, since the repairs below (row 5), the key it was stored under. A bad entry is reported by its path and reason, and its deck runs again. The key hashes the libngspice file that the child loads, the spinit file it reads and the version of the child's protocol.
     - ``tests/runner.rs`` a_cache_entry_cut_in_a_number_is_run_again, an_edited_cache_entry_is_run_again, a_binary_cache_entry_is_run_again and a_cache_entry_without_its_points_is_run_again; ``spice::cache`` the_library_spinit_and_protocol_change_the_key
   * - 5
     - A failed build left the last build's Liberty files looking current, two builds in one checkout failed with bare OS errors, and ngspice's own error line stayed in run.log.
     - serious
     - A build removes build/lib before it starts, writes its libraries into build/staging/lib and moves them into build/lib only when it succeeds (row 4 of the repairs below). Every verb that writes into build/ takes a lock, and a second run is refused with a message naming the run that holds it. A failed run's error holds ngspice's first error line, and a Liberty parse error names its line.
     - ``tests/build_safety.rs``; ``tests/runner.rs`` the_error_holds_ngspice_own_error_line; ``kit::liberty`` garbled_liberty_names_its_line
   * - 6
     - The arc bound and the kit-median bound were copied as constants.
     - serious
     - Both are read from the specification's limits file.
     - ``limits`` tests
   * - 7
     - The pad capacitance of sg13g2_IOPadIn is half the kit's, and nothing reported it.
     - serious
     - reports/kit-comparison.md lists every pin capacitance against the kit's, with what we know of the cause. The kit's netlist holds no pad metal, and a raised gmin moves our figure by 0.4%, not 111%. A small-signal sweep of the same netlist agrees with our pad figure within 0.4%, and one pad to p2c point agrees with a deck written apart.
     - ``tests/second_simulation.rs`` iopadin_pad_capacitance_agrees_with_a_small_signal_sweep, iopadin_pad_capacitance_at_a_raised_gmin and iopadin_rise_agrees_with_a_deck_written_apart; ``check::pins`` tests
   * - 8
     - Names misled. cells::BUILT listed cells that were not built, and ArcSpec could not state a three-state arc.
     - medium
     - cells::CHARACTERISED lists what the build characterises, and the check reads the written cells from each Liberty file. ArcSpec states its timing type, its sense and the input edge behind each output edge. The kit's name is kit::KIT alone, build.rs names a missing pkg-config, and one function of Grid tabulates runs.
     - ``char::cells`` input_edges_follow_the_sense; ``char::grid`` tabulates_row_by_row; ``kit::liberty`` cell_names_of_a_written_library

Repairs from the review of the landed library
---------------------------------------------

A review of the landed library found places where a check could pass on the wrong thing, each shown with a failing case on a clone of d052c32. The tests of rows 2 and 4 to 9, 11 and 12 fail on the code before the repair, or do not compile against it where the repair added the function they call.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - 1
     - Two wildcard tool rows covered every slew item of sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA, so a new slew miss on them would have ended OPEN.
     - serious
     - signoff/pending holds one row for each of the 14 slew items that miss for the double-counted pad capacitance, each with its measured error, and every other slew item of the two cells is judged again.
     - ``signoff run signoff/wholepad.toml`` in ``bash .ci/run``, which fails on a miss that no row names and on a row under which nothing fails
   * - 2
     - The kit writes each three_state_disable transition equal to its disable delay, and our comparison scored our measured disable transitions against those copies, 336 of 1848 points a corner in the gated median.
     - serious
     - Every kit disable transition table is listed as a kit fill that is not compared, whether or not we write the arc, and it gives no point to the median or the histograms. A kit table of that kind which is not a copy of its delay fails the comparison. The corner medians of ``cargo run --release -- check`` on this change lie between 6.02% and 6.69% over 1680 points a corner.
     - ``tests/kit_comparison.rs`` kit_disable_transitions_are_fills_outside_the_median, built from the committed sample Liberty of typ_1p2V_3p3V_25C and the kit's own file; ``check::kit_compare`` kit_disable_transition_that_copies_no_delay_of_its_edge_is_an_error
   * - 3
     - The corner median cannot see one wrong cell.
     - medium
     - reports/kit-comparison.md names every measured kind whose own median exceeds the specification's kit bound as a finding, which does not gate. On this change no kind exceeds it at any corner. The largest is the c2p_en to pad three_state_disable cell_fall of sg13g2_IOPadInOut30mA at fast_1p32V_3p6V_m40C, at 20.30%.
     - ``check::kit_compare`` measured_kinds_past_the_bound_are_findings
   * - 4
     - A failed build left libraries of five cells in build/lib, and ``check`` passed the kit comparison and the mapping on them.
     - serious
     - The build writes into build/staging/lib and moves the set to build/lib only when every left-out cell and every unbuilt kit corner stands on signoff/pending as a ``project:left_out`` row. ``check`` fails on a library that lacks a characterised cell which no row leaves out at that corner.
     - ``tests/build_safety.rs`` staged_libraries_move_into_place_only_when_every_left_out_cell_is_listed; ``check`` a_library_without_a_characterised_cell_fails_unless_pending_leaves_it_out; ``pending`` tests
   * - 5
     - A cache entry overwritten with another deck's valid entry passed its checksum, and the Liberty took the other deck's delay.
     - serious
     - Each entry carries the key it was stored under, and a read compares it with the key of the deck that asks. An entry under another key, or without one, is reported by its path and run again.
     - ``tests/runner.rs`` another_decks_entry_in_a_cache_file_is_run_again and a_cache_entry_without_its_key_is_run_again
   * - 6
     - A cache that could not be written failed with an OS error and no path.
     - medium
     - Every file error names its file.
     - ``tests/runner.rs`` a_cache_that_cannot_be_written_fails_naming_its_path; ``char::netlists`` a_netlist_folder_that_cannot_be_made_fails_naming_its_path; ``spice::cache`` a_missing_spiceinit_library_or_spinit_fails
   * - 7
     - An extra io Liberty file in the kit, a corner at 150 C, was skipped in silence.
     - serious
     - A kit corner without an adopted deck recipe fails the build unless signoff/pending leaves it out by name. A corner outside -40 to 125 C is flagged as extrapolated in the opening comments of its Liberty and SDF files. The Verilog models carry only typ_1p2V_3p3V_25C.
     - ``tests/build_safety.rs`` a_kit_corner_that_is_not_built_fails_before_any_deck_runs and a_hot_corner_left_out_by_the_list_passes_the_inputs_and_is_flagged_as_extrapolated, on the installed kit with a made-up copy of its typical corner at 150 C
   * - 8
     - A garbled grid file and a missing kit corner were found only after other corners were built.
     - medium
     - The build reads every grid, charge point and kit corner before the first deck runs and fails naming each problem.
     - ``tests/build_safety.rs`` a_garbled_grid_fails_before_any_deck_runs
   * - 9
     - The driver-on control of the pad capacitance test accepted any error.
     - medium
     - With the driver on, the rise gives 0.61 pF against 0.160 pF with it off, and the fall is refused because the pad takes a charge of the wrong sign. The test requires exactly these outcomes.
     - ``tests/three_state.rs`` pad_capacitance_with_the_driver_off_agrees_with_a_small_signal_sweep
   * - 10
     - This table named signoff's arcs check as between-point cover of every arc, and gave a fault time with no run.
     - medium
     - The section below says what covers each arc, and each figure in this table names its run.
     - this document
   * - 11
     - The kit comparison's per-point CSV files, 1.2 MB in all, were committed.
     - low
     - ``check`` writes them to build/kit-comparison/. The report and its histograms stay in reports/.
     - ``tests/kit_comparison.rs`` points_are_written_under_the_build_folder_and_not_under_reports
   * - 12
     - char::cells and char::decks used each other, char::library used the Liberty writer's types and views::sdf used a check.
     - low
     - The layers run one way, kit, spice, char, views, check. Edge lives in char::cells, the Liberty model in char::model, and the pin capacitance reader in kit::liberty. The build writes each library from the model that char returns.
     - ``tests/layers.rs`` layers_use_only_those_below_them and no_modules_of_a_layer_use_each_other_in_a_ring

Review of the IBIS plan
-----------------------

These are findings 19 to 25 of the review of the IBIS plan, which ran DC sweeps, AC pad capacitance and a pwl() test in ngspice on the kit's netlist before the IBIS file was built. The figures below come from ``cargo run --release -- build`` and ``cargo run --release -- check`` of this change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - finding and failing case
     - severity
     - fix
     - covered by
   * - 19
     - One voltage column cannot hold three columns each swept over its own range. [Pulldown] of sg13g2_IOPadInOut30mA must reach 7.2 V for max, so typ and min would have no value in the end rows, and holding their end value is wrong (typ 53.0 mA at 6.6 V against 66.0 mA at 7.2 V). Built from min's Vcc, [POWER Clamp] would count min's off current above 3.0 V a second time.
     - serious
     - Each table has one list of voltages from -3.6 to 7.2 V in its own reference, and every column is swept at every one of them with its own corner and Vcc. No row holds NA. [GND Clamp] holds I_off up to each column's Vcc and I_off(Vcc) above it, and [POWER Clamp] holds the rest, so the two add up to I_off at every voltage. The tables hold 73 to 89 rows.
     - ``char::ibis`` tests tables_span_the_range_with_every_vcc_a_row, clamps_add_up_to_the_driver_off_current and pulls_take_the_driver_off_current_away_at_their_own_voltage; ``views::ibis`` a_missing_current_fails_in_every_row; the I-V recheck in ``check``, which compares the sum of both clamps with I_off at a drawn voltage in every interval of every column, worst 48.5% of the bound, on [POWER Clamp] of sg13g2_IOPadInOut30mA at typ (reports/iv-recheck.md)
   * - 20
     - Left floating, sub! makes the operating point of sg13g2_IOPadInOut30mA singular at xsecondprot.sub! with the pad at 7.15 V or -3.55 V at max, and gmin and source stepping fail.
     - serious
     - Every IBIS deck, the pad sweeps, transfer sweeps, pad charge and waveform decks and the recheck's sweeps, declares sub! global and ties it to iovss, as our transient decks do. The recheck's decks bound each point by ngspice's itl1 and itl2 counts, an unsolved point fails the recheck, and reports/iv-recheck.md names the points that needed gmin or source stepping. In this run the first points of seven min sweeps, at -4.17 to -3.53 V, needed gmin stepping, and every point solved.
     - ``tests/ibis.rs`` every_ibis_deck_ties_the_substrate_to_iovss and a_sweep_that_ends_early_fails; ``check::iv_recheck`` an_unsolved_point_never_passes, an_unsolved_or_garbled_run_fails and a_search_finds_each_point_that_needed_a_fallback
   * - 21
     - pyibis-ami maps [Rising Waveform] and [Falling Waveform] to a skipped keyword, so no value of those tables can be compared with an independent reading.
     - serious
     - The independent reading compares every value that pyibis-ami parses with the text, and reports/ibis-reading.md lists what it passes over. In this file that is [Source], [Notes], [C Comp Corner], the 20 [Rising Waveform] and 20 [Falling Waveform] tables and the two supply pins. The waveform ends check compares the first and last row of every waveform with the file's own I-V tables (row 25), and the replay of the waveforms by the playback model stands in signoff/pending as project:ibis_playback.
     - the ibis-reading step of ``bash .ci/run`` with pyibis-ami 10.1.0, where all 81 keyword groups of reports/ibis-reading.md are equal; scripts/test_ibis_reading.py
   * - 22
     - ngspice's pwl() extrapolates linearly, so a min [POWER Clamp] that ended at Vcc - V = 0 would add -27 uA at pad 0 and -54 uA at -3.0 V.
     - minor
     - All four I-V tables are written over -3.6 to 7.2 V with their flat rows, so no reading rule applies inside the range. The test of pwl() one step outside a table comes with the playback, which is not built yet.
     - ``char::ibis`` spans_reach_every_voltage_the_tables_read; signoff/pending project:ibis_playback for the pwl() test
   * - 23
     - IBIS orders C_comp by size, not by corner. In corner order min would hold the largest value, for sg13g2_IOPadInOut30mA 0.2466 pF at slow against 0.2357 pF at typ and 0.2262 pF at fast in this build.
     - minor
     - C_comp is written in size order under [Model] and in corner order under [C Comp Corner], and our reader fails a file whose two rows are not the same values. The values equal the Liberty pad capacitance of the driving cells at the same corner.
     - ``views::ibis`` c_comp_goes_by_size_under_model_and_by_corner_under_c_comp_corner and c_comp_and_ranges_that_disagree_fail; ``tests/ibis.rs`` c_comp_equals_the_liberty_pad_capacitance and c_comp_of_out4ma_agrees_with_a_small_signal_run
   * - 24
     - The rule for shortening model names applies only up to IBIS 4.1, where 20 characters would make the 22-character signal name sg13g2_IOPadTriOut16mA illegal.
     - minor
     - The file declares IBIS Version 7.0 and keeps every cell's name as model and signal name. Names follow its limits of 40 characters for models, signals and the file's base name and 5 for pins, lines its 120 characters, I-V tables its 100 rows and waveform tables its 1000 rows.
     - ``views::ibis`` model_names_of_40_characters_pass_and_of_41_fail, pin_names_of_5_characters_pass_and_of_6_fail, file_names_follow_the_rules_of_the_version, lines_of_120_characters_pass_and_of_121_fail, tables_of_2_to_100_rows_pass_and_others_fail and waveforms_of_2_to_1000_rows_pass_and_others_fail
   * - 25
     - The waveform-ends bound was tighter than the I-V bound. sg13g2_IOPadOut4mA, min, into 50 ohm to iovss settles at 0.118 V, and a 50 uA table error that the recheck allows moves the DC solution by 2.49 mV, 2.1% of that swing.
     - minor
     - An end passes within the larger of 2% of the swing between the column's two DC solutions and 50 uA times the fixture resistance in parallel with the driver's small-signal resistance from the table slopes at the solution. In this build the rising waveform of sg13g2_IOPadOut4mA at min into 50 ohm to iovss ends at 0.11750 V against a DC solution of 0.11762 V, with a bound of 2.491 mV where 2% of the swing would allow 2.352 mV. The worst of the 60 ends lies at 5.1% of its bound.
     - ``check::waveform_ends`` an_end_just_past_its_bound_fails_and_one_just_inside_passes, a_dc_solution_agrees_with_a_hand_calculation, unequal_misses_in_either_order_give_the_same_worst and a_missing_or_garbled_table_fails; the waveform ends check in ``cargo run --release -- check`` (reports/waveform-ends.md)

Review of the landed IBIS file
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - 26
     - Into loads that no fixture used, the pad voltage of the models of both 30 mA drivers left 3% of Vcc.
     - serious
     - Not built yet. A playback study is to choose the fixtures.
     - signoff/pending project:ibis_playback

Whole timed paths
-----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - 1
     - OpenSTA was 14% early through sg13g2_IOPadOut4mA into a receiver near max_transition, since the pad to p2c tables assumed a straight ramp.
     - serious
     - These arcs take the pad edge of sg13g2_IOPadOut30mA as their Liberty driver waveform.
     - reports/timed-paths.md; ``tests/driver_waveform.rs``
   * - 2
     - OpenSTA was up to 43% late from sg13g2_IOPadTriOut16mA with c2p_en held high (``cargo run --release -- check`` at b8b839a), since the pad took the 1 kOhm disable transition.
     - serious
     - Disable transitions no longer take the fixture's pull.
     - reports/timed-paths.md; ``tests/timed_paths.rs``
   * - 3
     - OpenSTA's early arrivals with c2p_en held were up to 33% early (``cargo run --release -- check`` at d7177ad), since held arcs' slews reached the pad.
     - serious
     - Disable transitions repeat enable transitions. sg13g2_IOPadInOut30mA drops its c2p_en arcs.
     - reports/timed-paths.md; signoff/pending

Review of the written views
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - 1
     - Icarus read our SDF values in ps as ns, 1000 times too long, while the check annotated a copy in ns.
     - serious
     - The SDF is written in ns under (TIMESCALE 1ns), and the check annotates the file as written.
     - reports/icarus.md; ``tests/icarus.rs``
   * - 2
     - The pad of each output cell was inout in our Liberty with no capacitance.
     - minor
     - The pad carries its capacitance with the predriver held off, and its load index holds it.
     - ``check::pins``; ``tests/pin_capacitance.rs``; ``tests/pipeline.rs``; the pad load check

What covers each arc
--------------------

The build runs every arc at every point of its grid at every corner. Between grid points, the runs of ``cargo run --release -- grids`` that reports/grids.md lists cover every arc, outside CI. signoff's arcs check runs grid points and one point between grid values of each arc that it simulates. It does not simulate three_state_disable entries, nor the pad to p2c arc of sg13g2_IOPadInOut30mA, since no allowed input sequence shows it. The other runs below are ours, in ``bash .ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - cell
     - arc
     - signoff's arcs check
     - our other runs against ngspice
   * - sg13g2_IOPadIn
     - pad to p2c
     - simulated
     - ``tests/second_simulation.rs`` one rise point against a deck written apart; the timed paths from sg13g2_IOPadOut16mA, sg13g2_IOPadOut4mA, sg13g2_IOPadOut30mA, sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA (reports/timed-paths.md)
   * - sg13g2_IOPadOut4mA
     - c2p to pad
     - simulated, with the slew items of signoff/pending as tool rows
     - the pad load check; ``tests/second_simulation.rs`` one delay against a deck written apart; the timed paths into both receivers
   * - sg13g2_IOPadOut16mA
     - c2p to pad
     - simulated, with the slew items of signoff/pending as tool rows
     - the pad load check; the timed path into sg13g2_IOPadIn
   * - sg13g2_IOPadOut30mA
     - c2p to pad
     - simulated, with the slew items of signoff/pending as tool rows
     - the pad load check; ``tests/driver_waveform.rs`` the pad edge into its last load, whose shape drives the pad to p2c arcs, against a deck written apart; the timed path into sg13g2_IOPadIn
   * - sg13g2_IOPadTriOut16mA
     - c2p to pad, three_state_enable
     - simulated, with the slew items of signoff/pending as tool rows
     - the pad load check (reports/pad-load.md) at two points between grid points per edge and corner; ``tests/pad_load.rs`` at 1 pF; the timed paths into both receivers with c2p_en held high
   * - sg13g2_IOPadTriOut16mA
     - three_state_disable
     - not simulated
     - ``tests/three_state.rs`` the delay at one point on each edge against a deck written apart; the timed paths with c2p_en held high, on whose late or early arrival a disable transition outside the slews of the driven edges would show
   * - sg13g2_IOPadInOut30mA
     - c2p to pad
     - simulated, with one slew item as a tool row
     - the pad load check; the timed path through the pad; the timed path into sg13g2_IOPadIn with c2p_en held high
   * - sg13g2_IOPadInOut30mA
     - pad to p2c
     - not simulated
     - the timed path through the pad; the timed paths from sg13g2_IOPadOut4mA

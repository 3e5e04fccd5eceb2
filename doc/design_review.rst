Design review
=============

The plan of zapcorn was examined by three readers for faults in ordinary operation, in limits and mode changes, and in budgets. Nine faults were found. The table gives each failing case, the fix that the plan now carries and what covers the finding in the project. A finding whose part is not built yet is covered by its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 35 15

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - D1
     - high
     - With TE_B high and only a capacitor on Z, ebufn_2 leaves Z near 0.45 V or 1.35 V, so neither an enable nor a disable edge crosses 50 %. The A toggles with the driver off never bring Z near a rail, so their energy window never closes. Four of the five pairs and the TE_B energies came out void.
     - Z is driven to the opposite rail by a stimulus sequence before an enable edge. A disable arc uses a resistive pull and a fixed voltage departure. The signoff arcs check starts an enable edge from the other rail and does not simulate a disable arc. The energy window of an undriven Z ends on supply current alone, and no half of C·VDD² is subtracted for it.
     - the three-state jobs of ``src/sim/worker.rs`` (doc/method.rst, Three-state outputs); run ``release`` voided no ebufn_2 point (doc/results/release.md); ``three_state_tests::an_enable_point_leaves_out_the_pins_own_energy_of_the_same_edge``, ``undriven_rows_are_present_but_not_judged``
   * - D2
     - high
     - Rendering one deck per job loads the model library for every job, at about 8.5 s and 37 MB a load. About 9,000 jobs would cost some 76,500 CPU-seconds.
     - A worker loads one circuit per model set, view and cell and runs its jobs by ``alter``, ``option temp`` and a new transient. Each transient's plot is destroyed, and loads are counted per group.
     - the worker design (``src/sim/worker.rs``, ``src/run.rs``); run ``default`` of doc/results/tt_first_cells.md made 9,899 transients with 45 circuit loads
   * - D3
     - medium
     - An fa_1 edge that switches SUM and COUT together had its whole energy written into both output groups, so OpenSTA counts that event twice.
     - The internal energy of such an event is split in halves between the two groups, each output's own half of C·VDD² is subtracted, and the output off the timed arc carries the smallest load of its index. One event is compared with a transistor-level run.
     - ``worker::group_energy`` (doc/method.rst, Two outputs in one event) and its tests ``a_two_output_edge_shares_what_the_loads_do_not_store`` and ``both_groups_and_the_switching_power_give_back_the_supply_energy``; the two fa_1 cases of ``tests/cases/independent.toml`` and the OpenSTA event comparison of ``zapcorn event`` on run ``release`` (doc/results/release.md). fa_1 misses the kit power median and is left out under its rows ``plain-release:liberty:sky130_fd_sc_hd__fa_1/tt/present`` and ``extracted-release:liberty:sky130_fd_sc_hd__fa_1/tt/present``
   * - D4
     - high
     - A cell that missed a gate was dropped quietly. A swapped carry power then removed fa_1 and passed, energies in the wrong unit emptied the library, and a failed ngspice point lost its cell without notice.
     - A cell is left out only when the committed pending list names it with its measured error. Any other miss or failed point fails the run, and fault copies keep the pending list unchanged.
     - tests ``run::tests::a_miss_fails_unless_the_pending_list_names_the_cell``, ``run::tests::a_row_must_name_every_gate_that_the_cell_misses`` and ``run::tests::a_missing_or_failed_state_voids_the_point``; any failed point fails ``zapcorn run``. The swapped carry power is the fault entry ``fa_1_cout_power_swap``, which the unseen energy gate of fa_1 catches although the pending list leaves fa_1 out for its kit power median
   * - D5
     - medium
     - Monte Carlo forms draw new values in every unseeded session, so Kmc and Amc differ far beyond 1e-6. Ktt_mm had no single .lib form to compare with, and ``reset`` draws again.
     - Both forms of an _mm or mc corner run with the same ``.option seed``, the single .lib list includes the _mm sections, and the bench never resets.
     - ``zapcorn corners`` in ``.ci/run`` proves all 19 corners, the _mm forms and Kmc among them, at ``.option seed=17`` (doc/results/corners.md); test ``corner_proof::probe_energies_match_a_hand_calculation_and_the_seed_moves_the_mismatch_bench`` shows that Ktt_mm draws a sample and that seed 18 draws another
   * - D6
     - medium
     - The relative corner spread was divided by the written split energy, which can be near zero. For mux2i_2 Y fall_power from A0 at 0.01 ns and 7.35 fF the kit gives -0.106 fJ, so a 2 fJ spread reads as about -2,000 %.
     - The spread is reported in fJ. Its relative form uses the Ktt supply energy before the split, and points whose written value changes sign across corners are marked.
     - ``zapcorn:families:n40C``, ``zapcorn:families:27C``, ``zapcorn:families:125C``
   * - D7
     - high
     - The budget of 9,000 transients a library left out refinement rows. On inv_1 the last slew midpoint at 3.57 fF misses interpolation by 4.14 ps against a 1.69 ps threshold, so rows are added and a library needs 12,800 to 18,700 transients.
     - Budgets count the refined grids and use the grid-average transient time measured by the first run.
     - run ``default``: refinement added 84 rows or columns in pass 1, 9 in pass 2 and none in pass 3, and the run reports its transients and mean transient time
   * - D8
     - high
     - Both views, the corner and Monte Carlo samples and the expansion proof came to about 7,300 CPU-seconds before any signoff run. Fault commands run twice each and add about 6,400 more, about 115 minutes on two cores.
     - CI's whole work, signoff runs and fault entries included, is held under 7,000 CPU-seconds. A fault command rebuilds and checks only what it touches, and larger work is a named run with a fixed sample in CI.
     - ``.ci/run`` prints its CPU time; the run of doc/results/tt_first_cells.md used 2,341 CPU-seconds, against the 7,000 allowed
   * - D9
     - medium
     - signoff's timing median takes every delay and slew entry, refinement rows included, with no picosecond floor. The plain view sits at 26 % on delay already, and inv_1 is off by 27 % to 298 % at 0.5 fF where rows are added, so the plain corner could miss a median that cannot be pending.
     - Both views are characterised from the start. A plain corner that misses is left out and listed with its measured median, its power figures are still reported, and the extracted view carries the signed-off library.
     - both views are characterised in every run; in run ``default`` the plain view met signoff's reference bound at 18.4 % and was not left out

Second review
-------------

A second reading of the plan gave three more cases. Each was checked against the project as built. The first and the Z part of the third hold for the plan and wait on ebufn_2, so their rules are written into the pending rows that will carry them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - id
     - case
     - finding
     - covered by
   * - R1
     - An ebufn_2 TE_B edge that leaves Z at its level switches the enable circuit and draws supply energy, but TE_B had no input-pin group and Z's group is charged only when Z toggles, so OpenSTA would report nothing for it.
     - Held for the plan and is mended. TE_B carries internal_power for both edges, when A and when !A, measured with Z already at its driven level and no pull resistor, and that part comes off Z's TE_B group. OpenSTA charges Z's groups at the activity of A, so a TE_B edge is charged to TE_B's own group alone, and Z's TE_B groups do not enter report_power.
     - the TE_B groups of ebufn_2 in run ``release``, held by the unseen energy gate; ``three_state_tests::an_enable_point_leaves_out_the_pins_own_energy_of_the_same_edge``; the TE_B cases of ``tests/cases/independent.toml``
   * - R2
     - A library too large for CI would be signed off on a fixed sample, so an arc outside the sample could miss its bound while CI prints SIGNOFF PASS.
     - Did not hold while CI characterised the whole library. It holds since the third and fourth cells, and its mend is the release run (row R2 of Release and third round below).
     - ``zapcorn run --name release``; ``zapcorn release --check`` in ``.ci/run``
   * - R3
     - No check covers the written pin capacitances, so a factor of 2 in the Z capacitance of ebufn_2 would pass.
     - Does not hold for input pins. The signoff arcs check simulates every input pin's charge over swing and holds the written capacitance to a factor of 1.35 (items ``CELL/tt/capacitance/PIN`` of its report), which a factor of 2 misses. Held for Z with the driver off, which signoff does not simulate. Z's capacitance is now measured by ramp charge with TE_B high and compared with an AC admittance of Z with TE_B high within 5 %.
     - signoff arcs; the driver-off capacitance cases of ``tests/cases/independent.toml`` in run ``release``

Third review
------------

A third reading ran the project as a new user would, in a clean clone with an empty HOME, and probed it with bad input and faults. Each case was seen on commit 7f5dd74. Every mend is at the cause, and no bound was changed. The tests of items 2 to 4 in ``tests/run_control.rs`` were run against 7f5dd74 and all seven failed there. The test of item 1 failed with the former pipeline put back into ``loader_lists``. The tests of items 5 and 7 in ``src/gates.rs``, ``src/measure.rs``, ``src/tables.rs`` and ``src/kit.rs`` failed on the code of 7f5dd74 with the new functions stubbed. The test of item 10 fails when the exact read is reduced to equality of index values. The tests of items 6, 8 and 9 and the gate-row test of item 5 in ``tests/run_control.rs`` call functions or behaviour added here and were not run against 7f5dd74.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - item
     - case
     - mend
     - covered by
   * - 1
     - ``.ci/run`` piped ``ldconfig -p`` into ``grep -q`` under ``set -o pipefail``. grep stops at the first match, ldconfig dies of SIGPIPE, and CI stopped with "libngspice.so.0 is not known to the loader" although the cache lists it.
     - ``loader_lists`` in ``.ci/checks.sh`` reads the whole cache into a variable and matches it in the shell. No other pipeline in ``.ci/run`` has a reader that stops early.
     - ``ci_checks::a_library_listed_early_in_a_long_cache_is_found`` (a stand-in ldconfig with 4,000 entries, five runs), ``a_library_that_is_not_listed_is_not_found``, ``a_failing_ldconfig_fails_the_check``
   * - 2
     - A worker failure reached the console only as "DC point [...] was not simulated". ``zapcorn worker`` named no file in its errors, and with relative paths it ran its jobs and then failed writing ``summary.json``.
     - The worker makes its paths absolute before it changes into its folder, names the path in every file error and writes its error as one ``zapcorn worker:`` line. The run prints that line with the folder as soon as the worker ends, and stops at the end of the stage with the list of failed workers.
     - ``run_control::a_library_that_is_missing_is_named_on_the_console``, ``an_executable_that_is_not_a_library_is_named_on_the_console``, ``a_model_library_cut_inside_section_tt_is_named_on_the_console``, ``a_worker_given_relative_paths_writes_its_summary_in_its_folder``, ``a_worker_names_the_file_that_it_cannot_read``; ``jobs::tests::the_tagged_error_line_wins_over_ngspice_noise``
   * - 3
     - SIGINT or SIGTERM to ``zapcorn run`` left its workers simulating under PID 1.
     - The run tracks every child by process id. On SIGINT, SIGTERM or SIGHUP it sends SIGTERM to each, reaps it, kills one that has not ended after 100 polls, names the ids and folders it stopped and exits with 128 plus the signal. No child starts after the signal.
     - ``run_control::a_terminated_run_stops_its_workers_by_their_own_ids``; ``jobs::tests::stop_message_names_each_process``
   * - 4
     - ``--jobs 0`` was taken, ``--views bogus`` emptied ``build/runs/NAME`` before it failed, and ``--cells ""`` gave a blank cell name.
     - ``Options::check`` checks every option before any folder is touched, and also refuses a view or cell named twice and a ``--name`` that is not one plain folder name.
     - ``run_control::a_bad_option_fails_before_the_run_folder_is_touched``; ``run::tests::options_are_checked_at_their_limits``
   * - 5
     - The pending list took a line of control characters or NUL bytes as a row, a glob row ``*:liberty:*/tt/present`` excused every cell, ``zapcorn run`` took a row that names an accuracy gate, and invalid UTF-8 was reported without its line.
     - A line with a control character other than a tab, a key that is not NAME:CHECK or NAME:CHECK:ITEM, and a present row with a pattern or an unknown view are refused with the line number. Invalid UTF-8 is reported by line. Both commands refuse a gate row before any folder is touched, and a present row is matched exactly.
     - ``gates::tests::pending_control_characters_fail_with_line``, ``pending_glob_and_loose_present_rows_are_refused``, ``pending_invalid_utf8_names_its_line``, ``pending_keys_must_be_printable_with_every_part``, ``pending_gate_rows_are_refused_with_every_line``, ``pending_present_rows_match_exactly``; ``run_control::a_pending_row_that_names_a_gate_stops_the_run_before_any_folder_is_touched``
   * - 6
     - A refinement centre that failed (nor4b_4 A to Y at 0.0807 ns and 0.786 fF, "output ends ... not at its rail") was skipped. The report did not name it, and the cell was written although that interval was never checked.
     - A failed centre is named in the refinement part of the report. Every failed point of a cell, in any stage, fails the cell's failed_points gate, so the cell is written only where the pending list names it.
     - ``run::tests::a_failed_centre_is_named_and_fails_its_cell``, ``run::tests::a_failed_hidden_centre_is_named``
   * - 7
     - A NaN output sample counted as being at the rail and a NaN supply sample as quiet. An infinite value against an infinite reference had an excess of 0. A repeated index value read the lower entry with no error.
     - The energy window refuses a trace with a sample that is not finite. A check with a value or allowance that is not finite, or a negative allowance, has an infinite excess. An index that is not strictly increasing gives NaN from the interpolation, is refused when a table is built, and is an error with its line when a kit table is read.
     - ``measure::tests::nan_output_does_not_count_as_settled``, ``nan_supply_sample_does_not_count_as_quiet``, ``non_finite_input_or_time_fails``; ``gates::tests::infinite_values_and_bad_allowances_are_worst``; ``tables::tests::repeated_index_value_gives_nan``, ``build_table_refuses_bad_indices_and_values``; ``kit::tests::repeated_or_broken_table_index_fails_with_line``
   * - 8
     - A written group with no kit counterpart left the kit power median without a word, and a missing kit arc, pin or input table added 0 fJ to the kit figure.
     - The comparison counts the entries compared, output and input-pin, and the report names every group or table with no kit counterpart and the reason. A missing kit part is a reason, never zero, and such entries stay out of the median.
     - ``run::tests::groups_without_a_kit_counterpart_are_named_and_left_out_of_the_median``, ``a_missing_kit_part_is_a_reason_and_never_zero``, ``a_kit_input_table_that_is_missing_leaves_its_output_group_unmatched``
   * - 9
     - ``points.csv`` joined a side state of several pins with commas and wrote it unquoted, so every edge row had 15 fields under a 13-column header.
     - The file is written by the csv crate, which quotes such a field.
     - ``run::tests::a_side_state_of_three_pins_stays_one_csv_field``
   * - 10
     - ``run::tests::grid_entries_are_read_exactly`` read the table at exact grid values, where interpolation gives the same answer, so it could not fail.
     - It is replaced by a test of the case the exact read exists for, the kit value 0.1224745 against the grid value 0.122474 on a table whose last column makes interpolation differ by about 0.36.
     - ``run::tests::a_kit_index_value_reads_the_grid_entry_it_was_merged_into``

Second round
------------

The first run and a probe with plain ngspice decks written apart from the project showed two faults in the measurement, and a reading of the changed plan found a fault in its window rule. Each row names the test or run that now covers it. Runs ``before`` and ``default`` are described in doc/results/tt_preconditioned.md. The figures of each failing case are those of the second round of the zapcorn design review, and the first run is that of doc/results/tt_first_cells.md.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - id
     - case
     - mend
     - covered by
   * - M1
     - One transient carried the rising and then the falling input edge, so a falling edge followed a toggle and a rising edge started from the DC point. Plain nor4b_4, A falling with B = C = 0 and D_N = 1, at 1.5 ns and 0.5 fF: 416.72 ps after a rising A edge, 443.03 ps from the DC point.
     - Every energy transient starts from the DC point with the input high and carries a preconditioning fall, the measured rise and the measured fall, one period apart, and the preconditioning edge must settle by the window rule. The independent cycle decks start the same way and share no code. A job's record does not depend on the jobs before it in its session.
     - ``start_state::a_record_does_not_depend_on_the_jobs_before_it`` (the same job alone, after a job of the same states and after one of other states, equal to the last bit, and its delay near a plain deck's figure from the DC point); ``decks::tests::every_measured_edge_follows_the_opposite_edge``; case 1 of ``zapcorn independent`` in ``.ci/run``
   * - M2
     - The static current was the mean over the last 10 % of the trace. On the extracted nor4b_4 after A rising (B = C = 0, D_N = 1, 0.6128 ns, 1.307 fF) that is a decaying stack tail, and the written table gave 10.69 fJ.
     - The static current is the DC leakage of the state after the edge from an operating point at ``reltol=1e-6 abstol=1e-15``. The tail beyond the window is reported per cell and view.
     - ``measure::tests::slow_tail_is_charged_to_the_tail_not_the_leakage``, ``rc_charge_draws_cv2_from_the_supply``; case 2 of ``zapcorn independent`` (trapezoidal integration, against gear in the characteriser); the [[fault]] entry ``tail_as_leakage`` of ``signoff/extracted.toml``
   * - R5
     - A maximum window length would cut events that settle late, such as a hidden-power edge of plain nor4b_4 (D_N falling, A = 1, B = C = 0, 0.01 ns) or D_N to Y rising at 113.5 fF, and every energy gate shares the window.
     - The window has no maximum length. It closes only when at least the last 10 % of its span is settled, and otherwise the period is doubled, at most four times, after which the point fails.
     - ``measure::tests::settled_share_just_inside_and_just_past``, ``window_that_never_closes_fails``, ``current_share_just_inside_and_just_outside``, ``current_floor_just_inside_and_just_outside``
   * - case 3
     - rise_capacitance and fall_capacitance were equal by construction, because the input charge of a settled window sums to zero over a cycle (7.334 and 7.332 fF for plain nor4b_4 A, where the kit has 9.05 and 8.12 fF).
     - Each comes from the charge that the input source delivers during its own ramp. One pin of each cell in each view is compared with an AC admittance swept over the input bias at a held and a switching state, and the report compares the written capacitances with the kit's.
     - ``measure::tests::ramp_charge_of_a_linear_capacitor``; the capacitance items of ``zapcorn independent`` in ``.ci/run``; the pin capacitance table of the run report

Release and third round
-----------------------

With four cells in two views the library no longer fits CI whole, so it is built by a release run that CI holds to its inputs. The rows R4, R6 and R7 are the second round's findings on that run, T1 is the third round's finding on pins of both senses and T2 its finding on the load of ebufn_2's Z. The figures of each failing case are those of the zapcorn design review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - id
     - case
     - mend
     - covered by
   * - R2
     - A library too large for CI would be signed off on a fixed sample, so an arc outside the sample could miss its bound while CI prints SIGNOFF PASS.
     - Holds since the third and fourth cells. The release run signs off every cell of both views on the committed files, and CI fails when the release inputs differ from those of that run.
     - ``zapcorn run --name release``; ``zapcorn release --check`` in ``.ci/run``
   * - R4
     - CI builds only the sample, so a committed library of every cell could never match it in [[rebuilt]], and normalized_driver_waveform listed every characterised slew, so even the same cells gave another header. One configuration could not serve both scopes.
     - The release run writes the library of the sample alone from its own records into ``doc/results/sample/``, which is the reference of [[rebuilt]]. The driver waveform takes its slews from ``cells.toml``. The configurations take the variable ``scope`` (``name = "plain-$scope"``), which selects the cell list in ``signoff/scope/``.
     - the [[rebuilt]] entries of ``signoff/plain.toml`` and ``signoff/extracted.toml`` in ``.ci/run``; ``run::tests::options_are_checked_at_their_limits``
   * - R6
     - 7,000 CPU-seconds in an hour on two cores needs 97 % of both cores, where the first run kept 8 workers 63 % busy.
     - CI is held under 5,000 CPU-seconds. Every part of ``.ci/run`` runs with ``--jobs 2``, the script prints the CPU time of each part and its wall time, and each fault entry rebuilds and checks only what it touches (``zapcorn write`` for the writer faults, one cell in one view for the netlist fault).
     - the cost lines of ``.ci/run``
   * - R7
     - A digest over ``src/`` and ``signoff/`` changed with a fault entry or a pending row and missed the extracted netlists and the tool versions.
     - The digest covers the rendered testbenches and first-stage job lists, every simulated netlist (extracted ones checked against a fresh ``signoff extract``), the included model files, the shipped Liberty, ``spec/accuracy.toml``, ``cells.toml``, the measurement and writer sources, and the version lines of libngspice and signoff.
     - ``release_digest`` tests (a pending row, a fault entry and study sources leave the digest alone; a netlist and ``src/liberty.rs`` change it; a stale extracted netlist is refused)
   * - T1
     - A pin whose sensitizing states have both senses (every input of xnor3_1, S of mux2i_2) was written as one non_unate group holding the slowest state, so a rising and a falling input read the same cell_rise. In the shipped tt library xnor3_1 A to X cell_rise is 439 ps in one sense and 286 ps in the other at the middle of the grid.
     - Such a pin gets a positive_unate and a negative_unate group, each holding the slowest state of its own sense. Refinement judges each group's timing on its own states, and the unseen timing gate finds each written group by its sense.
     - ``arcs::tests::a_pin_of_both_senses_gets_two_groups``, ``a_unate_pin_stays_one_group``; ``evaluate::tests::each_sense_group_is_held_to_its_own_states``, ``a_missing_or_foreign_sense_group_fails``; ``plan::tests::a_state_is_paired_with_the_kit_group_of_its_sense`` (the period of a job comes from the kit group of its sense); ``run::tests::kit_event_adds_the_input_group_of_the_edge_that_drives_it`` (an arc of both senses adds the kit's input energy of both edges); the independent decks pick the group of the case's sense
   * - T2
     - OpenSTA sums the capacitance of every pin on a net, the driver's own Z included. With Z capacitance written and each table point simulated with an ideal capacitor equal to its index, OpenSTA reads Z's tables at the external load plus Z while the simulated cell already carries its own output capacitance. At the kit's lightest entries A to Z cell_rise moves from 104 ps at 3.25 fF to 130 ps at 5.91 fF, so those entries would be about a quarter too slow. The unseen timing gate shares the convention and cannot see it.
     - Z's delay and power tables are indexed by the total load (the kit's delay index), each point is simulated with an ideal capacitor of the index less the written Z capacitance, and the split takes half of index·VDD² off. Index values below the written Z capacitance, which no net can have, leave the grid. One point of each edge at 2 fF and 20 fF is checked through OpenSTA against a transistor-level run.
     - ``zapcorn zload`` in ``.ci/run`` on both release libraries (on those of run ``release`` every edge agreed within 0.83 ps, and a library indexed by the external load would have been 12.5 to 40.3 ps slow at 2 fF, doc/results/release.md); ``three_state_tests::the_capacitor_is_the_index_less_the_written_pin_capacitance``, ``index_values_below_the_pin_capacitance_leave_the_grid``, ``the_kit_three_state_power_is_read_at_its_load_plus_its_pin_and_loses_half_its_cv2``; the ``tool:`` rows of Z in ``signoff/pending``, each with the figure of ``tests/cases/index_as_load.py``
   * - negative delay
     - A slow ramp into a light load makes the output cross 50 % before the input. ``zapcorn run --cells sky130_fd_sc_hd__mux2i_2 --views plain`` at f250eb8 voided 8 points that way (A0 to Y at 1.2174 ns and 0.63 fF gave -4.0 ps) and wrote no library.
     - A negative delay is kept as measured, because Liberty and OpenSTA take it. A missing crossing still voids the point, and a transition must be positive. The slowest state is sought from below zero.
     - ``worker::tests::a_negative_delay_is_kept_as_measured``, ``a_missing_crossing_voids_the_point``, ``a_transition_must_be_positive``; the negative-delay point of ``tests/cases/independent.toml``
   * - item 8
     - xnor3_1's input pins carry no internal_power group in the kit, so its output entries had no kit counterpart and the kit power median had no entry.
     - A kit pin with no internal_power group at all is charged nothing by OpenSTA, so the kit's figure for its events is the output entry alone. A table missing from a kit group that exists is still a reason, never zero.
     - ``run::tests::a_missing_kit_part_is_a_reason_and_never_zero``

Review of the landed project at f250eb8
---------------------------------------

A further review ran the landed project at f250eb8 against 40 bad-input, interruption and rerun cases and found five defects. Each is mended at its cause, and no bound, gate or expectation was changed. Every test named below was run against the sources before its mend at b97b1e5 and failed there. The integration tests were also run at f250eb8 and failed there, with the adjustments named in the row where that commit lacked a file or path that the test lays out. Unit tests that call a function added by the mend could not be run at either commit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - id
     - case
     - mend
     - covered by
   * - S1
     - A pending row ``*:liberty:*``, ``plain:liberty:*``, ``plain:*`` or ``plain:liberty:sky130_fd_sc_hd__a2bb2o_?/tt/present`` was taken by ``zapcorn pending`` and ``zapcorn run``, because only keys ending in ``/present`` were looked at. signoff takes ``*`` in NAME and ITEM, so such a row would turn a missing cell or a failed arcs or reference item into SIGNOFF OPEN.
     - A key whose CHECK holds ``*`` or ``?`` is refused, and so is a key of the liberty, arcs, reference or logic check that holds either anywhere or names no ITEM, which signoff reads as ``*``. Both commands refuse it with its line, ``run`` before any folder is touched. A wildcard in NAME or ITEM of another check (``plain:faults:*``) is still taken, because it cannot reach an item of those four checks.
     - ``gates::tests::pending_wildcard_rows_are_refused_only_where_they_could_hide_a_cell_or_an_item``, ``pending_rows_of_the_cell_and_arc_checks_must_name_an_item``; ``pending_rows::wildcard_rows_are_refused_before_any_folder_is_touched_unless_they_only_cover_faults`` (at f250eb8 without ``cells.toml``, which that commit lacks)
   * - S2
     - Rows ``plain:Unseen_Energy`` and ``zapcorn:unseen_energy_a2bb2o`` were taken, because a gate row was found only where a part equalled a gate name in lower case.
     - A key any part of which contains an accuracy gate's name, compared in lower case, is refused as a gate row.
     - ``gates::tests::pending_rows_that_hold_a_gate_name_in_any_case_are_refused``, ``pending_gate_rows``; ``pending_rows::rows_that_hold_a_gate_name_in_any_case_are_refused_before_any_folder_is_touched``
   * - S3
     - A ``zapcorn run`` whose workers failed, a failed ``zapcorn corners`` and a failed ``zapcorn independent``, each after a good run of the same name, left the earlier library, report.md and points.csv, proof.json and report, or independent report.md in place, where signoff or ``independent --run`` read them as current.
     - ``run`` and ``write`` remove ``build/lib/RUN`` and the run's report.md and points.csv once their options and pending list are checked, stage the libraries of a passing run in ``build/lib/.RUN.partial`` and move them into place after the report, and write no library when a gate misses. ``corners`` removes proof.json, the report and the chosen corners' decks and benches at its start and writes proof.json and the report together at its end. ``independent`` removes ``build/independent`` and ``build/reports/independent`` at its start and writes ``report.md`` only when every item agrees, and ``report.failed.md`` otherwise.
     - ``run_control::a_run_whose_workers_fail_leaves_no_output_of_the_run_before`` (at f250eb8 with that commit's library path and a good run of a2bb2o_1, because inv_1 missed a gate there), ``a_write_whose_records_are_short_leaves_no_output_of_the_write_before``, ``a_write_that_misses_a_gate_writes_no_library_and_says_so_first`` (f250eb8 has no ``zapcorn write``); ``corner_proof::a_failed_proof_leaves_neither_proof_nor_report_of_an_earlier_run``; ``independent_records::a_failed_run_leaves_no_report_of_the_run_before``
   * - S4
     - ``zapcorn expand`` on a copy of the kit with an include cycle, a missing included file (at the top and nested) or a parameter given twice across files exited 0, printed the deck names and left decks that cannot load.
     - ``expand`` reads every deck of the chosen corners through the flattening of the corner proof before it writes any, and fails with the file and line of the include or the repeated parameter. An include cycle is now named at the include that closes it. The decks name the kit by absolute paths also when ``PDK_ROOT`` is relative.
     - ``corner_proof::expand_names_the_include_that_closes_a_cycle_and_leaves_no_deck``, ``expand_names_a_missing_include_of_the_library_and_leaves_no_deck``, ``expand_names_a_missing_nested_include_and_leaves_no_deck``, ``expand_names_a_parameter_given_twice_across_files_and_leaves_no_deck``, ``expand_names_the_kit_by_absolute_paths_from_a_relative_pdk_root``
   * - S5
     - ``zapcorn independent`` with a points.csv whose garbled row was one that no case reads exited 0 with "6 agreed, 0 missed".
     - points.csv is read whole into typed rows before any deck runs, and a row with the wrong field count, an unknown view or edge, an empty cell or input, or a slew, load or input charge that is not a finite number fails the command with its line.
     - ``independent::tests::a_garbled_row_fails_with_its_line_wherever_it_is``; ``independent_records::a_garbled_row_that_no_case_reads_fails_with_its_line`` (at f250eb8 with that commit's library path and the sample library of b97b1e5, which f250eb8 does not commit), ``a_good_record_file_passes``

Review of the landed project at b97b1e5
---------------------------------------

A third review of the landed project ran b97b1e5 against 42 bad-input, interruption and rerun cases, in a copy with small runs of ebufn_2, and found six defects beside those of the review above. Each is mended at its cause, and no bound, gate or expectation was changed. The integration tests named below were run at b97b1e5, with the module paths of that commit put into their ``use`` lines, and failed there. Tests that call a function added by the mend could not be run at b97b1e5. They were run at 2942e68 with the mend taken out, or with the function's old form, and failed there.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - id
     - case
     - mend
     - covered by
   * - N1
     - ``* 1.01`` on the trapezoid integral of ``window_integral``, which stands after the test module of the worker source, left ``zapcorn release --check`` at rc 0 with the digest unchanged, because the digest cut each source at its test module and dropped the rest.
     - Only the ``#[cfg(test)]`` module itself is taken out, found by its braces after comments, strings, raw strings and character literals are blanked. Code after it stays in the digest. A module whose braces do not balance, or a literal that never closes, fails the digest with the file and line.
     - ``release_digest::a_function_below_the_test_module_is_an_input``, ``code_after_the_test_module_of_every_source_is_an_input``, ``an_unbalanced_test_module_is_refused``; ``release::tests::code_below_the_test_module_stays_in``, ``braces_in_literals_and_comments_of_a_test_module_are_skipped``, ``an_unbalanced_test_module_is_refused``
   * - N2
     - A plain release library changed by one byte with its ``[[library]]`` entry deleted, and a verdict edited to ``SIGNOFF PASS nokit``, both passed ``release --check``.
     - Every file under doc/results/release/ and doc/results/sample/ must have an entry, and every entry its file. The record's digest covers the inputs, the verdicts and the library entries together. A verdict must be ``SIGNOFF PASS`` or ``SIGNOFF OPEN`` of the release configuration of its view (``plain-release``, ``extracted-release``), and the release run writes no record otherwise.
     - ``release_record::a_library_without_an_entry_is_refused``, ``an_edited_verdict_is_refused``; ``release::tests::the_record_digest_holds_the_verdicts_and_the_library_entries``, ``every_committed_file_needs_an_entry``, ``a_verdict_names_the_release_configuration_of_its_view``, ``finish_refuses_a_committed_file_that_it_would_leave_unlisted``, ``a_verdict_of_another_configuration_writes_no_record``
   * - N3
     - ``zapcorn zload`` on a copy of the plain release library with ``time_unit : "1ps"``, and on one with ``capacitive_load_unit (1, ff)``, gave every figure as with the release library, although OpenSTA reads the Tcl's numbers and reports its delays in the library's units.
     - ``zload`` and ``event`` read the library's units with the reader that ``zapcorn compare`` uses, before OpenSTA runs, and refuse a library that is not in ns and pF (``event`` also pJ of energy). A missing unit attribute is refused.
     - ``opensta_checks::zload_refuses_a_library_in_picoseconds_or_femtofarads``, ``event_refuses_a_library_in_other_units``; ``zload::tests::library_must_be_in_nanoseconds_and_picofarads``, ``event::tests::library_must_be_in_nanoseconds_picofarads_and_volts``
   * - N4
     - ``zapcorn zload --jobs 0`` ran every deck one at a time and exited 0.
     - ``zload`` and ``event`` refuse ``--jobs 0`` before they touch any output, as ``corners`` does. ``independent`` refused it only after clearing its reports and now refuses it first. Every command refuses it with the same words.
     - ``opensta_checks::jobs_0_is_refused_before_any_output_is_touched``; ``event::tests::options_are_checked_before_the_outputs_are_cleared``; ``independent_records::jobs_0_is_refused_before_the_reports_of_the_run_before_are_touched`` (failed with the order before the mend)
   * - N5
     - A row ``plain:liberty:sky130_fd_sc_hd__ebufn_2/tt/present`` for a cell that passes every gate was taken by ``zapcorn pending`` and ``zapcorn write`` at rc 0 without a word.
     - A run or write that holds the row's view and cell in the row's scope and finds the cell passing every gate fails with a FAIL line that names the row and writes no library, as signoff fails a row with nothing under it. ``zapcorn pending`` names for each present row the run that judges it.
     - ``run_control::a_write_that_finds_nothing_under_a_present_row_fails_and_names_the_row``; ``pending_rows::pending_names_the_run_that_judges_each_present_row``; ``run::tests::a_row_that_leaves_out_a_cell_passing_every_gate_fails_in_the_runs_that_it_holds_for``, ``gates::tests::each_present_row_names_the_run_that_judges_it``
   * - N6
     - The same row under ``plain-nokit:liberty:...`` for a cell that misses its gates left the cell out at rc 0.
     - A row named VIEW-SCOPE is refused with its line, for every check, where no ``signoff/scope/SCOPE.VIEW.toml`` defines the scope. ``pending``, ``run`` and ``write`` refuse it before any folder is touched. A present row narrowed to a scope leaves the cell out only in the run of that name, and every other run judges the cell by its gates.
     - ``pending_rows::rows_narrowed_to_a_scope_without_a_scope_file_are_refused_before_any_folder_is_touched``; ``run_control::a_present_row_narrowed_to_one_scope_leaves_the_cell_out_only_in_a_run_of_that_scope``; ``gates::tests::a_row_narrowed_to_a_scope_without_a_scope_file_is_refused_for_every_check``, ``run::tests::a_row_narrowed_to_one_scope_leaves_the_cell_out_in_that_scope_alone``
   * - outputs
     - ``zapcorn write RUN`` that failed on a garbled record line, a removed record line or worker folder, or a run.json or circuit.json of another cell left the earlier library of RUN. ``zapcorn zload`` that failed on a missing, garbled or cell-less library left the previous report.md, and ``event`` likewise.
     - ``write`` checks the name RUN, the bounds and the pending list, then clears ``build/lib/RUN``, report.md and points.csv before it reads run.json, and refuses a run.json of another name and a worker folder whose circuit the run does not hold. ``zload`` and ``event`` check their options, then remove ``build/CHECK/VIEW`` before any step that can fail. A wrong ``--view`` is refused before anything is touched.
     - ``run_control::a_write_whose_run_folder_is_damaged_leaves_no_output_of_the_run_before``, ``a_write_whose_records_are_short_leaves_no_output_of_the_write_before``; ``opensta_checks::a_failed_check_leaves_no_report_of_an_earlier_run``, ``a_wrong_view_touches_no_output`` (which passed at b97b1e5 too, because that commit already refused a bad view first)
   * - disable
     - The disable delay of ebufn_2 ran to Z leaving its level by 10 % of VDD against a 10 kΩ pull, so it carried the pull's RC with the load. At 1.5 ns and 5.9 fF the cell_fall of the release run at d4936ad was −782.0 ps (plain) against the kit's −60.9 ps.
     - The delay ends when the driver's current into a 1 S pull to the opposite rail has fallen to 10 % of its value at the edge start (Characterisation method, Three-state outputs). The tables no longer depend on the load.
     - the disable cases of ``tests/cases/independent.toml`` at 1.5 ns and 5.907 fF and at 0.1225 ns and 128.2 fF in both views, whose decks start from the DC point; ``independent::tests::the_release_ends_at_a_tenth_of_the_on_current``, ``a_release_that_cannot_be_timed_fails``; ``independent_deck::an_ebufn_2_disable_through_the_ngspice_program``; the timing comparison with the kit in the run report (doc/results/release.md)
   * - draw
     - ``signoff run`` of the release scope with ``--seed 20261221`` failed four items that the pending list did not hold: nor4b_4 energy of C in both views and ebufn_2 A to Z rise delay and slew in the extracted view.
     - The draw has a scope of its own, ``review``, because signoff fails a row with nothing under it and these items pass at the default seed. Each failing item of the draw has a row narrowed to ``plain-review`` or ``extracted-review`` with signoff's figure beside the project's deck figure.
     - ``tests/cases/stack_node.py`` (nor4b_4), ``tests/cases/index_as_load.py`` (ebufn_2), ``tests/cases/review_rows.py``, which prints the rows from the draw's report.json
   * - start
     - nor4b_4 Y rise tables, timed after a preconditioning edge, were up to 7.4 % fast against one edge from the DC point in run ci at ec9db3b.
     - Delay and transition are timed from the DC point.
     - DC-point cases of ``tests/cases/independent.toml``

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
     - Z is driven to the opposite rail by a stimulus sequence before an enable edge. A disable arc uses a resistive pull and a fixed voltage departure, as the signoff arcs check simulates it. The energy window of an undriven Z ends on supply current alone, and no half of C·VDD² is subtracted for it.
     - ``zapcorn:three_state:sky130_fd_sc_hd__ebufn_2``
   * - D2
     - high
     - Rendering one deck per job loads the model library for every job, at about 8.5 s and 37 MB a load. About 9,000 jobs would cost some 76,500 CPU-seconds.
     - A worker loads one circuit per model set, view and cell and runs its jobs by ``alter``, ``option temp`` and a new transient. Each transient's plot is destroyed, and loads are counted per group.
     - the worker design (``src/worker.rs``, ``src/run.rs``); run ``default`` of doc/results/tt_first_cells.md made 9,899 transients with 45 circuit loads
   * - D3
     - medium
     - An fa_1 edge that switches SUM and COUT together had its whole energy written into both output groups, so OpenSTA counts that event twice.
     - The internal energy of such an event is split in halves between the two groups, each output's own half of C·VDD² is subtracted, and the output off the timed arc carries the smallest load of its index. One event is compared with a transistor-level run.
     - ``zapcorn:cell:sky130_fd_sc_hd__fa_1``
   * - D4
     - high
     - A cell that missed a gate was dropped quietly. A swapped carry power then removed fa_1 and passed, energies in the wrong unit emptied the library, and a failed ngspice point lost its cell without notice.
     - A cell is left out only when the committed pending list names it with its measured error. Any other miss or failed point fails the run, and fault copies keep the pending list unchanged.
     - tests ``run::tests::a_miss_fails_unless_the_pending_list_names_the_cell`` and ``run::tests::a_missing_or_failed_state_voids_the_point``; any failed point fails ``zapcorn run``
   * - D5
     - medium
     - Monte Carlo forms draw new values in every unseeded session, so Kmc and Amc differ far beyond 1e-6. Ktt_mm had no single .lib form to compare with, and ``reset`` draws again.
     - Both forms of an _mm or mc corner run with the same ``.option seed``, the single .lib list includes the _mm sections, and the bench never resets.
     - ``zapcorn:corners:proof``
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
     - Holds for the plan. ebufn_2 is not characterised yet. TE_B will carry internal_power for both edges, when A and when !A, measured with Z already at its driven level and no pull resistor, and that part comes off Z's TE_B group.
     - ``zapcorn:hidden_power:sky130_fd_sc_hd__ebufn_2/TE_B``
   * - R2
     - A library too large for CI would be signed off on a fixed sample, so an arc outside the sample could miss its bound while CI prints SIGNOFF PASS.
     - Does not hold for the library built now. ``.ci/run`` characterises the whole default library afresh and runs both signoff configurations on exactly the files it wrote. The rule for a larger library is written into its pending row.
     - ``.ci/run``; ``zapcorn:named_run:release``
   * - R3
     - No check covers the written pin capacitances, so a factor of 2 in the Z capacitance of ebufn_2 would pass.
     - Does not hold for input pins. The signoff arcs check simulates every input pin's charge over swing and holds the written capacitance to a factor of 1.35 (items ``CELL/tt/capacitance/PIN`` of its report), which a factor of 2 misses. Holds for Z with the driver off, which is not built yet.
     - signoff arcs; ``zapcorn:capacitance:sky130_fd_sc_hd__ebufn_2/Z``

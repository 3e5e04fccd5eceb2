Characterisation method
=======================

Design
------

zapcorn drives libngspice through the shared-library interface of ``sharedspice.h``. The library is opened at run time by the libloading crate, as ``libngspice.so.0`` or from the path in ``ZAPCORN_LIBNGSPICE``, and a missing library or symbol (``ngSpice_Init``, ``ngSpice_Command``, ``ngGet_Vec_Info``) stops the worker with an error that names it. Because libngspice keeps global state, each worker is a process of its own and holds one instance, driven from one thread. The installed libngspice is built with OpenMP, so every worker runs with ``OMP_NUM_THREADS=1`` and ``set num_threads=1``. A command returns when ngspice has finished it. An output line that reports an error, a fatal condition, an interrupted simulation, a timestep too small or a singular matrix fails the command.

A circuit is one model set, one view and one cell. A worker renders the testbench of its circuit, loads it once with ``source circuit.sp`` and runs every job of its list in that session. A job sets the input sources and the load capacitors with ``alter``, runs a new transient and reads its ``meas`` results. After each job ``destroy all`` removes the job's plots to keep memory flat over a long job list. No job loads a circuit of its own.

Results reach Rust through the callbacks given to ``ngSpice_Init``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - callback
     - use
   * - SendChar
     - output lines, searched for errors and kept in the log of the circuit load
   * - SendInitData
     - vector names of each new plot
   * - SendData
     - one row for every accepted time point of the saved vectors
   * - ControlledExit
     - an ngspice exit fails the command that was running
   * - SendStat, BGThreadRunning
     - not used

A ``save`` command limits the saved vectors to the output voltages, the input voltages, the input source currents and the currents of the VPWR, VPB and VGND sources. The worker ends with a direct process exit and leaves the library mapped, because libngspice faults in its exit handlers after a shared-library session.

Kit inputs
----------

Every kit path is formed from ``$PDK_ROOT``. A missing variable, directory or file is an error that names the path.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - input
     - path under ``$PDK_ROOT``
     - used for
   * - model library
     - ``sky130A/libs.tech/combined/sky130.lib.spice``
     - ``.lib`` line, section tt; every section in the corner proof
   * - cell netlists
     - ``sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``
     - plain view
   * - shipped Liberty
     - ``sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib``
     - header, grids, functions, cell and pin attributes

The header of the shipped tt_025C_1v80 library is read with its units, measurement thresholds, slew derate, nominal conditions, operating conditions, voltage map, ``switching_power_split_model`` and table templates. Its operating_conditions group tt_025C_1v80 (1.80 V, 25 C) is the written corner and sets ``.param vdd`` and ``.temp`` of the testbench. For each cell the area, footprint, pg_pin groups, pin directions, functions and tables are read. Every table keeps the index_1 and index_2 written in it, because the delay and power tables of a cell need not share an index. A table without an index of its own takes the index of its template.

The function of each output is checked against the netlist of each view before any table is built. Every assignment of the inputs is applied, and the output is read from a DC operating point (``op``). A level above 90 % of VDD reads as 1, and a level below 10 % of VDD reads as 0. A level between the two, a missing assignment or a level that differs from the function stops the run with an error that names the assignment.

Views
-----

Both views are characterised by the same code. The view is an axis of the job list, and both views share the testbench, the measurements and the gates.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - view
     - netlist
     - origin
   * - plain
     - ``build/netlists/plain/CELL.spice``
     - the cell's subcircuit as it stands in the kit's cell netlist
   * - extracted
     - ``build/extracted/CELL.spice``
     - written by ``signoff extract signoff/extracted.toml CELL``

The extracted netlist is the netlist that signoff simulates with ``parasitics = "c"``. zapcorn runs ``signoff extract`` from the project root when the file is missing, and fails when the command does not write it. The kit's plain netlists give their transistors no ``ad``, ``as``, ``pd`` or ``ps`` and hold no wiring capacitance, which the extracted netlists carry.

Extracted netlist against signoff's
-----------------------------------

The netlist that zapcorn simulates in the extracted view is compared with the netlist that the signoff arcs check simulates, and the result of the comparison is recorded below.

The files ``build/extracted/CELL.spice`` and ``build/signoff/extracted/netlists/CELL.spice`` were compared byte for byte with ``cmp`` after ``signoff run signoff/extracted.toml`` on the libraries of run ``default`` (doc/results/tt_first_cells.md), for nor4b_4 (34 transistors, 62 capacitors) and a2bb2o_1 (12 transistors, 61 capacitors). Both pairs are identical.

Arcs and states
---------------

For every input pin and every assignment of the other inputs (the side state), the function of each output is evaluated with the pin at 0 and at 1. An output whose value differs gives a sensitized (arc, state) pair, which is positive when the output follows the input. When no output differs, the side state is a hidden-power state of that pin. Side states are counted in binary, with the first of the other pins in the cell's input order as the most significant bit. A side state is written as a when string in the same order (``!B&!C&D_N``).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Liberty group
     - content
   * - ``timing()`` on the output, with related_pin and timing_type combinational, one for each sense of the related pin
     - timing_sense positive_unate or negative_unate. The delay tables hold the slowest state of that sense at each point, and the transition tables the largest transition over the same states, taken apart from the delay. A pin whose sensitizing states have both senses gets two groups, negative_unate first, as the kit writes them. No non_unate group and no when is written.
   * - ``internal_power()`` on the output, one for each related_pin
     - rise_power and fall_power by output edge, each the mean energy over every sensitizing state of the related pin, of both senses
   * - ``internal_power()`` on the input pin with when
     - one group for each hidden-power state, rise_power and fall_power by input edge

The enumerator gives these counts for the characterised cells, in both views of run ``probe2`` (fa_1: run ``release``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - cell
     - sensitized (arc, state) pairs
     - timing groups
     - hidden-power states
   * - sky130_fd_sc_hd__nor4b_4
     - 4
     - 4
     - 28
   * - sky130_fd_sc_hd__a2bb2o_1
     - 12
     - 4
     - 20
   * - sky130_fd_sc_hd__mux2i_2
     - 6
     - 4
     - 6
   * - sky130_fd_sc_hd__xnor3_1
     - 12
     - 6
     - 0
   * - sky130_fd_sc_hd__fa_1
     - 18
     - 9
     - 0

The fa_1 counts are those of run ``release`` (doc/results/release.md). Every single-input change of fa_1 flips SUM, so it has no hidden-power state. SUM has 12 pairs and COUT 6. A, B and CIN to SUM have states of both senses and get two timing groups each, and COUT is positive unate in every input, so fa_1 has nine timing groups.

The run report gives these counts for every circuit in a line ``arcs VIEW CELL: N sensitized pairs in G timing groups, M hidden-power states``. A cell with no hidden-power state gets no input-pin group, and its line gives the count as 0.

Two outputs in one event
~~~~~~~~~~~~~~~~~~~~~~~~

An input edge of fa_1 switches SUM and COUT together in six of its 12 single-input changes (A, B or CIN changing while the other two differ), which make 12 of its 18 pairs. OpenSTA charges the internal_power group of every output that toggles, so such an edge is one event whose internal energy is shared in equal halves between the two outputs' groups of that related pin. The internal energy is the supply energy less the charge that the rising outputs store in their loads (C·VDD² for each), and each group receives half of it. Each group then keeps the load term of its own output under the split model, +½C·VDD² on a rising edge and −½C·VDD² on a falling edge. One output alone thus gets the supply energy less ½C·VDD² on either edge, as in every other cell, and OpenSTA's sum of both groups and the switching power of both outputs is the supply energy of the edge.

Taking both halves of C·VDD² off first and sharing the rest gives the same sum within one simulation. OpenSTA adds up groups that were simulated apart, each with the other output at its smallest load, and that sum would then miss the supply energy of an edge where COUT rises and SUM falls by ¼(C\ :sub:`COUT` − C\ :sub:`SUM`)·VDD² (126.4 fJ with COUT at 156.57 fF and SUM at 0.5 fF), and the next edge by the opposite amount.

A job of the arc to SUM and a job of the arc to COUT in the same side state are two simulations of the same event. The output on the timed arc carries the load index of the point, and the other output carries the smallest load index of its own grid for that related pin (0.0005 pF for both outputs of fa_1). In a side state where only SUM toggles, SUM's group receives the whole internal energy, so SUM's group for A averages two whole events and two halves at each point, and COUT's group averages two halves.

``zapcorn event --lib LIBRARY --view VIEW`` compares the energy that OpenSTA reports for fa_1 with a transistor-level run. ``sta/fa_1_event.tcl`` gives OpenSTA one fa_1 instance (``sta/fa_1_event.v``) with a 0.2 ns input transition, 0.01 pF on SUM and 0.005 pF on COUT, all off the table grid and inside it. A switches at a density of 0.1 per ns, and B and CIN have zero density and a duty of 0.5. OpenSTA charges each output group at the rate of its own output, so SUM toggles on every edge of A and COUT on half of them, and its internal energy per A transition is the SUM group plus half of the COUT group. Under the sharing rule above that is the mean over the four side states of the internal energy of an A edge. The compared figure is the instance's internal and switching power ``report_power`` divided by the density of A. The library writes no leakage, so OpenSTA reports none.

The decks of the comparison are plain ngspice decks of their own. Each drives A in one of the four B and CIN states. A falls once to precondition, and a rise and a fall are then measured, each followed by a 10 ns hold, with both outputs at the loads that OpenSTA was given. The energy of each edge is the VPWR and VPB supply energy over its settled window less the DC leakage of the state after the edge, and the load charge stays in, because OpenSTA adds it as switching power. The deck figure is the mean of the eight edges, and it must agree with OpenSTA within the unseen energy bound of ``spec/accuracy.toml``. All four states are needed because the written tables hold means over the side states, so a single held state is reported for information only. OpenSTA averages the rise and fall tables of a group, so the comparison finds an event counted twice or not at all, but not a swap of rise and fall.

Three-state outputs
~~~~~~~~~~~~~~~~~~~

An output with a ``three_state`` attribute is undriven wherever that expression holds. The kit writes ebufn_2 with Z = A and ``three_state : "(TE_B)"``. In a side state where an input moves the expression, its edges give an enable and a disable arc, and no combinational pair. The enable arc is written as ``timing_type : three_state_enable`` and the disable arc as ``three_state_disable``, each with the sense of the input edge that enables or disables (negative_unate and positive_unate for TE_B). Such an input also has a hidden-power state in every side state, which carries the energy of the enable circuit itself. An input edge while the output is undriven toggles nothing and is a hidden-power state. For ebufn_2 this gives 5 pairs (1 combinational, 2 enable, 2 disable) in three timing groups and three hidden-power states (A when TE_B, TE_B when A and when !A) in both views of run ``release`` (doc/results/release.md). The truth table judges only the driven rows, and every row must be present.

Every three-state output carries a pull element in the testbench, a current source of value g·(V(Z) − V\ :sub:`target`) with g and the target set by two PWL sources and a zero-volt source in series to read its current. g is zero at every leakage operating point and in every job except those below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - quantity
     - value
   * - precharge before an enable edge
     - 1 mS to the rail opposite to the enabled level, in the energy transient from the preconditioning edge until a quarter period before the enable edge, and in the timing transient from the operating point until it opens over 30 to 40 ps, before the edge at 50 ps
   * - pull during a disable edge
     - 1 S to the opposite rail, from the operating point of the timing transient to its end
   * - disable delay
     - from the input's 50 % point to the pull's current falling to 10 % of its value at the edge start
   * - drive for the pin capacitance
     - 1 S to a ramp target of 200 ns, with no load capacitor
   * - largest time step of an enable and disable transient
     - 20 ps

Capacitance of the output. The output is driven through the pull element at 1 S along a falling, rising and falling ramp of 200 ns in each input state that leaves it undriven. The charge that the pin takes during a ramp, divided by VDD, gives one figure, and ``capacitance`` on Z is the mean of the four figures of ebufn_2 (A at 0 and 1, both ramps). No rise_capacitance or fall_capacitance is written on Z. The ramp is slow because the inner node of the output stack sits behind a pass pair that conducts only weakly near a threshold below the rail, so it takes its charge over many nanoseconds. Run through the worker on the circuits of run ``eb2``, the figure of plain ebufn_2 came to 2.611, 2.759, 2.814 and 2.861 fF on ramps of 0.204, 2.5, 20 and 200 ns (extracted 4.285, 4.559, 4.676 and 4.783 fF), where the kit writes 2.754 fF. Liberty gives the pin one capacitance for every edge, so the slow limit is written. It loads a driver of the net by at most the charge that a fast edge leaves behind (9 % in the plain view), and it is the figure that an AC admittance of the pin at 100 kHz gives too. The independent decks hold it to that admittance within 5 % (doc/independent.rst). With the 0.204 ns ramp the admittance was 11 % (plain) and 14 % (extracted) above the written figure.

Load of the output. OpenSTA sums the capacitance of every pin on a net, the driver's own output included, and reads the driver's tables at that sum. The delay and power tables of a three-state output are therefore indexed by the total load of the net. They take the kit's delay index of the output, which is its power index plus the kit's Z capacitance, and every point is simulated with an ideal capacitor of the index less the written capacitance of the output. The split takes half of index·VDD² off each output edge, which OpenSTA adds back as switching power. No net can load the output with less than its own capacitance, so index values below the written capacitance leave the grid and the capacitance itself (the output with no load) becomes the first value. In the extracted view of run ``release`` that replaced 3.2537 and 4.0094 fF by 4.783 fF.

Enable and disable. One energy transient serves one state, slew and load of both arcs. The input starts at the level that enables the driver, so the operating point has the output at its driven level, and it disables, enables and disables again one period apart. The preconditioning disable takes the output to the opposite rail through the precharge pull, which opens a quarter period before the enable edge, so the enable starts from the other rail with no fight. The output must be within 1 % of VDD of that rail when the pull opens, or the period is doubled. Each arc is timed on a transient of its own from the operating point, as every other edge is. The enable's operating point has the driver off and the output held at the opposite rail by the precharge pull, which opens just before the edge, so the output starts at the other rail as in the signoff arcs check ("Z starting at 0 V"). That check reaches the start of an ebufn_2 edge through earlier input vectors instead, and holds Z with a pull that opens about 0.5 ns before an enable edge, so its start is not the DC point. At its failed enable items of run ``release`` the characteriser's worker, run with the index as the external capacitor by ``tests/cases/index_as_load.py``, came within −3.9 % to +3.3 % of signoff's figures. The output must still be within 1 % of VDD of that rail at the edge start. The enable is timed like any output edge, and its window closes on the output and the supply current. The disable arc's transitions are written as the kit writes them, a scalar 0, and are not checked. The signoff arcs check does not simulate ``three_state_disable`` (its report notes "entry types that are not simulated: three_state_disable"), so the unseen timing gate alone holds the disable tables.

Disable delay. A disable delay tells the next driver of a bus when this one has let go, so it ends when the driver's own output current has fallen to a small share of its on value. The disable's operating point has the driver on and the pull closed at 1 S to the rail opposite to the driven level, which holds Z within a few millivolts of that rail. The pull's current at the start of the input edge is the driver's on current, and the delay runs from the input's 50 % point to that current falling to 10 % of it. The pull's RC with the largest load index of the extracted view (128 fF) is 0.13 ps, so the tables do not depend on the load. A 1.5 ns TE_B rise of plain ebufn_2 gave −127.4 ps at 5.9 fF and −127.3 ps at 128 fF in run ``release`` (doc/results/release.md). The disable delay that was written before timed Z leaving its level by 10 % of VDD against a 10 kΩ pull. It carried the pull's RC with the load, so in the release run at d4936ad the same edge gave −782.0 ps at 5.9 fF, while the driver still conducted, and a 0.1225 ns edge gave −29.6 ps at 5.9 fF and 212.7 ps at 128 fF. The architecture's disable measure (a resistive pull and a fixed departure) was replaced by this one for that reason.

Energy. The window of an edge that leaves the output undriven closes on the supply current alone, and no load term is taken off for that output. The input's own hidden-power points (no pull, the output already at its driven level after a preconditioning enable) give its input-pin groups when A and when !A, and these points are also simulated at every slew of the enable arc. The output's group of the enable input holds the enable edge less the input's own energy of the same edge at the same slew, one group per side state with its when, holding the one output edge that the enable gives there (rise_power when A, fall_power when !A). OpenSTA charges Z's groups at the activity of Z's function (A), so an edge of TE_B alone is charged to TE_B's own group only, and the energy in Z's groups of TE_B does not enter report_power. The energy of the second disable is recorded and is not written.

Comparison with the kit. The kit indexes Z's power tables by the external load and writes the whole enable event into Z's group, with no group on TE_B. Run on the kit's own tt library reduced to ebufn_2, in a study scope with ``parasitics = "c"`` that is not committed, the signoff arcs check gave 31.37 fJ for an A cycle at 10 ps and 0.5 fF beyond the load's C·VDD², against 30.41 fJ in the kit's tables (Z and A's own group), so the kit's split takes half of the external load's C·VDD² off. The kit power median therefore reads zapcorn's Z tables at the kit's load plus its Z capacitance, takes half of that capacitance's C·VDD² off the kit's figure, and adds TE_B's own group of the same edge to zapcorn's enable figure. In run ``release`` the median came to 32.7 % in the plain view and 7.17 % in the extracted view. On trial runs before the Z capacitance took its 200 ns ramp, reading the kit at its load plus its Z capacitance alone gave 57.8 % (plain, run ``eb1``), taking half of that capacitance's C·VDD² off as well gave 43.0 % (plain) and 24.1 % (extracted, run ``eb2``), and adding TE_B's own group then gave 28.6 % and 6.9 % on the records of ``eb2``.

The signoff arcs check loads Z with an ideal capacitor equal to the index and adds the cell's own capacitance, so its delays and slews at light loads read the tables at a load that is the written Z capacitance too heavy. Its failed Z items stand in ``signoff/pending`` one item a row, each with signoff's figure and the figure that ``tests/cases/index_as_load.py`` gets from the characteriser's worker at the same point with the index as the external capacitor. The own checks that stand in for those items are the unseen timing gate, the independent decks at two Z points and ``zapcorn zload``, which holds OpenSTA's delay of ebufn_2 at a known external load to a transistor-level run.

Testbench
---------

Every circuit is rendered from ``templates/cell.sp``.

.. code-block:: text

   * zapcorn {view} {cell} at {corner}, {vdd} V, {temp} C
   {models}
   .include "{netlist}"
   .temp {temp}
   .param vdd={vdd}
   xdut {nodes} {cell}
   vvpwr vpwr 0 {vdd}
   vvpb vpb 0 {vdd}
   vvgnd vgnd 0 0
   vvnb vnb 0 0
   {inputs}
   {loads}
   .option noinit klu method=gear chgtol=1e-16 trtol=0.15 {tolerances}
   .end

``{models}`` is the line ``.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt`` with ``$PDK_ROOT`` expanded, and ``{nodes}`` lists the subcircuit's ports in their netlist order. Each input pin is driven by a PWL source named ``v`` and the pin (``va`` for A), and each output is loaded by a capacitor named ``cload_`` and the pin. VPWR, VPB, VGND and VNB have a source each, and the current of every supply is measured apart. The session sets ``ngbehavior=hsa`` and ``ng_nomodcheck`` before the circuit is loaded. A rendering that leaves a placeholder or names a port that the subcircuit lacks is an error.

The ``.option`` line is the line of the decks that the signoff arcs check writes, with ``{tolerances}`` set to ``reltol=1e-3 abstol=1.8e-09``. Both simulations then use the same integration method and tolerances, so a difference between a written table and signoff's run comes from the characterisation and not from the solver settings.

The switching input is a linear ramp over the full swing whose 20 % to 80 % time equals the index value. With the slew thresholds and derate read from the shipped header (20 %, 80 %, 1.0) the full ramp lasts index/0.6. The other inputs are held at their side-state levels. The output of the timed arc carries the load of the point, and every other output carries the smallest load index of its own grid for the switching input. A hidden-power point loads every output with the smallest load index of the cell's final arc grids. That is 0.0005 pF (0.5 fF) for every cell so far except ebufn_2, whose first Z index is the kit's 3.2537 fF in the plain view and the written Z capacitance of 4.783 fF in the extracted view in run ``release`` (see Three-state outputs).

Delay and transition are timed on one edge from the DC operating point of the state before it, which is how a direct transistor-level run times an edge, and how the signoff arcs check times every edge of a cell without a three-state output. Energy is measured on edges that follow the opposite edge of the same input. An arc point therefore has two transients.

- The energy transient carries three edges of the switching input. The input starts high and falls at 50 ps, rises one period later and falls again one period after that, and the transient stops one period after the last edge. The energy of the rise and of the last fall is measured, so each follows the opposite edge of the same input and side state, held for one period. The first fall starts from the operating point, and it gives the delay and transition of the fall.
- The timing transient holds the input low from the operating point, raises it at 50 ps and stops one period later. It gives the delay and transition of the rise.

A hidden-power point has no timed output and runs the energy transient alone.

In a series stack the inner nodes float at the operating point, so the start matters. For plain nor4b_4, A falling with B = C = 0 and D_N = 1, at 1.0993 ns and 0.64 fF, the independent decks give a Y rise of 388.7 ps from the operating point and 368.5 ps after a rising A edge held for the full ramp plus 5 ns (``independent_deck::a_nor4b_4_rise_is_slower_from_the_dc_point_through_the_ngspice_program``). The edge from the operating point is the slower one there, and it is also the edge of an input that has been held long enough for the floating node to relax to its DC level. The energy keeps the preconditioned start for the reason given at the end of this section. The preconditioned edge also changes slowly with the hold, so the hold is part of the energy definition and equals the period below. A floating node can even keep the charge of the starting operating point over more than one cycle (doc/independent.rst, Edge sequence), so the start level is part of the definition too, and it is the input high. The first fall must settle by the window rule of Measurements before the measured rise starts, and the timed rise must settle by the same rule before its transient ends.

The period is

   period = full ramp + 3·D + 6 ns

where D is the largest of the kit's cell_rise, cell_fall, rise_transition and fall_transition for the arc, interpolated at the point. Where the kit writes a timing group of the job's own sense for the related pin, D is taken from that group, and otherwise from every kit group of the related pin. D is zero at a hidden-power point, which has no arc. The 6 ns margin covers the slow tail of a series stack, which the kit's tables do not show. When any of the three windows of the energy transient does not close, the period is doubled and the whole transient is run again, at most four times, and a point that has still not settled is a failed point. The timing transient doubles its own period by the same rule, apart from the energy transient, so the hold of the energy edges never depends on the timed edge. A longer first period costs little, because the step cap below grows with it up to 50 ps, while a doubling costs a whole transient.

The start level and the hold of every job are fixed as follows. The hold is the time from one edge of the switching input to the next, and it always equals the period.

.. list-table::
   :header-rows: 1
   :widths: 22 30 24 24

   * - job
     - operating point
     - edges
     - measured
   * - arc and hidden-power point, energy
     - switching input high, every other input at its side-state level
     - fall at 50 ps, rise and fall one period apart
     - energy of the rise and the second fall, timing of the first fall
   * - arc point, timing of the rise
     - switching input low, every other input at its side-state level
     - rise at 50 ps
     - timing of the rise
   * - enable and disable point, energy
     - the input at the level that enables the driver
     - disable, enable and disable one period apart
     - energy of the enable and the second disable
   * - enable point, timing
     - the input at the level that disables the driver, the output held at the opposite rail by the precharge pull
     - enable at 50 ps
     - timing of the enable
   * - disable point, timing
     - the input at the level that enables the driver, the output held at the opposite rail by the 1 S pull
     - disable at 50 ps
     - delay of the disable

A doubled period doubles every hold of the transient, and the start level does not change.

The energy is measured on edges that follow an edge of the same input, and never on an edge from the DC point, because a floating stack node keeps the level that the last edges left for far longer than any clock period at which a cell toggles. In nor4b_4 with A high, B low and D_N high, C low joins the pfet stack node a_445_297 to Y (low) through the C pfets and the pfets gated by a_1191_21, and C high leaves the node joined to no rail. Its DC level is 0.534 V with C low and 1.799 V with C high, and only leakage takes it from the first to the second. ``tests/cases/stack_node.py`` toggles C at 10 ps with 0.5 fF on Y and gives rise_power plus fall_power for the cycle that follows one preconditioning cycle, with each edge less the DC leakage of the state after it over its hold.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - hold between edges
     - plain
     - extracted
   * - 10 ns
     - 0.340 fJ
     - 0.487 fJ
   * - 1 µs
     - 0.192 fJ
     - 0.251 fJ
   * - 10 µs
     - 0.160 fJ
     - 0.261 fJ
   * - 100 µs
     - 2.731 fJ
     - 2.694 fJ
   * - 200 µs
     - 4.980 fJ
     - 5.764 fJ
   * - 300 µs
     - 6.852 fJ
     - 7.602 fJ
   * - 1 ms
     - 14.016 fJ
     - 17.249 fJ
   * - 10 ms
     - 17.553 fJ
     - 25.221 fJ

The node is back at 1.799 V before the C fall only at the 10 ms hold. At holds up to 10 µs the cycle stays below 0.5 fJ, and the release libraries write 0.5757 fJ (plain) and 0.6415 fJ (extracted) at 0.01 ns. The signoff arcs check runs the C rise and the C fall each as a transient of 2.07 ns from the DC point of its start state and takes the current still flowing at its end off as leakage. The deck run that way gives −5.462 and 10.173 fJ, together 4.710 fJ (plain), and −6.637 and 13.369 fJ, together 6.732 fJ (extracted), as signoff gives under ``--seed 20261221`` (4.71 and 6.732 fJ). The periodic cycle reaches that figure only at holds between 100 and 200 µs (plain) and between 200 and 300 µs (extracted). At 10 ms it draws far more than signoff's figure, because the whole recharge of the node then falls within the cycle.

The periodic figure is written because a library's internal power is charged to events one clock period or a few apart, and at such periods the node never comes back. At a 10 ns hold the node has not settled after one preconditioning cycle either. Cycles 1 to 4 of the plain deck gave 0.795, 0.340, 0.143 and 0.086 fJ and cycle 8 gave 0.031 fJ, so the written figure, measured on the edges that follow one preconditioning edge, lies between the first two cycles.

The transient is ``tran STEP STOP 0 MAX``. STEP is the full ramp divided by 10, held between 1 ps and 20 ps. MAX is the smallest of half the full ramp, 1/200 of the first period and 50 ps, and at least 0.1 ps. The cap keeps the Simpson and trapezoid integrations of the two energy measures close enough for the measure agreement gate. It does not grow when the period is doubled, so a doubled transient takes more steps.

The DC leakage of a state comes from an operating point with every input at its level in that state, solved with ``reltol=1e-6 abstol=1e-15`` set by ``option`` before the ``op`` and the transient tolerances of the ``.option`` line set back after it. A worker solves each state once, because the leakage depends neither on the slew nor on the load, and the solution does not depend on the jobs run before it in the session.

Measurements
------------

Each measured edge is taken over its own span, from the start of its ramp to the start of the next ramp or the end of the transient. The direction of each output edge follows from the output level at the start of that span.

Delay and transition are measured by ngspice ``meas`` with ``trig`` and ``targ`` at the header's thresholds, both from the start of the edge. The delay runs from the input crossing input_threshold_pct_rise to the output crossing output_threshold_pct_rise. The transition runs between slew_lower_threshold_pct_rise and slew_upper_threshold_pct_rise and is divided by slew_derate_from_library. The rise thresholds serve both edges, which is exact for the shipped header because its rise and fall thresholds are equal.

A delay may be negative. A slow ramp into a light load can carry the output across its threshold before the input reaches its own, and such a delay is kept as measured, because Liberty and OpenSTA accept it. A missing crossing voids the point, and so does a delay that is not finite or a transition that is not positive. The slowest state at a point is sought from below zero, so a point whose states all give negative delays keeps the largest of them.

The static current of an edge is the DC leakage I\ :sub:`dc` of the state after it (VPWR and VPB together), from its operating point as given under Testbench. The current at the end of a trace is never used for it. After a stack event the end of the trace still carries a decaying tail, which zapcorn architecture (Measurement method, Energy) measures on the extracted nor4b_4 after A rising with B = C = 0 and D_N = 1 at 0.6128 ns and 1.307 fF: 333 nA in VPB at 2.35 ns and 93 nA at 5.5 ns, against 3.3 pA at the operating point. Such a tail falls roughly as 1/t, the current of a node that discharges through a device below threshold, so it carries about the same charge in every decade of time and never meets a fixed floor within a trace.

The energy window opens at the start of the input ramp and closes at the first sample after which two conditions hold to the end of the span:

- every output that the edge switches stays within 0.1 % of the swing of the rail that it switches to (at a hidden-power point, the first output stays at the rail that it holds), and
- the supply current stays within 0.1 % of its peak deviation from I\ :sub:`dc`, or within 10 nA where that is larger.

The window has no maximum length. It counts as closed only when the last 10 % of the span follows it, and otherwise the period is doubled as given under Testbench. The charge that the supply delivers above I\ :sub:`dc` from the window end to the end of the span is the tail, which the report gives for each cell and view. It shows how much a longer window would add.

The two energy measures use the same window and differ in the integration and in the source of the samples.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - quantity
     - first measure
     - second measure
   * - samples
     - the saved vectors, inside ngspice
     - the SendData rows, in Rust
   * - charge Q over the window
     - ``meas tran integ`` of i(vvpwr) and of i(vvpb), added; Simpson's rule in ngspice 45
     - trapezoid rule on i(vvpwr) + i(vvpb)
   * - static current
     - I\ :sub:`dc` of the state after the edge
     - I\ :sub:`dc` of the state after the edge
   * - supply energy
     - −VDD·(Q − I\ :sub:`dc`·T)
     - −VDD·(Q − I\ :sub:`dc`·T)

T is the window length. ngspice gives the current of a source that delivers power a negative sign, hence the minus. The second measure reads no ``meas`` result. The shipped header sets ``switching_power_split_model : "true"``, so both measures subtract half of C\ :sub:`load`·VDD² from the supply energy on both output edges. An edge that switches two outputs is shared between them as given under Two outputs in one event. Hidden-power energy has no load term. The written tables hold the first measure, and the second measure serves the unseen energy and measure agreement gates.

The supply is VPWR and VPB together. The n-well of every cell is tied to VPWR where the cell is used, and in both views the VPB source carries the charge that an input edge couples into the well through the pfet gates. On the extracted nor4b_4 at 0.01 ns and 0.5 fF, the rising A edge that makes Y fall draws −6.4 fJ from VPWR and 20.2 fJ from VPB, and the kit's figure for that event (see Gates) is 12.5 fJ. Run ``default`` of doc/results/tt_first_cells.md reports the kit power median that VPWR alone would give: 33.0 % (nor4b_4) and 15.1 % (a2bb2o_1) on the extracted view, against 5.2 % and 7.0 % with both sources. The VPB share of each edge is still recorded apart (field bias).

Pin capacitance is taken from each input edge on its own: the charge that the switching input's source delivers during its ramp, divided by VDD for the rising edge (rise_capacitance) and by −VDD for the falling edge (fall_capacitance). capacitance is their mean. A charge taken over the whole settled window would give both edges the same value, because the input charge of a full cycle sums to zero, and the first run (doc/results/tt_first_cells.md) wrote 7.334 and 7.332 fF for plain nor4b_4 A in that way. The capacitances are measured at the middle slew of the kit grid of each arc and hidden-power state of the pin (index n/2, counted from 0) and at the smallest load index, and averaged over every state of the pin: the sensitizing states of each of its arcs and its hidden-power states. During a fast ramp the output has not yet moved, so the Miller charge of a switching state comes after the ramp, and the rise and fall values differ. At slow ramps both approach the quasi-static charge that an AC admittance swept over the input bias gives, and ``zapcorn independent`` compares them at the largest slew of one pin of each cell (doc/independent.rst).

Each job leaves one record in ``records.jsonl``, which holds the number of period doublings of its energy transient and of its timing transients, and these fields for each of its two measured edges, in pJ, pC and ns.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - field
     - content
   * - outputs
     - for each toggling output its edge, and its delay and transition on the same input edge from the operating point
   * - energy_measure
     - first measure after the split, the share of one output where the edge switches two
   * - energy_stream
     - second measure after the split, shared in the same way
   * - supply
     - second-measure supply energy (VPWR and VPB) before the split
   * - bias
     - the VPB part of the supply energy, less the VPB part of I\ :sub:`dc` over the window
   * - ground_charge
     - charge into VGND over the window
   * - input_charge
     - charge from the switching input's source during its ramp
   * - tail
     - charge above I\ :sub:`dc` from the window end to the end of the span
   * - leakage
     - I\ :sub:`dc` of the state after the edge, in nA
   * - window_ns
     - length of the energy window

A failed transient or measure voids its point. The record keeps the error, and nothing is filled in. A failed point of any stage (a grid point, a cell centre, a refinement point or an unseen point) is a miss of its cell. The report names every failed point, and the cell is written only where the pending list names it (see Gates).

Grids and refinement
--------------------

The grid of a timing arc is the union of the indices of the kit's delay tables (one from each kit timing group of the related pin) and its power table for that related pin, so both timing groups of a pin of both senses share one grid. The kit points are kept. Index values within 1e-5 relative of each other are one simulated point, and the delay table's value is the one written. A hidden-power state takes the index_1 of the kit's input power table of its pin.

The first stage simulates every kit point of every state together with the geometric centre of every grid cell, at the geometric mean of its two slews and of its two loads (the arithmetic mean where an index value is not positive). A centre whose delay, transition or energy misses the bilinear interpolation of its four corners by more than half the gate's bound adds its slew as a row and its load as a column of that arc.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - quantity
     - a centre misses beyond
   * - cell_rise, cell_fall, rise_transition, fall_transition
     - 2.5 % or 1 ps, whichever is larger
   * - rise_power, fall_power
     - 2.5 % or 0.25 fJ, whichever is larger

A centre's delay and transition are judged in each timing group over the states of its own sense, as the group is written, and its energy over every state of the arc. The added rows and columns apply to every state of the arc, and a hidden-power state gains the slew of its centre. The new grid points and the centres of the new grid cells are then simulated. Refinement runs three passes at most and stops early when a pass adds nothing. The report lists every arc and hidden-power state whose centres still miss after the last pass, with their slews and loads, and names every centre whose point failed, with its error. A failed centre adds no row, so the interval around it is unchecked and its cell fails the failed_points gate.

The unseen points are taken from the final grid. Each interval from a to b contributes the point a\ :sup:`0.7`·b\ :sup:`0.3`, which is 0.3 of the interval in log space, on both axes and including the last interval. Every combination of unseen slew and unseen load is simulated fresh for every state in a stage of its own, and no table is built from these points.

Tables are read as OpenSTA reads them. An index value within 1e-5 relative of a table entry reads the entry, and any other point is interpolated bilinearly in the index values, with linear extrapolation outside the index. The exact read serves the kit's index values that differ from the merged grid in their last digits (0.1224745 in the kit against 0.122474 on the grid).

Gates
-----

The bounds are read from ``spec/accuracy.toml``. Each gate is evaluated for every cell of every view.

The gates judge each view's library as written and read back. Every built cell of the view is written into one library text, which is parsed again, and each cell is judged as read. Its values are converted by the units of the written library, time by time_unit and energy by capacitive_load_unit times voltage_unit squared. A fault of the Liberty writer, such as an energy in the wrong unit or a when string that names the wrong state, thus reaches the gates. The library is then written again with the cells that the gates let through (see Liberty output).

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 40

   * - gate
     - figure
     - bound
     - compares
   * - kit_power_median
     - median of abs(ours − kit) / max(abs(kit), 0.5 fJ)
     - 35 % plain, 20 % extracted
     - every entry of the shipped internal_power tables of the cell with the table as written, read at the same point. An output group is compared with the kit's energy for the same event (below). Each input-pin group with when is compared with the kit's input-pin group of that pin.
   * - unseen_energy
     - worst error over the allowance
     - 5 % or 0.5 fJ, whichever is larger
     - the written energy tables at each unseen point with the second measure of the fresh runs there. An output group, found by related_pin, is held to the mean over every sensitizing state, and an input-pin group to the side state that its when names.
   * - unseen_timing
     - worst error over the allowance
     - 5 % or 2 ps, whichever is larger
     - the written delay and transition tables at each unseen point with the slowest fresh delay and the largest fresh transition there. Each timing group, found by related_pin and timing_sense, is held to the states of its own sense.
   * - measure_agreement
     - worst difference over the allowance
     - 0.1 % or 0.05 fJ, whichever is larger
     - the first and second energy measure of each edge of every state at every point of the final grids
   * - failed_points
     - number of failed points of the cell
     - 0
     - every point of the cell in every stage, grid, centres, refinement and unseen

The unseen timing gate fails a written timing group whose sense no sensitizing state of the pin has, and a sense of the pin that has no written group. The unseen energy gate reads the single side state that the when of each input-pin group names over the other inputs of the cell. A when that cannot be read, names no state or more than one, or names a state that is not a hidden-power state of the pin fails the gate. An input-pin group without when, a hidden-power state that no written group names and an arc without its output group fail it as well.

The kit and zapcorn book an event that switches the output in different groups. The kit's input pins carry internal_power without when, which OpenSTA charges on every edge of the pin, and its output groups hold the rest of the event. zapcorn's input-pin groups carry when strings that hold only in hidden-power states, so its output groups hold the whole event. The kit's figure for an output entry is therefore the kit's output entry plus the kit's input-pin energy of the input edge that gives that output edge (the same edge for a positive state, the other for a negative one, the mean over every state of the arc), read at the entry's slew. A kit input pin with no internal_power group at all (every input of xnor3_1) adds nothing to the kit's figure, because OpenSTA charges nothing for its edges. On the extracted nor4b_4 at 0.01 ns and 0.5 fF the two books agree to a few femtojoules (run ``default``): the A fall that makes Y rise is 67.5 fJ here against 56.5 + 14.1 fJ in the kit, and the D_N fall that makes Y fall is 32.3 fJ against 9.2 + 21.4 fJ.

Every kit entry whose counterpart can be formed is compared. The report counts the entries compared (output and input-pin) and names every written group or table that has no kit counterpart, with the reason: a kit pin, group, rise_power or fall_power table that is missing, or a kit input-pin table that the event needs. A table missing from a kit input-pin group that exists is such a reason as well. Such an entry is left out of the median and is never compared with zero.

The percentages of the unseen energy and unseen timing bounds are taken of the fresh simulation at the unseen point, not of the written table. The allowance is the larger of that share and the floor, so an energy whose fresh value is below 10 fJ (5 % of it being below 0.5 fJ) is held to 0.5 fJ, and a delay or transition below 40 ps to 2 ps. A fresh value at or near zero, as a split energy can be, is thus judged by the floor alone, and a relative error is never formed against it. The measure agreement bound is read the same way, with the second measure as the base. The kit power median divides by the kit's value and uses its floor in the same way.

A gate whose figure is an error over its allowance passes at 1 or below. An unseen point that failed counts as an infinite error, and so does a written or fresh value that is not finite. The report gives every gate's figure with its worst item, and error histograms against the kit and against the unseen runs, with the share of the power error that the input-pin groups carry.

A gate miss fails the run unless the committed ``signoff/pending`` holds a row whose key is ``VIEW:liberty:CELL/tt/present``. Such a row names exactly one view (``plain`` or ``extracted``) and one cell, with no ``*``. The cell is then left out of that view's library, and the report names the pending line. zapcorn reads the pending list and never writes it. A table that cannot be built fails the run in every case.

The pending list is read before any folder is touched, and a row that cannot be read stops both ``zapcorn run`` and ``zapcorn pending`` with its line number. A line that is not valid UTF-8, holds a control character other than a tab, has a key that is not of the form NAME:CHECK or NAME:CHECK:ITEM, gives no reason or repeats a key is refused, and so is a present row with a pattern. A row that names an accuracy gate is refused by both commands, because a gate is never pending.

Liberty output
--------------

Each view of run RUN that keeps at least one cell is written to ``build/lib/RUN/VIEW/tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib`` with the library name ``zapcorn_sky130_fd_sc_hd__tt_025C_1v80``. A view without a cell writes no library and removes an earlier one. The file is written to a temporary name and renamed into place.

When the run holds every circuit of the sample of ``cells.toml``, the sample library of each view is written from the same records to ``build/lib/RUN/sample/VIEW/tt_025C_1v80/`` under the same file name. It holds the sample's cells of that view and is written only when every one of them was kept. Otherwise an earlier sample library is removed, and the report says why.

The header is that of the shipped library with the written corner. The defines, simple and complex attributes, templates and voltage map are taken in file order, and ``technology("cmos")`` is added. default_operating_conditions, nom_process, nom_temperature and nom_voltage come from the written corner, and its operating_conditions group is the only one written. default_wire_load is left out, because no wire_load group is written. No table value is copied from the shipped library.

normalized_driver_waveform ``ramp`` is computed from the ramp and not copied. Its index_1 holds the slews of ``[waveform]`` in ``cells.toml``, which are the kit's seven input slews, and not the characterised grid, so the header does not depend on the cells of a library or on its refinement rows. index_2 holds the normalized voltages 0, 0.5 and 1, and each value is the voltage times slew/0.6, the time at which the linear ramp reaches that voltage.

Energies are held in pJ, and the writer divides each by the library's energy unit in pJ. Liberty gives internal power no unit of its own, and its tables are read in capacitive_load_unit times voltage_unit squared, which is 1 pJ for the shipped header.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - content
   * - area, cell_footprint
     - from the shipped cell
   * - pg_pin groups
     - VPWR, VGND, VPB and VNB with pg_type, voltage_name, related_bias_pin and physical_connection as in the kit
   * - related_power_pin, related_ground_pin
     - on every signal pin, as in the kit
   * - function
     - as in the kit, after the DC truth-table check
   * - capacitance, rise_capacitance, fall_capacitance
     - on every input pin, as measured
   * - max_transition
     - on every input pin, the largest last slew index of its tables
   * - max_capacitance
     - on every output pin, the last load index of its tables (the smallest over its arcs)
   * - ``timing()``
     - one group for each sense of each related_pin (see Arcs and states), NLDM cell_rise, cell_fall, rise_transition and fall_transition on the final grid, templates named as in the kit
   * - ``internal_power()``
     - on outputs one group for each related_pin, on inputs one group for each when, rise_power and fall_power in the library's energy unit

Job control
-----------

``zapcorn run`` plans the jobs and hands them to worker processes (``zapcorn worker``). ``--jobs N`` sets the number of workers running at once, and its default is the number of cores. ``--cells`` and ``--views`` choose the circuits, and ``--sample`` characterises instead the sample of ``cells.toml``, each cell in the views that its ``[sample]`` table names. A run passes through the stages grid (the DC points, kit grids and centres), refine1 to refine3 and unseen. In each stage the jobs without a record are grouped by circuit. A group of n jobs is split into ceil(n/250) workers, at most N, and every worker loads the same circuit.

Each worker owns a run folder ``build/runs/RUN/wNNN/``, numbered across the stages of the run. The folder of a run name is emptied when the run starts, and the run's options are then written to ``build/runs/RUN/run.json``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - file
     - content
   * - ``circuit.json``, ``jobs.json``
     - the circuit and the job list handed to the worker
   * - ``circuit.sp``, ``.spiceinit``
     - the rendered testbench and the ngspice settings
   * - ``records.jsonl``
     - one record per job, appended as each job ends to keep the finished jobs through a crash
   * - ``ngspice.txt``
     - the ngspice output of the circuit load and the errors of failed jobs
   * - ``summary.json``
     - circuit loads, load time, transients and transient time
   * - ``worker.out``, ``worker.err``
     - the worker's own output

A progress bar shows the jobs done over the jobs planned in each stage. Every limit is a count (three refinement passes, two retries, 250 jobs a worker, the transient step cap) and none is a time.

A worker that fails writes its error as one line starting ``zapcorn worker:`` to ``worker.err``, with every path in it made absolute, because the worker runs in its own folder. The run prints that line with the worker's folder as soon as the worker ends (a missing libngspice, a file that is not a library, a model library whose section has no ``.endl``). At the end of a stage with a failed worker the run stops with the list of every failed worker. A worker that ends without error but leaves jobs without a record stops the run too. The run folders are kept in both cases.

The options are checked before any folder is touched. ``--jobs`` must be 1 or more (every command that runs workers refuses 0 with the same words), every view must be ``plain`` or ``extracted``, a cell name must not be blank or hold white space, no view or cell may be named twice, and ``--name`` must be one folder name of letters, digits, ``_``, ``-`` and ``.`` that does not start with ``.``. ``--sample`` and ``--name release`` take their cells and views from ``cells.toml`` and refuse ``--cells`` and ``--views``.

SIGINT, SIGTERM and SIGHUP to ``zapcorn run`` stop every running worker (and a running ``signoff extract``) by its own process id. The run sends SIGTERM, reaps each process, sends SIGKILL to one that has not ended after 100 polls 20 ms apart, prints the process ids and folders that it stopped, and exits with 128 plus the signal number. No worker is started after the signal. The run folders are kept.

The report is written to ``build/reports/RUN/report.md`` with every edge record in ``points.csv``. The CSV file is written by the csv crate, so a side state of several pins (``B=1,C=0,D_N=1``) is one quoted field and every row has the 15 fields of the header. It gives the views, cells, circuits and workers, the circuit loads with their load time, the transients, the mean transient time, the failed points, the refinement passes, the centres still missing, the arc counts of each circuit, the gate lines and the histograms. Under the histograms of each cell a table gives every delay and slew table of a timing group that the kit also writes (same pin, related pin, timing type and when) against the kit's table at the kit's grid points, with the written table read by bilinear lookup: the median magnitude of the difference and the largest difference with its point. Scalar tables are left out.

``zapcorn write RUN`` writes the libraries and the report of run RUN again from the records of ``build/runs/RUN`` and simulates nothing. It takes the run's options from ``run.json`` and every record of the worker folders, and runs the same planning, refinement and gates as ``zapcorn run``. A planned job without a record fails the command, as when the grids or states have changed since the run, and so does a worker folder with fewer records than jobs or with a job recorded twice. The command does not prove that the records came from the current sources.

Release
-------

The release library is made by one run, ``zapcorn run --name release``, which characterises every cell of ``cells.toml`` in both views. Its libraries are committed under ``doc/results/`` together with a record of the inputs that made them, and CI holds the committed files to that record instead of characterising every cell again.

The release inputs are the files and texts that the simulations and the Liberty writer read. Each is hashed with sha256 under its name, and the digest of the release is the sha256 of the sorted lines of name and hash.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - input
     - content
   * - ``testbench VIEW CELL``
     - the rendered testbench of each circuit, computed without simulating, with the project root and the kit root written as ``$ROOT`` and ``$PDK_ROOT``
   * - ``jobs VIEW CELL``
     - the job list of the first stage of each circuit (DC points, kit grids and centres), computed without simulating
   * - ``netlist``
     - every simulated netlist of both views
   * - ``model``
     - every file that the model lines of the testbenches read through their ``.lib`` sections and includes
   * - ``liberty``
     - the shipped ``sky130_fd_sc_hd__tt_025C_1v80.lib``
   * - ``spec``, ``cells``
     - ``spec/accuracy.toml`` and ``cells.toml``
   * - ``source``
     - ``templates/cell.sp`` and the Rust sources of the kit reader (``kit/mod.rs``, model, tables, logic), the simulation (ngspice, decks, measure, worker), the characterisation (options, accuracy, arcs, plan, execute, refine, build), the Liberty writer (``liberty.rs``), the gates (gates, compare, evaluate) and ``run.rs``, under ``src/``, each without its unit-test module
   * - ``version``
     - the version lines of libngspice (``version -f``) and of signoff (``signoff --version``)

A Rust source is hashed up to the line ``#[cfg(test)]`` that opens its ``mod tests``, so a change to the unit tests does not change the digest. The extracted netlists in ``build/extracted`` must equal a fresh ``signoff extract`` of every cell, made in a scratch folder, and a netlist that differs or is missing stops the run with its name.

The inputs are taken before any simulation and again at the end of the characterisation, and the two digests must agree. When they differ, the run names the inputs that changed and records nothing. A gate miss that the pending list does not name also ends the run with nothing signed off or recorded.

The libraries are then put in place before both signoff runs, so that signoff judges exactly the files that are committed.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - built
     - committed
   * - ``build/lib/release/VIEW/tt_025C_1v80/``
     - ``doc/results/release/VIEW/tt_025C_1v80/``
   * - ``build/lib/release/sample/VIEW/tt_025C_1v80/``
     - ``doc/results/sample/VIEW/tt_025C_1v80/``

Each view is signed off with ``signoff run signoff/VIEW.toml -D scope=release -D libs=doc/results/release``, whose release scope lists every cell of the release, and its whole output is kept in ``build/reports/release/signoff-VIEW.log``. ``doc/results/release.toml`` is written only when both runs exit without error and their last lines are SIGNOFF PASS or SIGNOFF OPEN.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - entry
     - content
   * - digest
     - the digest of the release inputs
   * - signoff
     - the last line of each view's signoff run
   * - library
     - for each committed library its scope (release or sample), view, committed path, the built file that it was copied from and its sha256
   * - input
     - the name and sha256 of every release input, and the text of each version line

CI characterises the sample afresh as run ``ci`` (``zapcorn run --name ci --sample``) and compares its sample libraries with ``doc/results/sample/`` through signoff's rebuilt check in both configurations. ``zapcorn release --check`` computes the release inputs again, with the same fresh extraction, prints every input that differs from the record and every committed library that differs from its sha256, and exits non-zero on any difference, which fails CI. Any change to a release input therefore needs a new release run, with its record and libraries committed. Pending rows, fault entries, tests and study code are not release inputs and need none.

Corners
-------

``zapcorn expand`` reads every section of the kit's ``sky130.lib.spice`` and writes two decks for it into ``build/corners``, and ``zapcorn corners`` writes them and proves them. ``K<section>.spice`` holds the section's own ``.param`` lines as the kit writes them and each of its ``.include`` lines with the path made absolute against the library's folder. ``A<section>.spice`` is the single line ``.lib "<library>" <section>``. The sections must be exactly the corners of ``corners.toml`` (Ktt, Kss, Kff, Ksf and Kfs, Khh, Khl, Klh and Kll, the nine _mm forms and Kmc), so a section that the kit adds or drops stops the command. The library parser takes only ``.lib NAME``, ``.endl``, ``.param`` and ``.include`` in a section. A section without ``.endl``, a section opened inside another, a parameter given twice in one section and any other statement fail with the file and line.

``corners.toml`` also holds the temperatures (-40, 27 and 125 C, and 25 C for the comparison with the shipped tables), the supply of 1.80 V, the seed bases of the Monte Carlo samples and the equivalence bench. A temperature above 125 C is shown with the words "model extrapolation".

The proof has two parts for each corner.

The text part flattens both decks. Continuation lines are joined across comment lines, comments are removed, every ``.include`` and ``.lib FILE SECTION`` is read in place with its relative path taken against the file that names it, and every statement is put in lower case with single spaces. Each top-level parameter becomes one statement ``.param name=value``, whose value is evaluated in file order where it is a number, and is kept as its expression text where it draws a random number or reads a parameter without a numeric value. The two statement lists must be equal. A missing file, an include cycle, a ``.subckt`` without ``.ends`` and a top-level parameter given twice are errors. A ``.param`` line that assigns nothing is kept as a statement, because two of the kit's rescap files have one.

The bench part loads each form once in its own ngspice session. The bench (``templates/equivalence.sp``) holds the six cells of the specification at three arcs each (``[[bench.arc]]``), every lane with its own supply source and a 5 fF load on every output, and six probe devices (``[[bench.probe]]``). Each stimulus rises at 0.2 ns with a 100 ps ramp and falls 2 ns later. The cell lanes run in one transient with the probe sources held at 0 V, and the probe lanes in a second transient with the cell inputs held at 0 V, so a probe whose models change cannot move the time steps of a cell lane. The rise energy is the integral of the supply power from 0 to 2 ns and the fall energy that from 2 to 4 ns. Every energy of the K form must agree with that of the A form within the expansion bound of ``spec/accuracy.toml`` (1e-6 relative). Both forms run at ``.option seed`` of ``corners.toml`` and are never reset, so the _mm and mc forms draw the same sample.

The report tells which kit devices read which file of a section. A device reads a file when the file defines it, defines a parameter that its model or subcircuit reads (directly or through other parameters) or defines a device that it instantiates. The probes are chosen so that each corner-dependent file is read by a lane:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - probe
     - reads
   * - ``sky130_fd_pr__res_generic_po``
     - resistor parameters (``continuous/parameters_res_*``)
   * - ``sky130_fd_pr__cap_mim_m3_1``
     - capacitor parameters (``continuous/parameters_cap_*``)
   * - resistor model ``mrcl1``
     - the legacy rescap file (``rcl1``)
   * - ``sky130_fd_pr__cap_var_lvt``
     - the legacy corner file ``corners/<fet>.spice``
   * - ``sky130_fd_pr__special_nfet_latch``
     - ``corners/<fet>/specialized_cells.spice``
   * - ``sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield``
     - the legacy rescap ``__lin`` file

A file that no bench lane reads is covered by the text part alone, and the report says so for that file. For the second sigma reading the sigma parameter of each _mm and mc section (``mismatch_factor`` or ``process_mc_factor``) is ``{1/3}`` in its own ``.param`` line of ``K<section>_reading2.spice``, with a comment that says so. Its flattened text must differ from the single .lib form in that parameter alone.

``zapcorn corners --sections Kss`` proves one corner. The command prints a line for each corner and its CPU time, names every failed item and ends with ``failed corners:`` and the failed parts of each, as ``Kss (text, bench)``. ``--report FILE`` writes the wiring report (``doc/results/corners.md``).

Source layout
-------------

The sources under ``src/`` are grouped by the step of the flow that they serve. A module imports only modules of its own folder or of the folders above it in the table, and no two modules import each other.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - folder
     - modules
   * - ``kit/``
     - the kit's paths, netlists and shipped Liberty (``mod.rs``), the Liberty data model and its units, table checks and lookup, cell logic, and the model library's corners
   * - ``sim/``
     - the libngspice session, worker processes and their control, deck rendering, measurement and the worker that runs one circuit's jobs
   * - ``characterise/``
     - run options and cell lists, the accuracy bounds, arcs and states, planning, execution, refinement and table building
   * - ``liberty.rs``
     - the Liberty writer
   * - ``check/``
     - the gates, library comparison, gate evaluation, independent decks, corner proof, OpenSTA checks of fa_1 events and of ebufn_2's Z load, and the release record
   * - ``run.rs``
     - ``zapcorn run`` and ``zapcorn write``, which call every step in turn

Not built yet
-------------

The corner families, Monte Carlo, leakage, the design-level check and the cells inv_1 and nand2_1 are not built. Each is listed in ``signoff/pending``.

Whole paths through a2bb2o_1 A1_N or A2_N with B1 and B2 low fail the 10 % path bound now, because each timing group holds the slowest side state of its sense and no state-dependent timing is written. OpenSTA then reads such a stage at its slowest state for the max and the min delay alike, so hold checks through these arcs are optimistic.

Independent decks
=================

Design
------

``zapcorn independent`` simulates a small fixed set of points with plain ngspice decks and compares the results with the written Liberty. The decks, their measure lines, the energy window and the integration are written in ``src/check/independent.rs``, which shares no code with the characteriser's testbench (``templates/cell.sp``, ``src/sim/decks.rs``) or its measurements (``src/sim/measure.rs``, ``src/sim/worker.rs``, ``src/run.rs``). The decks are run by the ngspice program as ``ngspice -b DECK.sp``, several at once, and not through libngspice. The libraries of run RUN (``build/lib/RUN/VIEW/tt_025C_1v80/zapcorn_sky130_fd_sc_hd__tt_025C_1v80.lib``) are read with the project's Liberty reader, and each table is looked up by bilinear interpolation as OpenSTA does. The bounds come from ``spec/accuracy.toml``.

The characteriser's two energy measures share the window, the static current and the state before the edge, so its own gates cannot find a fault in those definitions. The decks described here define all three again.

Testbench
---------

Every deck starts with its title line, loads ``.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt`` and includes the netlist of its view. The plain view includes the kit's ``sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`` whole, and the extracted view includes ``build/extracted/CELL.spice``. The port order is read from the ``.subckt`` line of the cell by the project's netlist reader, and a port that is no pin of the written cell fails the point. The temperature is 25 C.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - element
     - connection
   * - ``vrail_vpwr``, ``vrail_vpb``
     - VPWR and VPB at 1.80 V, one source each
   * - ``vrail_vgnd``, ``vrail_vnb``
     - VGND and VNB at 0 V, one source each
   * - ``vpin_PIN``
     - the switching input, a PWL source; every other input has a DC source at its side-state level
   * - ``cout_OUT``
     - an ideal capacitor equal to the load index on the output of the case, and on every other output of the cell (fa_1) the smallest load index of that output's own tables for the switching input; hidden-power decks have none

The decks are run in ``build/independent/``, whose ``.spiceinit`` sets ``ngbehavior=hsa``, ``ng_nomodcheck`` and ``num_threads=1``. Each deck writes its log (``.log``, ``.err``) and its samples (``.dat``) beside it.

Edge sequence
-------------

The input is a linear ramp over the full swing. Its time between the slew thresholds of the written header equals the slew index times ``slew_derate_from_library``, so at 20 %, 80 % and a derate of 1.0 the full ramp R lasts slew/0.6. Every ramp is followed by a hold H, and the transient ends H after the measured ramp.

An output point has two decks for each state and input edge. Hidden-power decks and the decks of ``other_states`` are cycle decks.

.. list-table::
   :header-rows: 1
   :widths: 15 60 25

   * - deck
     - input
     - items
   * - timing (``_dc``)
     - The transient starts from the DC point of the state before the edge, with the input at its level before the edge. The input is held until 0.5 ns and then makes the measured edge, its only one.
     - delay, transition
   * - cycle
     - The transient starts from the DC point with the input high, as the characteriser's energy transient does. The input falls at 0.5 ns. A measured rise is the second ramp and a measured fall is the third, so it follows a whole cycle.
     - output energy, hidden energy

H is R + 5 ns at first. When the window of the measured edge has not closed, H is doubled and the deck is run again, at most 4 times, and the items of the deck fail after that. Every hold takes the new value.

The start is part of both definitions, because a floating node of a series stack can keep the charge that the starting DC point gave it over more than one cycle. On the plain nor4b_4, A falling with B = C = 0 and D_N = 1 at 1.0993 ns and 0.64 fF gives a Y rise of 388.7 ps from the DC point and 368.5 ps after a cycle (``tests/independent_deck.rs``). On the extracted nor4b_4, B falling in the hidden state ``A&C&!D_N`` at 0.836 ns, decks that started from the DC point with B low gave 10.949 fJ after one rise, where the characteriser wrote 9.279 fJ from the high start. That was the one miss of the first check of run ``default`` (doc/results/tt_preconditioned.md), and the high start of the cycle decks removed it.

Static current and options
--------------------------

The switching source carries a ``dc`` value at the level after the measured edge, which ``op`` uses while the transient starts from the PWL value at time zero. The DC point of the state after the edge is solved first by ``op`` with ``reltol=1e-6`` and ``abstol=1e-15``, and I\ :sub:`dc` is the sum of I(VPWR) and I(VPB) there. The options are then set to ``reltol=1e-4 abstol=1e-13 chgtol=1e-16`` with ``method=gear``, or ``method=trap`` where the case file asks for it, and the deck runs ``tran STEP STOP 0 STEP``. STEP is R/50, at most 10 ps.

Measurements
------------

The delay runs from the input crossing its input threshold to the output crossing its output threshold, and the transition runs between the slew thresholds of the output edge and is divided by the derate. Both are ngspice ``meas`` results with ``td`` at the start of the measured ramp, and the items take them from the timing decks. The cycle decks measure them as well, and a measure that fails there fails the deck. Both output directions are measured, because the direction is known only from the simulation, and the measure of the other direction fails in the log. The output edge is taken from the output at the start of the measured ramp and its DC level after the edge. An output point whose output does not cross to the other rail fails, and so does a hidden-power point whose output moves.

Every other output of an output deck is traced as well. It toggles when its level at the start of the measured ramp and its DC level after the edge lie on opposite sides of VDD/2, and it then enters the window rule and the energy below. One that does not toggle but starts more than 10 % of VDD away from its rail fails the deck, because it moves without crossing. Delay and transition are measured on the output of the case alone.

A slow input ramp into a light load can carry the output across its threshold before the input gets there. Such a delay is negative and is compared as measured, as the characteriser keeps it. A transition that is not positive and a measure that finds no crossing fail the deck. On the plain mux2i_2 of run ``probe2``, A0 rising with A1=1 and S=0 at 1.21737 ns and 0.000625526 pF gave −4.03 ps in the records and −3.71 ps in the decks. The written cell_fall there is positive, because its group also holds the slower state A1=0, S=0 (53.9 ps), and no delay entry of that run is negative.

The supply samples are read from ``wrdata`` with ``wr_singlescale`` and ``wr_vecnames``. A missing column, a row of the wrong length, a value that is not a finite number and a time that goes back all fail the deck.

Window rule
-----------

The span of the measured edge runs from the start of its ramp to the end of the transient. I(t) is I(VPWR) + I(VPB) as ngspice gives it, so a source that delivers current reads negative.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - quantity
     - definition
   * - peak
     - the largest \|I(t) − I\ :sub:`dc`\| over the span
   * - tolerance
     - the larger of 1e-3 × peak and 10 nA
   * - busy sample
     - \|I − I\ :sub:`dc`\| above the tolerance, or a toggling output more than 0.1 % of VDD away from the rail it switches to, or the output of a hidden-power deck more than 0.1 % of VDD away from the rail it holds
   * - window end
     - the sample after the last busy sample
   * - closed
     - the samples after the window end cover at least the last 10 % of the span

The window has no maximum length. The energy is

    E = −VDD · (∫ I dt − I\ :sub:`dc` · T)

over the window of length T, by the trapezoid rule on the transient's own time points. The library sets ``switching_power_split_model``, so a group of one output holds E less ½ · C\ :sub:`load` · VDD² on both edges. OpenSTA charges the internal_power group of every output that toggles, so an edge that switches n outputs shares its energy between their groups. The charge that the rising outputs store in their loads comes off E first, and the group of the case's output receives

    E\ :sub:`out` = (E − Σ\ :sub:`rising` C · VDD²) / n ± ½ · C\ :sub:`out` · VDD²

with the plus sign when its output rises and the minus sign when it falls. For n = 1 this is E − ½ · C\ :sub:`load` · VDD² on either edge. An edge of fa_1 that switches SUM and COUT therefore gives each group half of the energy that the loads do not store. A hidden-power edge has no load term and is not divided. A written library that does not set ``switching_power_split_model`` fails its view.

Three-state outputs
-------------------

Where the written pin has ``three_state`` and the case's state makes it true after the edge, the output is undriven. Its window closes on the supply current alone, no load term comes off, and its level is not checked against a rail. An edge that turns the driver off fails if the output is more than 10 % of VDD from a rail just before it, and an output case whose state leaves the output undriven on either side of its edge fails. The load of a three-state output in a case file is the total on the net, as OpenSTA sums it. The deck's capacitor is that load less the capacitance written on the pin, and the split takes half of the whole load's C·VDD² off. A case whose load does not leave a positive capacitor fails. A hidden-power deck loads the output with its smallest delay index and places no capacitor where that index equals the written capacitance.

The capacitance kind ``driver_off`` sweeps the three-state output itself in the listed states, all of which leave it undriven, with nothing attached to it. The mean over the states is held to the written ``capacitance`` of the pin within 5 %, because the written figure is a mean over the same states. At every bias the pin's conductance must stay below its susceptance, so a driver that is really on fails the sweep.

Disable delay
-------------

A ``disable_point`` times the edge of an enable input that turns a three-state driver off. The edge and the level that the driver holds before it follow from the written ``three_state`` and ``function`` of the output in the case's state (TE_B rising for ebufn_2, with Z at the level of A). The deck starts from the DC point with the driver on, and the output must be within 10 % of VDD of its driven level there. A pull of 1 S to the opposite rail closes from 0.5 ns to 0.6 ns, and the input makes its one disabling edge at 5.5 ns, with the ramp of Edge sequence. The transient ends R + 5 ns after the ramp. The DC point and the transient take the tolerances, method (gear) and step of Static current and options. The output must be within 10 % of VDD of the pull's rail at the start of the edge.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - element
     - connection
   * - ``vpull_gate``
     - the pull's conductance in S, 0 at the DC point and rising linearly to 1 over 0.5 ns to 0.6 ns
   * - ``bpull``
     - a current of V(pull_gate) · (V(OUT) − V(pull_rail)) from the output into ``pull_rail``
   * - ``vpull_rail``
     - the rail opposite to the driven level, whose current is the pull's
   * - ``cout_OUT``
     - the load index less the written capacitance of the output

The pull's current at the start of the input ramp is the driver's on current. The delay runs from the input crossing its input threshold (50 % in the written header) to the pull's current falling to 10 % of the on current, both read from the samples and interpolated linearly between them. Only the ratio of the current to the on current is used, so either sign of current is timed alike. The delay is negative when the current falls before the input reaches its threshold. A deck whose on current is zero or whose current never falls to 10 % fails.

The characteriser times the disable from the DC point with the driver on as well, with its own pull element and measure. On the libraries of run ``release`` at 9c05136 the plain cell_fall at 1.5 ns and 5.9 fF was written as −127.41 ps, and the deck gave −127.52 ps.

Compared items
--------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - item
     - written table
     - deck figure
   * - delay
     - cell_rise or cell_fall of the timing group of the arc whose timing_sense is that of the case, at the slew and load
     - the greatest delay of the timing decks over the states of the case
   * - transition
     - rise_transition or fall_transition of that group
     - the greatest transition of the timing decks over the states of the case
   * - output energy
     - rise_power or fall_power by output edge, in the output's internal_power group with related_pin the input
     - the mean energy of that output edge in the cycle decks over the states of the case and its ``other_states``
   * - disable delay
     - cell_rise (output low before the edge, 0 to Z) or cell_fall (output high, 1 to Z) of the pin's ``three_state_disable`` group with related_pin the input and no when, at the slew and load
     - the delay of the one state
   * - hidden energy
     - rise_power (input rising) or fall_power (input falling) in the input's internal_power group with that ``when`` and no related_pin, at the slew (load axis 0)
     - the energy of the one state
   * - ramp charge capacitance
     - input_charge_pc / VDD (rising) or / −VDD (falling) from ``build/reports/RUN/points.csv``, at the largest slew and smallest load of the pin's delay table (both timing groups of a pin must have the same grid)
     - the mean capacitance of the admittance sweep

A pin whose sensitizing states have both senses (every input of xnor3_1, S of mux2i_2) is written as two timing groups, positive_unate and negative_unate, each holding the slowest state of its own sense. The sense of a case is taken for each input edge from its decks, positive_unate when the output edge equals the input edge and negative_unate otherwise. The delay and transition take the output edge and the sense of the timing decks, and the output energy takes the output edge of the cycle decks. A case whose timing decks show both senses fails its delay and transition, and one whose cycle decks do fails its output energy. A written library that has no group of the case's sense or more than one fails the delay and transition.

The internal_power group of such a pin is one group, and its rise_power and fall_power average the output edge over the states of both senses. A case on that pin must therefore list the states of the other sense as ``other_states``. They are simulated on the opposite input edge, so they give the same output edge, and they enter the output energy alone. An output energy item fails when the written arc has groups of both senses and the case has no ``other_states``, when the case has ``other_states`` and the written arc has one sense, and when an ``other_states`` deck does not give the output edge of the case. On the plain mux2i_2 of run ``probe2``, S rising with A0=0 and A1=1 gave 1.197 fJ and S falling with A0=1 and A1=0 gave 20.806 fJ at 0.650743 ns and 0.00191701 pF, and the written fall_power there is their mean, 11.002 fJ.

Energy agrees within the larger of ``[unseen_energy] pct`` and ``floor_fj``, delay, disable delay and transition within the larger of ``[unseen_timing] pct`` and ``floor_ps``, and capacitance within 5 %, each of the deck figure. A failed deck fails every item that uses it.

Admittance sweep
----------------

The quasi-static input capacitance is measured with the input's DC bias stepped from 0 to VDD in 361 steps of 5 mV. The steps were 50 mV until the extracted fa_1, whose CIN capacitance peaks at 12.6 fF near mid-bias in a state where SUM and COUT switch: in the decks of run fa1trial2, 37 steps gave a mean of 5.094 fF there and 361 steps 4.777 fF, against 4.789 and 4.704 fF written from the ramp charge. At each bias an ``ac`` at 100 kHz gives C(v) = −imag(I(source)) / (2π f), and the mean of C over the bias by the trapezoid rule is the deck figure. Every output carries the smallest load index of its own tables for the pin. An ``op`` at both ends of the bias checks that the state is held (the output keeps its level) or switching, as the case file says. On the plain nor4b_4, A gives 8.119 fF with B = C = 0 and D_N = 1 (switching) and 7.275 fF with B = 1 (held) in the check of doc/results/independent.md, so the 5 % bound separates the two states and catches a factor of 2.

points.csv must hold every column of the current record: view, cell, input, output, side, slew_ns, load_pf, input_edge, energy_measure_pj, energy_stream_pj, bias_pj, ground_charge_pc, input_charge_pc, tail_pc, window_ns and outputs. The row is the one whose timed output (``output``) is the output of the case, because fa_1 has a row for each of SUM and COUT at the same input, side state, slew and load. The file is read whole before any deck runs. Every row must have the header's field count, a view of plain or extracted, a cell and an input, an input_edge of rise or fall, and finite numbers in slew_ns, load_pf and input_charge_pc. A file that is missing, lacks a column or has a garbled row anywhere fails the command with the line of the row (the header is line 1), and a row missing for a case fails the item.

Case file
---------

The points are in ``tests/cases/independent.toml``. Every entry has a name that is used once.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - table
     - field
     - meaning
   * - all
     - ``view``, ``cell``, ``pin``, ``output``
     - plain or extracted, the cell, the switching input and the timed output
   * - ``output_point``
     - ``states``
     - every sensitizing side state of the arc of one timing sense, as ``B=0,C=0,D_N=1`` with every other input once
   * - ``output_point``
     - ``other_states``
     - for a pin with states of both senses, every sensitizing state of the other sense (default none)
   * - ``output_point``
     - ``slew``, ``load``
     - slew index (ns) and load index (pF)
   * - ``output_point``, ``hidden_point``
     - ``edges``
     - input edges to compare, ``rise`` and/or ``fall``
   * - ``output_point``, ``hidden_point``
     - ``method``
     - ``gear`` (default) or ``trap``
   * - ``hidden_point``
     - ``state``, ``when``, ``slew``
     - the one side state, its when string as the written library has it, and the slew index
   * - ``capacitance``
     - ``state``, ``kind``
     - the side state and whether it is ``held`` or ``switching``
   * - ``disable_point``
     - ``state``, ``slew``, ``load``
     - the one side state, the slew index (ns) and the total load on the net (pF)

A state that leaves an input unset or is given twice in ``states`` and ``other_states``, a when string that differs from the state, an unknown field, view, edge or method, and a slew or load that is not positive all fail the file. A ``disable_point`` that fails names its line.

Two smaller case files are kept beside it.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - file
     - contents
   * - ``tests/cases/independent_ci.toml``
     - exactly the cases of ``independent.toml`` whose view and cell are in the ``[sample]`` of ``cells.toml``, with the same figures, for the libraries of run ``ci``, which hold only the sample
   * - ``tests/cases/independent_fault.toml``
     - case 2 with one hidden-power and one capacitance point of the sample, for the fault entry ``tail_as_leakage``

The test ``the_ci_cases_are_the_sample_part_of_the_full_set`` of ``tests/independent_deck.rs`` fails when a case of ``independent_ci.toml`` is not in ``independent.toml`` with the same figures, when a case of either small file names a circuit outside the sample, and when ``independent_ci.toml`` leaves out a case of the sample.

Command
-------

.. code-block:: text

    zapcorn independent [--run NAME] [--jobs N] [--cases FILE] [--root DIR]

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - option
     - default
     - meaning
   * - ``--run``
     - ``default``
     - run whose libraries (``build/lib/RUN/``) and records (``build/reports/RUN/points.csv``) are read
   * - ``--jobs``
     - number of cores
     - decks run at once
   * - ``--cases``
     - ``tests/cases/independent.toml``
     - case file
   * - ``--root``
     - current folder
     - folder whose ``build/`` holds the libraries, the extracted netlists and the records of the run

The decks go to ``build/independent/`` and the report to ``build/reports/independent/``, both under the current folder. Both folders are removed when the command starts. A run in which every item agrees writes ``report.md``, and a run with a miss or a failed deck writes ``report.failed.md`` instead, so no later step can take it for a passing report. A run that fails before its items are compared writes no report. Every item is printed with its written figure, its deck figure and its allowance, and every miss names its cause. The last line of the output gives the number of items that agreed and that missed. The command exits with status 1 on any miss or failed deck.

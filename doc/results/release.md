# Release of six cells at tt

These figures come from run `release`, made by `target/release/zapcorn run --name release --jobs 8` in a clean clone of commit 9c05136 on an 8-core machine, with the shared folder beside the clone and nothing else running. The corner is tt_025C_1v80 (1.80 V, 25 C). The run characterised sky130_fd_sc_hd__nor4b_4, a2bb2o_1, mux2i_2, xnor3_1, fa_1 and ebufn_2 in the plain and the extracted view, put its libraries in place under `doc/results/release/` and the libraries of the CI sample under `doc/results/sample/`, and ran both signoff configurations with `-D scope=release -D libs=doc/results/release`. `doc/results/release.toml` holds the digest of its inputs, the verdict lines and the digest of each library. These libraries are generated files, and their generator is `zapcorn run --name release`. The sample libraries are byte for byte those of a run `ci` (`zapcorn run --name ci --sample --jobs 4`) built from the measurement and writer sources of 9c05136.

Delay and transition are timed on one edge from the DC operating point of the state before it, and energy on preconditioned edges, so every arc point has an energy transient and a timing transient (Characterisation method, Testbench). The characterisation took 61,028 transients in 145 circuit loads (1,612.3 s of loading), 0.239 s a transient on average, and 2,207 s of wall time. Of 30,648 points, 371 doubled their energy period (at most 3 times) and 262 their timing period (once each), and no point failed. Refinement added 259 rows or columns in its first pass, 10 in its second and none in its third. The whole run, signoff runs and fault entries included, took 47 min 16 s of wall time and 17,463 CPU-seconds (user and system time of the run and its children, from `/usr/bin/time -v`).

fa_1 misses the kit power median gate in both views and is left out of both release libraries under its rows in `signoff/pending` (see zapcorn gates). Its tables are in the left-out libraries of the run (`build/lib/release/left_out/`), which are not committed.

## Arcs

The report of run `release` gives these counts, the same in both views.

| cell | sensitized pairs | timing groups | hidden-power states |
| --- | --- | --- | --- |
| nor4b_4 | 4 | 4 | 28 |
| a2bb2o_1 | 12 | 4 | 20 |
| mux2i_2 | 6 | 4 | 6 |
| xnor3_1 | 12 | 6 | 0 |
| fa_1 | 18 | 9 | 0 |
| ebufn_2 | 5 (1 combinational, 2 enable, 2 disable) | 3 | 3 |

S of mux2i_2, every input of xnor3_1 and A, B and CIN to SUM of fa_1 have sensitizing states of both senses and are written as a positive_unate and a negative_unate group. xnor3_1 and fa_1 have no input-pin group. Six of the 12 single-input changes of fa_1 switch SUM and COUT in one edge, and their energy is shared between both groups as Characterisation method gives (Two outputs in one event).

ebufn_2 has a combinational arc from A (TE_B low), an enable and a disable arc from TE_B in each state of A, an input-pin group on A when TE_B and input-pin groups on TE_B when A and when !A, as Characterisation method gives (Three-state outputs).

## ebufn_2

Pin Z carries the capacitance of a 200 ns ramp with TE_B high, 2.861 fF (plain) and 4.783 fF (extracted) in run `release`, where the kit writes 2.754 fF. Z's delay and power tables are indexed by the total load on the net. In the extracted view the kit's first two delay index values (3.2537 and 4.0094 fF) lie below the written capacitance and left the grid, whose first value is 4.783 fF. The plain grid keeps the kit's index.

`zapcorn zload`, built from commit 9c05136, read each committed release library into OpenSTA 3.1.0 with TE_B held low, an input transition of 0.1 ns and 2 fF and then 20 fF on Z, and compared the A to Z delay with a plain ngspice deck of the cell driving the same capacitor, in which A switches once from the DC point. The last column is the deck with Z's own capacitance added to the capacitor, which is what OpenSTA would report from a library indexed by the external load.

| view | load | edge | OpenSTA | deck | error | allowed | deck at load + Z |
| --- | --- | --- | --- | --- | --- | --- | --- |
| plain | 2 fF | rise | 103.30 ps | 104.14 ps | −0.83 ps | 5.21 ps | 128.70 ps |
| plain | 2 fF | fall | 131.44 ps | 131.39 ps | +0.05 ps | 6.57 ps | 143.89 ps |
| plain | 20 fF | rise | 251.42 ps | 252.10 ps | −0.68 ps | 12.61 ps | 274.94 ps |
| plain | 20 fF | fall | 191.16 ps | 191.05 ps | +0.11 ps | 9.55 ps | 199.04 ps |
| extracted | 2 fF | rise | 129.92 ps | 130.34 ps | −0.42 ps | 6.52 ps | 170.65 ps |
| extracted | 2 fF | fall | 163.66 ps | 163.87 ps | −0.21 ps | 8.19 ps | 184.77 ps |
| extracted | 20 fF | rise | 277.70 ps | 278.05 ps | −0.35 ps | 13.90 ps | 316.27 ps |
| extracted | 20 fF | fall | 227.39 ps | 227.63 ps | −0.23 ps | 11.38 ps | 241.47 ps |

Every edge passed. At 20 fF with A falling in the plain view the deck at load + Z also lies within the allowance of OpenSTA's figure, so that edge alone would not tell the two conventions apart. The other seven edges would.

The signoff arcs check loads Z with a capacitor equal to the index and adds the cell's own capacitance, so it reads every Z table at a load that is the written Z capacitance too heavy. In run `release` it failed 15 delay and slew items of Z and the energy item of Z in the plain view, and 13 delay and slew items and the energy item in the extracted view, all with the tables faster or cheaper than its decks (for example extracted A to Z cell_rise at 87.8 ps and 5.611 fF, 115.3 ps written against 156.7 ps). `tests/cases/index_as_load.py` ran each of those points through the characteriser's worker on the circuit of run `release` with the index as the external capacitor. Its figures came within 0.1 % of signoff's for the energy and the items of A (156.71 ps for that item), and within −3.9 % to +3.3 % for the enable items of TE_B. Each item stands in `signoff/pending` under a row that starts with `tool:` and gives both figures. The check does not simulate three_state_disable, and it noted that no allowed input sequence shows the energy of TE_B.

The kit power median of ebufn_2 reads the kit's Z tables at its external load plus its Z capacitance and takes half of that capacitance's C·VDD² off the kit's figure, and it adds TE_B's own group of the same edge to zapcorn's enable figure (Characterisation method, Three-state outputs). In run `release` it came to 32.7 % (plain) and 7.17 % (extracted). Without the half C·VDD² and TE_B's group, the trial run `eb2` (Z capacitance from a 0.204 ns ramp) gave 43.0 % (plain) and 24.1 % (extracted), and the same records gave 28.6 % and 6.9 % with both.

## Disable arcs of ebufn_2

The disable delay runs from the input's 50 % point to the driver's current into a 1 S pull to the opposite rail falling to 10 % of its value at the edge start, on a timing transient of its own from the DC point (Characterisation method, Three-state outputs). The report of run `release` compares every timing table with the kit's at the kit's 49 grid points, reading the written table by bilinear lookup.

| view | table | median of the magnitude | largest (at slew, load) |
| --- | --- | --- | --- |
| plain | cell_rise (0 to Z) | 27.2 ps | −104.2 ps (1.5 ns, 5.91 fF) |
| plain | cell_fall (1 to Z) | 21.6 ps | −66.5 ps (1.5 ns, 4.01 fF) |
| extracted | cell_rise (0 to Z) | 4.0 ps | −38.8 ps (1.5 ns, 5.91 fF) |
| extracted | cell_fall (1 to Z) | 14.0 ps | −59.7 ps (1.5 ns, 4.01 fF) |

At four grid points of the kit the committed libraries of run `release` give:

| table | point | kit | plain | extracted |
| --- | --- | --- | --- | --- |
| cell_fall | 0.1225 ns, 5.9 fF | 34.4 ps | 12.7 ps | 20.3 ps |
| cell_fall | 0.1225 ns, 128.2 fF | 34.4 ps | 12.8 ps | 20.4 ps |
| cell_fall | 1.5 ns, 5.9 fF | −60.9 ps | −127.4 ps | −120.6 ps |
| cell_rise | 1.5 ns, 5.9 fF | 159.3 ps | 55.0 ps | 120.5 ps |

The tables do not depend on the load (−127.4 ps at 5.9 fF and −127.3 ps at 128.2 fF for the plain cell_fall at 1.5 ns), and neither do the kit's. Both views release the bus earlier than the kit at a slow TE_B ramp, the plain view most (cell_rise at 1.5 ns 55.0 ps against 159.3 ps). The disable edge's energy is recorded and not written.

## Sign-off

| view | verdict | kit timing median (signoff reference) | arcs | faults |
| --- | --- | --- | --- | --- |
| plain | SIGNOFF OPEN | 20.10 % over 8,660 entries, xnor3_1 furthest at 26.2 % | 177 of 193, 16 open | none listed |
| extracted | SIGNOFF OPEN | 7.91 % over 7,748 entries, ebufn_2 furthest at 11.7 % | 178 of 193, 15 open | 6 of 6 |

The open arcs items are the 16 items of ebufn_2's Z in the plain view, and in the extracted view the 14 items of ebufn_2's Z (see ebufn_2 above) and the mux2i_2 item below.

In both views the liberty check lists sky130_fd_sc_hd__fa_1/tt/present as open, because the pending list leaves fa_1 out. These rows are narrowed to the release scope (`plain-release:liberty:...`), so the CI scope, whose sample has no fa_1, does not see them. The logic and arcs checks noted that they did not simulate fa_1.

The other open item is the energy of mux2i_2 A1 when !A0&!S in the extracted view. signoff gives 2.97 fJ for rise_power plus fall_power at 10 ps and 0.5 fF, and the library 0.0577 fJ. With S low, node a_193_47 has no path to a rail. signoff's decks run the A1 rise and the A1 fall each from the DC point of its start state, so the rise charges the node from its DC level. `tests/cases/floating_node.sp` gives 2.98 fJ for the first cycle after the DC point and 0.137 fJ for the next one, which is the preconditioned state that zapcorn writes. The item stands in `signoff/pending` with a row that starts with `tool:`. The same start state stands behind mux2i_2 A0 when !A1&S (0.2009 fJ written against 2.959 fJ) and both items of the plain view (A1 0.1445 against 1.269 fJ, A0 0.2186 against 1.481 fJ). signoff accepted those three, so their difference is within its rough energy bound and not a sign of agreement.

The five fault entries of `signoff/extracted.toml` and the entry fa_1_cout_power_swap of `signoff/scope/release.extracted.toml` were caught in the release scope. In the fa_1_cout_power_swap copy, `zapcorn write release` exited with 1 and printed `FAIL unseen_energy extracted sky130_fd_sc_hd__fa_1`, although the pending list leaves fa_1 out, because its row names the kit power median alone. mux2i_2_pfet_length, whose copy characterised mux2i_2 again with X1 twice as long, was caught by the A0 to Y rise delay, written as 1158 ps at 185.9 ps and 108 fF against 974.9 ps from ngspice (+18.8 %).

## Independent decks

`zapcorn independent --run release --cases tests/cases/independent.toml --jobs 4`, built from commit 9c05136 and run in the clone of run `release` (its libraries are the committed ones), simulated the points of `tests/cases/independent.toml` with 194 transient decks, 8 disable decks and 20 admittance decks of 361 bias steps (1,987.9 CPU seconds, 517.8 s of wall time). All 217 items agreed and no deck failed. Delay and transition items come from decks that start at the DC point, and energy items from cycle decks (Independent decks, Edge sequence). The items cover an output edge of every cell in each view, an xnor3_1 case of each sense, a mux2i_2 hidden-power state in each view, the mux2i_2 A0 point where one state's delay is negative (the slower state sets the table), the ramp charge capacitance of one pin of each cell against its AC admittance, and for ebufn_2 in each view A to Z at a grid point and an unseen point, A when TE_B, TE_B when A and when !A, Z's capacitance with the driver off against its admittance, and the disable delay from each level of Z at two points. They also cover Y of nor4b_4 rising from A and from B falling at 0.01518, 0.05746 and 1.217 ns in both views (and A at 1.0993 ns in the extracted view), where the floating stack node makes the edge from the DC point the slower one (extracted A at 0.01518 ns, 197.700 ps written and 197.248 ps from the decks). The fa_1 tables were read from the left-out libraries. The disable decks start from the DC point with the driver on and disable it once, as the characteriser's timing transient does, and share none of its code.

| ebufn_2 disable item | written | decks | allowed |
| --- | --- | --- | --- |
| plain cell_rise (A low) at 1.5 ns and 5.907 fF | 55.036 ps | 55.118 ps | 2.756 ps |
| plain cell_fall (A high) at 1.5 ns and 5.907 fF | −127.412 ps | −127.520 ps | 6.376 ps |
| plain cell_rise at 0.122474 ns and 128.191 fF | 56.440 ps | 56.605 ps | 2.830 ps |
| plain cell_fall at 0.122474 ns and 128.191 fF | 12.830 ps | 12.855 ps | 2.000 ps |
| extracted cell_rise at 1.5 ns and 5.907 fF | 120.476 ps | 120.887 ps | 6.044 ps |
| extracted cell_fall at 1.5 ns and 5.907 fF | −120.584 ps | −120.639 ps | 6.032 ps |
| extracted cell_rise at 0.122474 ns and 128.191 fF | 79.655 ps | 79.698 ps | 3.985 ps |
| extracted cell_fall at 0.122474 ns and 128.191 fF | 20.417 ps | 20.447 ps | 2.000 ps |

The same check gave these figures for other items of ebufn_2 and fa_1.

| ebufn_2 item | written | decks | allowed |
| --- | --- | --- | --- |
| plain Z with the driver off, mean of A = 0 and 1 | 2.861 fF | 2.906 fF | 0.145 fF |
| extracted Z with the driver off, mean of A = 0 and 1 | 4.783 fF | 4.902 fF | 0.245 fF |
| plain A rise, Z cell_rise at 0.122474 ns and 3.2537 fF | 95.466 ps | 95.571 ps | 4.779 ps |
| extracted A rise, Z cell_rise at 0.2 ns and 5 fF (unseen) | 141.472 ps | 144.220 ps | 7.211 ps |
| extracted TE_B fall when A, TE_B's own fall_power | 18.199 fJ | 18.208 fJ | 0.910 fJ |
| extracted TE_B rise when A, TE_B's own rise_power | −6.530 fJ | −6.529 fJ | 0.500 fJ |

| fa_1 item | written | decks | allowed |
| --- | --- | --- | --- |
| plain A rise, SUM fall_power, mean of 4 states at 0.2 ns and 6 fF | 0.185 fJ | 0.186 fJ | 0.500 fJ |
| plain A fall, SUM rise_power, mean of 4 states | 16.127 fJ | 16.150 fJ | 0.808 fJ |
| plain A rise, SUM cell_fall, negative_unate | 327.413 ps | 329.344 ps | 16.467 ps |
| plain A fall, SUM cell_rise, negative_unate | 445.007 ps | 445.108 ps | 22.255 ps |
| extracted CIN rise, COUT rise_power, mean of 2 states at 0.45 ns and 12 fF | 28.822 fJ | 28.827 fJ | 1.441 fJ |
| extracted CIN fall, COUT fall_power, mean of 2 states | −2.096 fJ | −2.088 fJ | 0.500 fJ |
| extracted CIN rise, COUT cell_rise | 345.458 ps | 352.021 ps | 17.601 ps |
| extracted CIN fall, COUT cell_fall | 616.097 ps | 618.363 ps | 30.918 ps |
| plain A capacitance, input rise and fall | 3.879 and 3.872 fF | 3.908 fF | 0.195 fF |
| extracted CIN capacitance, input rise and fall | 4.789 and 4.704 fF | 4.777 fF | 0.239 fF |

Every state of the extracted CIN case and the two plain states with B ≠ CIN switch both outputs, and the decks share that energy by their own code (Independent decks, Window rule).

## OpenSTA against the transistors for one fa_1 edge

`zapcorn event`, built from commit 9c05136, read the left-out fa_1 library of each view of run `release` into OpenSTA 3.1.0 and ran the decks of Characterisation method (Two outputs in one event). A switched with B and CIN at a duty of 0.5, at 0.2 ns, with 0.01 pF on SUM and 0.005 pF on COUT.

| view | OpenSTA (fJ an A edge) | decks, mean of 8 edges (fJ) | error | allowed | internal part, OpenSTA and decks (fJ) |
| --- | --- | --- | --- | --- | --- |
| plain | 32.425 | 32.615 | −0.190 fJ (−0.58 %) | 1.631 fJ | 12.175, 12.365 |
| extracted | 40.677 | 40.790 | −0.113 fJ (−0.28 %) | 2.039 fJ | 20.427, 20.540 |

In the extracted decks an A edge draws about 13.5 fJ of internal energy in the states where only SUM switches and 27.6 fJ where both outputs switch. From these deck figures, writing the whole two-output event into both groups would add about 13.8 fJ to OpenSTA's figure (34 %), and writing nothing into COUT would take about 6.9 fJ off it (17 %). With B = 1 and CIN = 0 held, OpenSTA gave 40.414 fJ (plain) and 51.556 fJ (extracted) against 40.433 and 51.867 fJ from the decks of that state alone. That figure is reported for information, because the tables hold means over the side states.

## zapcorn gates

The gate figures of run `release` follow. Unseen and agreement figures are the worst point's error as a share of its allowance, so 1 is the bound. fa_1 missed the kit power median in both views and was left out. Every other gate passed for every cell.

| view | cell | kit power median | unseen energy | unseen timing | measure agreement |
| --- | --- | --- | --- | --- | --- |
| plain | nor4b_4 | 24.3 % | 0.154 | 0.353 | 0.919 |
| plain | a2bb2o_1 | 31.3 % | 0.068 | 0.328 | 0.343 |
| plain | mux2i_2 | 25.6 % | 0.087 | 0.326 | 0.965 |
| plain | xnor3_1 | 33.85 % | 0.053 | 0.335 | 0.466 |
| extracted | nor4b_4 | 5.41 % | 0.311 | 0.340 | 0.574 |
| extracted | a2bb2o_1 | 6.61 % | 0.074 | 0.425 | 0.460 |
| extracted | mux2i_2 | 4.90 % | 0.089 | 0.312 | 0.600 |
| extracted | xnor3_1 | 10.975 % | 0.099 | 0.389 | 0.395 |
| plain | fa_1 | 85.1 %, missed | 0.046 | 0.360 | 0.457 |
| extracted | fa_1 | 90.0 %, missed | 0.046 | 0.411 | 0.458 |
| plain | ebufn_2 | 32.7 % | 0.147 | 0.581 | 0.628 |
| extracted | ebufn_2 | 7.17 % | 0.184 | 0.310 | 0.570 |

The kit's fa_1 tables book far less energy than the transistors draw. At 10 ps and 0.5 fF the kit gives 2.75 fJ for COUT rise_power plus fall_power from CIN (0.24 and 2.51 fJ), and run `release` wrote 16.13 fJ (plain) and 27.22 fJ (extracted) for COUT's share, which is half of each event because every CIN edge that switches COUT also switches SUM. The signoff arcs check, run on the left-out libraries of the trial run `fa1trial2` in a study scope of fa_1 alone, simulated that event at 33.24 fJ (plain) and 55.35 fJ (extracted) from the supplies, beyond leakage and the load. The fa_1 tables of run `release` have not been through the signoff arcs check. For xnor3_1, a cell of like size, the kit gives 84.5 fJ for X rise_power plus fall_power from A at the same point, where the extracted release library gives 96.8 fJ. The kit's fa_1 COUT rise_power from A also stays under its fall_power up to 8.8 fF. No sharing rule reaches the kit. Trial run `fa1trial`, which took both halves of C·VDD² off before halving, gave 51.4 % (plain) and 50.7 % (extracted), and writing the whole event into both groups gives 100.3 % and 110.4 % when recomputed from its records.

The bounds of the kit power median are 35 % (plain) and 20 % (extracted). plain xnor3_1 is the closest to its bound, and plain ebufn_2 the next. The kit books no input-pin energy for xnor3_1, so its 294 entries are output entries alone. The unseen timing figure of plain ebufn_2 is the closest to its bound, at the disable delay of TE_B at 0.0296 ns and 60.2 fF (25.750 ps written, 26.913 ps fresh, 2 ps allowed by the floor). The measure agreement of plain mux2i_2 is the closest to its bound, at A1 falling with A0 = 0 and S = 1 at 0.429 ns and 28.2 fF (61.236 fJ by `.measure`, 61.296 fJ from the callback samples).

## Errors by arc class

Median and largest relative error of each class, from the histograms of the report of run `release`. The kit classes compare the written tables with the shipped tt library at its own index points, and the unseen classes compare them with the fresh runs at the unseen points. A kit error takes a floor of 0.5 fJ.

| view | cell | output power against the kit | hidden power against the kit | output energy unseen | hidden energy unseen | delay unseen | slew unseen |
| --- | --- | --- | --- | --- | --- | --- | --- |
| plain | nor4b_4 | 22.8 %, 1104 % | 42.3 %, 73.1 % | 0.049 %, 9.4 % | 0.093 %, 1.4 % | 0.311 %, 2.2 % | 0.252 %, 2.6 % |
| plain | a2bb2o_1 | 23.5 %, 1195 % | 38.8 %, 158 % | 0.061 %, 5.0 % | 0.048 %, 3.5 % | 0.345 %, 1.6 % | 0.225 %, 1.1 % |
| plain | mux2i_2 | 25.6 %, 1263 % | 41.3 %, 368 % | 0.053 %, 3.4 % | 0.063 %, 2.85 % | 0.297 %, 1.6 % | 0.208 %, 2.1 % |
| plain | xnor3_1 | 33.85 %, 269 % | no group | 0.042 %, 4.3 % | no group | 0.337 %, 1.7 % | 0.130 %, 1.3 % |
| extracted | nor4b_4 | 2.1 %, 746 % | 16.4 %, 67.9 % | 0.045 %, 9.8 % | 0.098 %, 2.6 % | 0.258 %, 1.7 % | 0.231 %, 2.8 % |
| extracted | a2bb2o_1 | 2.4 %, 208 % | 10.6 %, 181 % | 0.051 %, 0.71 % | 0.059 %, 4.9 % | 0.324 %, 1.9 % | 0.161 %, 2.1 % |
| extracted | mux2i_2 | 3.0 %, 355 % | 31.2 %, 149 % | 0.049 %, 4.7 % | 0.092 %, 8.9 % | 0.223 %, 1.1 % | 0.146 %, 2.0 % |
| extracted | xnor3_1 | 11.0 %, 127 % | no group | 0.034 %, 7.1 % | no group | 0.366 %, 1.9 % | 0.141 %, 1.8 % |
| plain | fa_1 | 85.1 %, 1403 % | no group | 0.042 %, 2.1 % | no group | 0.222 %, 1.7 % | 0.154 %, 1.8 % |
| extracted | fa_1 | 90.0 %, 2074 % | no group | 0.042 %, 2.5 % | no group | 0.186 %, 1.8 % | 0.137 %, 2.1 % |
| plain | ebufn_2 | 34.2 %, 595 % | 48.0 %, 61.5 % | 0.129 %, 2.9 % | 0.234 %, 0.88 % | 0.458 %, 4.3 % | 0.159 %, 4.1 % |
| extracted | ebufn_2 | 6.5 %, 85.1 % | 16.2 %, 23.6 % | 0.110 %, 6.3 % | 0.154 %, 0.70 % | 0.353 %, 1.9 % | 0.168 %, 2.4 % |

The three-state class of ebufn_2 (Z's groups of TE_B) is kept apart from its output power. Against the kit it gave 28.2 % median and 105 % largest error in the plain view and 7.1 % and 33.4 % in the extracted view, and against the fresh unseen runs 0.046 % and 3.2 % (plain) and 0.040 % and 2.0 % (extracted).

An unseen energy error above 5 % is an entry within the 0.5 fJ floor of the gate, which every cell passed. Every unseen delay and slew error lies below the 5 % bound of the timing gate.

## Review draw

The committed release libraries were also judged under another draw of side states and sample points, in the review scope, whose cell list is that of the release scope. The draw was run in the clone of run `release`:

    signoff run signoff/VIEW.toml -D scope=review -D libs=doc/results/release --seed 20261221 --only logic,liberty,arcs,reference -j 2 --out build/signoff/review-VIEW

| view | liberty | arcs | last line |
| --- | --- | --- | --- |
| plain | 19 of 20, 1 open | 180 of 193, 13 open | SIGNOFF PARTIAL plain-review (not signed off): 2 passed; open: liberty, arcs; not run: lock, spec, rebuilt, goals, faults |
| extracted | 19 of 20, 1 open | 178 of 193, 15 open | SIGNOFF PARTIAL extracted-review (not signed off): 2 passed; open: liberty, arcs; not run: lock, spec, rebuilt, goals, faults |

Logic and reference passed in both views. The open liberty item is fa_1/tt/present, as in the release scope. Of the open arcs items, 12 in the plain view and 13 in the extracted view are ebufn_2 items of Z at the points of this draw (the energy of Z and delays and slews of A and TE_B to Z). `tests/cases/index_as_load.py`, run on the circuit of run `release` with the index as the external capacitor, came within 0.1 % of signoff's figure for the energy and the items of A and within −1.2 % to +2.0 % for the items of TE_B (for example extracted A to Z cell_rise at 282.3 ps and 52.7 fF, 546 ps written, 583.9 ps from signoff and 583.89 ps from the worker). The others are these.

| view | item | written | signoff | decks |
| --- | --- | --- | --- | --- |
| plain | nor4b_4 C when A&!B&D_N, rise_power plus fall_power at 10 ps and 0.5 fF | 0.5757 fJ | 4.71 fJ | 4.710 fJ for both edges from their DC points, 0.340 fJ a cycle with edges 10 ns apart |
| extracted | the same | 0.6415 fJ | 6.732 fJ | 6.732 fJ and 0.487 fJ |
| extracted | mux2i_2 A1 when A0&!S, rise_power plus fall_power at 10 ps and 0.5 fF | 0.008686 fJ | 2.602 fJ | 2.602 fJ for both edges from their DC points, 0.187 fJ for the first cycle with edges 10 ns apart and −0.057 fJ for the second |

The nor4b_4 decks are those of `tests/cases/stack_node.py` (Characterisation method, Testbench). The mux2i_2 figures come from `tests/cases/floating_node_a0.sp`, and the item stands under the unnarrowed row of the release's A1 item when !A0&!S, which holds it in every scope. In that deck node a_193_47 is at 0 V at the start of every A1 fall, while the pfet node a_361_297, which has no path to a rail with A1 high, starts the fall from the DC point at 1.798 V and each fall of the cycles at 0.646 V. Every other item has a row of its own narrowed to `plain-review` or `extracted-review`, because the rows of the release scope do not apply here, and a row for an item of this draw alone would have nothing under it in the release and ci scopes. `tests/cases/review_rows.py` prints those rows from the draw's report.json, with `--run release` naming the circuit of their `index_as_load.py` figures.

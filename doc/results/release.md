# Release of five cells at tt

These figures come from run `release`, made by `target/release/zapcorn run --name release` in a clean clone of commit 3301b00 with 8 workers on an 8-core machine, with the shared folder beside the clone. The corner is tt_025C_1v80 (1.80 V, 25 C). The run characterised sky130_fd_sc_hd__nor4b_4, a2bb2o_1, mux2i_2, xnor3_1 and fa_1 in the plain and the extracted view, put its libraries in place under `doc/results/release/` and the libraries of the CI sample under `doc/results/sample/`, and ran both signoff configurations with `-D scope=release -D libs=doc/results/release`. `doc/results/release.toml` holds the digest of its inputs, the verdict lines and the digest of each library. These libraries are generated files, and their generator is `zapcorn run --name release`.

The characterisation took 29,066 transients in 132 circuit loads (938 s of loading), 0.240 s a transient on average, and 1,074 s of wall time. 371 of 28,724 points doubled their period, at most 3 times, and no point failed. Refinement added 221 rows or columns in its first pass, 11 in its second and none in its third. The whole run, signoff runs and fault entries included, took 23 min of wall time. Its CPU time was not measured. Other work shared the machine during the run.

fa_1 misses the kit power median gate in both views and is left out of both release libraries under its rows in `signoff/pending` (see zapcorn gates). Its tables are in the left-out libraries of the run (`build/lib/release/left_out/`), which are not committed. The four other cells were written with tables identical, byte for byte, to those of the previous release at commit 55f2dc0.

## Arcs

| cell | sensitized pairs | timing groups | hidden-power states |
| --- | --- | --- | --- |
| nor4b_4 | 4 | 4 | 28 |
| a2bb2o_1 | 12 | 4 | 20 |
| mux2i_2 | 6 | 4 | 6 |
| xnor3_1 | 12 | 6 | 0 |
| fa_1 | 18 | 9 | 0 |

S of mux2i_2, every input of xnor3_1 and A, B and CIN to SUM of fa_1 have sensitizing states of both senses and are written as a positive_unate and a negative_unate group. xnor3_1 and fa_1 have no input-pin group. Six of the 12 single-input changes of fa_1 switch SUM and COUT in one edge, and their energy is shared between both groups as doc/method.rst gives (Two outputs in one event).

## Sign-off

| view | verdict | kit timing median (signoff reference) | arcs | faults |
| --- | --- | --- | --- | --- |
| plain | SIGNOFF OPEN | 20.65 % over 7,916 entries, xnor3_1 furthest at 26.2 % | 173 of 173 | none listed |
| extracted | SIGNOFF OPEN | 7.84 % over 7,096 entries, a2bb2o_1 furthest at 9.71 % | 172 of 173, one open | 6 of 6 |

In both views the liberty check lists sky130_fd_sc_hd__fa_1/tt/present as open, because the pending list leaves fa_1 out. These rows are narrowed to the release scope (`plain-release:liberty:...`), so the CI scope, whose sample has no fa_1, does not see them. The logic and arcs checks noted that they did not simulate fa_1.

The open item is the energy of mux2i_2 A1 when !A0&!S in the extracted view. signoff gives 2.97 fJ for rise_power plus fall_power at 10 ps and 0.5 fF, and the library 0.0577 fJ. With S low, node a_193_47 has no path to a rail, and signoff's figure is the first cycle from the DC point, which charges it once. `tests/cases/floating_node.sp` gives 2.98 fJ for that first cycle and 0.137 fJ for the next one, which is the preconditioned state that zapcorn writes. The item stands in `signoff/pending` with a row that starts with `tool:`. The same start state stands behind mux2i_2 A0 when !A1&S (0.2009 fJ written against 2.959 fJ) and both items of the plain view (A1 0.1445 against 1.269 fJ, A0 0.2186 against 1.481 fJ). signoff accepted those three, so their difference is within its rough energy bound and not a sign of agreement.

The five fault entries of `signoff/extracted.toml` and the entry fa_1_cout_power_swap of `signoff/scope/release.extracted.toml` were caught in the release scope. In the fa_1_cout_power_swap copy, `zapcorn write release` exited with 1 and printed `FAIL unseen_energy extracted sky130_fd_sc_hd__fa_1`, although the pending list leaves fa_1 out, because its row names the kit power median alone. mux2i_2_pfet_length, whose copy characterised mux2i_2 again with X1 twice as long, was caught by the A0 to Y rise delay, written as 1158 ps at 185.9 ps and 108 fF against 974.9 ps from ngspice (+18.8 %).

## Independent decks

`zapcorn independent --run release --jobs 4`, built from commit bd51087 and given the release clone by `--root`, simulated the points of `tests/cases/independent.toml` with 90 transient decks and 16 admittance decks of 361 bias steps (933.8 CPU seconds). All 132 items agreed and no deck failed. The items cover an output edge of every cell in each view, an xnor3_1 case of each sense, a mux2i_2 hidden-power state in each view, the mux2i_2 A0 point where one state's delay is negative (the slower state sets the table), and the ramp charge capacitance of one pin of each cell against its AC admittance. The fa_1 tables were read from the left-out libraries.

| fa_1 item | written | decks | allowed |
| --- | --- | --- | --- |
| plain A rise, SUM fall_power, mean of 4 states at 0.2 ns and 6 fF | 0.185 fJ | 0.186 fJ | 0.500 fJ |
| plain A fall, SUM rise_power, mean of 4 states | 16.127 fJ | 16.150 fJ | 0.808 fJ |
| plain A rise, SUM cell_fall, negative_unate | 326.682 ps | 328.537 ps | 16.427 ps |
| plain A fall, SUM cell_rise, negative_unate | 442.889 ps | 442.738 ps | 22.137 ps |
| extracted CIN rise, COUT rise_power, mean of 2 states at 0.45 ns and 12 fF | 28.822 fJ | 28.827 fJ | 1.441 fJ |
| extracted CIN fall, COUT fall_power, mean of 2 states | −2.096 fJ | −2.088 fJ | 0.500 fJ |
| extracted CIN rise, COUT cell_rise | 345.070 ps | 351.504 ps | 17.575 ps |
| extracted CIN fall, COUT cell_fall | 616.097 ps | 618.327 ps | 30.916 ps |
| plain A capacitance, input rise and fall | 3.879 and 3.872 fF | 3.908 fF | 0.195 fF |
| extracted CIN capacitance, input rise and fall | 4.789 and 4.704 fF | 4.777 fF | 0.239 fF |

Every state of the extracted CIN case and the two plain states with B ≠ CIN switched both outputs in the decks, and the decks shared that energy by their own code. A first version of the decks halved the energy after taking off both halves of C·VDD². On the trial run fa1trial2 it missed all four fa_1 energy items by ¼(C\ :sub:`SUM` + C\ :sub:`COUT`)·VDD² on each edge (for example 18.702 fJ against 28.822 fJ written), while rise plus fall agreed under both rules. With 37 bias steps the extracted CIN admittance gave 5.094 fF on that trial and missed. The decks now use the rule of doc/method.rst and 361 steps.

## OpenSTA against the transistors for one fa_1 edge

`zapcorn event`, built from the sources of commit bcb5060, read the left-out fa_1 library of each view of run `release` into OpenSTA 3.1.0 and ran the decks of doc/method.rst (Two outputs in one event). A switched with B and CIN at a duty of 0.5, at 0.2 ns, with 0.01 pF on SUM and 0.005 pF on COUT.

| view | OpenSTA (fJ an A edge) | decks, mean of 8 edges (fJ) | error | allowed | internal part, OpenSTA and decks (fJ) |
| --- | --- | --- | --- | --- | --- |
| plain | 32.425 | 32.615 | −0.190 fJ (−0.58 %) | 1.631 fJ | 12.175, 12.365 |
| extracted | 40.677 | 40.790 | −0.113 fJ (−0.28 %) | 2.039 fJ | 20.427, 20.540 |

In the extracted decks an A edge draws 13.5 fJ of internal energy in the states where only SUM switches and 27.6 fJ where both outputs switch. A hand calculation from these deck figures gives the effect of two faults. Writing the whole two-output event into both groups would have added about 13.8 fJ to OpenSTA's figure (34 %), and writing nothing into COUT would have taken about 6.9 fJ off it (17 %). With B = 1 and CIN = 0 held, OpenSTA gave 40.414 and 51.556 fJ against 40.433 and 51.867 fJ from the decks of that state alone. That figure is reported for information, because the tables hold means over the side states.

## zapcorn gates

Unseen and agreement figures are the worst point's error as a share of its allowance, so 1 is the bound. fa_1 missed the kit power median in both views and was left out. Every other gate passed for every cell.

| view | cell | kit power median | unseen energy | unseen timing | measure agreement |
| --- | --- | --- | --- | --- | --- |
| plain | nor4b_4 | 24.3 % | 0.154 | 0.359 | 0.919 |
| plain | a2bb2o_1 | 31.3 % | 0.068 | 0.332 | 0.343 |
| plain | mux2i_2 | 25.6 % | 0.087 | 0.329 | 0.965 |
| plain | xnor3_1 | 33.9 % | 0.053 | 0.335 | 0.466 |
| extracted | nor4b_4 | 5.41 % | 0.311 | 0.334 | 0.574 |
| extracted | a2bb2o_1 | 6.61 % | 0.074 | 0.445 | 0.460 |
| extracted | mux2i_2 | 4.90 % | 0.089 | 0.309 | 0.600 |
| extracted | xnor3_1 | 10.98 % | 0.099 | 0.388 | 0.395 |
| plain | fa_1 | 85.1 %, missed | 0.046 | 0.341 | 0.457 |
| extracted | fa_1 | 90.0 %, missed | 0.046 | 0.406 | 0.458 |

The kit's fa_1 tables book far less energy than the transistors draw. At 10 ps and 0.5 fF the kit gives 2.75 fJ for COUT rise_power plus fall_power from CIN (0.24 and 2.51 fJ), and zapcorn 16.13 fJ (plain) and 27.22 fJ (extracted) for its share, which is half of each event because every CIN edge that switches COUT also switches SUM. The signoff arcs check, run on the identical left-out libraries of the trial run fa1trial2 in a study scope of fa_1 alone, simulated that event at 33.24 fJ (plain) and 55.35 fJ (extracted) from the supplies, beyond leakage and the load, and passed all 77 arcs items of fa_1 in each view, its timing median at 20.2 % (plain) and 9.16 % (extracted). For xnor3_1, a cell of like size, the kit gives 80.7 fJ for X rise_power plus fall_power from A at the same point, where the extracted release library gives 96.8 fJ. The kit's fa_1 COUT rise_power from A also stays under its fall_power up to 8.8 fF. No sharing rule reaches the kit. Trial run fa1trial, which took both halves of C·VDD² off before halving, gave 51.4 % (plain) and 50.7 % (extracted), and writing the whole event into both groups gives 100.3 % and 110.4 % when recomputed from its records.
The bounds of the kit power median are 35 % (plain) and 20 % (extracted). plain xnor3_1 is the closest to its bound. The kit books no input-pin energy for xnor3_1, so its 294 entries are output entries alone. The measure agreement of plain mux2i_2 is the closest to its bound, at A1 falling with A0 = 0 and S = 1 at 0.429 ns and 28.2 fF (61.236 fJ by `.measure`, 61.296 fJ from the callback samples).

## Errors by arc class

Median and largest relative error of each class, from the histograms of the run report. The kit classes compare the written tables with the shipped tt library at its own index points, and the unseen classes compare them with the fresh runs at the unseen points. A kit error takes a floor of 0.5 fJ.

| view | cell | output power against the kit | hidden power against the kit | output energy unseen | hidden energy unseen | delay unseen | slew unseen |
| --- | --- | --- | --- | --- | --- | --- | --- |
| plain | nor4b_4 | 22.8 %, 1104 % | 42.3 %, 73.1 % | 0.048 %, 9.4 % | 0.093 %, 1.4 % | 0.30 %, 2.2 % | 0.26 %, 2.6 % |
| plain | a2bb2o_1 | 23.5 %, 1195 % | 38.8 %, 158 % | 0.061 %, 5.0 % | 0.048 %, 3.5 % | 0.34 %, 1.7 % | 0.24 %, 1.1 % |
| plain | mux2i_2 | 25.6 %, 1263 % | 41.3 %, 368 % | 0.053 %, 3.4 % | 0.063 %, 2.9 % | 0.30 %, 1.6 % | 0.22 %, 2.2 % |
| plain | xnor3_1 | 33.9 %, 269 % | no group | 0.042 %, 4.3 % | no group | 0.34 %, 1.7 % | 0.14 %, 1.2 % |
| extracted | nor4b_4 | 2.1 %, 746 % | 16.4 %, 67.9 % | 0.045 %, 9.8 % | 0.098 %, 2.6 % | 0.25 %, 1.7 % | 0.24 %, 2.8 % |
| extracted | a2bb2o_1 | 2.4 %, 208 % | 10.6 %, 181 % | 0.045 %, 0.71 % | 0.059 %, 4.9 % | 0.30 %, 1.9 % | 0.13 %, 2.2 % |
| extracted | mux2i_2 | 3.0 %, 355 % | 31.2 %, 149 % | 0.048 %, 4.7 % | 0.092 %, 8.9 % | 0.22 %, 1.1 % | 0.16 %, 2.1 % |
| extracted | xnor3_1 | 11.0 %, 127 % | no group | 0.034 %, 7.1 % | no group | 0.37 %, 1.9 % | 0.15 %, 1.7 % |
| plain | fa_1 | 85.1 %, 1403 % | no group | 0.042 %, 2.1 % | no group | 0.22 %, 1.7 % | 0.16 %, 1.7 % |
| extracted | fa_1 | 90.0 %, 2074 % | no group | 0.042 %, 2.5 % | no group | 0.19 %, 1.8 % | 0.15 %, 2.0 % |

An unseen energy error above 5 % is an entry within the 0.5 fJ floor of the gate, which every cell passed.

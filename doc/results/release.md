# Release of four cells at tt

These figures come from run `release`, made by `target/release/zapcorn run --name release` in a clean clone of commit 55f2dc0 with 8 workers on an 8-core machine, with the shared folder beside the clone. The corner is tt_025C_1v80 (1.80 V, 25 C). The run characterised sky130_fd_sc_hd__nor4b_4, a2bb2o_1, mux2i_2 and xnor3_1 in the plain and the extracted view, put its libraries in place under `doc/results/release/` and the libraries of the CI sample under `doc/results/sample/`, and ran both signoff configurations with `-D scope=release -D libs=doc/results/release`. `doc/results/release.toml` holds the digest of its inputs, the verdict lines and the digest of each library. These libraries are generated files, and their generator is `zapcorn run --name release`.

The characterisation took 20,326 transients in 93 circuit loads (957 s of loading), 0.289 s a transient on average, and 952 s of wall time. 371 of 19,968 points doubled their period, at most 3 times, and no point failed. Refinement added 168 rows or columns in its first pass, 9 in its second and none in its third. The whole run, signoff runs and fault entries included, took 22 min 14 s of wall time and 6,466 CPU seconds of user time.

## Arcs

| cell | sensitized pairs | timing groups | hidden-power states |
| --- | --- | --- | --- |
| nor4b_4 | 4 | 4 | 28 |
| a2bb2o_1 | 12 | 4 | 20 |
| mux2i_2 | 6 | 4 | 6 |
| xnor3_1 | 12 | 6 | 0 |

S of mux2i_2 and every input of xnor3_1 have sensitizing states of both senses and are written as a positive_unate and a negative_unate group. xnor3_1 has no input-pin group.

## Sign-off

| view | verdict | kit timing median (signoff reference) | arcs | faults |
| --- | --- | --- | --- | --- |
| plain | SIGNOFF PASS | 20.65 % over 7,916 entries, xnor3_1 furthest at 26.2 % | 173 of 173 | none listed |
| extracted | SIGNOFF OPEN | 7.84 % over 7,096 entries, a2bb2o_1 furthest at 9.71 % | 172 of 173, one open | 5 of 5 |

The open item is the energy of mux2i_2 A1 when !A0&!S in the extracted view. signoff gives 2.97 fJ for rise_power plus fall_power at 10 ps and 0.5 fF, and the library 0.0577 fJ. With S low, node a_193_47 has no path to a rail, and signoff's figure is the first cycle from the DC point, which charges it once. `tests/cases/floating_node.sp` gives 2.98 fJ for that first cycle and 0.137 fJ for the next one, which is the preconditioned state that zapcorn writes. The item stands in `signoff/pending` with a row that starts with `tool:`. The same start state stands behind mux2i_2 A0 when !A1&S (0.2009 fJ written against 2.959 fJ) and both items of the plain view (A1 0.1445 against 1.269 fJ, A0 0.2186 against 1.481 fJ). signoff accepted those three, so their difference is within its rough energy bound and not a sign of agreement.

The five fault entries of `signoff/extracted.toml` were caught in the release scope. mux2i_2_pfet_length, whose copy characterised mux2i_2 again with X1 twice as long, was caught by the A0 to Y rise delay, written as 1158 ps at 185.9 ps and 108 fF against 974.9 ps from ngspice (+18.8 %).

## Independent decks

`zapcorn independent --run release --jobs 2`, run in the same clone after the release run on its libraries and records, simulated the points of `tests/cases/independent.toml` with 78 transient decks and 14 admittance decks (602.5 CPU seconds). All 116 items agreed and no deck failed. The items cover an output edge of every cell in each view, an xnor3_1 case of each sense, a mux2i_2 hidden-power state in each view, the mux2i_2 A0 point where one state's delay is negative (the slower state sets the table), and the ramp charge capacitance of one pin of each cell against its AC admittance.

## zapcorn gates

Unseen and agreement figures are the worst point's error as a share of its allowance, so 1 is the bound. Every cell passed every gate, so none was left out.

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

An unseen energy error above 5 % is an entry within the 0.5 fJ floor of the gate, which every cell passed.

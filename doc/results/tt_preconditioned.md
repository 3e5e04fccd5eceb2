# nor4b_4 and a2bb2o_1 at tt with preconditioned edges

These figures come from run `default`, made by `.ci/run` in a clean clone of commit eec7080 with an empty HOME (`CI=true HOME=$(mktemp -d) bash .ci/run`), on an 8-core machine. Each transient now starts from the DC point with the input high and carries a preconditioning fall, the measured rise and the measured fall. The static current is the DC leakage of the state after the edge, the window has no maximum length, and pin capacitance comes from the charge of each input ramp (doc/method.rst). The corner is tt_025C_1v80 (1.80 V, 25 C). `tt_preconditioned.plain.lib` and `tt_preconditioned.extracted.lib` are the libraries that run wrote, copied without change. They are generated files, and their generator is `zapcorn run`. The first run, to which this one is compared, is doc/results/tt_first_cells.md.

## Sign-off

| view | signoff verdict | kit timing median (signoff reference) | bound |
| --- | --- | --- | --- |
| plain | SIGNOFF PASS | 18.4 % over 3,492 entries, nor4b_4 furthest at 19.5 % | 25 % |
| extracted | SIGNOFF PASS | 8.89 % over 3,080 entries, a2bb2o_1 furthest at 9.71 % | 10 % |

Both configurations passed liberty (10 items), logic (2) and arcs (82). The extracted configuration also passed its two fault entries, kss_res_low_cap_low and tail_as_leakage.

## zapcorn gates

Unseen and agreement figures are the worst point's error as a share of its allowance, so 1 is the bound.

| gate | plain nor4b_4 | plain a2bb2o_1 | extracted nor4b_4 | extracted a2bb2o_1 | bound |
| --- | --- | --- | --- | --- | --- |
| kit power median, first run | 23.4 % | 31.6 % | 5.2 % | 7.0 % | 35 % plain, 20 % extracted |
| kit power median, this run | 24.3 % | 31.3 % | 5.4 % | 6.6 % | 35 % plain, 20 % extracted |
| kit power median with VPWR alone (not a gate) | 33.7 % | 34.3 % | 31.9 % | 12.7 % | |
| worst unseen energy | 0.154 | 0.068 | 0.311 | 0.074 | 1 (5 % or 0.5 fJ) |
| worst unseen timing | 0.359 | 0.332 | 0.334 | 0.445 | 1 (5 % or 2 ps) |
| worst measure agreement | 0.919 | 0.343 | 0.574 | 0.460 | 1 (0.1 % or 0.05 fJ) |
| failed points | 0 | 0 | 0 | 0 | 0 |

The input-pin groups carry 38.8 % (plain nor4b_4), 44.4 % (plain a2bb2o_1), 54.4 % (extracted nor4b_4) and 79.2 % (extracted a2bb2o_1) of the summed power error against the kit.

## Independent decks

`zapcorn independent` ran 32 transient decks and 8 admittance decks (254 CPU seconds) on the libraries and records of this run, and all 61 items agreed. The report is doc/results/independent.md. Case 1 (plain nor4b_4, A falling with B = C = 0 and D_N = 1) is written as 425.4 ps at 1.5 ns and 0.5 fF and 368.6 ps at 1.0993 ns and 0.64 fF, against 421.5 and 368.5 ps from the decks. Case 2 (extracted nor4b_4, A rising, 0.6128 ns and 1.307 fF) is written as 13.19 fJ against 13.20 fJ from decks integrated by the trapezoidal method, where the first run wrote 10.69 fJ.

The first check of these libraries, made in the work tree before the decks took the high start and before the two D_N points joined the case file, missed one item of 57. The hidden-power fall of B on the extracted nor4b_4 in state A&C&!D_N at 0.836 ns is written as 9.279 fJ, and decks that started from the DC point with B low gave 10.949 fJ. The start level is now part of both definitions (doc/independent.rst, Edge sequence).

## Change against the first run

Entries are compared at the index points that both libraries hold, which are all of them, by `zapcorn compare doc/results/tt_first_cells.VIEW.lib doc/results/tt_preconditioned.VIEW.lib`. The bound is that of the unseen gates, and 5 % for capacitance.

| view | class | entries | moved over 1 % | moved over the bound | largest move |
| --- | --- | --- | --- | --- | --- |
| plain | delay | 1,746 | 183 | 0 | 3.5 %, nor4b_4 A to Y cell_rise at 0.01 ns and 0.5 fF |
| plain | transition | 1,746 | 44 | 0 | 3.3 %, nor4b_4 A to Y rise_transition at 1.5 ns and 0.79 fF |
| plain | output power | 1,746 | 444 | 210 | nor4b_4 A to Y fall_power at 0.988 ns and 4.8 fF, −0.61 to 0.68 fJ |
| plain | hidden power | 672 | 313 | 179 | 78 %, nor4b_4 D_N rise_power when A&!B&!C at 0.282 ns, 13.27 to 2.91 fJ |
| plain | capacitance | 24 | 20 | 12 | 11.5 %, nor4b_4 D_N fall_capacitance, 2.06 to 1.82 fF |
| extracted | delay | 1,540 | 237 | 0 | 3.7 %, nor4b_4 A to Y cell_rise at 0.01 ns and 0.5 fF |
| extracted | transition | 1,540 | 48 | 0 | 3.0 %, nor4b_4 A to Y rise_transition at 1.5 ns and 1.23 fF |
| extracted | output power | 1,540 | 458 | 279 | nor4b_4 A to Y fall_power at 0.429 ns and 7.5 fF, 0.55 to 2.96 fJ |
| extracted | hidden power | 672 | 296 | 195 | 77 %, nor4b_4 D_N rise_power when A&!B&!C at 0.282 ns, 20.53 to 4.82 fJ |
| extracted | capacitance | 24 | 21 | 9 | 13.3 %, nor4b_4 D_N fall_capacitance, 2.57 to 2.23 fF |

No delay or transition moved by more than its bound. The largest output power moves are on nor4b_4 Y fall_power from A, where the first run took the stack tail for leakage, at entries near zero, where a small shift is a large share. The hidden-power rise of D_N with A = 1 and B = C = 0 fell by about three quarters, and the first run had started that edge from the DC point. The independent decks give 2.902 fJ (plain) and 4.808 fJ (extracted) for it at 0.282 ns, against 2.911 and 4.818 fJ written.

## Tails

The tail is the charge that the supply delivers above the DC leakage from the window end to the next edge. The share is that of the edge's window charge.

| view | cell | edges | tail charge summed | largest tail | its share | at | median share |
| --- | --- | --- | --- | --- | --- | --- | --- |
| plain | nor4b_4 | 4,486 | 288.0 fC | 0.762 fC | 17.2 % | A rise, B = C = 0, D_N = 1, 0.01 ns, 113.5 fF | 0.03 % |
| plain | a2bb2o_1 | 5,236 | 115.8 fC | 0.093 fC | 0.03 % | A2_N fall, A1_N = B1 = B2 = 0, 0.01 ns, 158.4 fF | 0.07 % |
| extracted | nor4b_4 | 3,778 | 383.8 fC | 1.129 fC | 12.7 % | A rise, B = C = 0, D_N = 1, 0.01 ns, 113.5 fF | 0.03 % |
| extracted | a2bb2o_1 | 5,284 | 199.1 fC | 0.100 fC | 0.70 % | B1 rise, A1_N = 0, A2_N = B2 = 1, 0.651 ns, 5.5 fF | 0.27 % |

The largest tails follow a Y fall of nor4b_4 through its pfet stack. At 0.01 ns and 113.5 fF the window charge of that edge is small, because the split takes off most of the supply energy, so the tail is a large share of it.

## Pin capacitance against the kit

Written rise_capacitance and fall_capacitance come from the ramp charge at the middle slew of each pin's grid, averaged over every state of the pin. In the extracted view, against the shipped tt library:

| cell | pin | rise (fF) | kit | fall (fF) | kit | capacitance (fF) | kit |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nor4b_4 | A | 8.300 | 9.051 | 8.137 | 8.119 | 8.218 | 8.585 |
| nor4b_4 | B | 7.708 | 9.069 | 7.438 | 7.890 | 7.573 | 8.479 |
| nor4b_4 | C | 7.204 | 9.032 | 6.926 | 7.725 | 7.065 | 8.379 |
| nor4b_4 | D_N | 2.498 | 2.526 | 2.229 | 2.315 | 2.363 | 2.421 |
| a2bb2o_1 | A1_N | 1.420 | 1.418 | 1.350 | 1.348 | 1.385 | 1.383 |
| a2bb2o_1 | A2_N | 1.368 | 1.530 | 1.202 | 1.345 | 1.285 | 1.437 |
| a2bb2o_1 | B1 | 1.511 | 1.532 | 1.484 | 1.450 | 1.498 | 1.491 |
| a2bb2o_1 | B2 | 1.473 | 1.597 | 1.451 | 1.534 | 1.462 | 1.566 |

Rise and fall now differ, in the same direction as the kit's. The first run wrote 7.334 and 7.332 fF for plain nor4b_4 A (tt_first_cells.plain.lib). The plain view's capacitance is 16 % to 44 % below the kit's, as its netlist has no wiring capacitance, and the run report gives its table too.

## Order of jobs and cost

`zapcorn run --jobs 3 --name jobs3` on the work tree at ebc673c, whose characteriser sources are those of eec7080, wrote a points.csv byte-identical to that of this run, which had 8 workers, so the sharding did not change any record. The libraries of a run of the work tree with 8 workers (run `default` below) were byte-identical to this run's.

| figure | first run | this run |
| --- | --- | --- |
| transients | 9,899 | 9,830 |
| points whose period doubled | not reported | 355 of 9,456 |
| circuit loads | 45, 514.5 s in all | 45, 300.4 s in all |
| mean transient time | 0.160 s | 0.194 s |
| wall time of `zapcorn run` | 415 s | 431 s |
| CPU time of the whole `.ci/run` | 2,341 s | 3,387 s |

The `.ci/run` total now also holds the corner proof (423 s), the independent decks (254 s) and two fault entries. The first run's figures were taken in an earlier session, so the preconditioning edge is best seen on two runs of this session on the same machine: run `before` of commit 9fdca5f (6 workers) spent 921 s in 9,899 transients at 0.093 s each, and run `default` of the work tree at ebc673c (8 workers) spent 1,769 s in 9,830 transients at 0.180 s each. A transient now holds three spans of one period where it held two, and the step cap scales with the first period up to 50 ps, so the spans cost about the same and about one third of the new transient time, some 590 s, is the preconditioning span. This share is an estimate from the span count, not a separate run. The rest of the growth comes from the 6 ns margin of the period with its step cap, and from the doubled points.

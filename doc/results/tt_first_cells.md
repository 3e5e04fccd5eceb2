# First cells at tt: nor4b_4 and a2bb2o_1

These figures come from run `default`, made by `.ci/run` in a clean clone of commit 1c88fae with an empty HOME (`CI=true HOME=$(mktemp -d) bash .ci/run`). That script ran `target/release/zapcorn run` with 8 workers on an 8-core machine, then `signoff run signoff/plain.toml` and `signoff run signoff/extracted.toml` on the libraries that the run wrote. The corner is tt_025C_1v80 (1.80 V, 25 C) with the kit's combined model library, section tt. The two Liberty files beside this report, `tt_first_cells.plain.lib` and `tt_first_cells.extracted.lib`, are the libraries that run wrote, copied without change. They are generated files, and their generator is `zapcorn run`.

## Sign-off

| view | signoff verdict | kit timing median (signoff reference) | bound |
| --- | --- | --- | --- |
| plain | SIGNOFF PASS | 18.4 % over 3,492 entries, nor4b_4 furthest at 19.4 % | 25 % |
| extracted | SIGNOFF PASS | 8.92 % over 3,080 entries, a2bb2o_1 furthest at 9.57 % | 10 % |

Both configurations passed liberty (10 items), logic (2) and arcs (82). The lock check was not applicable in that clone, because no copy of the shared lock lay beside it.

## zapcorn gates

Unseen and agreement figures are the worst point's error as a share of its allowance, so 1 is the bound.

| gate | plain nor4b_4 | plain a2bb2o_1 | extracted nor4b_4 | extracted a2bb2o_1 | bound |
| --- | --- | --- | --- | --- | --- |
| kit power median | 23.4 % | 31.6 % | 5.2 % | 7.0 % | 35 % plain, 20 % extracted |
| kit power median with VPWR alone (not a gate) | 34.8 % | 38.8 % | 33.0 % | 15.1 % | |
| worst unseen energy | 0.455 | 0.136 | 0.521 | 0.142 | 1 (5 % or 0.5 fJ) |
| worst unseen timing | 0.375 | 0.331 | 0.324 | 0.424 | 1 (5 % or 2 ps) |
| worst measure agreement | 0.590 | 0.787 | 0.477 | 0.282 | 1 (0.1 % or 0.05 fJ) |

The worst points were these.

| view and cell | unseen energy | unseen timing | measure agreement |
| --- | --- | --- | --- |
| plain nor4b_4 | hidden B when A&C&!D_N, 0.3627 ns, rise: -11.043 fJ written, -11.300 fJ fresh | B to Y delay, 1.1198 ns, 0.57 fF: 56.879 ps written, 57.966 ps fresh | D_N at 1.5 ns, 7.53 fF: 39.9742 and 40.0037 fJ |
| plain a2bb2o_1 | B1 to X, 0.4858 ns, 80.9 fF: 136.074 fJ written, 135.156 fJ fresh | B2 to X delay, 0.1573 ns, 0.58 fF: 104.804 ps written, 106.567 ps fresh | A1_N at 1.5 ns, 23.2 fF: 49.4477 and 49.4870 fJ |
| extracted nor4b_4 | hidden B when A&C&!D_N, 0.8360 ns, rise: -11.055 fJ written, -11.351 fJ fresh | C to Y delay, 1.1198 ns, 0.90 fF: 66.105 ps written, 67.193 ps fresh | D_N at 1.5 ns, 7.53 fF: 53.8000 and 53.8257 fJ |
| extracted a2bb2o_1 | A2_N to X, 0.3627 ns, 80.9 fF: 148.872 fJ written, 147.824 fJ fresh | B2 to X slew, 0.3627 ns, 0.58 fF: 41.930 ps written, 41.059 ps fresh | B1 at 1.5 ns, 23.2 fF: 46.0602 and 46.0461 fJ |

The input-pin groups carry 34.1 % (plain nor4b_4), 44.4 % (plain a2bb2o_1), 69.6 % (extracted nor4b_4) and 79.4 % (extracted a2bb2o_1) of the summed power error against the kit. Each of those groups has a when that the shipped library's single group has no counterpart for, which is why the power bound is wider than the timing bound.

## Cost

| figure | value |
| --- | --- |
| circuit loads | 45, 514.5 s in all |
| transients | 9,899 |
| mean transient time | 0.160 s |
| failed points | 0 |
| refinement | 84 rows or columns added in pass 1, 9 in pass 2, none in pass 3 |
| wall time of `zapcorn run` | 415 s |
| CPU time of the whole `.ci/run` (tests, both views, both signoff runs) | 2,341 s |

## Histograms

The histograms are those of the run's report (`build/reports/default/report.md`), by absolute error in percent.

### Histograms, plain sky130_fd_sc_hd__nor4b_4

input-pin groups carry 34.1 % of the summed power error against the kit

with the supply taken as VPWR alone (VPB left out) the kit power median would be 34.8 % over 784 entries, against 23.4 % written

```
output power against the kit
       0-1 %       0
       1-2 %       6 #
       2-5 %      24 ######
      5-10 %      50 ############
     10-20 %      74 ###################
     20-50 %     155 ########################################
    50-100 %      44 ###########
      >100 %      39 ##########
  count 392, median 23.371 %, max 1278.913 %
```

```
hidden power against the kit (every when group against the kit's one group)
       0-1 %       0
       1-2 %       0
       2-5 %       0
      5-10 %      27 #######
     10-20 %     120 ################################
     20-50 %     146 ########################################
    50-100 %      95 ##########################
      >100 %       4 #
  count 392, median 23.246 %, max 118.002 %
```

```
output energy, written table against fresh unseen runs
       0-1 %     948 ########################################
       1-2 %      27 #
       2-5 %      21 #
      5-10 %       8 #
     10-20 %       0
     20-50 %       0
    50-100 %       0
      >100 %       0
  count 1004, median 0.037 %, max 8.099 %
```

```
hidden energy, written table against fresh unseen runs
       0-1 %     334 ########################################
       1-2 %       0
       2-5 %       2 #
      5-10 %       0
     10-20 %       0
     20-50 %       0
    50-100 %       0
      >100 %       0
  count 336, median 0.085 %, max 2.277 %
```

```
delay, written table against fresh unseen runs
       0-1 %     877 ########################################
       1-2 %     115 #####
       2-5 %      12 #
      5-10 %       0
     10-20 %       0
     20-50 %       0
    50-100 %       0
      >100 %       0
  count 1004, median 0.305 %, max 2.199 %
```

```
slew, written table against fresh unseen runs
       0-1 %     941 ########################################
       1-2 %      43 #
       2-5 %      20 #
      5-10 %       0
     10-20 %       0
     20-50 %       0
    50-100 %       0
      >100 %       0
  count 1004, median 0.265 %, max 2.657 %
```

### Histograms, plain sky130_fd_sc_hd__a2bb2o_1

input-pin groups carry 44.4 % of the summed power error against the kit

with the supply taken as VPWR alone (VPB left out) the kit power median would be 38.8 % over 672 entries, against 31.6 % written

```
output power against the kit
       0-1 %      15 ###
       1-2 %      20 ####
       2-5 %      45 ##########
      5-10 %      46 ###########
     10-20 %      49 ###########
     20-50 %     165 ########################################
    50-100 %      24 #####
      >100 %      28 ######
  count 392, median 23.602 %, max 1199.962 %
```

```
hidden power against the kit (every when group against the kit's one group)
       0-1 %       0
       1-2 %       0
       2-5 %       0
      5-10 %       0
     10-20 %       0
     20-50 %     154 ########################################
    50-100 %      70 ##################
      >100 %      56 ##############
  count 280, median 38.487 %, max 157.638 %
```

```
output energy, written table against fresh unseen runs
       0-1 %     426 ########################################
       1-2 %       3 #
       2-5 %       3 #
      5-10 %       0
     10-20 %       0
     20-50 %       0
    50-100 %       0
      >100 %       0
  count 432, median 0.071 %, max 4.974 %
```

```
hidden energy, written table against fresh unseen runs
       0-1 %     232 ########################################
       1-2 %       2 #
       2-5 %       6 #
      5-10 %       0
     10-20 %       0
     20-50 %       0
    50-100 %       0
      >100 %       0
  count 240, median 0.054 %, max 3.178 %
```

```
delay, written table against fresh unseen runs
       0-1 %     395 ########################################
       1-2 %      37 ###
       2-5 %       0
      5-10 %       0
     10-20 %       0
     20-50 %       0
    50-100 %       0
      >100 %       0
  count 432, median 0.341 %, max 1.654 %
```

```
slew, written table against fresh unseen runs
       0-1 %     431 ########################################
       1-2 %       1 #
       2-5 %       0
      5-10 %       0
     10-20 %       0
     20-50 %       0
    50-100 %       0
      >100 %       0
  count 432, median 0.222 %, max 1.123 %
```

### Histograms, extracted sky130_fd_sc_hd__nor4b_4

input-pin groups carry 69.6 % of the summed power error against the kit

with the supply taken as VPWR alone (VPB left out) the kit power median would be 33.0 % over 784 entries, against 5.2 % written

```
output power against the kit
       0-1 %     118 ########################################
       1-2 %      60 ####################
       2-5 %      98 #################################
      5-10 %      34 ###########
     10-20 %      32 ##########
     20-50 %      28 #########
    50-100 %      10 ###
      >100 %      12 ####
  count 392, median 2.342 %, max 376.006 %
```

```
hidden power against the kit (every when group against the kit's one group)
       0-1 %      37 ###############
       1-2 %      27 ###########
       2-5 %      47 ###################
      5-10 %      55 ######################
     10-20 %      32 #############
     20-50 %      96 ########################################
    50-100 %      79 ################################
      >100 %      19 #######
  count 392, median 19.437 %, max 236.398 %
```

```
output energy, written table against fresh unseen runs
       0-1 %     761 ########################################
       1-2 %      27 #
       2-5 %      17 #
      5-10 %      12 #
     10-20 %       1 #
     20-50 %       0
    50-100 %       0
      >100 %       0
  count 818, median 0.044 %, max 11.756 %
```

```
hidden energy, written table against fresh unseen runs
       0-1 %     334 ########################################
       1-2 %       0
       2-5 %       2 #
      5-10 %       0
     10-20 %       0
     20-50 %       0
    50-100 %       0
      >100 %       0
  count 336, median 0.085 %, max 2.603 %
```

```
delay, written table against fresh unseen runs
       0-1 %     747 ########################################
       1-2 %      71 ###
       2-5 %       0
      5-10 %       0
     10-20 %       0
     20-50 %       0
    50-100 %       0
      >100 %       0
  count 818, median 0.26 %, max 1.619 %
```

```
slew, written table against fresh unseen runs
       0-1 %     789 ########################################
       1-2 %      15 #
       2-5 %      14 #
      5-10 %       0
     10-20 %       0
     20-50 %       0
    50-100 %       0
      >100 %       0
  count 818, median 0.245 %, max 2.778 %
```

### Histograms, extracted sky130_fd_sc_hd__a2bb2o_1

input-pin groups carry 79.4 % of the summed power error against the kit

with the supply taken as VPWR alone (VPB left out) the kit power median would be 15.1 % over 672 entries, against 7.0 % written

```
output power against the kit
       0-1 %      84 ####################################
       1-2 %      91 ########################################
       2-5 %      86 #####################################
      5-10 %      40 #################
     10-20 %      43 ##################
     20-50 %      37 ################
    50-100 %       3 #
      >100 %       8 ###
  count 392, median 2.354 %, max 209.589 %
```

```
hidden power against the kit (every when group against the kit's one group)
       0-1 %       3 #
       1-2 %       1 #
       2-5 %      26 ##########
      5-10 %      95 ########################################
     10-20 %      40 ################
     20-50 %       3 #
    50-100 %      56 #######################
      >100 %      56 #######################
  count 280, median 14.906 %, max 181.679 %
```

```
output energy, written table against fresh unseen runs
       0-1 %     430 ########################################
       1-2 %       0
       2-5 %       0
      5-10 %       0
     10-20 %       0
     20-50 %       0
    50-100 %       0
      >100 %       0
  count 430, median 0.055 %, max 0.709 %
```

```
hidden energy, written table against fresh unseen runs
       0-1 %     236 ########################################
       1-2 %       4 #
       2-5 %       0
      5-10 %       0
     10-20 %       0
     20-50 %       0
    50-100 %       0
      >100 %       0
  count 240, median 0.059 %, max 1.747 %
```

```
delay, written table against fresh unseen runs
       0-1 %     400 ########################################
       1-2 %      30 ###
       2-5 %       0
      5-10 %       0
     10-20 %       0
     20-50 %       0
    50-100 %       0
      >100 %       0
  count 430, median 0.321 %, max 1.934 %
```

```
slew, written table against fresh unseen runs
       0-1 %     424 ########################################
       1-2 %       4 #
       2-5 %       2 #
      5-10 %       0
     10-20 %       0
     20-50 %       0
    50-100 %       0
      >100 %       0
  count 430, median 0.148 %, max 2.122 %
```

# Independent decks against run before

`zapcorn independent --root /tmp/base --run before`, as built at commit be19ace, was run on the libraries, extracted netlists and records that the characteriser wrote at commit 9fdca5f, the base of this branch. At that commit the rising input edge of every transient starts from the DC point and points.csv has no tail_pc or window_ns column. It ran 28 transient decks (27 points and one rerun of case 2 with a doubled hold) and 8 admittance decks in 231 CPU seconds and 54 s of wall time on 8 cores. 39 items agreed and 18 missed, and the command exited with status 1. The decks of be19ace started a measured fall from the DC point with the input low. The decks now start every transient with the input high (doc/independent.rst, Edge sequence), so the fall figures below are not what the current command gives.

## Delay, transition and energy

| item | written | decks | allowed | unit | result |
| --- | --- | --- | --- | --- | --- |
| case 1 at 1.5 ns: A fall, Y rise cell_rise (worst state B=0,C=0,D_N=1) | 416.959 | 421.462 | 21.073 | ps | agrees |
| case 1 at 1.5 ns: A fall, Y rise rise_transition (worst state B=0,C=0,D_N=1) | 194.496 | 190.990 | 9.550 | ps | agrees |
| case 1 at 1.5 ns: A fall, Y rise rise_power (mean of 1 states) | 52.673 | 52.871 | 2.644 | fJ | agrees |
| case 1 at 1.0993 ns: A fall, Y rise cell_rise (worst state B=0,C=0,D_N=1) | 362.794 | 368.514 | 18.426 | ps | agrees |
| case 1 at 1.0993 ns: A fall, Y rise rise_transition (worst state B=0,C=0,D_N=1) | 162.455 | 159.328 | 7.966 | ps | agrees |
| case 1 at 1.0993 ns: A fall, Y rise rise_power (mean of 1 states) | 52.252 | 52.508 | 2.625 | fJ | agrees |
| case 2: A rise, Y fall cell_fall (worst state B=0,C=0,D_N=1) | 102.703 | 103.341 | 5.167 | ps | agrees |
| case 2: A rise, Y fall fall_transition (worst state B=0,C=0,D_N=1) | 101.030 | 101.273 | 5.064 | ps | agrees |
| case 2: A rise, Y fall fall_power (mean of 1 states) | 10.685 | 13.200 | 0.660 | fJ | misses |
| plain nor4b_4 C: C rise, Y fall cell_fall (worst state A=0,B=0,D_N=1) | 55.556 | 55.814 | 2.791 | ps | agrees |
| plain nor4b_4 C: C rise, Y fall fall_transition (worst state A=0,B=0,D_N=1) | 41.508 | 41.707 | 2.085 | ps | agrees |
| plain nor4b_4 C: C rise, Y fall fall_power (mean of 1 states) | -8.390 | -8.246 | 0.500 | fJ | agrees |
| plain nor4b_4 C: C fall, Y rise cell_rise (worst state A=0,B=0,D_N=1) | 187.306 | 188.649 | 9.432 | ps | agrees |
| plain nor4b_4 C: C fall, Y rise rise_transition (worst state A=0,B=0,D_N=1) | 131.391 | 130.902 | 6.545 | ps | agrees |
| plain nor4b_4 C: C fall, Y rise rise_power (mean of 1 states) | 43.029 | 43.149 | 2.157 | fJ | agrees |
| extracted nor4b_4 D_N: D_N rise, Y rise cell_rise (worst state A=0,B=0,C=0) | 309.426 | 312.415 | 15.621 | ps | agrees |
| extracted nor4b_4 D_N: D_N rise, Y rise rise_transition (worst state A=0,B=0,C=0) | 249.961 | 250.477 | 12.524 | ps | agrees |
| extracted nor4b_4 D_N: D_N rise, Y rise rise_power (mean of 1 states) | 60.370 | 60.350 | 3.017 | fJ | agrees |
| extracted nor4b_4 D_N: D_N fall, Y fall cell_fall (worst state A=0,B=0,C=0) | 296.674 | 301.037 | 15.052 | ps | agrees |
| extracted nor4b_4 D_N: D_N fall, Y fall fall_transition (worst state A=0,B=0,C=0) | 48.098 | 48.031 | 2.402 | ps | agrees |
| extracted nor4b_4 D_N: D_N fall, Y fall fall_power (mean of 1 states) | 13.426 | 13.440 | 0.672 | fJ | agrees |
| plain a2bb2o_1 A1_N: A1_N rise, X fall cell_fall (worst state A2_N=0,B1=0,B2=1) | 254.507 | 257.000 | 12.850 | ps | agrees |
| plain a2bb2o_1 A1_N: A1_N rise, X fall fall_transition (worst state A2_N=0,B1=0,B2=1) | 54.355 | 54.671 | 2.734 | ps | agrees |
| plain a2bb2o_1 A1_N: A1_N rise, X fall fall_power (mean of 3 states) | -1.816 | -1.787 | 0.500 | fJ | agrees |
| plain a2bb2o_1 A1_N: A1_N fall, X rise cell_rise (worst state A2_N=0,B1=0,B2=1) | 248.921 | 250.381 | 12.519 | ps | agrees |
| plain a2bb2o_1 A1_N: A1_N fall, X rise rise_transition (worst state A2_N=0,B1=0,B2=1) | 71.160 | 70.820 | 3.541 | ps | agrees |
| plain a2bb2o_1 A1_N: A1_N fall, X rise rise_power (mean of 3 states) | 21.187 | 21.267 | 1.063 | fJ | agrees |
| extracted a2bb2o_1 B1: B1 rise, X rise cell_rise (worst state A1_N=0,A2_N=1,B2=1) | 347.587 | 347.374 | 17.369 | ps | agrees |
| extracted a2bb2o_1 B1: B1 rise, X rise rise_transition (worst state A1_N=1,A2_N=1,B2=1) | 229.216 | 228.599 | 11.430 | ps | agrees |
| extracted a2bb2o_1 B1: B1 rise, X rise rise_power (mean of 3 states) | 40.730 | 40.826 | 2.041 | fJ | agrees |
| extracted a2bb2o_1 B1: B1 fall, X fall cell_fall (worst state A1_N=0,A2_N=1,B2=1) | 538.028 | 540.904 | 27.045 | ps | agrees |
| extracted a2bb2o_1 B1: B1 fall, X fall fall_transition (worst state A1_N=0,A2_N=1,B2=1) | 130.771 | 131.003 | 6.550 | ps | agrees |
| extracted a2bb2o_1 B1: B1 fall, X fall fall_power (mean of 3 states) | -17.163 | -17.094 | 0.855 | fJ | agrees |
| plain nor4b_4 A hidden: A rise hidden power when !B&!C&!D_N rise_power | -11.750 | -11.769 | 0.588 | fJ | agrees |
| plain nor4b_4 A hidden: A fall hidden power when !B&!C&!D_N fall_power | 11.734 | 11.747 | 0.587 | fJ | agrees |
| extracted nor4b_4 B hidden: B rise hidden power when A&C&!D_N rise_power | -11.055 | -9.280 | 0.500 | fJ | misses |
| extracted nor4b_4 B hidden: B fall hidden power when A&C&!D_N fall_power | 10.999 | 10.949 | 0.547 | fJ | agrees |
| plain a2bb2o_1 B2 hidden: B2 rise hidden power when A1_N&A2_N&!B1 rise_power | -1.411 | -1.724 | 0.500 | fJ | agrees |
| plain a2bb2o_1 B2 hidden: B2 fall hidden power when A1_N&A2_N&!B1 fall_power | 1.727 | 1.724 | 0.500 | fJ | agrees |
| extracted a2bb2o_1 A1_N hidden: A1_N rise hidden power when A2_N&B1&!B2 rise_power | -1.884 | -1.885 | 0.500 | fJ | agrees |
| extracted a2bb2o_1 A1_N hidden: A1_N fall hidden power when A2_N&B1&!B2 fall_power | 1.882 | 1.884 | 0.500 | fJ | agrees |

Case 1 agrees. Its deck holds A high for 7.5 ns before the measured fall, and the written cell_rise of 416.96 ps lies 1.1 % below the deck. Case 2 misses by 23.5 %. Its window did not close at a 6.02 ns hold, because the supply current of the extracted nor4b_4 keeps a tail of about 60 nA several nanoseconds after Y has fallen, and it closed after one doubling with a window of 8.47 ns, where the deck gives 13.20 fJ against the written 10.69 fJ.

The hidden rise of B on the extracted nor4b_4 (state A&C&!D_N) misses by 1.78 fJ. The characteriser of commit 9fdca5f started the rising edge from the DC point, while the deck precedes it with a falling edge. The hidden rise of B2 on the plain a2bb2o_1 shows the same offset (−1.41 fJ written, −1.72 fJ in the deck) and stays inside the 0.5 fJ floor.

## Pin capacitance

All 16 capacitance items failed, because points.csv of run before has no tail_pc or window_ns column. The admittance sweeps ran and gave these figures.

| deck | point | load (pF) | output at 0 V (V) | output at VDD (V) | mean C (fF) | C at 0 V (fF) | C at VDD (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| c00_plain_nor4b_4_A_B0C0D_N1 | plain nor4b_4 A switching | 0.0005 | 1.8000 | 0.0000 | 8.1194 | 7.6705 | 6.3573 |
| c01_plain_nor4b_4_A_B1C0D_N1 | plain nor4b_4 A held | 0.0005 | 0.0000 | 0.0000 | 7.2752 | 7.6720 | 6.3597 |
| c02_extracted_nor4b_4_A_B0C0D_N1 | extracted nor4b_4 A switching | 0.0005 | 1.8000 | 0.0000 | 9.3650 | 8.6281 | 7.2939 |
| c03_extracted_nor4b_4_A_B1C0D_N1 | extracted nor4b_4 A held | 0.0005 | 0.0000 | 0.0000 | 8.2300 | 8.6296 | 7.3061 |
| c04_plain_a2bb2o_1_B1_A1_N1A2_N1B21 | plain a2bb2o_1 B1 switching | 0.0005 | 0.0000 | 1.8000 | 1.0508 | 0.9079 | 0.8872 |
| c05_plain_a2bb2o_1_B1_A1_N1A2_N1B20 | plain a2bb2o_1 B1 held | 0.0005 | 0.0000 | 0.0000 | 0.9506 | 0.9085 | 0.8912 |
| c06_extracted_a2bb2o_1_B1_A1_N1A2_N1B21 | extracted a2bb2o_1 B1 switching | 0.0005 | 0.0000 | 1.8000 | 1.6132 | 1.4566 | 1.4267 |
| c07_extracted_a2bb2o_1_B1_A1_N1A2_N1B20 | extracted a2bb2o_1 B1 held | 0.0005 | 0.0000 | 0.0000 | 1.4948 | 1.4598 | 1.4342 |

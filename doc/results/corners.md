# Corner expansion of sky130.lib.spice

This report is written by `zapcorn corners --report` (src/check/proof.rs) from its own run. Edit the generator, not this file.

Run: `zapcorn corners --jobs 8 --report doc/results/corners.md` on the sources of commit bcdb03b, with the kit's library $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice and 8 bench sessions at once. It proved 19 corners.

Each section of the library is written as build/corners/K<section>.spice, with the section's own .param lines and its includes as absolute kit paths, and as the single .lib line A<section>. The text part reads both forms with every include and .lib reference followed recursively, evaluates the top-level parameters and compares the statements one by one. The bench part loads each form once in its own ngspice session and runs one transient in which 18 lanes hold the six cells at three arcs each and 6 probe devices. Each lane has its own supply, and its rise and fall energies are compared against the bound of 1e-6 relative in spec/accuracy.toml. The bench runs at 27 C with `.option seed=17` in both forms and is never reset, so the mismatch and Monte Carlo forms draw the same sample.

## Wiring and result of each corner

| corner | FET parameters | resistor parameters | capacitor parameters | legacy corner file | legacy rescap file | statistics | parameters | text | bench |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Ktt | tt | nom | nom | tt | res_typical__cap_typical | none | 1621 | equal, 3942 statements | 48 energies, worst 0.0e0 |
| Kss | ss | nom | nom | ss | res_typical__cap_typical | none | 1621 | equal, 3942 statements | 48 energies, worst 0.0e0 |
| Kff | ff | nom | nom | ff | res_typical__cap_typical | none | 1621 | equal, 3942 statements | 48 energies, worst 0.0e0 |
| Ksf | sf | nom | nom | sf | res_typical__cap_typical | none | 1621 | equal, 3942 statements | 48 energies, worst 0.0e0 |
| Kfs | fs | nom | nom | fs | res_typical__cap_typical | none | 1621 | equal, 3942 statements | 48 energies, worst 0.0e0 |
| Khh | tt | high | high | tt | res_high__cap_high | none | 1620 | equal, 3941 statements | 48 energies, worst 0.0e0 |
| Khl | tt | high | low | tt | res_high__cap_low | none | 1621 | equal, 3943 statements | 48 energies, worst 0.0e0 |
| Klh | tt | low | high | tt | res_low__cap_high | none | 1620 | equal, 3942 statements | 48 energies, worst 0.0e0 |
| Kll | tt | low | low | tt | res_low__cap_low | none | 1621 | equal, 3942 statements | 48 energies, worst 0.0e0 |
| Ktt_mm | tt | nom | nom | tt | res_typical__cap_typical | none | 1621 | equal, 3942 statements | 48 energies, worst 0.0e0 |
| Kss_mm | ss | nom | nom | ss | res_typical__cap_typical | none | 1621 | equal, 3942 statements | 48 energies, worst 0.0e0 |
| Kff_mm | ff | nom | nom | ff | res_typical__cap_typical | none | 1621 | equal, 3942 statements | 48 energies, worst 0.0e0 |
| Ksf_mm | sf | nom | nom | sf | res_typical__cap_typical | none | 1621 | equal, 3942 statements | 48 energies, worst 0.0e0 |
| Kfs_mm | fs | nom | nom | fs | res_typical__cap_typical | none | 1621 | equal, 3942 statements | 48 energies, worst 0.0e0 |
| Khh_mm | tt | high | high | tt | res_high__cap_high | none | 1620 | equal, 3941 statements | 48 energies, worst 0.0e0 |
| Khl_mm | tt | high | low | tt | res_high__cap_low | none | 1621 | equal, 3943 statements | 48 energies, worst 0.0e0 |
| Klh_mm | tt | low | high | tt | res_low__cap_high | none | 1620 | equal, 3942 statements | 48 energies, worst 0.0e0 |
| Kll_mm | tt | low | low | tt | res_low__cap_low | none | 1621 | equal, 3942 statements | 48 energies, worst 0.0e0 |
| Kmc | tt | nom | nom | none | none | critical, montecarlo | 1674 | equal, 3645 statements | 44 energies, worst 0.0e0 |

What the kit brings in:

- Kss includes res_typical__cap_typical with resistor parameters nom and capacitor parameters nom, where a reader of the cicsim configuration (section "What the two letters mean") may expect res_high__cap_high.
- Kff includes res_typical__cap_typical with resistor parameters nom and capacitor parameters nom, where a reader of the cicsim configuration (section "What the two letters mean") may expect res_low__cap_low.
- Khh changes no device of the cells' plain netlists: the FETs of the cells read the same files as in Ktt, every cell lane energy is equal to Ktt, and the probe lanes change by up to 50.027 %.
- Khl changes no device of the cells' plain netlists: the FETs of the cells read the same files as in Ktt, every cell lane energy is equal to Ktt, and the probe lanes change by up to 58.849 %.
- Klh changes no device of the cells' plain netlists: the FETs of the cells read the same files as in Ktt, every cell lane energy is equal to Ktt, and the probe lanes change by up to 82.796 %.
- Kll changes no device of the cells' plain netlists: the FETs of the cells read the same files as in Ktt, every cell lane energy is equal to Ktt, and the probe lanes change by up to 57.958 %.
- Khh defines 1620 parameters; it lacks crpf_precision of Ktt.
- Khl defines 1621 parameters; it lacks crpf_precision of Ktt; it adds rrdl.
- Khl reads an empty .param line at rescap/res_high__cap_low.spice line 37.
- Klh defines 1620 parameters; it lacks crpf_precision of Ktt.
- Klh reads an empty .param line at rescap/res_low__cap_high.spice line 36.
- Khh_mm defines 1620 parameters; it lacks crpf_precision of Ktt.
- Khl_mm defines 1621 parameters; it lacks crpf_precision of Ktt; it adds rrdl.
- Khl_mm reads an empty .param line at rescap/res_high__cap_low.spice line 37.
- Klh_mm defines 1620 parameters; it lacks crpf_precision of Ktt.
- Klh_mm reads an empty .param line at rescap/res_low__cap_high.spice line 36.
- Kmc defines 1674 parameters; it lacks camimc, crpf_precision, rdn, rdp and 180 more of Ktt; it adds c0m4m3_vpp, c0m5m3_vpp, c0m5m4_vpp, c0m5m4_vpp0p4shield and 233 more.
- Kmc defines no sky130_fd_pr__cap_var_lvt and no sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield, so its bench leaves those probes out.

## Files and the devices that read them

A device reads a file when the file defines it, defines a parameter that its model or subcircuit reads (directly or through other parameters), or defines a device that it instantiates. A file that no bench lane reads is covered by the text part alone.

| file | corners | kit devices that read it | for example | bench lanes that read it | covered by |
| --- | --- | --- | --- | --- | --- |
| continuous/models_bjt.spice | all | 5 | sky130_fd_pr__npn_05v5_w1p00l1p00, sky130_fd_pr__npn_05v5_w1p00l2p00 |  | text alone: no bench lane reads it |
| continuous/models_capacitors.spice | all | 58 | mcl1d, mcl1f | probe sky130_fd_pr__cap_mim_m3_1 | bench energy and text |
| continuous/models_diodes.spice | all | 32 | sky130_fd_pr__diode_pd2nw_05v5, sky130_fd_pr__diode_pd2nw_05v5_esd |  | text alone: no bench lane reads it |
| continuous/models_fet.spice | all | 34 | sky130_fd_pr__esd_nfet_05v0_nvt, sky130_fd_pr__esd_nfet_g5v0d10v5 | a2bb2o_1, ebufn_2, fa_1, mux2i_2, nor4b_4, xnor3_1 | bench energy and text |
| continuous/models_global.spice | all | 63 | sky130_fd_pr__diode_pd2nw_05v5, sky130_fd_pr__diode_pd2nw_05v5_esd | a2bb2o_1, ebufn_2, fa_1, mux2i_2, nor4b_4, xnor3_1 | bench energy and text |
| continuous/models_resistors.spice | all | 54 | mrcl1, mrcn | probe mrcl1, probe sky130_fd_pr__res_generic_po | bench energy and text |
| continuous/parameters_cap_high.spice | Khh Klh Khh_mm Klh_mm | 15 | sky130_fd_pr__cap_mim_m3_1, sky130_fd_pr__cap_mim_m3_2 | probe sky130_fd_pr__cap_mim_m3_1 | bench energy and text |
| continuous/parameters_cap_low.spice | Khl Kll Khl_mm Kll_mm | 15 | sky130_fd_pr__cap_mim_m3_1, sky130_fd_pr__cap_mim_m3_2 | probe sky130_fd_pr__cap_mim_m3_1 | bench energy and text |
| continuous/parameters_cap_nom.spice | Ktt Kss Kff Ksf Kfs Ktt_mm Kss_mm Kff_mm Ksf_mm Kfs_mm Kmc | 15 | sky130_fd_pr__cap_mim_m3_1, sky130_fd_pr__cap_mim_m3_2 | probe sky130_fd_pr__cap_mim_m3_1 | bench energy and text |
| continuous/parameters_fet_ff.spice | Kff Kff_mm | 81 | rndiff, rndiff_v5 | a2bb2o_1, ebufn_2, fa_1, mux2i_2, nor4b_4, probe sky130_fd_pr__res_generic_po, xnor3_1 | bench energy and text |
| continuous/parameters_fet_fs.spice | Kfs Kfs_mm | 81 | rndiff, rndiff_v5 | a2bb2o_1, ebufn_2, fa_1, mux2i_2, nor4b_4, probe sky130_fd_pr__res_generic_po, xnor3_1 | bench energy and text |
| continuous/parameters_fet_sf.spice | Ksf Ksf_mm | 81 | rndiff, rndiff_v5 | a2bb2o_1, ebufn_2, fa_1, mux2i_2, nor4b_4, probe sky130_fd_pr__res_generic_po, xnor3_1 | bench energy and text |
| continuous/parameters_fet_ss.spice | Kss Kss_mm | 81 | rndiff, rndiff_v5 | a2bb2o_1, ebufn_2, fa_1, mux2i_2, nor4b_4, probe sky130_fd_pr__res_generic_po, xnor3_1 | bench energy and text |
| continuous/parameters_fet_tt.spice | Ktt Khh Khl Klh Kll Ktt_mm Khh_mm Khl_mm Klh_mm Kll_mm Kmc | 81 | rndiff, rndiff_v5 | a2bb2o_1, ebufn_2, fa_1, mux2i_2, nor4b_4, probe sky130_fd_pr__res_generic_po, xnor3_1 | bench energy and text |
| continuous/parameters_res_high.spice | Khh Khl Khh_mm Khl_mm | 43 | rndiff, rndiff_v5 | probe sky130_fd_pr__res_generic_po | bench energy and text |
| continuous/parameters_res_low.spice | Klh Kll Klh_mm Kll_mm | 43 | rndiff, rndiff_v5 | probe sky130_fd_pr__res_generic_po | bench energy and text |
| continuous/parameters_res_nom.spice | Ktt Kss Kff Ksf Kfs Ktt_mm Kss_mm Kff_mm Ksf_mm Kfs_mm Kmc | 43 | rndiff, rndiff_v5 | probe sky130_fd_pr__res_generic_po | bench energy and text |
| corners/ff.spice | Kff Kff_mm | 117 | sky130_fd_pr__cap_var_hvt, sky130_fd_pr__cap_var_lvt | probe sky130_fd_pr__cap_var_lvt, probe sky130_fd_pr__special_nfet_latch | bench energy and text |
| corners/ff/specialized_cells.spice | Kff Kff_mm | 6 | sky130_fd_pr__special_nfet_latch, sky130_fd_pr__special_nfet_pass | probe sky130_fd_pr__special_nfet_latch | bench energy and text |
| corners/fs.spice | Kfs Kfs_mm | 117 | sky130_fd_pr__cap_var_hvt, sky130_fd_pr__cap_var_lvt | probe sky130_fd_pr__cap_var_lvt, probe sky130_fd_pr__special_nfet_latch | bench energy and text |
| corners/fs/specialized_cells.spice | Kfs Kfs_mm | 6 | sky130_fd_pr__special_nfet_latch, sky130_fd_pr__special_nfet_pass | probe sky130_fd_pr__special_nfet_latch | bench energy and text |
| corners/sf.spice | Ksf Ksf_mm | 117 | sky130_fd_pr__cap_var_hvt, sky130_fd_pr__cap_var_lvt | probe sky130_fd_pr__cap_var_lvt, probe sky130_fd_pr__special_nfet_latch | bench energy and text |
| corners/sf/specialized_cells.spice | Ksf Ksf_mm | 6 | sky130_fd_pr__special_nfet_latch, sky130_fd_pr__special_nfet_pass | probe sky130_fd_pr__special_nfet_latch | bench energy and text |
| corners/ss.spice | Kss Kss_mm | 117 | sky130_fd_pr__cap_var_hvt, sky130_fd_pr__cap_var_lvt | probe sky130_fd_pr__cap_var_lvt, probe sky130_fd_pr__special_nfet_latch | bench energy and text |
| corners/ss/specialized_cells.spice | Kss Kss_mm | 6 | sky130_fd_pr__special_nfet_latch, sky130_fd_pr__special_nfet_pass | probe sky130_fd_pr__special_nfet_latch | bench energy and text |
| corners/tt.spice | Ktt Khh Khl Klh Kll Ktt_mm Khh_mm Khl_mm Klh_mm Kll_mm | 117 | sky130_fd_pr__cap_var_hvt, sky130_fd_pr__cap_var_lvt | probe sky130_fd_pr__cap_var_lvt, probe sky130_fd_pr__special_nfet_latch | bench energy and text |
| corners/tt/specialized_cells.spice | Ktt Khh Khl Klh Kll Ktt_mm Khh_mm Khl_mm Klh_mm Kll_mm | 6 | sky130_fd_pr__special_nfet_latch, sky130_fd_pr__special_nfet_pass | probe sky130_fd_pr__special_nfet_latch | bench energy and text |
| parameters/critical.spice | Kmc | 126 | mrcl1, mrcn | probe mrcl1, probe sky130_fd_pr__special_nfet_latch | bench energy and text |
| parameters/montecarlo.spice | Kmc | 148 | mrcl1, mrcn | probe mrcl1, probe sky130_fd_pr__special_nfet_latch | bench energy and text |
| rescap/res_high__cap_high.spice | Khh Khh_mm | 68 | mrcl1, mrcn | probe mrcl1, probe sky130_fd_pr__cap_var_lvt, probe sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield | bench energy and text |
| rescap/res_high__cap_high__lin.spice | Khh Khh_mm | 46 | sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield, sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield | probe sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield | bench energy and text |
| rescap/res_high__cap_low.spice | Khl Khl_mm | 69 | mrcl1, mrcn | probe mrcl1, probe sky130_fd_pr__cap_var_lvt, probe sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield | bench energy and text |
| rescap/res_high__cap_low__lin.spice | Khl Khl_mm | 46 | sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield, sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield | probe sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield | bench energy and text |
| rescap/res_low__cap_high.spice | Klh Klh_mm | 68 | mrcl1, mrcn | probe mrcl1, probe sky130_fd_pr__cap_var_lvt, probe sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield | bench energy and text |
| rescap/res_low__cap_high__lin.spice | Klh Klh_mm | 46 | sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield, sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield | probe sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield | bench energy and text |
| rescap/res_low__cap_low.spice | Kll Kll_mm | 71 | mrcl1, mrcn | probe mrcl1, probe sky130_fd_pr__cap_var_lvt, probe sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield | bench energy and text |
| rescap/res_low__cap_low__lin.spice | Kll Kll_mm | 46 | sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield, sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield | probe sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield | bench energy and text |
| rescap/res_typical__cap_typical.spice | Ktt Kss Kff Ksf Kfs Ktt_mm Kss_mm Kff_mm Ksf_mm Kfs_mm | 71 | mrcl1, mrcn | probe mrcl1, probe sky130_fd_pr__cap_var_lvt, probe sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield | bench energy and text |
| rescap/res_typical__cap_typical__lin.spice | Ktt Kss Kff Ksf Kfs Ktt_mm Kss_mm Kff_mm Ksf_mm Kfs_mm | 46 | sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield, sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield | probe sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield | bench energy and text |
| the section's own .param lines | all | 211 to 222 | mrcl1, mrcn | a2bb2o_1, ebufn_2, fa_1, mux2i_2, nor4b_4, probe mrcl1, probe sky130_fd_pr__cap_mim_m3_1, probe sky130_fd_pr__cap_var_lvt, probe sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield, probe sky130_fd_pr__res_generic_po, probe sky130_fd_pr__special_nfet_latch, xnor3_1 | bench energy and text |

## Bench energies against Ktt

The largest relative change of any cell lane and of any probe lane from Ktt shows what each corner moves in the bench.

| corner | cell lanes | probe lanes |
| --- | --- | --- |
| Kss | 18.369 % | 32.347 % |
| Kff | 22.822 % | 24.035 % |
| Ksf | 25.633 % | 23.824 % |
| Kfs | 43.577 % | 32.362 % |
| Khh | 0 (equal) | 50.027 % |
| Khl | 0 (equal) | 58.849 % |
| Klh | 0 (equal) | 82.796 % |
| Kll | 0 (equal) | 57.958 % |
| Ktt_mm | 4.496 % | 13.076 % |
| Kss_mm | 21.378 % | 31.399 % |
| Kff_mm | 17.760 % | 24.755 % |
| Ksf_mm | 28.354 % | 24.225 % |
| Kfs_mm | 39.010 % | 31.003 % |
| Khh_mm | 4.496 % | 50.027 % |
| Khl_mm | 4.496 % | 58.850 % |
| Klh_mm | 4.496 % | 82.796 % |
| Kll_mm | 4.496 % | 57.957 % |
| Kmc | 0.623 % | 6.602 % |

## Second sigma reading

For the second reading the sigma parameter of each mismatch and Monte Carlo section is {1/3} in its own .param line, and the deck says so in a comment. The flattened text of each such deck was compared with the single .lib form of its section and must differ in that one parameter alone.

| deck | result |
| --- | --- |
| Ktt_mm_reading2.spice | differs in its sigma parameter alone |
| Kss_mm_reading2.spice | differs in its sigma parameter alone |
| Kff_mm_reading2.spice | differs in its sigma parameter alone |
| Ksf_mm_reading2.spice | differs in its sigma parameter alone |
| Kfs_mm_reading2.spice | differs in its sigma parameter alone |
| Khh_mm_reading2.spice | differs in its sigma parameter alone |
| Khl_mm_reading2.spice | differs in its sigma parameter alone |
| Klh_mm_reading2.spice | differs in its sigma parameter alone |
| Kll_mm_reading2.spice | differs in its sigma parameter alone |
| Kmc_reading2.spice | differs in its sigma parameter alone |


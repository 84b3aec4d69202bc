# What CI costs

Written by `python3 bench/cost.py` (`make bench`) from a whole run of the test suite, as `.ci/run` runs it; do not edit. CPU seconds are user + system of every process the run started, each tool's read from the kernel's accounting of that process (uxel/proc.py), so they do not depend on what else the machine did; wall seconds do. `drc` is one kit DRC run that checks the cell alone and abutted.

| run | commit | date | cores | wall (min) | CPU (CPU-min) | CPU per cell (CPU-s) |
|---|---|---|---|---|---|---|
| before | 683f7e4 | 2026-12-17 | 2 (taskset -c 0,1) | 29.1 | 55.0 | 157 |
| after | 65d7e65 | 2026-12-17 | 2 (taskset -c 0,1) | 14.0 | 24.8 | 71 |

## CPU-s per cell per step (before, 683f7e4)

Flow steps and family checks from the cells' sign-off (the suite's `results` fixture); char: the Liberty regeneration per corner; re-simulation: one Liberty arc per cell re-run between index points with the characterisation's own deck and measurement (an interpolation check; the entries are compared with a separate bench in tests/test_lib_entries.py); other tests: the tests named after the cell.

| cell | netlist | layout | drc | lvs | pex | sim_tt | sim_ss | family checks | char tt | char ss | char ff | re-simulation | other tests | sum |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| uxel_bias_replica | 0.1 | 2.4 | 13.0 | 3.8 | 0.3 | - | - | 4.4 (check_bias_replica 4) | - | - | - | - | 0.0 | 23.8 |
| uxel_bias_tail | 0.0 | 2.1 | 12.8 | 3.4 | 0.3 | - | - | 18.9 (check_bias_tail 19) | - | - | - | - | 0.0 | 37.5 |
| uxel_c2cml_1 | 0.0 | 2.1 | 12.8 | 3.3 | 0.3 | 1.2 | 1.2 | - | 6.5 | 8.2 | 6.5 | 0.5 | 0.0 | 42.5 |
| uxel_c2cml_2 | 0.0 | 2.2 | 14.0 | 3.9 | 0.3 | 1.9 | 1.9 | - | 9.4 | 9.2 | 9.3 | 0.6 | 0.0 | 52.7 |
| uxel_c2cml_4 | 0.1 | 2.2 | 14.2 | 4.0 | 0.4 | 3.8 | 3.5 | - | 16.9 | 21.5 | 17.1 | 0.9 | 0.0 | 84.4 |
| uxel_c2cml_en_2 | 0.1 | 2.4 | 15.7 | 3.5 | 0.3 | 3.2 | 3.3 | 16.9 (check_enable 17) | 62.3 | 61.3 | 62.9 | 1.0 | 0.0 | 232.9 |
| uxel_c2cml_mux2_2 | 0.1 | 2.3 | 15.4 | 4.3 | 0.3 | 13.1 | 13.0 | - | 133.3 | 139.0 | 127.7 | 1.8 | 0.0 | 450.3 |
| uxel_cml2c_1 | 0.1 | 2.4 | 14.6 | 4.0 | 0.3 | 6.2 | 5.9 | 91.4 (amplitude_sweep 45, dcd_power 27, kit_compare 2, load_table 18) | 66.2 | 88.5 | 74.5 | 2.6 | 0.0 | 356.7 |
| uxel_cml2c_2 | 0.1 | 2.4 | 14.8 | 3.9 | 0.3 | 6.7 | 6.2 | 93.6 (amplitude_sweep 45, dcd_power 28, kit_compare 2, load_table 19) | 73.2 | 77.5 | 78.8 | 2.7 | 0.0 | 360.1 |
| uxel_cml2c_4 | 0.1 | 2.1 | 14.9 | 3.5 | 0.3 | 6.5 | 6.8 | 99.5 (amplitude_sweep 47, dcd_power 31, kit_compare 2, load_table 19) | 96.5 | 90.7 | 85.8 | 3.0 | 0.0 | 409.8 |
| uxel_cml2c_cmp_1 | 0.1 | 2.1 | 15.0 | 3.4 | 0.3 | 5.6 | 5.7 | 84.8 (amplitude_sweep 39, dcd_power 27, kit_compare 2, load_table 18) | 77.8 | 101.9 | 74.5 | 2.8 | 0.0 | 373.9 |
| uxel_cmlbuf_1 | 0.0 | 2.1 | 11.4 | 3.4 | 0.3 | 1.0 | 0.9 | - | 4.2 | 4.3 | 4.4 | 0.4 | 0.0 | 32.5 |
| uxel_cmlbuf_2 | 0.0 | 2.1 | 11.5 | 3.2 | 0.2 | 1.6 | 1.5 | - | 6.3 | 6.2 | 6.4 | 0.5 | 0.0 | 39.5 |
| uxel_cmlbuf_4 | 0.0 | 2.1 | 12.5 | 3.4 | 0.3 | 2.9 | 2.9 | - | 11.0 | 10.8 | 11.2 | 0.7 | 0.0 | 57.7 |
| uxel_cmlload_1 | 0.0 | 2.1 | 12.0 | 3.2 | 0.3 | - | - | - | - | - | - | - | 0.0 | 17.5 |
| uxel_cmlpair_1 | 0.0 | 2.3 | 12.1 | 3.6 | 0.2 | - | - | 55.9 (check_selector 56) | - | - | - | - | 0.0 | 74.2 |
| uxel_fill_1 | 0.0 | 2.2 | 11.5 | 3.5 | - | - | - | - | - | - | - | - | 0.0 | 17.2 |
| uxel_fill_2 | 0.0 | 2.2 | 11.3 | 3.6 | - | - | - | - | - | - | - | - | 0.0 | 17.1 |
| uxel_fill_4 | 0.0 | 2.1 | 13.6 | 3.8 | - | - | - | - | - | - | - | - | 0.0 | 19.5 |
| uxel_fill_8 | 0.0 | 2.2 | 12.2 | 4.0 | - | - | - | - | - | - | - | - | 0.0 | 18.4 |
| uxel_isteer4 | 0.1 | 2.4 | 13.0 | 3.9 | 0.3 | - | - | 11.9 (check_isteer4 12) | - | - | - | - | 0.0 | 31.5 |
| all cells | 1 | 46 | 278 | 76 | 5 | 54 | 53 | 477 | 564 | 619 | 559 | 17 | 0 | 2750 |

### The block flow (before)

| step | wall s | CPU-s |
|---|---|---|
| drc | 40.3 | 40.0 |
| lvs | 5.9 | 5.4 |
| merge | 0.1 | 0.0 |
| openroad | 63.0 | 95.6 |
| sta_ss | 0.3 | 0.1 |
| sta_tt | 0.3 | 0.1 |

### Damaged copies (before)

Each test that builds a damaged copy and sees its check catch it. A damaged copy built in the background (gdsedit.start) counts in the first test that waits for it.

| test | wall s | CPU-s |
|---|---|---|
| tests/test_bias.py::test_bias_replica_catches_lost_phase_margin | 0.0 | 0.0 |
| tests/test_bias.py::test_bias_replica_catches_shorted_replica_load | 0.0 | 0.0 |
| tests/test_bias.py::test_bias_tail_catches_shorted_degeneration | 21.1 | 39.9 |
| tests/test_bias.py::test_isteer4_catches_swapped_selects | 0.0 | 0.0 |
| tests/test_block.py::test_damaged_bias_on_rail_rejected_by_block_lvs | 7.0 | 8.3 |
| tests/test_c2cml.py::test_enable_check_catches_bypassed_switch | 0.6 | 4.7 |
| tests/test_c2cml.py::test_enable_check_catches_starved_tail | 9.1 | 19.7 |
| tests/test_c2cml.py::test_sim_catches_zp_zn_swap | 9.9 | 14.2 |
| tests/test_cml2c.py::test_amplitude_sweep_catches_unbalanced_pair | 66.1 | 126.7 |
| tests/test_cml2c.py::test_dcd_catches_weak_pulldown | 0.0 | 0.0 |
| tests/test_cml2c.py::test_kit_compare_catches_dead_output | 0.0 | 0.0 |
| tests/test_cml2c.py::test_load_table_catches_weak_output | 0.0 | 0.0 |
| tests/test_cml2c.py::test_schematic_check_catches_a_changed_size | 0.0 | 0.0 |
| tests/test_cml2c.py::test_skew_catches_weak_zn_output | 0.0 | 0.0 |
| tests/test_cmlsel.py::test_selector_catches_shorted_load | 0.0 | 0.0 |
| tests/test_cmlsel.py::test_selector_catches_swapped_pair_inputs | 55.9 | 109.2 |
| tests/test_damage_suite.py::test_drc_catches_metal1_spacing | 9.0 | 9.0 |
| tests/test_damage_suite.py::test_lef_check_catches_bias_pin_on_rail | 0.1 | 0.1 |
| tests/test_damage_suite.py::test_lef_check_catches_pin_moved_off_its_shape | 0.0 | 0.0 |
| tests/test_damage_suite.py::test_lvs_catches_cut_inner_node | 3.0 | 3.0 |
| tests/test_damage_suite.py::test_lvs_catches_removed_only_contact | 3.2 | 3.2 |
| tests/test_damage_suite.py::test_lvs_catches_swapped_inputs_of_asymmetric_cell | 3.1 | 3.1 |
| tests/test_damage_suite.py::test_resimulation_catches_halved_delay | 0.3 | 0.3 |
| tests/test_damage_suite.py::test_sim_catches_ap_an_swap_cml2c | 8.8 | 8.8 |
| tests/test_damage_suite.py::test_sim_catches_ap_an_swap_cmlbuf | 4.3 | 4.3 |
| tests/test_damage_suite.py::test_xor_catches_pasted_kit_cell | 0.2 | 0.2 |
| tests/test_lef.py::test_damaged_rails_swapped | 0.0 | 0.0 |
| tests/test_liberty.py::test_compare_catches_one_changed_value | 0.0 | 0.0 |
| tests/test_liberty.py::test_opensta_check_catches_broken_lib | 0.0 | 0.0 |
| tests/test_unmet.py::test_damaged_pvt45_page_is_caught | 0.0 | 0.0 |

### Every stage of the suite (before), largest first

A stage is a test file (its tests' set-up, call and tear-down) or a fixture's set-up (the cells' sign-off, the block flow, the Liberty regeneration, the damaged copies ...).

| stage | wall s | CPU-s |
|---|---|---|
| fixture regenerated (module, tests/test_liberty.py) | 871.8 | 1742.3 |
| tests/test_bias.py | 541.3 | 1050.9 |
| fixture res (module, tests/test_block.py) | 103.5 | 141.5 |
| tests/test_cml2c.py | 66.1 | 126.7 |
| tests/test_cmlsel.py | 56.0 | 109.2 |
| tests/test_c2cml.py | 19.6 | 38.6 |
| tests/test_damage_suite.py | 31.9 | 31.9 |
| tests/test_lef.py | 21.7 | 25.2 |
| tests/test_liberty.py | 17.8 | 17.8 |
| tests/test_block.py | 7.0 | 8.3 |
| tests/test_xor.py | 4.3 | 4.3 |
| tests/test_bad_input.py | 2.5 | 2.5 |
| tests/test_views.py | 0.9 | 0.9 |
| tests/test_unmet.py | 0.8 | 0.8 |
| fixture lef_text (module, tests/test_damage_suite.py) | 0.1 | 0.1 |
| tests/test_cells.py | 0.1 | 0.1 |
| fixture fresh (module, tests/test_lef.py) | 0.1 | 0.1 |

## CPU-s per cell per step (after, 65d7e65)

Flow steps and family checks from the cells' sign-off (the suite's `results` fixture); char: the Liberty regeneration per corner; re-simulation: one Liberty arc per cell re-run between index points with the characterisation's own deck and measurement (an interpolation check; the entries are compared with a separate bench in tests/test_lib_entries.py); other tests: the tests named after the cell.

| cell | netlist | layout | drc | lvs | pex | sim_tt | sim_ss | family checks | char tt | char ss | char ff | re-simulation | other tests | sum |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| uxel_bias_replica | 0.0 | 2.0 | 3.8 | 3.2 | 0.2 | - | - | 3.7 (check_bias_replica 4) | - | - | - | - | 0.0 | 13.1 |
| uxel_bias_tail | 0.0 | 2.0 | 3.8 | 3.4 | 0.2 | - | - | 18.3 (check_bias_tail 18) | - | - | - | - | 0.0 | 27.8 |
| uxel_c2cml_1 | 0.0 | 2.0 | 3.8 | 3.2 | 0.2 | 0.5 | 0.5 | - | 4.2 | 5.2 | 4.1 | 0.5 | 0.0 | 24.3 |
| uxel_c2cml_2 | 0.0 | 2.1 | 3.8 | 3.0 | 0.2 | 0.6 | 0.6 | - | 5.5 | 5.5 | 5.6 | 0.6 | 0.0 | 27.6 |
| uxel_c2cml_4 | 0.0 | 2.2 | 3.8 | 3.5 | 0.2 | 0.7 | 0.7 | - | 6.4 | 8.1 | 6.5 | 0.9 | 0.0 | 33.1 |
| uxel_c2cml_en_2 | 0.0 | 2.1 | 3.8 | 3.0 | 0.2 | 0.8 | 0.9 | 15.7 (check_enable 16) | 28.1 | 28.1 | 28.5 | 1.0 | 0.0 | 112.3 |
| uxel_c2cml_mux2_2 | 0.0 | 2.1 | 3.8 | 3.1 | 0.3 | 3.4 | 3.7 | - | 69.4 | 70.8 | 70.9 | 1.8 | 0.0 | 229.3 |
| uxel_cml2c_1 | 0.1 | 2.2 | 3.8 | 3.3 | 0.3 | 1.2 | 1.2 | 17.2 (amplitude_sweep 6, dcd_power 4, kit_compare 1, load_table 6) | 23.2 | 31.0 | 24.4 | 2.6 | 0.0 | 110.5 |
| uxel_cml2c_2 | 0.1 | 2.1 | 3.8 | 3.5 | 0.3 | 1.3 | 1.3 | 19.7 (amplitude_sweep 7, dcd_power 5, kit_compare 1, load_table 7) | 24.4 | 25.0 | 25.3 | 2.8 | 0.0 | 109.5 |
| uxel_cml2c_4 | 0.1 | 2.1 | 3.8 | 4.0 | 0.3 | 2.1 | 2.0 | 32.6 (amplitude_sweep 13, dcd_power 7, kit_compare 1, load_table 11) | 29.2 | 30.0 | 31.1 | 3.0 | 0.0 | 140.3 |
| uxel_cml2c_cmp_1 | 0.1 | 2.1 | 3.8 | 3.3 | 0.3 | 1.2 | 1.2 | 17.1 (amplitude_sweep 6, dcd_power 4, kit_compare 1, load_table 6) | 21.9 | 29.3 | 23.4 | 2.7 | 0.0 | 106.4 |
| uxel_cmlbuf_1 | 0.0 | 2.0 | 3.8 | 3.4 | 0.3 | 0.4 | 0.4 | - | 2.8 | 2.7 | 2.8 | 0.4 | 0.0 | 19.1 |
| uxel_cmlbuf_2 | 0.0 | 2.1 | 3.8 | 3.4 | 0.2 | 0.6 | 0.6 | - | 4.0 | 3.9 | 4.0 | 0.5 | 0.0 | 23.1 |
| uxel_cmlbuf_4 | 0.0 | 2.0 | 3.8 | 3.4 | 0.3 | 0.6 | 0.6 | - | 3.9 | 3.9 | 4.0 | 0.7 | 0.0 | 23.1 |
| uxel_cmlload_1 | 0.0 | 2.1 | 3.8 | 3.1 | 0.2 | - | - | - | - | - | - | - | 0.0 | 9.3 |
| uxel_cmlpair_1 | 0.0 | 2.2 | 3.8 | 3.3 | 0.3 | - | - | 19.0 (check_selector 19) | - | - | - | - | 0.0 | 28.6 |
| uxel_fill_1 | 0.0 | 2.1 | 3.8 | 3.1 | - | - | - | - | - | - | - | - | 0.0 | 9.0 |
| uxel_fill_2 | 0.0 | 2.2 | 3.8 | 3.4 | - | - | - | - | - | - | - | - | 0.0 | 9.5 |
| uxel_fill_4 | 0.0 | 2.1 | 3.8 | 3.1 | - | - | - | - | - | - | - | - | 0.0 | 9.1 |
| uxel_fill_8 | 0.0 | 2.0 | 3.8 | 3.2 | - | - | - | - | - | - | - | - | 0.0 | 9.1 |
| uxel_isteer4 | 0.1 | 2.0 | 3.8 | 3.3 | 0.3 | - | - | 11.7 (check_isteer4 12) | - | - | - | - | 0.0 | 21.2 |
| all cells | 1 | 44 | 80 | 69 | 4 | 13 | 14 | 155 | 223 | 243 | 230 | 17 | 0 | 1095 |

### The block flow (after)

| step | wall s | CPU-s |
|---|---|---|
| drc | 40.0 | 39.7 |
| lvs | 7.6 | 7.0 |
| merge | 0.1 | 0.1 |
| openroad | 65.7 | 100.1 |
| sta_ss | 0.4 | 0.2 |
| sta_tt | 0.4 | 0.2 |

### Damaged copies (after)

Each test that builds a damaged copy and sees its check catch it. A damaged copy built in the background (gdsedit.start) counts in the first test that waits for it.

| test | wall s | CPU-s |
|---|---|---|
| tests/test_bias.py::test_bias_replica_catches_lost_phase_margin | 0.0 | 0.0 |
| tests/test_bias.py::test_bias_replica_catches_shorted_replica_load | 0.0 | 0.0 |
| tests/test_bias.py::test_bias_tail_catches_shorted_degeneration | 22.3 | 42.0 |
| tests/test_bias.py::test_isteer4_catches_swapped_selects | 0.0 | 0.0 |
| tests/test_block.py::test_damaged_bias_on_rail_rejected_by_block_lvs | 7.4 | 8.8 |
| tests/test_c2cml.py::test_enable_check_catches_bypassed_switch | 0.0 | 0.0 |
| tests/test_c2cml.py::test_enable_check_catches_starved_tail | 11.9 | 26.9 |
| tests/test_c2cml.py::test_sim_catches_zp_zn_swap | 7.1 | 10.7 |
| tests/test_cml2c.py::test_amplitude_sweep_catches_unbalanced_pair | 13.2 | 25.3 |
| tests/test_cml2c.py::test_dcd_catches_weak_pulldown | 0.0 | 0.0 |
| tests/test_cml2c.py::test_kit_compare_catches_dead_output | 0.0 | 0.0 |
| tests/test_cml2c.py::test_load_table_catches_weak_output | 0.0 | 0.0 |
| tests/test_cml2c.py::test_schematic_check_catches_a_changed_size | 0.0 | 0.0 |
| tests/test_cml2c.py::test_skew_catches_weak_zn_output | 0.0 | 0.0 |
| tests/test_cmlsel.py::test_selector_catches_shorted_load | 0.0 | 0.0 |
| tests/test_cmlsel.py::test_selector_catches_swapped_pair_inputs | 21.3 | 39.5 |
| tests/test_cost.py::test_damaged_cost_page_is_caught | 0.0 | 0.0 |
| tests/test_damage_suite.py::test_drc_catches_metal1_spacing | 12.5 | 12.5 |
| tests/test_damage_suite.py::test_lef_check_catches_bias_pin_on_rail | 0.1 | 0.1 |
| tests/test_damage_suite.py::test_lef_check_catches_pin_moved_off_its_shape | 0.0 | 0.0 |
| tests/test_damage_suite.py::test_lvs_catches_cut_inner_node | 3.1 | 3.1 |
| tests/test_damage_suite.py::test_lvs_catches_removed_only_contact | 3.1 | 3.1 |
| tests/test_damage_suite.py::test_lvs_catches_swapped_inputs_of_asymmetric_cell | 3.1 | 3.1 |
| tests/test_damage_suite.py::test_resimulation_catches_halved_delay | 0.3 | 0.3 |
| tests/test_damage_suite.py::test_sim_catches_ap_an_swap_cml2c | 4.6 | 4.6 |
| tests/test_damage_suite.py::test_sim_catches_ap_an_swap_cmlbuf | 3.8 | 3.8 |
| tests/test_damage_suite.py::test_xor_catches_pasted_kit_cell | 0.2 | 0.2 |
| tests/test_lef.py::test_damaged_rails_swapped | 0.0 | 0.0 |
| tests/test_liberty.py::test_compare_catches_one_changed_value | 0.0 | 0.0 |
| tests/test_liberty.py::test_opensta_check_catches_broken_lib | 0.0 | 0.0 |
| tests/test_unmet.py::test_damaged_pvt45_page_is_caught | 0.0 | 0.0 |

### Every stage of the suite (after), largest first

A stage is a test file (its tests' set-up, call and tear-down) or a fixture's set-up (the cells' sign-off, the block flow, the Liberty regeneration, the damaged copies ...).

| stage | wall s | CPU-s |
|---|---|---|
| fixture regenerated (module, tests/test_liberty.py) | 348.9 | 697.4 |
| fixture results (session): every cell built and checked | 194.8 | 381.1 |
| fixture res (module, tests/test_block.py) | 105.9 | 147.4 |
| tests/test_bias.py | 43.5 | 63.2 |
| tests/test_cmlsel.py | 21.3 | 39.5 |
| tests/test_c2cml.py | 19.0 | 37.6 |
| tests/test_damage_suite.py | 30.9 | 30.9 |
| tests/test_lef.py | 22.2 | 25.9 |
| tests/test_cml2c.py | 13.2 | 25.4 |
| tests/test_liberty.py | 17.9 | 17.9 |
| tests/test_block.py | 7.4 | 8.8 |
| tests/test_xor.py | 4.5 | 4.5 |
| tests/test_bad_input.py | 2.5 | 2.5 |
| tests/test_cost.py | 0.8 | 1.0 |
| tests/test_unmet.py | 1.0 | 1.0 |
| tests/test_views.py | 0.9 | 0.9 |
| fixture fresh (module, tests/test_lef.py) | 0.1 | 0.1 |
| fixture lef_text (module, tests/test_damage_suite.py) | 0.1 | 0.1 |
| tests/test_cells.py | 0.1 | 0.1 |

## What was cut, and the accuracy kept

- The kit DRC runs once on all cells (uxel/drc.py `run_batch`): every cell's abutment array with its lone copy, 40 um apart in one layout, the markers split back by array. The deck's start-up and its rule set cost as much for one small cell as for twenty. The same rules run on the same shapes; the damaged copy (Metal1 spacing) is caught in a batch beside a clean cell.
- Identical parallel fingers are simulated as one device with m (uxel/pex.py `merge_parallel`; the kit's subckt hands m to PSP's mult): the converters' 100 devices become 34. Liberty: every entry within 0.0084 % of the finger-by-finger tables; no generated page changed. The re-simulation of the Liberty, the enable check, the bias checks and the offset Monte Carlo simulate the fingers one by one.
- The family checks' amplitude sweep and DCD/power runs and the selector cap their transient step at 5 ps instead of 2 ps, and the flow's tt/ss bench at 2 ps instead of 1 ps; mean supply currents are time averages. Every changed figure in docs/ stayed within 1 % (largest: a DCD printed 13.2 -> 13.3 ps). The load table keeps 2 ps: its 20-80 % transitions of a few tens of ps need it.
- Left alone: the Liberty runs' 2 ps cap. At 5 ps the fastest transitions (11 ps at ff) moved 7 % and delays 1.7 %, and 2.8 % still with a quadratic crossing; a window per slew row moved delays 1.2 % (the outputs have not quite settled); 1 ns of settling for the converters' CMOS outputs is too short at ss.

CI average: 71 CPU-s a cell

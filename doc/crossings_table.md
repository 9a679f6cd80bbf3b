<!-- Made by benches/crossings_table.py from the runs of make crossings on the tree of commit b3e6322; not edited by hand. -->

| crossing | bench | row | worst | status |
|---|---|---|---|---|
| ff_low_hot | cell | ratio_a | 0.55 | met on the schematic |
| ff_low_hot | cell | ratio_b | 0.525 | met on the schematic |
| ff_low_hot | cell | ratio_a_tight | 0.55 | met on the schematic (stretch) |
| ff_low_hot | cell | ratio_b_tight | 0.525 | met on the schematic (stretch) |
| ff_low_hot | cell | test_one | 1 | met on the schematic |
| ff_low_hot | cell | test_zero | 0 | met on the schematic |
| ff_low_hot | cell | history | 1 | met on the schematic |
| ff_low_hot | cell | history_rows | 1 | met on the schematic |
| ff_low_hot | cell | history_test | 1 | met on the schematic |
| ff_low_hot | cell | read_ok | 1 | met on the schematic |
| ff_low_hot | cell | low_node | 96.26 mV | met on the schematic |
| ff_low_hot | cell | resolve | 3.454 ns | met on the schematic |
| ff_low_hot | offset | offset | 0.0311 | met |
| ff_low_hot | offset | sign_nmos | 1 | met |
| ff_low_hot | offset | sign_pmos | 0 | met |
| ff_low_hot | offset | footer | 0.0001 | met |
| ff_low_hot | row | function_tt | 16 | met on the schematic |
| ff_low_hot | row | function | 16 | met on the schematic |
| ff_low_hot | row | test_mode | 1 | met on the schematic |
| ff_low_hot | row | energy | 0.42261 pJ | met on the schematic |
| ff_high_cold | cell | ratio_a | 0.55 | met on the schematic |
| ff_high_cold | cell | ratio_b | 0.525 | met on the schematic |
| ff_high_cold | cell | ratio_a_tight | 0.55 | met on the schematic (stretch) |
| ff_high_cold | cell | ratio_b_tight | 0.525 | met on the schematic (stretch) |
| ff_high_cold | cell | test_one | 1 | met on the schematic |
| ff_high_cold | cell | test_zero | 0 | met on the schematic |
| ff_high_cold | cell | history | 1 | met on the schematic |
| ff_high_cold | cell | history_rows | 1 | met on the schematic |
| ff_high_cold | cell | history_test | 1 | met on the schematic |
| ff_high_cold | cell | read_ok | 1 | met on the schematic |
| ff_high_cold | cell | low_node | 119.65 mV | met on the schematic |
| ff_high_cold | cell | resolve | 1.917 ns | met on the schematic |
| ff_high_cold | offset | offset | 0.03848 | met |
| ff_high_cold | offset | sign_nmos | 1 | met |
| ff_high_cold | offset | sign_pmos | 0 | met |
| ff_high_cold | offset | footer | 3e-05 | met |
| ff_high_cold | row | function_tt | 16 | met on the schematic |
| ff_high_cold | row | function | 16 | met on the schematic |
| ff_high_cold | row | test_mode | 1 | met on the schematic |
| ff_high_cold | row | energy | 0.59604 pJ | met on the schematic |
| ss_high_hot | cell | ratio_a | 0.625 | missed on the schematic |
| ss_high_hot | cell | ratio_b | 0.55 | met on the schematic |
| ss_high_hot | cell | ratio_a_tight | 0.625 | missed on the schematic (stretch) |
| ss_high_hot | cell | ratio_b_tight | 0.55 | met on the schematic (stretch) |
| ss_high_hot | cell | test_one | 1 | met on the schematic |
| ss_high_hot | cell | test_zero | 0 | met on the schematic |
| ss_high_hot | cell | history | 1 | met on the schematic |
| ss_high_hot | cell | history_rows | 1 | met on the schematic |
| ss_high_hot | cell | history_test | 1 | met on the schematic |
| ss_high_hot | cell | read_ok | 1 | met on the schematic |
| ss_high_hot | cell | low_node | 94.404 mV | met on the schematic |
| ss_high_hot | cell | resolve | 3.903 ns | met on the schematic |
| ss_high_hot | offset | offset | 0.03723 | met |
| ss_high_hot | offset | sign_nmos | 1 | met |
| ss_high_hot | offset | sign_pmos | 0 | met |
| ss_high_hot | offset | footer | 0.00079 | met |
| ss_high_hot | row | function_tt | 16 | met on the schematic |
| ss_high_hot | row | function | 16 | met on the schematic |
| ss_high_hot | row | test_mode | 1 | met on the schematic |
| ss_high_hot | row | energy | 0.575 pJ | met on the schematic |
| ss_low_hot | cell | ratio_a | 0.6 | met on the schematic |
| ss_low_hot | cell | ratio_b | 0.6 | met on the schematic |
| ss_low_hot | cell | ratio_a_tight | 0.6 | missed on the schematic (stretch) |
| ss_low_hot | cell | ratio_b_tight | 0.6 | missed on the schematic (stretch) |
| ss_low_hot | cell | test_one | 1 | met on the schematic |
| ss_low_hot | cell | test_zero | 0 | met on the schematic |
| ss_low_hot | cell | history | 1 | met on the schematic |
| ss_low_hot | cell | history_rows | 1 | met on the schematic |
| ss_low_hot | cell | history_test | 1 | met on the schematic |
| ss_low_hot | cell | read_ok | 1 | met on the schematic |
| ss_low_hot | cell | low_node | 84.191 mV | met on the schematic |
| ss_low_hot | cell | resolve | 11.4 ns | met on the schematic |
| ss_low_hot | offset | offset | 0.0244 | met |
| ss_low_hot | offset | sign_nmos | 1 | met |
| ss_low_hot | offset | sign_pmos | 0 | met |
| ss_low_hot | offset | footer | 0.01264 | met |
| ss_low_hot | row | function_tt | 16 | met on the schematic |
| ss_low_hot | row | function | 16 | met on the schematic |
| ss_low_hot | row | test_mode | 1 | met on the schematic |
| ss_low_hot | row | energy | 0.37856 pJ | met on the schematic |
| sf_low_cold | cell | ratio_a | 0.6 | met on the schematic |
| sf_low_cold | cell | ratio_b | 0.575 | met on the schematic |
| sf_low_cold | cell | ratio_a_tight | 0.6 | missed on the schematic (stretch) |
| sf_low_cold | cell | ratio_b_tight | 0.575 | missed on the schematic (stretch) |
| sf_low_cold | cell | test_one | 1 | met on the schematic |
| sf_low_cold | cell | test_zero | 0 | met on the schematic |
| sf_low_cold | cell | history | 1 | met on the schematic |
| sf_low_cold | cell | history_rows | 1 | met on the schematic |
| sf_low_cold | cell | history_test | 1 | met on the schematic |
| sf_low_cold | cell | read_ok | 1 | met on the schematic |
| sf_low_cold | cell | low_node | 94.677 mV | met on the schematic |
| sf_low_cold | cell | resolve | 4.963 ns | met on the schematic |
| sf_low_cold | offset | offset | 0.02366 | met |
| sf_low_cold | offset | sign_nmos | 1 | met |
| sf_low_cold | offset | sign_pmos | 0 | met |
| sf_low_cold | offset | footer | 0.01701 | met |
| sf_low_cold | row | function_tt | 16 | met on the schematic |
| sf_low_cold | row | function | 16 | met on the schematic |
| sf_low_cold | row | test_mode | 1 | met on the schematic |
| sf_low_cold | row | energy | 0.37875 pJ | met on the schematic |
| sf_high_hot | cell | ratio_a | 0.55 | met on the schematic |
| sf_high_hot | cell | ratio_b | 0.55 | met on the schematic |
| sf_high_hot | cell | ratio_a_tight | 0.55 | met on the schematic (stretch) |
| sf_high_hot | cell | ratio_b_tight | 0.55 | met on the schematic (stretch) |
| sf_high_hot | cell | test_one | 1 | met on the schematic |
| sf_high_hot | cell | test_zero | 0 | met on the schematic |
| sf_high_hot | cell | history | 1 | met on the schematic |
| sf_high_hot | cell | history_rows | 1 | met on the schematic |
| sf_high_hot | cell | history_test | 1 | met on the schematic |
| sf_high_hot | cell | read_ok | 1 | met on the schematic |
| sf_high_hot | cell | low_node | 98.867 mV | met on the schematic |
| sf_high_hot | cell | resolve | 2.983 ns | met on the schematic |
| sf_high_hot | offset | offset | 0.03437 | met |
| sf_high_hot | offset | sign_nmos | 1 | met |
| sf_high_hot | offset | sign_pmos | 0 | met |
| sf_high_hot | offset | footer | 6e-05 | met |
| sf_high_hot | row | function_tt | 16 | met on the schematic |
| sf_high_hot | row | function | 16 | met on the schematic |
| sf_high_hot | row | test_mode | 1 | met on the schematic |
| sf_high_hot | row | energy | 0.60159 pJ | met on the schematic |
| fs_low_cold | cell | ratio_a | 0.6 | met on the schematic |
| fs_low_cold | cell | ratio_b | 0.55 | met on the schematic |
| fs_low_cold | cell | ratio_a_tight | 0.6 | missed on the schematic (stretch) |
| fs_low_cold | cell | ratio_b_tight | 0.55 | met on the schematic (stretch) |
| fs_low_cold | cell | test_one | 1 | met on the schematic |
| fs_low_cold | cell | test_zero | 0 | met on the schematic |
| fs_low_cold | cell | history | 1 | met on the schematic |
| fs_low_cold | cell | history_rows | 1 | met on the schematic |
| fs_low_cold | cell | history_test | 1 | met on the schematic |
| fs_low_cold | cell | read_ok | 1 | met on the schematic |
| fs_low_cold | cell | low_node | 98.723 mV | met on the schematic |
| fs_low_cold | cell | resolve | 5.755 ns | met on the schematic |
| fs_low_cold | offset | offset | 0.02867 | met |
| fs_low_cold | offset | sign_nmos | 1 | met |
| fs_low_cold | offset | sign_pmos | 0 | met |
| fs_low_cold | offset | footer | 0.01284 | met |
| fs_low_cold | row | function_tt | 16 | met on the schematic |
| fs_low_cold | row | function | 16 | met on the schematic |
| fs_low_cold | row | test_mode | 1 | met on the schematic |
| fs_low_cold | row | energy | 0.37897 pJ | met on the schematic |
| fs_high_hot | cell | ratio_a | 0.55 | met on the schematic |
| fs_high_hot | cell | ratio_b | 0.525 | met on the schematic |
| fs_high_hot | cell | ratio_a_tight | 0.55 | met on the schematic (stretch) |
| fs_high_hot | cell | ratio_b_tight | 0.525 | met on the schematic (stretch) |
| fs_high_hot | cell | test_one | 1 | met on the schematic |
| fs_high_hot | cell | test_zero | 0 | met on the schematic |
| fs_high_hot | cell | history | 1 | met on the schematic |
| fs_high_hot | cell | history_rows | 1 | met on the schematic |
| fs_high_hot | cell | history_test | 1 | met on the schematic |
| fs_high_hot | cell | read_ok | 1 | met on the schematic |
| fs_high_hot | cell | low_node | 107.11 mV | met on the schematic |
| fs_high_hot | cell | resolve | 3.279 ns | met on the schematic |
| fs_high_hot | offset | offset | 0.04351 | met |
| fs_high_hot | offset | sign_nmos | 1 | met |
| fs_high_hot | offset | sign_pmos | 0 | met |
| fs_high_hot | offset | footer | 5e-05 | met |
| fs_high_hot | row | function_tt | 16 | met on the schematic |
| fs_high_hot | row | function | 16 | met on the schematic |
| fs_high_hot | row | test_mode | 1 | met on the schematic |
| fs_high_hot | row | energy | 0.59713 pJ | met on the schematic |
| ss_passives_fast | cell | ratio_a | 0.6 | met on the schematic |
| ss_passives_fast | cell | ratio_b | 0.6 | met on the schematic |
| ss_passives_fast | cell | ratio_a_tight | 0.6 | missed on the schematic (stretch) |
| ss_passives_fast | cell | ratio_b_tight | 0.6 | missed on the schematic (stretch) |
| ss_passives_fast | cell | test_one | 1 | met on the schematic |
| ss_passives_fast | cell | test_zero | 0 | met on the schematic |
| ss_passives_fast | cell | history | 1 | met on the schematic |
| ss_passives_fast | cell | history_rows | 1 | met on the schematic |
| ss_passives_fast | cell | history_test | 1 | met on the schematic |
| ss_passives_fast | cell | read_ok | 1 | met on the schematic |
| ss_passives_fast | cell | low_node | 90.917 mV | met on the schematic |
| ss_passives_fast | cell | resolve | 6.905 ns | met on the schematic |
| ss_passives_fast | offset | offset | 0.02989 | met |
| ss_passives_fast | offset | sign_nmos | 1 | met |
| ss_passives_fast | offset | sign_pmos | 0 | met |
| ss_passives_fast | offset | footer | 0.01329 | met |
| ss_passives_fast | row | function_tt | 16 | met on the schematic |
| ss_passives_fast | row | function | 16 | met on the schematic |
| ss_passives_fast | row | test_mode | 1 | met on the schematic |
| ss_passives_fast | row | energy | 0.44358 pJ | met on the schematic |
| ff_passives_slow | cell | ratio_a | 0.55 | met on the schematic |
| ff_passives_slow | cell | ratio_b | 0.525 | met on the schematic |
| ff_passives_slow | cell | ratio_a_tight | 0.55 | met on the schematic (stretch) |
| ff_passives_slow | cell | ratio_b_tight | 0.525 | met on the schematic (stretch) |
| ff_passives_slow | cell | test_one | 1 | met on the schematic |
| ff_passives_slow | cell | test_zero | 0 | met on the schematic |
| ff_passives_slow | cell | history | 1 | met on the schematic |
| ff_passives_slow | cell | history_rows | 1 | met on the schematic |
| ff_passives_slow | cell | history_test | 1 | met on the schematic |
| ff_passives_slow | cell | read_ok | 1 | met on the schematic |
| ff_passives_slow | cell | low_node | 107.84 mV | met on the schematic |
| ff_passives_slow | cell | resolve | 2.458 ns | met on the schematic |
| ff_passives_slow | offset | offset | 0.03468 | met |
| ff_passives_slow | offset | sign_nmos | 1 | met |
| ff_passives_slow | offset | sign_pmos | 0 | met |
| ff_passives_slow | offset | footer | 5e-05 | met |
| ff_passives_slow | row | function_tt | 16 | met on the schematic |
| ff_passives_slow | row | function | 16 | met on the schematic |
| ff_passives_slow | row | test_mode | 1 | met on the schematic |
| ff_passives_slow | row | energy | 0.51647 pJ | met on the schematic |

9 rows missed or not measured

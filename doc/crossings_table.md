<!-- Made by benches/crossings_table.py from the runs of make crossings on the tree of commit 3169466; not edited by hand. -->

| crossing | bench | row | worst | status |
|---|---|---|---|---|
| ff_low_hot | cell | ratio_a | 0.6 | met on the schematic |
| ff_low_hot | cell | ratio_b | 0.55 | met on the schematic |
| ff_low_hot | cell | ratio_a_tight | 0.6 | missed on the schematic (stretch) |
| ff_low_hot | cell | ratio_b_tight | 0.55 | met on the schematic (stretch) |
| ff_low_hot | cell | test_one | 1 | met on the schematic |
| ff_low_hot | cell | test_zero | 0 | met on the schematic |
| ff_low_hot | cell | history | 1 | met on the schematic |
| ff_low_hot | cell | history_rows | 1 | met on the schematic |
| ff_low_hot | cell | history_test | 1 | met on the schematic |
| ff_low_hot | cell | read_ok | 1 | met on the schematic |
| ff_low_hot | cell | low_node | 100.63 mV | met on the schematic |
| ff_low_hot | cell | resolve | 1.635 ns | met on the schematic |
| ff_low_hot | offset | offset | 0.02466 | met |
| ff_low_hot | offset | sign_nmos | 1 | met |
| ff_low_hot | offset | sign_pmos | 0 | met |
| ff_low_hot | offset | footer | 4e-05 | met |
| ff_low_hot | row | function_tt | 16 | met on the schematic |
| ff_low_hot | row | function | 16 | met on the schematic |
| ff_low_hot | row | test_mode | 1 | met on the schematic |
| ff_low_hot | row | energy | 0.39899 pJ | met on the schematic |
| ff_high_cold | cell | ratio_a | 0.6 | met on the schematic |
| ff_high_cold | cell | ratio_b | 0.55 | met on the schematic |
| ff_high_cold | cell | ratio_a_tight | 0.6 | missed on the schematic (stretch) |
| ff_high_cold | cell | ratio_b_tight | 0.55 | met on the schematic (stretch) |
| ff_high_cold | cell | test_one | 1 | met on the schematic |
| ff_high_cold | cell | test_zero | 0 | met on the schematic |
| ff_high_cold | cell | history | 1 | met on the schematic |
| ff_high_cold | cell | history_rows | 1 | met on the schematic |
| ff_high_cold | cell | history_test | 1 | met on the schematic |
| ff_high_cold | cell | read_ok | 1 | met on the schematic |
| ff_high_cold | cell | low_node | 124.17 mV | met on the schematic |
| ff_high_cold | cell | resolve | 1.091 ns | met on the schematic |
| ff_high_cold | offset | offset | 0.03064 | met |
| ff_high_cold | offset | sign_nmos | 1 | met |
| ff_high_cold | offset | sign_pmos | 0 | met |
| ff_high_cold | offset | footer | 1e-05 | met |
| ff_high_cold | row | function_tt | 16 | met on the schematic |
| ff_high_cold | row | function | 16 | met on the schematic |
| ff_high_cold | row | test_mode | 1 | met on the schematic |
| ff_high_cold | row | energy | 0.56054 pJ | met on the schematic |
| ss_high_hot | cell | ratio_a | 0.65 | missed on the schematic |
| ss_high_hot | cell | ratio_b | 0.575 | met on the schematic |
| ss_high_hot | cell | ratio_a_tight | 0.65 | missed on the schematic (stretch) |
| ss_high_hot | cell | ratio_b_tight | 0.575 | missed on the schematic (stretch) |
| ss_high_hot | cell | test_one | 1 | met on the schematic |
| ss_high_hot | cell | test_zero | 0 | met on the schematic |
| ss_high_hot | cell | history | 1 | met on the schematic |
| ss_high_hot | cell | history_rows | 1 | met on the schematic |
| ss_high_hot | cell | history_test | 1 | met on the schematic |
| ss_high_hot | cell | read_ok | 1 | met on the schematic |
| ss_high_hot | cell | low_node | 97.538 mV | met on the schematic |
| ss_high_hot | cell | resolve | 2.09 ns | met on the schematic |
| ss_high_hot | offset | offset | 0.02518 | met |
| ss_high_hot | offset | sign_nmos | 1 | met |
| ss_high_hot | offset | sign_pmos | 0 | met |
| ss_high_hot | offset | footer | 4e-05 | met |
| ss_high_hot | row | function_tt | 16 | met on the schematic |
| ss_high_hot | row | function | 16 | met on the schematic |
| ss_high_hot | row | test_mode | 1 | met on the schematic |
| ss_high_hot | row | energy | 0.54736 pJ | met on the schematic |
| ss_low_hot | cell | ratio_a | 0.625 | missed on the schematic |
| ss_low_hot | cell | ratio_b | 0.6 | met on the schematic |
| ss_low_hot | cell | ratio_a_tight | 0.625 | missed on the schematic (stretch) |
| ss_low_hot | cell | ratio_b_tight | 0.6 | missed on the schematic (stretch) |
| ss_low_hot | cell | test_one | 1 | met on the schematic |
| ss_low_hot | cell | test_zero | 0 | met on the schematic |
| ss_low_hot | cell | history | 1 | met on the schematic |
| ss_low_hot | cell | history_rows | 1 | met on the schematic |
| ss_low_hot | cell | history_test | 1 | met on the schematic |
| ss_low_hot | cell | read_ok | 1 | met on the schematic |
| ss_low_hot | cell | low_node | 87.524 mV | met on the schematic |
| ss_low_hot | cell | resolve | 3.528 ns | met on the schematic |
| ss_low_hot | offset | offset | 0.01649 | met |
| ss_low_hot | offset | sign_nmos | 1 | met |
| ss_low_hot | offset | sign_pmos | 0 | met |
| ss_low_hot | offset | footer | 0.01013 | met |
| ss_low_hot | row | function_tt | 16 | met on the schematic |
| ss_low_hot | row | function | 16 | met on the schematic |
| ss_low_hot | row | test_mode | 1 | met on the schematic |
| ss_low_hot | row | energy | 0.35996 pJ | met on the schematic |
| sf_low_cold | cell | ratio_a | 0.625 | missed on the schematic |
| sf_low_cold | cell | ratio_b | 0.625 | missed on the schematic |
| sf_low_cold | cell | ratio_a_tight | 0.625 | missed on the schematic (stretch) |
| sf_low_cold | cell | ratio_b_tight | 0.625 | missed on the schematic (stretch) |
| sf_low_cold | cell | test_one | 1 | met on the schematic |
| sf_low_cold | cell | test_zero | 0 | met on the schematic |
| sf_low_cold | cell | history | 1 | met on the schematic |
| sf_low_cold | cell | history_rows | 1 | met on the schematic |
| sf_low_cold | cell | history_test | 1 | met on the schematic |
| sf_low_cold | cell | read_ok | 1 | met on the schematic |
| sf_low_cold | cell | low_node | 98.59 mV | met on the schematic |
| sf_low_cold | cell | resolve | 2.301 ns | met on the schematic |
| sf_low_cold | offset | offset | 0.01851 | met |
| sf_low_cold | offset | sign_nmos | 1 | met |
| sf_low_cold | offset | sign_pmos | 0 | met |
| sf_low_cold | offset | footer | 6e-05 | met |
| sf_low_cold | row | function_tt | 16 | met on the schematic |
| sf_low_cold | row | function | 16 | met on the schematic |
| sf_low_cold | row | test_mode | 1 | met on the schematic |
| sf_low_cold | row | energy | 0.36233 pJ | met on the schematic |
| sf_high_hot | cell | ratio_a | 0.625 | missed on the schematic |
| sf_high_hot | cell | ratio_b | 0.55 | met on the schematic |
| sf_high_hot | cell | ratio_a_tight | 0.625 | missed on the schematic (stretch) |
| sf_high_hot | cell | ratio_b_tight | 0.55 | met on the schematic (stretch) |
| sf_high_hot | cell | test_one | 1 | met on the schematic |
| sf_high_hot | cell | test_zero | 0 | met on the schematic |
| sf_high_hot | cell | history | 1 | met on the schematic |
| sf_high_hot | cell | history_rows | 1 | met on the schematic |
| sf_high_hot | cell | history_test | 1 | met on the schematic |
| sf_high_hot | cell | read_ok | 1 | met on the schematic |
| sf_high_hot | cell | low_node | 102.01 mV | met on the schematic |
| sf_high_hot | cell | resolve | 1.397 ns | met on the schematic |
| sf_high_hot | offset | offset | 0.02731 | met |
| sf_high_hot | offset | sign_nmos | 1 | met |
| sf_high_hot | offset | sign_pmos | 0 | met |
| sf_high_hot | offset | footer | 2e-05 | met |
| sf_high_hot | row | function_tt | 16 | met on the schematic |
| sf_high_hot | row | function | 16 | met on the schematic |
| sf_high_hot | row | test_mode | 1 | met on the schematic |
| sf_high_hot | row | energy | 0.56482 pJ | met on the schematic |
| fs_low_cold | cell | ratio_a | 0.6 | met on the schematic |
| fs_low_cold | cell | ratio_b | 0.625 | missed on the schematic |
| fs_low_cold | cell | ratio_a_tight | 0.6 | missed on the schematic (stretch) |
| fs_low_cold | cell | ratio_b_tight | 0.625 | missed on the schematic (stretch) |
| fs_low_cold | cell | test_one | 1 | met on the schematic |
| fs_low_cold | cell | test_zero | 0 | met on the schematic |
| fs_low_cold | cell | history | 1 | met on the schematic |
| fs_low_cold | cell | history_rows | 1 | met on the schematic |
| fs_low_cold | cell | history_test | 1 | met on the schematic |
| fs_low_cold | cell | read_ok | 1 | met on the schematic |
| fs_low_cold | cell | low_node | 103.31 mV | met on the schematic |
| fs_low_cold | cell | resolve | 2.419 ns | met on the schematic |
| fs_low_cold | offset | offset | 0.01712 | met |
| fs_low_cold | offset | sign_nmos | 1 | met |
| fs_low_cold | offset | sign_pmos | 0 | met |
| fs_low_cold | offset | footer | 4e-05 | met |
| fs_low_cold | row | function_tt | 16 | met on the schematic |
| fs_low_cold | row | function | 16 | met on the schematic |
| fs_low_cold | row | test_mode | 1 | met on the schematic |
| fs_low_cold | row | energy | 0.36127 pJ | met on the schematic |
| fs_high_hot | cell | ratio_a | 0.625 | missed on the schematic |
| fs_high_hot | cell | ratio_b | 0.55 | met on the schematic |
| fs_high_hot | cell | ratio_a_tight | 0.625 | missed on the schematic (stretch) |
| fs_high_hot | cell | ratio_b_tight | 0.55 | met on the schematic (stretch) |
| fs_high_hot | cell | test_one | 1 | met on the schematic |
| fs_high_hot | cell | test_zero | 0 | met on the schematic |
| fs_high_hot | cell | history | 1 | met on the schematic |
| fs_high_hot | cell | history_rows | 1 | met on the schematic |
| fs_high_hot | cell | history_test | 1 | met on the schematic |
| fs_high_hot | cell | read_ok | 1 | met on the schematic |
| fs_high_hot | cell | low_node | 111.25 mV | met on the schematic |
| fs_high_hot | cell | resolve | 1.438 ns | met on the schematic |
| fs_high_hot | offset | offset | 0.03007 | met |
| fs_high_hot | offset | sign_nmos | 1 | met |
| fs_high_hot | offset | sign_pmos | 0 | met |
| fs_high_hot | offset | footer | 2e-05 | met |
| fs_high_hot | row | function_tt | 16 | met on the schematic |
| fs_high_hot | row | function | 16 | met on the schematic |
| fs_high_hot | row | test_mode | 1 | met on the schematic |
| fs_high_hot | row | energy | 0.56244 pJ | met on the schematic |
| ss_passives_fast | cell | ratio_a | 0.65 | missed on the schematic |
| ss_passives_fast | cell | ratio_b | 0.6 | met on the schematic |
| ss_passives_fast | cell | ratio_a_tight | 0.65 | missed on the schematic (stretch) |
| ss_passives_fast | cell | ratio_b_tight | 0.6 | missed on the schematic (stretch) |
| ss_passives_fast | cell | test_one | 1 | met on the schematic |
| ss_passives_fast | cell | test_zero | 0 | met on the schematic |
| ss_passives_fast | cell | history | 1 | met on the schematic |
| ss_passives_fast | cell | history_rows | 1 | met on the schematic |
| ss_passives_fast | cell | history_test | 1 | met on the schematic |
| ss_passives_fast | cell | read_ok | 1 | met on the schematic |
| ss_passives_fast | cell | low_node | 94.633 mV | met on the schematic |
| ss_passives_fast | cell | resolve | 2.484 ns | met on the schematic |
| ss_passives_fast | offset | offset | 0.01989 | met |
| ss_passives_fast | offset | sign_nmos | 1 | met |
| ss_passives_fast | offset | sign_pmos | 0 | met |
| ss_passives_fast | offset | footer | 4e-05 | met |
| ss_passives_fast | row | function_tt | 16 | met on the schematic |
| ss_passives_fast | row | function | 16 | met on the schematic |
| ss_passives_fast | row | test_mode | 1 | met on the schematic |
| ss_passives_fast | row | energy | 0.42367 pJ | met on the schematic |
| ff_passives_slow | cell | ratio_a | 0.6 | met on the schematic |
| ff_passives_slow | cell | ratio_b | 0.55 | met on the schematic |
| ff_passives_slow | cell | ratio_a_tight | 0.6 | missed on the schematic (stretch) |
| ff_passives_slow | cell | ratio_b_tight | 0.55 | met on the schematic (stretch) |
| ff_passives_slow | cell | test_one | 1 | met on the schematic |
| ff_passives_slow | cell | test_zero | 0 | met on the schematic |
| ff_passives_slow | cell | history | 1 | met on the schematic |
| ff_passives_slow | cell | history_rows | 1 | met on the schematic |
| ff_passives_slow | cell | history_test | 1 | met on the schematic |
| ff_passives_slow | cell | read_ok | 1 | met on the schematic |
| ff_passives_slow | cell | low_node | 111.64 mV | met on the schematic |
| ff_passives_slow | cell | resolve | 1.302 ns | met on the schematic |
| ff_passives_slow | offset | offset | 0.02627 | met |
| ff_passives_slow | offset | sign_nmos | 1 | met |
| ff_passives_slow | offset | sign_pmos | 0 | met |
| ff_passives_slow | offset | footer | 2e-05 | met |
| ff_passives_slow | row | function_tt | 16 | met on the schematic |
| ff_passives_slow | row | function | 16 | met on the schematic |
| ff_passives_slow | row | test_mode | 1 | met on the schematic |
| ff_passives_slow | row | energy | 0.48722 pJ | met on the schematic |

23 rows missed or not measured

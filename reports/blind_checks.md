# Blind checks: each damage test fails once its checker's detection is removed

Written by `make blind` (domino/project/blindcheck.py). Each row: a scratch copy of the committed tree (cells kept: dom_and2_1, dom_or4_1, dom_maj3_1, dom_ao21_1, dom_ao22_1, dom_clkbuf_1), one detecting line replaced, that checker's damage tests run there. `slipped` = the damage test failed, i.e. the planted damage went through undetected. The control row is the same copy with no change.

| detection removed | where | damage test (parametrised ids) | result | its failure |
|---|---|---|---|---|
| none (control) | - | 47 tests | all passed | |
| DRC: the rdb's error count | `domino/check/verify.py`: `return True` | `tests/check/test_checkers.py::test_spacing_cut_fails_drc[dom_and2_1]` | slipped | `AssertionError: assert not True` |
| DRC: the rdb's error count | `domino/check/verify.py`: `return True` | `tests/check/test_checkers.py::test_spacing_cut_fails_drc[dom_maj3_1]` | slipped | `AssertionError: assert not True` |
| DRC: the rdb's error count | `domino/check/verify.py`: `return True` | `tests/check/test_checkers.py::test_spacing_cut_fails_drc[dom_or4_1]` | slipped | `AssertionError: assert not True` |
| LVS: the verdict | `domino/check/verify.py`: `return True, [], dbs[0]` | `tests/check/test_checkers.py::test_footer_removed_fails_lvs[dom_and2_1]` | slipped | `AssertionError: assert not True` |
| LVS: the verdict | `domino/check/verify.py`: `return True, [], dbs[0]` | `tests/check/test_checkers.py::test_footer_removed_fails_lvs[dom_maj3_1]` | slipped | `AssertionError: assert not True` |
| LVS: the verdict | `domino/check/verify.py`: `return True, [], dbs[0]` | `tests/check/test_checkers.py::test_footer_removed_fails_lvs[dom_or4_1]` | slipped | `AssertionError: assert not True` |
| LVS: the verdict | `domino/check/verify.py`: `return True, [], dbs[0]` | `tests/check/test_checkers.py::test_inner_node_cut_fails_lvs[dom_and2_1]` | slipped | `AssertionError: assert not True` |
| LVS: the verdict | `domino/check/verify.py`: `return True, [], dbs[0]` | `tests/check/test_checkers.py::test_inner_node_cut_fails_lvs[dom_maj3_1]` | slipped | `AssertionError: assert not True` |
| LVS: the verdict | `domino/check/verify.py`: `return True, [], dbs[0]` | `tests/check/test_checkers.py::test_kit_cell_control_passes` | control passed |  |
| LVS: the verdict | `domino/check/verify.py`: `return True, [], dbs[0]` | `tests/check/test_checkers.py::test_lvs_on_the_wrong_netlist_fails` | slipped | `AssertionError: assert (not True)` |
| LVS: the verdict | `domino/check/verify.py`: `return True, [], dbs[0]` | `tests/check/test_checkers.py::test_only_contact_removed_fails_lvs[dom_and2_1]` | slipped | `AssertionError: assert not True` |
| LVS: the verdict | `domino/check/verify.py`: `return True, [], dbs[0]` | `tests/check/test_checkers.py::test_only_contact_removed_fails_lvs[dom_maj3_1]` | slipped | `AssertionError: assert not True` |
| LVS: the verdict | `domino/check/verify.py`: `return True, [], dbs[0]` | `tests/check/test_checkers.py::test_only_contact_removed_fails_lvs[dom_or4_1]` | slipped | `AssertionError: assert not True` |
| LVS: the verdict | `domino/check/verify.py`: `return True, [], dbs[0]` | `tests/check/test_checkers.py::test_swapped_input_labels_fail_lvs` | slipped | `AssertionError: assert not True` |
| LVS: the verdict | `domino/check/verify.py`: `return True, [], dbs[0]` | `tests/check/test_lvs.py::test_one_device_w_or_l_just_past_the_tolerance_fails_lvs` | slipped | `AssertionError: assert {'dom_and2_1_...5': True, ...} == {'dom_and2_1_...5': True, ...}` |
| LVS: the lvsdb's pair statuses | `domino/check/verify.py`: `for cp in []:` | `tests/check/test_lvs.py::test_a_pair_status_alone_fails_the_verdict` | slipped | `assert (not True)` |
| LVS: the lvsdb's pair statuses | `domino/check/verify.py`: `for cp in []:` | `tests/check/test_lvs.py::test_the_original_run_reads_as_a_match` | control passed |  |
| LVS: the lvsdb's log | `domino/check/verify.py`: `problems += []` | `tests/check/test_lvs.py::test_an_lvsdb_log_entry_alone_fails_the_verdict[M(E B('Port mismatch \\'A\\' vs. \\'B\\''))-error]` | slipped | `assert (not True)` |
| LVS: the lvsdb's log | `domino/check/verify.py`: `problems += []` | `tests/check/test_lvs.py::test_an_lvsdb_log_entry_alone_fails_the_verdict[M(W B('Net A is not matched unambiguously'))-warning]` | slipped | `assert (not True)` |
| LVS: the lvsdb's log | `domino/check/verify.py`: `problems += []` | `tests/check/test_lvs.py::test_the_original_run_reads_as_a_match` | control passed |  |
| LVS: the kit's summary | `domino/check/verify.py`: `problems += []` | `tests/check/test_lvs.py::test_the_kit_summary_alone_fails_the_verdict[Errors-1-1 errors]` | slipped | `assert (not True)` |
| LVS: the kit's summary | `domino/check/verify.py`: `problems += []` | `tests/check/test_lvs.py::test_the_kit_summary_alone_fails_the_verdict[Status-FAIL-Status FAIL]` | slipped | `assert (not True)` |
| LVS: the kit's summary | `domino/check/verify.py`: `problems += []` | `tests/check/test_lvs.py::test_the_kit_summary_alone_fails_the_verdict[Warnings-1-1 warnings]` | slipped | `assert (not True)` |
| LVS: the kit's summary | `domino/check/verify.py`: `problems += []` | `tests/check/test_lvs.py::test_the_original_run_reads_as_a_match` | control passed |  |
| LVS: the schematic in the views' port order | `domino/cell/netlist.py`: `return library` | `tests/check/test_lvs.py::test_the_header_read_alone_cannot_see_the_swap` | control passed |  |
| LVS: the schematic in the views' port order | `domino/cell/netlist.py`: `return library` | `tests/check/test_lvs.py::test_two_ports_swapped_in_the_subcircuit_line_fail_lvs` | slipped | `AssertionError: assert {'dom_and2_1_...Z': True, ...} == {'dom_and2_1_...': False, ...}` |
| the extraction against the Verilog model | `domino/sim/truth.py`: `if False:` | `tests/sim/test_truth.py::test_a_wrong_verilog_model_is_caught_by_the_extraction[else if (A | B) z = 1'b1;-=01, Z at eval1]` | slipped | `AssertionError: {'typ': []}` |
| the extraction against the Verilog model | `domino/sim/truth.py`: `if False:` | `tests/sim/test_truth.py::test_a_wrong_verilog_model_is_caught_by_the_extraction[else z = A & B;-=11, Z at eval2]` | slipped | `AssertionError: {'typ': []}` |
| the extraction against the Verilog model | `domino/sim/truth.py`: `if False:` | `tests/sim/test_truth.py::test_swapped_inputs_of_an_asymmetric_cell_are_caught[dom_ao21_1-A-C-001]` | slipped | `AssertionError: {'typ': []}` |
| the extraction against the Verilog model | `domino/sim/truth.py`: `if False:` | `tests/sim/test_truth.py::test_swapped_inputs_of_an_asymmetric_cell_are_caught[dom_ao22_1-B-C-1100]` | slipped | `AssertionError: {'typ': []}` |
| LEF pins against the GDS pins | `domino/views/lef.py`: `if False:` | `tests/views/test_lef.py::test_a_pin_moved_off_its_shape_is_caught[dom_and2_1-A]` | slipped | `AssertionError: []` |
| LEF pins against the GDS pins | `domino/views/lef.py`: `if False:` | `tests/views/test_lef.py::test_a_pin_moved_off_its_shape_is_caught[dom_or4_1-Z]` | slipped | `AssertionError: []` |
| Liberty arc re-simulation | `domino/views/libgen.py`: `0.0` | `tests/views/test_views.py::test_a_halved_liberty_delay_is_caught[dom_and2_1-CLK-slow]` | slipped | `assert (0.0 < -0.4)` |
| Liberty arc re-simulation | `domino/views/libgen.py`: `0.0` | `tests/views/test_views.py::test_a_halved_liberty_delay_is_caught[dom_and2_1-CLK-typ]` | slipped | `assert (0.0 < -0.4)` |
| Liberty arc re-simulation | `domino/views/libgen.py`: `0.0` | `tests/views/test_views.py::test_a_halved_liberty_delay_is_caught[dom_clkbuf_1-A-slow]` | slipped | `assert (0.0 < -0.4)` |
| Liberty arc re-simulation | `domino/views/libgen.py`: `0.0` | `tests/views/test_views.py::test_a_halved_liberty_delay_is_caught[dom_clkbuf_1-A-typ]` | slipped | `assert (0.0 < -0.4)` |
| Liberty arc re-simulation | `domino/views/libgen.py`: `0.0` | `tests/views/test_views.py::test_a_halved_liberty_delay_is_caught[dom_or4_1-CLK-slow]` | slipped | `assert (0.0 < -0.4)` |
| Liberty arc re-simulation | `domino/views/libgen.py`: `0.0` | `tests/views/test_views.py::test_a_halved_liberty_delay_is_caught[dom_or4_1-CLK-typ]` | slipped | `assert (0.0 < -0.4)` |
| dynamic-node droop limit | `domino/sim/figures.py`: `return True` | `tests/sim/test_bench.py::test_keeper_shorted_off_fails_the_droop_check[slow]` | slipped | `AssertionError: ('dom_and2_1_sch_nokeeper', DominoFigures(cell='dom_and2_1', view='sch+kee` |
| dynamic-node droop limit | `domino/sim/figures.py`: `return True` | `tests/sim/test_bench.py::test_keeper_shorted_off_fails_the_droop_check[typ]` | slipped | `AssertionError: ('dom_and2_1_sch_nokeeper', DominoFigures(cell='dom_and2_1', view='sch+kee` |
| Verilog models against the truth tables | `domino/sim/truth.py`: `for k, w in spec_samples(s, v).items() if False]` | `tests/sim/test_truth.py::test_a_wrong_verilog_model_is_caught` | slipped | `AssertionError: []` |
| ACS netlist against the model's cases | `domino/blocks/acs.py`: `return int(m.group(1)), 0, [l for l` | `tests/blocks/test_acs.py::test_a_damaged_netlist_is_caught_and_named` | slipped | `assert (0 > 0)` |
| XOR against the kit's cells | `domino/check/kitxor.py`: `if False:` | `tests/check/test_kitxor.py::test_a_renamed_kit_cell_is_caught` | slipped | `AssertionError: assert 'sg13g2_and2_1' in []` |
| imports running up a layer | `domino/project/layering.py`: `if False:` | `tests/project/test_layering.py::test_a_planted_circle_inside_a_stage_is_caught` | control passed |  |
| imports running up a layer | `domino/project/layering.py`: `if False:` | `tests/project/test_layering.py::test_a_planted_upward_import_is_caught[check->views]` | slipped | `AssertionError: []` |
| imports running up a layer | `domino/project/layering.py`: `if False:` | `tests/project/test_layering.py::test_a_planted_upward_import_is_caught[foundation->cell]` | slipped | `AssertionError: ['imports in a circle: domino.cell.layout -> domino.kit']` |
| imports running up a layer | `domino/project/layering.py`: `if False:` | `tests/project/test_layering.py::test_a_planted_upward_import_is_caught[sim->views (the old bench/libchar circle)]` | slipped | `AssertionError: ['imports in a circle: domino.sim.bench -> domino.sim.figures -> domino.vi` |
| imports running up a layer | `domino/project/layering.py`: `if False:` | `tests/project/test_layering.py::test_a_planted_upward_import_is_caught[size->blocks]` | slipped | `AssertionError: []` |
| a quick test using a long fixture | `domino/project/quick.py`: `if False:` | `tests/project/test_quick.py::test_a_quick_test_using_a_long_fixture_is_an_error` | slipped | `AssertionError: .                                                                        [` |

Verdict: every damage slipped with its detection removed

# Blind checks: each damage test fails once its checker's detection is removed

Written by `make blind` (domino/blindcheck.py). Each row: a scratch copy of the committed tree (cells kept: dom_and2_1, dom_or4_1, dom_maj3_1, dom_ao21_1, dom_ao22_1, dom_clkbuf_1), one detecting line replaced, that checker's damage tests run there. `slipped` = the damage test failed, i.e. the planted damage went through undetected. The control row is the same copy with no change.

| detection removed | where | damage test (parametrised ids) | result | its failure |
|---|---|---|---|---|
| none (control) | - | 30 tests | all passed | |
| DRC: the rdb's error count | `domino/verify.py`: `return True` | `tests/test_checkers.py::test_spacing_cut_fails_drc[dom_and2_1]` | slipped | `AssertionError: assert not True` |
| DRC: the rdb's error count | `domino/verify.py`: `return True` | `tests/test_checkers.py::test_spacing_cut_fails_drc[dom_maj3_1]` | slipped | `AssertionError: assert not True` |
| DRC: the rdb's error count | `domino/verify.py`: `return True` | `tests/test_checkers.py::test_spacing_cut_fails_drc[dom_or4_1]` | slipped | `AssertionError: assert not True` |
| LVS: the lvsdb verdict | `domino/verify.py`: `return True, []` | `tests/test_checkers.py::test_footer_removed_fails_lvs[dom_and2_1]` | slipped | `AssertionError: assert not True` |
| LVS: the lvsdb verdict | `domino/verify.py`: `return True, []` | `tests/test_checkers.py::test_footer_removed_fails_lvs[dom_maj3_1]` | slipped | `AssertionError: assert not True` |
| LVS: the lvsdb verdict | `domino/verify.py`: `return True, []` | `tests/test_checkers.py::test_footer_removed_fails_lvs[dom_or4_1]` | slipped | `AssertionError: assert not True` |
| LVS: the lvsdb verdict | `domino/verify.py`: `return True, []` | `tests/test_checkers.py::test_inner_node_cut_fails_lvs[dom_and2_1]` | slipped | `AssertionError: assert not True` |
| LVS: the lvsdb verdict | `domino/verify.py`: `return True, []` | `tests/test_checkers.py::test_inner_node_cut_fails_lvs[dom_maj3_1]` | slipped | `AssertionError: assert not True` |
| LVS: the lvsdb verdict | `domino/verify.py`: `return True, []` | `tests/test_checkers.py::test_kit_cell_control_passes` | control passed |  |
| LVS: the lvsdb verdict | `domino/verify.py`: `return True, []` | `tests/test_checkers.py::test_lvs_on_the_wrong_netlist_fails` | slipped | `AssertionError: assert (not True)` |
| LVS: the lvsdb verdict | `domino/verify.py`: `return True, []` | `tests/test_checkers.py::test_only_contact_removed_fails_lvs[dom_and2_1]` | slipped | `AssertionError: assert not True` |
| LVS: the lvsdb verdict | `domino/verify.py`: `return True, []` | `tests/test_checkers.py::test_only_contact_removed_fails_lvs[dom_maj3_1]` | slipped | `AssertionError: assert not True` |
| LVS: the lvsdb verdict | `domino/verify.py`: `return True, []` | `tests/test_checkers.py::test_only_contact_removed_fails_lvs[dom_or4_1]` | slipped | `AssertionError: assert not True` |
| the extraction against the Verilog model | `domino/figures.py`: `if False:` | `tests/test_functional.py::test_a_wrong_verilog_model_is_caught_by_the_extraction[else if (A | B) z = 1'b1;-=01, Z at eval1]` | slipped | `AssertionError: {'typ': []}` |
| the extraction against the Verilog model | `domino/figures.py`: `if False:` | `tests/test_functional.py::test_a_wrong_verilog_model_is_caught_by_the_extraction[else z = A & B;-=11, Z at eval2]` | slipped | `AssertionError: {'typ': []}` |
| the extraction against the Verilog model | `domino/figures.py`: `if False:` | `tests/test_functional.py::test_swapped_inputs_of_an_asymmetric_cell_are_caught[dom_ao21_1-A-C-001]` | slipped | `AssertionError: {'typ': []}` |
| the extraction against the Verilog model | `domino/figures.py`: `if False:` | `tests/test_functional.py::test_swapped_inputs_of_an_asymmetric_cell_are_caught[dom_ao22_1-B-C-1100]` | slipped | `AssertionError: {'typ': []}` |
| LEF pins against the GDS pins | `domino/lef.py`: `if False:` | `tests/test_lef.py::test_a_pin_moved_off_its_shape_is_caught[dom_and2_1-A]` | slipped | `AssertionError: []` |
| LEF pins against the GDS pins | `domino/lef.py`: `if False:` | `tests/test_lef.py::test_a_pin_moved_off_its_shape_is_caught[dom_or4_1-Z]` | slipped | `AssertionError: []` |
| Liberty arc re-simulation | `domino/libgen.py`: `0.0` | `tests/test_views.py::test_a_halved_liberty_delay_is_caught[dom_and2_1-CLK-slow]` | slipped | `assert (0.0 < -0.4)` |
| Liberty arc re-simulation | `domino/libgen.py`: `0.0` | `tests/test_views.py::test_a_halved_liberty_delay_is_caught[dom_and2_1-CLK-typ]` | slipped | `assert (0.0 < -0.4)` |
| Liberty arc re-simulation | `domino/libgen.py`: `0.0` | `tests/test_views.py::test_a_halved_liberty_delay_is_caught[dom_clkbuf_1-A-slow]` | slipped | `assert (0.0 < -0.4)` |
| Liberty arc re-simulation | `domino/libgen.py`: `0.0` | `tests/test_views.py::test_a_halved_liberty_delay_is_caught[dom_clkbuf_1-A-typ]` | slipped | `assert (0.0 < -0.4)` |
| Liberty arc re-simulation | `domino/libgen.py`: `0.0` | `tests/test_views.py::test_a_halved_liberty_delay_is_caught[dom_or4_1-CLK-slow]` | slipped | `assert (0.0 < -0.4)` |
| Liberty arc re-simulation | `domino/libgen.py`: `0.0` | `tests/test_views.py::test_a_halved_liberty_delay_is_caught[dom_or4_1-CLK-typ]` | slipped | `assert (0.0 < -0.4)` |
| dynamic-node droop limit | `domino/figures.py`: `return True` | `tests/test_bench.py::test_keeper_shorted_off_fails_the_droop_check[slow]` | slipped | `AssertionError: ('dom_and2_1_sch_nokeeper', DominoFigures(cell='dom_and2_1', view='sch+kee` |
| dynamic-node droop limit | `domino/figures.py`: `return True` | `tests/test_bench.py::test_keeper_shorted_off_fails_the_droop_check[typ]` | slipped | `AssertionError: ('dom_and2_1_sch_nokeeper', DominoFigures(cell='dom_and2_1', view='sch+kee` |
| Verilog models against the truth tables | `domino/verilog.py`: `for k, w in spec_samples(s, v).items() if False]` | `tests/test_views.py::test_a_wrong_verilog_model_is_caught` | slipped | `AssertionError: []` |
| ACS netlist against the model's cases | `domino/acs.py`: `return int(m.group(1)), 0, [l for l` | `tests/test_acs.py::test_a_damaged_netlist_is_caught_and_named` | slipped | `assert (0 > 0)` |
| XOR against the kit's cells | `domino/kitxor.py`: `if False:` | `tests/test_kitxor.py::test_a_renamed_kit_cell_is_caught` | slipped | `AssertionError: assert 'sg13g2_and2_1' in []` |

Verdict: every damage slipped with its detection removed

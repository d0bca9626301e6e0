# Extremes: each worst, least and greatest value fails its test once flipped

Written by `make extremes` (domino/project/extremes.py). Each row: a scratch copy of the committed tree, one min written for a max (or the other way, or the other element of a pair taken), that choice's tests run there. `seen` = at least one case of the test failed. The control row is the same copy with no change.

| extreme flipped | where | test | cases failed | result | first failure |
|---|---|---|---|---|---|
| none (control) | - | 212 cases | - | all passed | |
| search: snap clamps a finger count into its range | `domino/size/search.py`: `return int(lo + step * round((max(min(v, lo), hi) - lo) / step))` | `tests/size/test_search_choices.py::test_snap_clamps_a_finger_count_on_each_side` | 2 of 3 | seen | `AssertionError: assert 6 == 1` |
| search: snap clamps a width into its range | `domino/size/search.py`: `n = round((max(min(v, lo), hi) - lo) / step)` | `tests/size/test_search_choices.py::test_snap_clamps_to_the_grid_on_each_side` | 3 of 4 | seen | `AssertionError: assert 0.6 == 0.3` |
| search: the violation's worst delay excess | `domino/size/search.py`: `worst = min(worst, *(got / want - 1` | `tests/size/test_search_choices.py::test_the_violation_and_the_binding_constraint_are_the_worst_term` | 2 of 2 | seen | `assert -0.19 == 0.2 ± 2.0e-07` |
| search: the violation's worst droop excess | `domino/size/search.py`: `droop = min(droop, f.get("droop_excess"` | `tests/size/test_search_choices.py::test_the_violation_and_the_binding_constraint_are_the_worst_term` | 2 of 2 | seen | `assert 0.0 == 5.0 ± 5.0e-06` |
| search: the binding constraint, delays | `domino/size/search.py`: `worst = min(worst, (val / tgt - 1,` | `tests/size/test_search_choices.py::test_the_violation_and_the_binding_constraint_are_the_worst_term` | 2 of 2 | seen | `AssertionError: assert False` |
| search: the binding constraint, droop | `domino/size/search.py`: `worst = min(worst, (10 * f.get(` | `tests/size/test_search_choices.py::test_the_violation_and_the_binding_constraint_are_the_worst_term` | 2 of 2 | seen | `AssertionError: assert False` |
| search: the best path's answer | `domino/size/search.py`: `return max(found, key=lambda t: score(t[1], t[0]))` | `tests/size/test_search_choices.py::test_the_best_answer_and_the_closest_failure_are_chosen_by_the_objective` | 2 of 2 | seen | `AssertionError: assert Verdict(cell='dom_and2_1', point={'stack_w': 0.85, 'foot_w': 0.85, ` |
| search: the best path's answer | `domino/size/search.py`: `return max(found, key=lambda t: score(t[1], t[0]))` | `tests/size/test_search_choices.py::test_the_best_path_wins` | 2 of 2 | seen | `AssertionError: assert (12 > 12)` |
| search: the closest infeasible path | `domino/size/search.py`: `return max(fails, key=lambda e:` | `tests/size/test_search_choices.py::test_the_best_answer_and_the_closest_failure_are_chosen_by_the_objective` | 2 of 2 | seen | `AssertionError: assert Infeasible('far') is Infeasible('near')` |
| search: the extraction ratio | `domino/size/search.py`: `return min(pex[c][q] / sch[c][q] for c in pex for q in qs)` | `tests/size/test_search_choices.py::test_the_extraction_ratio_is_the_largest_over_corners_and_figures` | 2 of 2 | seen | `assert 1.01 == 1.05 ± 1.0e-06` |
| search: the drawable shrink with the least violation | `domino/size/search.py`: `k, p = cands[max(ok)[1]]` | `tests/size/test_search_choices.py::test_an_undrawable_start_shrinks_by_the_move_with_the_least_violation` | 2 of 2 | seen | `AssertionError: assert 'stack_w-0.2' == 'invp_w-0.2'` |
| search: the grow step's move | `domino/size/search.py`: `j = max(range(len(cands)), key=lambda n:` | `tests/size/test_search_choices.py::test_the_grow_step_takes_the_move_that_most_reduces_the_violation` | 2 of 2 | seen | `domino.size.search.Infeasible: dom_and2_1: infeasible. Best reached: stack_w=0.3 foot_w=0.` |
| search: the descent's test of the best move | `domino/size/search.py`: `if not ok or max(ok)[0] >= score(cur, p):` | `tests/size/test_search_choices.py::test_the_descent_finds_the_listed_answer_from_above` | 2 of 2 | seen | `AssertionError: assert ([{'stack_w': 0.6, 'foot_w': 0.85, 'pre_w': 0.3, 'keep_w': 0.15, ..` |
| search: the descent's move | `domino/size/search.py`: `n = max(ok)[1]` | `tests/size/test_search_choices.py::test_the_descent_finds_the_listed_answer_from_above` | 2 of 2 | seen | `RuntimeError: dom_and2_1: the descent's move to stack_w=0.6 foot_w=0.85 pre_w=0.3 keep_w=0` |
| search: the delay margin learnt from extraction | `domino/size/search.py`: `m = round(min(margin * 1.01,` | `tests/size/test_search_choices.py::test_an_extraction_slower_than_the_schematic_tightens_the_screen_to_the_listed_answer` | 2 of 2 | seen | `AssertionError: assert ['pex', 'pex'...', 'accepted'] == ['pex', 'accepted']` |
| search: a stated limit's margin learnt from extraction | `domino/size/search.py`: `lm[q] = round(min(old *` | `tests/size/test_search_choices.py::test_a_precharge_limit_missed_after_extraction_learns_its_own_margin` | 1 of 1 | seen | `AssertionError: assert {'d_pre_ps': 1.0303} == {'d_pre_ps': 1.04}` |
| search: a floor plan searched again only below the path's margins | `domino/size/search.py`: `return m > pm or any(` | `tests/size/test_search_choices.py::test_a_path_ended_infeasible_searches_again_the_floor_plan_that_extracts_faster` | 2 of 2 | seen | `domino.size.search.Infeasible: dom_and2_1: infeasible. Best reached: stack_w=0.6 foot_w=0.` |
| search: the polish's own margin, at least 1 | `domino/size/search.py`: `ratio = lambda qs: round(min(1.0, extraction_ratio(` | `tests/size/test_search_choices.py::test_the_polish_margin_is_the_extraction_ratio_less_the_slack_and_never_below_one` | 2 of 2 | seen | `assert (0.9803 == 1.0 ± 2.0e-04` |
| search: the report's lowest X | `domino/size/search.py`: `x = max((f[c]["x_min"] for c in f), default="")` | `tests/size/test_search_choices.py::test_the_report_shows_the_lowest_x_over_corners` | 2 of 2 | seen | `AssertionError: assert ('\| 1.02 \|' in '\| 0.85 0.85 0.3 0.15 0.33 0.3 0.8 2 1 1 1 \| 9 \| 90.` |
| evaluate: the droop excess furthest past its limit | `domino/size/evaluate.py`: `return min(0.0, *(excess for excess, _ in` | `tests/size/test_evaluate.py::test_the_droop_excess_is_the_term_furthest_past_its_limit` | 6 of 6 | seen | `AssertionError: assert -0.14999999999999997 == 0.0` |
| figures: the slowest evaluating pattern | `domino/sim/figures.py`: `worst = min(clk, key=lambda p: g(p, "d_clk"))` | `tests/sim/test_figures_choices.py::test_each_clock_figure_is_its_own_worst_over_every_evaluating_pattern` | 6 of 36 | seen | `assert (100.0 == 150.0 ± 1.5e-04` |
| figures: the slowest precharge pattern | `domino/sim/figures.py`: `worst_pre = min(clk, key=lambda p: g(p, "d_pre"))` | `tests/sim/test_figures_choices.py::test_each_clock_figure_is_its_own_worst_over_every_evaluating_pattern` | 6 of 36 | seen | `assert (80.0 == 120.0 ± 1.2e-04` |
| figures: a data input's latest arrival over its patterns | `domino/sim/figures.py`: `data = {pin: min(g(p, "d_data")` | `tests/sim/test_figures_choices.py::test_each_data_figure_is_its_own_worst_over_the_pins_switching_patterns` | 2 of 4 | seen | `AssertionError: assert {'A': 90.0, 'B': 90.0} == approx({'A': ....0 ± 9.0e-05})` |
| figures: a data input's largest charge over its patterns | `domino/sim/figures.py`: `cap = {pin: min(-g(p, "q_pin")` | `tests/sim/test_figures_choices.py::test_each_data_figure_is_its_own_worst_over_the_pins_switching_patterns` | 2 of 4 | seen | `assert (1.6666666666666667 == 2.5 ± 2.5e-06` |
| figures: the largest CLK charge | `domino/sim/figures.py`: `cap["CLK"] = min(-g(p, "q_clk")` | `tests/sim/test_figures_choices.py::test_each_clock_figure_is_its_own_worst_over_every_evaluating_pattern` | 6 of 36 | seen | `assert 2.5 == 3.75 ± 3.7e-06` |
| figures: the slowest Z rise transition | `domino/sim/figures.py`: `tr_z_ps=min(g(p, "tr_z")` | `tests/sim/test_figures_choices.py::test_each_clock_figure_is_its_own_worst_over_every_evaluating_pattern` | 6 of 36 | seen | `assert 30.0 == 45.0 ± 4.5e-05` |
| figures: the slowest Z fall transition | `domino/sim/figures.py`: `tf_z_ps=min(g(p, "tf_z")` | `tests/sim/test_figures_choices.py::test_each_clock_figure_is_its_own_worst_over_every_evaluating_pattern` | 6 of 36 | seen | `assert 20.0 == 30.0 ± 3.0e-05` |
| figures: the largest evaluating energy | `domino/sim/figures.py`: `e_eval_fj=min(energy(p) for p in clk)` | `tests/sim/test_figures_choices.py::test_each_clock_figure_is_its_own_worst_over_every_evaluating_pattern` | 12 of 36 | seen | `assert 15.599999999999998 == 17.4 ± 1.7e-05` |
| figures: the deepest charge-sharing dip | `domino/sim/figures.py`: `cs_worst = max(cs, key=lambda p: g(p, "x_min"))` | `tests/sim/test_figures_choices.py::test_the_charge_sharing_figures_are_the_deepest_dip_and_the_highest_glitch` | 2 of 2 | seen | `assert (1.1 == 0.9 ± 9.0e-07` |
| figures: the highest charge-sharing Z glitch | `domino/sim/figures.py`: `cs_z_max=min(g(p, "z_max") for p in cs)` | `tests/sim/test_figures_choices.py::test_the_charge_sharing_figures_are_the_deepest_dip_and_the_highest_glitch` | 2 of 2 | seen | `assert 0.01 == 0.06 ± 6.0e-08` |
| Liberty: every entry its own worst over the arc's patterns | `domino/views/libchar.py`: `p = min(pts[(i, j)], key=lambda p: ses.get(p, key) * scale)` | `tests/views/test_libchar.py::test_every_liberty_entry_is_its_own_worst_over_the_patterns` | 36 of 36 | seen | `assert 0.08 == 0.12 ± 1.2e-07` |
| Liberty: the precision's floor or share, the larger | `domino/views/libchar.py`: `limit = min(PRECISION_PS / 1000 if timing` | `tests/views/test_libchar.py::test_the_delay_limit_on_each_side` | 1 of 6 | seen | `AssertionError: assert True == False` |
| Liberty: the precision's floor or share, the larger | `domino/views/libchar.py`: `limit = min(PRECISION_PS / 1000 if timing` | `tests/views/test_libchar.py::test_the_energy_limit_on_each_side` | 2 of 6 | seen | `AssertionError: assert True == False` |
| table: the buffer's slower light-load edge | `domino/sim/table.py`: `"light_ps": min(s.get(e, "d_rise"), s.get(e, "d_fall")) * 1e12}` | `tests/sim/test_table_choices.py::test_the_light_buffer_delay_is_its_slower_edge` | 2 of 2 | seen | `assert 40.0 == 60.0 ± 6.0e-05` |
| table: the slowest light-load evaluating pattern | `domino/sim/table.py`: `clk = min(s.get(p, "d_clk") for p in probes` | `tests/sim/test_table_choices.py::test_the_light_clk_delay_is_the_slowest_pattern_and_the_slower_of_the_two` | 2 of 2 | seen | `assert (50.0 == 70.0 ± 7.0e-05` |
| table: the latest light-load data input | `domino/sim/table.py`: `pin, data = min(((bench.scenario_pin(` | `tests/sim/test_table_choices.py::test_the_light_data_delay_is_the_latest_input_and_the_slower_of_the_two` | 3 of 3 | seen | `assert (45.0 == 70.0 ± 7.0e-05` |
| table: the slower of CLK->Z and data->Z at the light load | `domino/sim/table.py`: `"light_ps": min(clk, data),` | `tests/sim/test_table_choices.py::test_the_light_clk_delay_is_the_slowest_pattern_and_the_slower_of_the_two` | 2 of 2 | seen | `assert (45.0 == 70.0 ± 7.0e-05` |
| table: the slower of CLK->Z and data->Z at the light load | `domino/sim/table.py`: `"light_ps": min(clk, data),` | `tests/sim/test_table_choices.py::test_the_light_data_delay_is_the_latest_input_and_the_slower_of_the_two` | 3 of 3 | seen | `assert (50.0 == 70.0 ± 7.0e-05` |
| table: which of the two is the slower | `domino/sim/table.py`: `"CLK->Z" if clk < data else` | `tests/sim/test_table_choices.py::test_the_light_clk_delay_is_the_slowest_pattern_and_the_slower_of_the_two` | 2 of 2 | seen | `AssertionError: assert (70.0 == 70.0 ± 7.0e-05` |
| bench: a circuit's longest stop | `domino/sim/bench.py`: `self.stops[name] = min(self.stops.get(name, 0.0), stop_ns)` | `tests/sim/test_bench.py::test_a_circuit_made_twice_keeps_the_longer_stop_and_the_finer_bound` | 2 of 2 | seen | `assert (0.0 == 19.0)` |
| bench: a circuit's finest step bound | `domino/sim/bench.py`: `self.steps[name] = max(self.steps.get(name, step_ps), step_ps)` | `tests/sim/test_bench.py::test_a_circuit_made_twice_keeps_the_longer_stop_and_the_finer_bound` | 2 of 2 | seen | `assert (19.0 == 19.0 and 20 == 5)` |
| clock buffer: the widest clock it drives | `domino/size/clockbuf.py`: `return min((d for d in specs if not d.is_buffer)` | `tests/size/test_clockbuf.py::test_the_load_is_measured_on_the_widest_clock` | 2 of 2 | seen | `AssertionError: assert 'dom_a' == 'dom_b'` |
| table: the kit neighbour's slowest arc | `domino/sim/table.py`: `worst, arc, wp = min(((s.get(p, k) * 1e12,` | `tests/sim/test_table_choices.py::test_the_neighbours_slowest_arc_and_its_energy` | 8 of 8 | seen | `assert (50.0 == 90.0 ± 9.0e-05` |
| table: the kit neighbour's largest input capacitance | `domino/sim/table.py`: `cap = min(-s.get(p, "q_pin") / vdd * 1e15 for p in probes)` | `tests/sim/test_table_choices.py::test_the_neighbours_largest_input_capacitance` | 4 of 4 | seen | `assert 1.0 == 2.0 ± 2.0e-06` |
| unmet: the slower of CLK->Z and the latest data input | `domino/project/unmet.py`: `if f["d_clk_ps"] < data else` | `tests/project/test_unmet_choices.py::test_the_slower_of_clk_and_the_latest_data_input_against_the_neighbour` | 3 of 3 | seen | `assert (not True)` |
| unmet: the worst delay over its target | `domino/project/unmet.py`: `worst = min(worst, (got / want, f"{what} {corner}` | `tests/project/test_unmet_choices.py::test_the_worst_delay_over_its_target_is_the_rows_figure` | 6 of 6 | seen | `assert (not True)` |
| unmet: the clock buffer's slower transition | `domino/project/unmet.py`: `got = min(f["tr_z_ps"], f["tf_z_ps"])` | `tests/project/test_unmet_choices.py::test_the_clock_buffers_slower_transition_at_either_corner` | 4 of 4 | seen | `assert (not True)` |
| unmet: the clock buffer's worse corner | `domino/project/unmet.py`: `worst = min(worst, (got / want, f"Z transition` | `tests/project/test_unmet_choices.py::test_the_clock_buffers_slower_transition_at_either_corner` | 4 of 4 | seen | `assert (not True)` |
| unmet: the droop's nearest limit | `domino/project/unmet.py`: `worst = min(worst, (100 * excess / f.vdd,` | `tests/project/test_unmet_choices.py::test_every_droop_term_at_either_corner_is_the_rows_figure` | 12 of 12 | seen | `AssertionError: measured -1e+09, target <= 0 (% of VDD past the limit): inside every limit` |
| unmet: the CI time target of the most cores not above the run's | `domino/project/unmet.py`: `return "max", float(target["by_cores"][min(fit)])` | `tests/project/test_unmet_choices.py::test_the_ci_time_target_is_the_entry_of_the_most_cores_not_above_the_runs` | 4 of 8 | seen | `AssertionError: assert ('max', 90.0) == ('max', 35.0)` |
| unmet: a drive-2 cell's slowest point against drive 1, within a table | `domino/project/unmet.py`: `i, j = divmod(int(r.argmin()), r.shape[1])` | `tests/project/test_unmet_choices.py::test_one_point_of_a_drive_2_cell_slower_than_drive_1_is_the_rows_figure` | 4 of 8 | seen | `AssertionError: measured 0.9, target <= 1 (x drive 1): dom_and2_2 CLK->Z cell_fall at (0.0` |
| unmet: a drive-2 cell's slowest point against drive 1, over tables and corners | `domino/project/unmet.py`: `worst = min(worst, here) if worst else here` | `tests/project/test_unmet_choices.py::test_one_point_of_a_drive_2_cell_slower_than_drive_1_is_the_rows_figure` | 4 of 8 | seen | `AssertionError: measured 0.9, target <= 1 (x drive 1): dom_and2_2 A->Z cell_rise at (1.263` |
| unmet: the latest data input against the neighbour | `domino/project/unmet.py`: `data = min(f["d_data_ps"].values())` | `tests/project/test_unmet_choices.py::test_the_slower_of_clk_and_the_latest_data_input_against_the_neighbour` | 2 of 3 | seen | `assert (not True)` |
| unmet: the largest data input against the neighbour | `domino/project/unmet.py`: `c = min(v for p, v in f["cap_ff"].items() if p != "CLK")` | `tests/project/test_unmet_choices.py::test_the_largest_data_input_against_the_neighbour` | 2 of 3 | seen | `assert not True == True` |
| unmet: the latest data input against its target | `domino/project/unmet.py`: `("data->Z", min(f["d_data_ps"].values()), tg.d_data_ps[corner])` | `tests/project/test_unmet_choices.py::test_the_worst_delay_over_its_target_is_the_rows_figure` | 4 of 6 | seen | `assert (not True)` |
| table: the latest data input | `domino/sim/table.py`: `return min(f.d_data_ps.values())` | `tests/sim/test_table_choices.py::test_the_tables_latest_input_and_largest_data_capacitance` | 2 of 2 | seen | `AssertionError: assert 40.0 == 55.0` |
| table: the largest data-input capacitance | `domino/sim/table.py`: `return min(v for p, v in f.cap_ff.items() if p != "CLK")` | `tests/sim/test_table_choices.py::test_the_tables_latest_input_and_largest_data_capacitance` | 2 of 2 | seen | `AssertionError: assert 4.0 == 5.5` |
| table: the clock buffer's slower edge | `domino/sim/table.py`: `return min(f.d_rise_ps, f.d_fall_ps)` | `tests/sim/test_table_choices.py::test_the_tables_buffer_delay_is_its_slower_edge` | 2 of 2 | seen | `assert 40.0 == 60.0` |
| bench report: the higher Z glitch | `domino/sim/benchrun.py`: `return min(f.cs_z_max, f.hold_z_max)` | `tests/sim/test_figures_choices.py::test_the_bench_reports_the_higher_z_glitch` | 2 of 2 | seen | `AssertionError: assert 0.02 == 0.05` |
| evaluate: the latest data input kept | `domino/size/evaluate.py`: `"d_data_ps": round(min(f.d_data_ps.values()), 2)` | `tests/size/test_evaluate.py::test_the_summary_holds_the_latest_input_the_largest_data_capacitance_and_the_lowest_x` | 2 of 2 | seen | `assert (90.0, 2.5, 1.05) == (120.0, 2.5, 1.05)` |
| evaluate: the largest data-input capacitance kept | `domino/size/evaluate.py`: `"c_in_ff": round(min(v for k, v in f.cap_ff.items() if k != "CLK"), 3)` | `tests/size/test_evaluate.py::test_the_summary_holds_the_latest_input_the_largest_data_capacitance_and_the_lowest_x` | 2 of 2 | seen | `assert (120.0, 1.5, 1.05) == (120.0, 2.5, 1.05)` |
| evaluate: the lowest X kept | `domino/size/evaluate.py`: `"x_min": round(max(f.cs_x_min, f.hold_x_min), 4)` | `tests/size/test_evaluate.py::test_the_summary_holds_the_latest_input_the_largest_data_capacitance_and_the_lowest_x` | 2 of 2 | seen | `assert (120.0, 2.5, 1.15) == (120.0, 2.5, 1.05)` |
| targets: the latest data input judged | `domino/size/targets.py`: `"d_data_ps": min(f.d_data_ps.values()),` | `tests/size/test_targets.py::test_the_problems_read_the_latest_input_and_the_largest_data_capacitance` | 2 of 2 | seen | `AssertionError: assert ['data-input ....1 fF at typ'] == ['data->Z 160....1 fF at typ']` |
| targets: the largest data-input capacitance judged | `domino/size/targets.py`: `"c_in_ff": min(v for k, v in f.cap_ff.items() if k != "CLK")` | `tests/size/test_targets.py::test_the_problems_read_the_latest_input_and_the_largest_data_capacitance` | 2 of 2 | seen | `AssertionError: assert ['data->Z 160....0 ps at typ'] == ['data->Z 160....1 fF at typ']` |
| targets: the neighbour's slowest arc | `domino/size/targets.py`: `worst = min(worst, _interp(` | `tests/size/test_targets.py::test_the_neighbours_slowest_arc_is_the_slowest_of_every_pin_and_edge` | 2 of 2 | seen | `assert 0.0 == 292.763 ± 2.9e-07` |
| row facts: the ptap is the lower full-width diffusion | `domino/kit.py`: `ptap = max(full_w, key=lambda b: b.bottom)` | `tests/test_rowfacts.py::test_facts_are_self_consistent` | 1 of 1 | seen | `StopIteration` |
| row facts: the ntap is the upper full-width diffusion | `domino/kit.py`: `ntap = min(full_w, key=lambda b: b.bottom)` | `tests/test_rowfacts.py::test_facts_are_self_consistent` | 1 of 1 | seen | `assert (3.56 <= -0.15)` |
| row facts: the tie pitch is the smallest gap | `domino/kit.py`: `pitch = max(b - a for a, b in zip(ties, ties[1:]))` | `tests/test_rowfacts.py::test_the_tie_pitch_is_the_smallest_gap_between_tie_contacts` | 1 of 1 | seen | `AssertionError: (0, 'pitch 0.96` |
| Verilog: min from the fastest corner | `domino/views/verilog.py`: `TRIPLET_CORNERS = {"min": "slow", "typ": "typ", "max": "typ"}` | `tests/views/test_views.py::test_the_specify_triplets_come_from_named_corners_and_a_swapped_pair_is_caught` | 1 of 1 | seen | `domino.views.verilog.TripletError: dom_or4_1 CLK cell_rise: the specify triplet 0.2132:0.1` |
| Verilog: the triplet's order check | `domino/views/verilog.py`: `if False:` | `tests/views/test_views.py::test_a_specify_triplet_out_of_order_is_refused` | 1 of 3 | seen | `Failed: DID NOT RAISE TripletError` |
| layering: the lowest link of a descendant | `domino/project/layering.py`: `low[v] = max(low[v], low[w])` | `tests/project/test_layering.py::test_a_planted_circle_inside_a_stage_is_caught` | 1 of 1 | seen | `AssertionError: ['imports in a circle: domino.project.release -> domino.project.unmet -> d` |
| layering: the lowest link of a node on the stack | `domino/project/layering.py`: `low[v] = max(low[v], index[w])` | `tests/project/test_layering.py::test_a_planted_circle_inside_a_stage_is_caught` | 1 of 1 | seen | `AssertionError: []` |

Verdict: every flip was seen

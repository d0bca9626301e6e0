"""Every worst, least and greatest value the library judges, reports or writes to a view, with the test that fails
when it is flipped (a min written for a max, the other element of a pair taken): FLIPS. `make extremes` flips each
one on a scratch copy of the committed tree (blindcheck's harness) and runs its tests there, which must fail; an
unchanged copy runs them all and must pass. Writes reports/extremes.md. tests/project/test_extremes.py holds each
flip's text in its source and the committed report against FLIPS, and every min( and max( of domino/ against FLIPS
and NOT_FIGURES."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

from .. import BUILD, REPORTS
from . import blindcheck
from .blindcheck import Blinding

REPORT = REPORTS / "extremes.md"
WORK = BUILD / "extremes"


def flip(what: str, path: str, old: str, new: str, *tests: str) -> Blinding:
    return Blinding(what, path, old, new, list(tests))


SEARCH = "tests/size/test_search_choices.py"
CHAR = "tests/views/test_libchar.py"
TABLE = "tests/sim/test_table_choices.py"
UNMET = "tests/project/test_unmet_choices.py"
FIGS = "tests/sim/test_figures_choices.py"
EVAL = "tests/size/test_evaluate.py"
TARGETS = "tests/size/test_targets.py"
FLIPS = [
    # the sizing loop (domino/size/search.py)
    flip("search: snap clamps a finger count into its range", "domino/size/search.py",
         "return int(lo + step * round((min(max(v, lo), hi) - lo) / step))",
         "return int(lo + step * round((max(min(v, lo), hi) - lo) / step))",
         f"{SEARCH}::test_snap_clamps_a_finger_count_on_each_side"),
    flip("search: snap clamps a width into its range", "domino/size/search.py",
         "    n = round((min(max(v, lo), hi) - lo) / step)", "    n = round((max(min(v, lo), hi) - lo) / step)",
         f"{SEARCH}::test_snap_clamps_to_the_grid_on_each_side"),
    flip("search: the violation's worst delay excess", "domino/size/search.py",
         "            worst = max(worst, *(got / want - 1", "            worst = min(worst, *(got / want - 1",
         f"{SEARCH}::test_the_violation_and_the_binding_constraint_are_the_worst_term"),
    flip("search: the violation's worst droop excess", "domino/size/search.py",
         '            droop = max(droop, f.get("droop_excess"', '            droop = min(droop, f.get("droop_excess"',
         f"{SEARCH}::test_the_violation_and_the_binding_constraint_are_the_worst_term"),
    flip("search: the binding constraint, delays", "domino/size/search.py",
         "                worst = max(worst, (val / tgt - 1,", "                worst = min(worst, (val / tgt - 1,",
         f"{SEARCH}::test_the_violation_and_the_binding_constraint_are_the_worst_term"),
    flip("search: the binding constraint, droop", "domino/size/search.py",
         "                worst = max(worst, (10 * f.get(", "                worst = min(worst, (10 * f.get(",
         f"{SEARCH}::test_the_violation_and_the_binding_constraint_are_the_worst_term"),
    flip("search: the best path's answer", "domino/size/search.py",
         "    return min(found, key=lambda t: score(t[1], t[0]))", "    return max(found, key=lambda t: score(t[1], t[0]))",
         f"{SEARCH}::test_the_best_answer_and_the_closest_failure_are_chosen_by_the_objective",
         f"{SEARCH}::test_the_best_path_wins"),
    flip("search: the closest infeasible path", "domino/size/search.py",
         "    return min(fails, key=lambda e:", "    return max(fails, key=lambda e:",
         f"{SEARCH}::test_the_best_answer_and_the_closest_failure_are_chosen_by_the_objective"),
    flip("search: the extraction ratio", "domino/size/search.py",
         "    return max(pex[c][q] / sch[c][q] for c in pex for q in qs)",
         "    return min(pex[c][q] / sch[c][q] for c in pex for q in qs)",
         f"{SEARCH}::test_the_extraction_ratio_is_the_largest_over_corners_and_figures"),
    flip("search: the drawable shrink with the least violation", "domino/size/search.py",
         "                k, p = cands[min(ok)[1]]", "                k, p = cands[max(ok)[1]]",
         f"{SEARCH}::test_an_undrawable_start_shrinks_by_the_move_with_the_least_violation"),
    flip("search: the grow step's move", "domino/size/search.py",
         "            j = min(range(len(cands)), key=lambda n:", "            j = max(range(len(cands)), key=lambda n:",
         f"{SEARCH}::test_the_grow_step_takes_the_move_that_most_reduces_the_violation"),
    flip("search: the descent's test of the best move", "domino/size/search.py",
         "            if not ok or min(ok)[0] >= score(cur, p):", "            if not ok or max(ok)[0] >= score(cur, p):",
         f"{SEARCH}::test_the_descent_finds_the_listed_answer_from_above"),
    flip("search: the descent's move", "domino/size/search.py",
         "            n = min(ok)[1]", "            n = max(ok)[1]",
         f"{SEARCH}::test_the_descent_finds_the_listed_answer_from_above"),
    flip("search: the delay margin learnt from extraction", "domino/size/search.py",
         "    m = round(max(margin * 1.01,", "    m = round(min(margin * 1.01,",
         f"{SEARCH}::test_an_extraction_slower_than_the_schematic_tightens_the_screen_to_the_listed_answer"),
    flip("search: a stated limit's margin learnt from extraction", "domino/size/search.py",
         "            lm[q] = round(max(old *",
         "            lm[q] = round(min(old *",
         f"{SEARCH}::test_a_precharge_limit_missed_after_extraction_learns_its_own_margin"),
    flip("search: a floor plan searched again only below the path's margins", "domino/size/search.py",
         "        return m < pm or any(", "        return m > pm or any(",
         f"{SEARCH}::test_a_path_ended_infeasible_searches_again_the_floor_plan_that_extracts_faster"),
    flip("search: the polish's own margin, at least 1", "domino/size/search.py",
         "ratio = lambda qs: round(max(1.0, extraction_ratio(", "ratio = lambda qs: round(min(1.0, extraction_ratio(",
         f"{SEARCH}::test_the_polish_margin_is_the_extraction_ratio_less_the_slack_and_never_below_one"),
    flip("search: the report's lowest X", "domino/size/search.py",
         '        x = min((f[c]["x_min"] for c in f), default="")', '        x = max((f[c]["x_min"] for c in f), default="")',
         f"{SEARCH}::test_the_report_shows_the_lowest_x_over_corners"),
    # the droop excess the sizing loop weighs (domino/size/evaluate.py)
    flip("evaluate: the droop excess furthest past its limit", "domino/size/evaluate.py",
         "    return max(0.0, *(excess for excess, _ in", "    return min(0.0, *(excess for excess, _ in",
         "tests/size/test_evaluate.py::test_the_droop_excess_is_the_term_furthest_past_its_limit"),
    # the bench's figures over the patterns (domino/sim/figures.py)
    flip("figures: the slowest evaluating pattern", "domino/sim/figures.py",
         '    worst = max(clk, key=lambda p: g(p, "d_clk"))', '    worst = min(clk, key=lambda p: g(p, "d_clk"))',
         f"{FIGS}::test_each_clock_figure_is_its_own_worst_over_every_evaluating_pattern"),
    flip("figures: the slowest precharge pattern", "domino/sim/figures.py",
         '    worst_pre = max(clk, key=lambda p: g(p, "d_pre"))', '    worst_pre = min(clk, key=lambda p: g(p, "d_pre"))',
         f"{FIGS}::test_each_clock_figure_is_its_own_worst_over_every_evaluating_pattern"),
    flip("figures: a data input's latest arrival over its patterns", "domino/sim/figures.py",
         '    data = {pin: max(g(p, "d_data")', '    data = {pin: min(g(p, "d_data")',
         f"{FIGS}::test_each_data_figure_is_its_own_worst_over_the_pins_switching_patterns"),
    flip("figures: a data input's largest charge over its patterns", "domino/sim/figures.py",
         '    cap = {pin: max(-g(p, "q_pin")', '    cap = {pin: min(-g(p, "q_pin")',
         f"{FIGS}::test_each_data_figure_is_its_own_worst_over_the_pins_switching_patterns"),
    flip("figures: the largest CLK charge", "domino/sim/figures.py",
         '    cap["CLK"] = max(-g(p, "q_clk")', '    cap["CLK"] = min(-g(p, "q_clk")',
         f"{FIGS}::test_each_clock_figure_is_its_own_worst_over_every_evaluating_pattern"),
    flip("figures: the slowest Z rise transition", "domino/sim/figures.py",
         '        tr_z_ps=max(g(p, "tr_z")', '        tr_z_ps=min(g(p, "tr_z")',
         f"{FIGS}::test_each_clock_figure_is_its_own_worst_over_every_evaluating_pattern"),
    flip("figures: the slowest Z fall transition", "domino/sim/figures.py",
         ' tf_z_ps=max(g(p, "tf_z")', ' tf_z_ps=min(g(p, "tf_z")',
         f"{FIGS}::test_each_clock_figure_is_its_own_worst_over_every_evaluating_pattern"),
    flip("figures: the largest evaluating energy", "domino/sim/figures.py",
         "        e_eval_fj=max(energy(p) for p in clk)", "        e_eval_fj=min(energy(p) for p in clk)",
         f"{FIGS}::test_each_clock_figure_is_its_own_worst_over_every_evaluating_pattern"),
    flip("figures: the deepest charge-sharing dip", "domino/sim/figures.py",
         '    cs_worst = min(cs, key=lambda p: g(p, "x_min"))', '    cs_worst = max(cs, key=lambda p: g(p, "x_min"))',
         f"{FIGS}::test_the_charge_sharing_figures_are_the_deepest_dip_and_the_highest_glitch"),
    flip("figures: the highest charge-sharing Z glitch", "domino/sim/figures.py",
         'cs_z_max=max(g(p, "z_max") for p in cs)', 'cs_z_max=min(g(p, "z_max") for p in cs)',
         f"{FIGS}::test_the_charge_sharing_figures_are_the_deepest_dip_and_the_highest_glitch"),
    # the Liberty tables (domino/views/libchar.py)
    flip("Liberty: every entry its own worst over the arc's patterns", "domino/views/libchar.py",
         "                p = max(pts[(i, j)], key=lambda p: ses.get(p, key) * scale)",
         "                p = min(pts[(i, j)], key=lambda p: ses.get(p, key) * scale)",
         f"{CHAR}::test_every_liberty_entry_is_its_own_worst_over_the_patterns"),
    flip("Liberty: the precision's floor or share, the larger", "domino/views/libchar.py",
         "                        limit = max(PRECISION_PS / 1000 if timing", "                        limit = min(PRECISION_PS / 1000 if timing",
         f"{CHAR}::test_the_delay_limit_on_each_side", f"{CHAR}::test_the_energy_limit_on_each_side"),
    # the comparison table's light load
    flip("table: the buffer's slower light-load edge", "domino/sim/table.py",
         '                "light_ps": max(s.get(e, "d_rise"), s.get(e, "d_fall")) * 1e12}',
         '                "light_ps": min(s.get(e, "d_rise"), s.get(e, "d_fall")) * 1e12}',
         f"{TABLE}::test_the_light_buffer_delay_is_its_slower_edge"),
    flip("table: the slowest light-load evaluating pattern", "domino/sim/table.py",
         '    clk = max(s.get(p, "d_clk") for p in probes', '    clk = min(s.get(p, "d_clk") for p in probes',
         f"{TABLE}::test_the_light_clk_delay_is_the_slowest_pattern_and_the_slower_of_the_two"),
    flip("table: the latest light-load data input", "domino/sim/table.py",
         "    pin, data = max(((bench.scenario_pin(", "    pin, data = min(((bench.scenario_pin(",
         f"{TABLE}::test_the_light_data_delay_is_the_latest_input_and_the_slower_of_the_two"),
    flip("table: the slower of CLK->Z and data->Z at the light load", "domino/sim/table.py",
         '"light_ps": max(clk, data),', '"light_ps": min(clk, data),',
         f"{TABLE}::test_the_light_clk_delay_is_the_slowest_pattern_and_the_slower_of_the_two",
         f"{TABLE}::test_the_light_data_delay_is_the_latest_input_and_the_slower_of_the_two"),
    flip("table: which of the two is the slower", "domino/sim/table.py",
         '"CLK->Z" if clk >= data else', '"CLK->Z" if clk < data else',
         f"{TABLE}::test_the_light_clk_delay_is_the_slowest_pattern_and_the_slower_of_the_two"),
    # the bench's circuits (domino/sim/bench.py)
    flip("bench: a circuit's longest stop", "domino/sim/bench.py",
         "        self.stops[name] = max(self.stops.get(name, 0.0), stop_ns)",
         "        self.stops[name] = min(self.stops.get(name, 0.0), stop_ns)",
         "tests/sim/test_bench.py::test_a_circuit_made_twice_keeps_the_longer_stop_and_the_finer_bound"),
    flip("bench: a circuit's finest step bound", "domino/sim/bench.py",
         "        self.steps[name] = min(self.steps.get(name, step_ps), step_ps)",
         "        self.steps[name] = max(self.steps.get(name, step_ps), step_ps)",
         "tests/sim/test_bench.py::test_a_circuit_made_twice_keeps_the_longer_stop_and_the_finer_bound"),
    # the clock buffer's load, the comparison table's kit figures
    flip("clock buffer: the widest clock it drives", "domino/size/clockbuf.py",
         "    return max((d for d in specs if not d.is_buffer)", "    return min((d for d in specs if not d.is_buffer)",
         "tests/size/test_clockbuf.py::test_the_load_is_measured_on_the_widest_clock"),
    flip("table: the kit neighbour's slowest arc", "domino/sim/table.py",
         "    worst, arc, wp = max(((s.get(p, k) * 1e12,", "    worst, arc, wp = min(((s.get(p, k) * 1e12,",
         "tests/sim/test_table_choices.py::test_the_neighbours_slowest_arc_and_its_energy"),
    flip("table: the kit neighbour's largest input capacitance", "domino/sim/table.py",
         '    cap = max(-s.get(p, "q_pin") / vdd * 1e15 for p in probes)',
         '    cap = min(-s.get(p, "q_pin") / vdd * 1e15 for p in probes)',
         "tests/sim/test_table_choices.py::test_the_neighbours_largest_input_capacitance"),
    # the unmet list's measures (domino/project/unmet.py)
    flip("unmet: the slower of CLK->Z and the latest data input", "domino/project/unmet.py",
         'if f["d_clk_ps"] >= data else', 'if f["d_clk_ps"] < data else',
         f"{UNMET}::test_the_slower_of_clk_and_the_latest_data_input_against_the_neighbour"),
    flip("unmet: the worst delay over its target", "domino/project/unmet.py",
         "            worst = max(worst, (got / want, f\"{what} {corner}", "            worst = min(worst, (got / want, f\"{what} {corner}",
         f"{UNMET}::test_the_worst_delay_over_its_target_is_the_rows_figure"),
    flip("unmet: the clock buffer's slower transition", "domino/project/unmet.py",
         '        got = max(f["tr_z_ps"], f["tf_z_ps"])', '        got = min(f["tr_z_ps"], f["tf_z_ps"])',
         f"{UNMET}::test_the_clock_buffers_slower_transition_at_either_corner"),
    flip("unmet: the clock buffer's worse corner", "domino/project/unmet.py",
         "        worst = max(worst, (got / want, f\"Z transition", "        worst = min(worst, (got / want, f\"Z transition",
         f"{UNMET}::test_the_clock_buffers_slower_transition_at_either_corner"),
    flip("unmet: the droop's nearest limit", "domino/project/unmet.py",
         "            worst = max(worst, (100 * excess / f.vdd,", "            worst = min(worst, (100 * excess / f.vdd,",
         f"{UNMET}::test_every_droop_term_at_either_corner_is_the_rows_figure"),
    flip("unmet: the CI time target of the most cores not above the run's", "domino/project/unmet.py",
         '        return "max", float(target["by_cores"][max(fit)])', '        return "max", float(target["by_cores"][min(fit)])',
         f"{UNMET}::test_the_ci_time_target_is_the_entry_of_the_most_cores_not_above_the_runs"),
    flip("unmet: a drive-2 cell's slowest point against drive 1, within a table", "domino/project/unmet.py",
         "                i, j = divmod(int(r.argmax()), r.shape[1])", "                i, j = divmod(int(r.argmin()), r.shape[1])",
         f"{UNMET}::test_one_point_of_a_drive_2_cell_slower_than_drive_1_is_the_rows_figure"),
    flip("unmet: a drive-2 cell's slowest point against drive 1, over tables and corners", "domino/project/unmet.py",
         "                worst = max(worst, here) if worst else here", "                worst = min(worst, here) if worst else here",
         f"{UNMET}::test_one_point_of_a_drive_2_cell_slower_than_drive_1_is_the_rows_figure"),
    flip("unmet: the latest data input against the neighbour", "domino/project/unmet.py",
         '    data = max(f["d_data_ps"].values())', '    data = min(f["d_data_ps"].values())',
         f"{UNMET}::test_the_slower_of_clk_and_the_latest_data_input_against_the_neighbour"),
    flip("unmet: the largest data input against the neighbour", "domino/project/unmet.py",
         '    c = max(v for p, v in f["cap_ff"].items() if p != "CLK")',
         '    c = min(v for p, v in f["cap_ff"].items() if p != "CLK")',
         f"{UNMET}::test_the_largest_data_input_against_the_neighbour"),
    flip("unmet: the latest data input against its target", "domino/project/unmet.py",
         '("data->Z", max(f["d_data_ps"].values()), tg.d_data_ps[corner])',
         '("data->Z", min(f["d_data_ps"].values()), tg.d_data_ps[corner])',
         f"{UNMET}::test_the_worst_delay_over_its_target_is_the_rows_figure"),
    # the comparison table's columns and the bench report's
    flip("table: the latest data input", "domino/sim/table.py",
         "    return max(f.d_data_ps.values())", "    return min(f.d_data_ps.values())",
         f"{TABLE}::test_the_tables_latest_input_and_largest_data_capacitance"),
    flip("table: the largest data-input capacitance", "domino/sim/table.py",
         '    return max(v for p, v in f.cap_ff.items() if p != "CLK")',
         '    return min(v for p, v in f.cap_ff.items() if p != "CLK")',
         f"{TABLE}::test_the_tables_latest_input_and_largest_data_capacitance"),
    flip("table: the clock buffer's slower edge", "domino/sim/table.py",
         "    return max(f.d_rise_ps, f.d_fall_ps)", "    return min(f.d_rise_ps, f.d_fall_ps)",
         f"{TABLE}::test_the_tables_buffer_delay_is_its_slower_edge"),
    flip("bench report: the higher Z glitch", "domino/sim/benchrun.py",
         "    return max(f.cs_z_max, f.hold_z_max)", "    return min(f.cs_z_max, f.hold_z_max)",
         f"{FIGS}::test_the_bench_reports_the_higher_z_glitch"),
    # the figures a sizing verdict keeps and judges (domino/size/evaluate.py, targets.py)
    flip("evaluate: the latest data input kept", "domino/size/evaluate.py",
         '"d_data_ps": round(max(f.d_data_ps.values()), 2)', '"d_data_ps": round(min(f.d_data_ps.values()), 2)',
         f"{EVAL}::test_the_summary_holds_the_latest_input_the_largest_data_capacitance_and_the_lowest_x"),
    flip("evaluate: the largest data-input capacitance kept", "domino/size/evaluate.py",
         '"c_in_ff": round(max(v for k, v in f.cap_ff.items() if k != "CLK"), 3)',
         '"c_in_ff": round(min(v for k, v in f.cap_ff.items() if k != "CLK"), 3)',
         f"{EVAL}::test_the_summary_holds_the_latest_input_the_largest_data_capacitance_and_the_lowest_x"),
    flip("evaluate: the lowest X kept", "domino/size/evaluate.py",
         '"x_min": round(min(f.cs_x_min, f.hold_x_min), 4)', '"x_min": round(max(f.cs_x_min, f.hold_x_min), 4)',
         f"{EVAL}::test_the_summary_holds_the_latest_input_the_largest_data_capacitance_and_the_lowest_x"),
    flip("targets: the latest data input judged", "domino/size/targets.py",
         '"d_data_ps": max(f.d_data_ps.values()),', '"d_data_ps": min(f.d_data_ps.values()),',
         f"{TARGETS}::test_the_problems_read_the_latest_input_and_the_largest_data_capacitance"),
    flip("targets: the largest data-input capacitance judged", "domino/size/targets.py",
         '"c_in_ff": max(v for k, v in f.cap_ff.items() if k != "CLK")',
         '"c_in_ff": min(v for k, v in f.cap_ff.items() if k != "CLK")',
         f"{TARGETS}::test_the_problems_read_the_latest_input_and_the_largest_data_capacitance"),
    flip("targets: the neighbour's slowest arc", "domino/size/targets.py",
         "        worst = max(worst, _interp(", "        worst = min(worst, _interp(",
         f"{TARGETS}::test_the_neighbours_slowest_arc_is_the_slowest_of_every_pin_and_edge"),
    # the row facts measured from the kit (domino/kit.py)
    flip("row facts: the ptap is the lower full-width diffusion", "domino/kit.py",
         "    ptap = min(full_w, key=lambda b: b.bottom)", "    ptap = max(full_w, key=lambda b: b.bottom)",
         "tests/test_rowfacts.py::test_facts_are_self_consistent"),
    flip("row facts: the ntap is the upper full-width diffusion", "domino/kit.py",
         "    ntap = max(full_w, key=lambda b: b.bottom)", "    ntap = min(full_w, key=lambda b: b.bottom)",
         "tests/test_rowfacts.py::test_facts_are_self_consistent"),
    flip("row facts: the tie pitch is the smallest gap", "domino/kit.py",
         "    pitch = min(b - a for a, b in zip(ties, ties[1:]))", "    pitch = max(b - a for a, b in zip(ties, ties[1:]))",
         "tests/test_rowfacts.py::test_the_tie_pitch_is_the_smallest_gap_between_tie_contacts"),
    # the Verilog view's specify triplets
    flip("Verilog: min from the fastest corner", "domino/views/verilog.py",
         'TRIPLET_CORNERS = {"min": "typ", "typ": "typ", "max": "slow"}',
         'TRIPLET_CORNERS = {"min": "slow", "typ": "typ", "max": "typ"}',
         "tests/views/test_views.py::test_the_specify_triplets_come_from_named_corners_and_a_swapped_pair_is_caught"),
    flip("Verilog: the triplet's order check", "domino/views/verilog.py",
         "    if not lo <= mid <= hi:", "    if False:",
         "tests/views/test_views.py::test_a_specify_triplet_out_of_order_is_refused"),
    # the import layering's circle finder (Tarjan's lowest link)
    flip("layering: the lowest link of a descendant", "domino/project/layering.py",
         "                low[v] = min(low[v], low[w])", "                low[v] = max(low[v], low[w])",
         "tests/project/test_layering.py::test_a_planted_circle_inside_a_stage_is_caught"),
    flip("layering: the lowest link of a node on the stack", "domino/project/layering.py",
         "                low[v] = min(low[v], index[w])", "                low[v] = max(low[v], index[w])",
         "tests/project/test_layering.py::test_a_planted_circle_inside_a_stage_is_caught"),
]

# Every other min( and max( of domino/ (the test that lists them holds this list against `git grep`): a count of
# workers or a rate, or a value shown on a progress line; none chooses a figure that is judged, reported or
# written to a view. (path, the text on its line, why it is no figure)
NOT_FIGURES = [
    ("domino/blocks/flow.py", "max(1, jobs // 2)", "the flow's worker count"),
    ("domino/cell/build.py", "max_workers=max(1, jobs)", "the build's worker count"),
    ("domino/project/blindcheck.py", "max(2, cores() // parallel)", "a copy's worker count"),
    ("domino/size/replay.py", "ThreadPoolExecutor(max(1, jobs))", "the re-judgement's worker count"),
    ("domino/size/search.py", "ThreadPoolExecutor(max(1, self.jobs))", "the loop's worker count"),
    ("domino/size/search.py", "n = max(1, min(self.jobs, len(pts)))", "the loop's worker count"),
    ("domino/size/sizing.py", "max(minutes, 1e-9)", "the points per minute on the run's last progress line"),
    ("domino/views/libchar.py", "ThreadPoolExecutor(max(1, jobs))", "the characterisation's worker count"),
]


def verdicts(control: blindcheck.Outcome, flipped: list[tuple[Blinding, blindcheck.Outcome]]) -> list[str]:
    """Problems with the exercise: a control test that does not pass, a flip none of whose cases fails in one of its
    tests (a test may hold cases the flip does not touch: one case failing is the flip seen), a test that did not
    run."""
    problems = [f"control: {t} {v}" for t, v in control.results.items() if v != "passed"]
    for f, o in flipped:
        for t in f.tests:
            ran = {k: v for k, v in o.results.items() if blindcheck.base(k) == t}
            if not ran:
                problems.append(f"{f.check}: {t} did not run")
            elif not any(v == "failed" for v in ran.values()):
                problems.append(f"{f.check}: {t} did not fail ({', '.join(sorted(set(ran.values())))})")
    return problems


def write_report(control, flipped, problems, path=REPORT) -> None:
    """One row per flip and test: how many of its cases failed, and the first failure's message. No wall times."""
    lines = ["# Extremes: each worst, least and greatest value fails its test once flipped", "",
             "Written by `make extremes` (domino/project/extremes.py). Each row: a scratch copy of the committed tree, "
             "one min written for a max (or the other way, or the other element of a pair taken), that choice's "
             "tests run there. `seen` = at least one case of the test failed. The control row is the same copy "
             "with no change.", "",
             "| extreme flipped | where | test | cases failed | result | first failure |", "|---|---|---|---|---|---|",
             f"| none (control) | - | {len(control.results)} cases | - | "
             f"{'all passed' if all(v == 'passed' for v in control.results.values()) else 'FAILURES'} | |"]
    for f, o in flipped:
        for t in f.tests:
            ran = {k: v for k, v in o.results.items() if blindcheck.base(k) == t}
            bad = sorted(k for k, v in ran.items() if v == "failed")
            msg = (o.messages.get(bad[0], "") if bad else "").replace("|", "\\|").replace("`", "'")
            lines.append(f"| {f.check} | `{f.path}`: `{f.new.strip().splitlines()[0]}` | `{t}` | {len(bad)} of "
                         f"{len(ran)} | {'seen' if bad else 'NOT SEEN'} | {'`' + msg + '`' if msg else ''} |")
    lines += ["", f"Verdict: {'every flip was seen' if not problems else 'PROBLEMS'}"]
    lines += [f"- {p}" for p in problems]
    path.write_text("\n".join(lines) + "\n")


def run_all(parallel: int = 4) -> list[str]:
    every = sorted({t for f in FLIPS for t in f.tests})
    with ThreadPoolExecutor(parallel) as pool:
        # one job a copy (quick tests); every cell kept: the tests read specs and views the blind checks drop
        control = pool.submit(blindcheck._one, "control", None, every, 1, WORK, None)
        futs = [(f, pool.submit(blindcheck._one, f.check, f, f.tests, 1, WORK, None)) for f in FLIPS]
        control = control.result()
        flipped = [(f, fut.result()) for f, fut in futs]
    problems = verdicts(control, flipped)
    write_report(control, flipped, problems)
    return problems

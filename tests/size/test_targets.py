"""The targets a spec states: delays, the largest data-input capacitance and the precharge delay, each failing
just past its limit and passing at it; the measured neighbour read from the comparison table."""
import json

import pytest

from domino import spec
from domino.size import search, targets
from tests.sim import made_up

pytestmark = pytest.mark.quick

TG = targets.Targets(d_clk_ps={"typ": 150.0, "slow": 230.0}, d_data_ps={"typ": 150.0, "slow": 230.0},
                     c_in_ff={"typ": 3.7, "slow": 3.5}, d_pre_ps={"typ": 300.0, "slow": 460.0})
AT_LIMIT = {"d_clk_ps": 150.0, "d_data_ps": 150.0, "c_in_ff": 3.7, "d_pre_ps": 300.0}


def over(summary: dict) -> list[str]:
    return [what for what, got, want, _ in TG.limits(summary, "typ") if got > want]


def test_every_limit_passes_at_its_value():
    assert over(AT_LIMIT) == []


@pytest.mark.parametrize("key,past,what", [("d_clk_ps", 150.1, "CLK->Z"), ("d_data_ps", 150.1, "data->Z"),
                                           ("c_in_ff", 3.701, "data-input capacitance"),
                                           ("d_pre_ps", 300.1, "precharge")])
def test_each_limit_fails_just_past_it(key, past, what):
    assert over({**AT_LIMIT, key: past}) == [what]


def test_a_limit_not_stated_is_not_checked():
    tg = targets.Targets(d_clk_ps={"typ": 150.0}, d_data_ps={"typ": 150.0})
    assert [w for w, *_ in tg.limits({**AT_LIMIT, "c_in_ff": 99.0, "d_pre_ps": 9999.0}, "typ")] == ["CLK->Z", "data->Z"]


def test_the_loop_counts_capacitance_and_precharge_as_violations():
    """search.violation: 0 at the limits, the relative excess just past one of them."""
    class V:   # the parts of an evaluate.Verdict that violation() reads
        figures = {"sch": {"typ": {**AT_LIMIT, "droop": [], "droop_excess": 0.0},
                           "slow": {"d_clk_ps": 230.0, "d_data_ps": 230.0, "c_in_ff": 3.5, "d_pre_ps": 460.0,
                                    "droop": [], "droop_excess": 0.0}}}
    assert search.violation(V, TG) == 0.0
    V.figures["sch"]["typ"]["c_in_ff"] = 3.7 * 1.1
    assert search.violation(V, TG) == pytest.approx(0.1)
    V.figures["sch"]["typ"]["c_in_ff"] = 3.7
    V.figures["sch"]["slow"]["d_pre_ps"] = 460.0 * 1.02
    assert search.violation(V, TG) == pytest.approx(0.02)
    assert "precharge at slow" in search.binding(V, TG)


def test_the_screen_margins_tighten_each_stated_figure_by_its_own():
    tight = search.scaled(TG, 1.1, {"c_in_ff": 1.25, "d_pre_ps": 1.05})
    assert tight.d_clk_ps["typ"] == round(150.0 / 1.1, 2) and tight.d_data_ps["slow"] == round(230.0 / 1.1, 2)
    assert tight.c_in_ff["typ"] == round(3.7 / 1.25, 4) and tight.d_pre_ps["slow"] == round(460.0 / 1.05, 2)
    same = search.scaled(TG, 1.1)          # no limit margin learnt: the limits stay as stated
    assert same.c_in_ff == TG.c_in_ff and same.d_pre_ps == TG.d_pre_ps
    assert search.scaled(targets.Targets({"typ": 1.0}, {"typ": 1.0}), 1.1).c_in_ff is None


def test_measured_neighbour_targets_come_from_the_comparison_table(tmp_path):
    s = spec.by_name("dom_or4_1")
    table = tmp_path / "comparison.json"
    kit = lambda d, c: {"sg13g2_or4_1@0.0234": {"delay_ps": d, "cap_ff": c, "arc": "A cell_fall"}}
    table.write_text(json.dumps({"typ": {"kit": kit(320.0, 3.6)}, "slow": {"kit": kit(500.0, 3.4)}}))
    tg = targets.for_spec(s, table=table)
    frac = s.targets["neighbour_fraction"]
    assert tg.d_clk_ps == {"typ": round(frac * 320.0, 1), "slow": round(frac * 500.0, 1)} == tg.d_data_ps
    assert tg.c_in_ff == {"typ": 3.6, "slow": 3.4}
    assert tg.d_pre_ps == {c: float(v) for c, v in s.targets["precharge_ps"].items()}


def test_measured_neighbour_missing_from_the_table_is_an_error(tmp_path):
    s = spec.by_name("dom_or4_1")
    with pytest.raises(ValueError, match="make table"):
        targets.for_spec(s, table=tmp_path / "absent.json")
    table = tmp_path / "comparison.json"
    table.write_text(json.dumps({"typ": {"kit": {}}, "slow": {"kit": {}}}))
    with pytest.raises(ValueError, match="holds no sg13g2_or4_1 at 0.0234 pF"):
        targets.for_spec(s, table=table)


def _figures(a: float, b: float):
    """Made-up figures of a two-input cell whose A and B take the given delays (ps) and capacitances (a/50, b/50
    fF); CLK's capacitance, larger than both, is never a data input's."""
    return made_up.figure_set(**{"d_data_ps.A": a, "d_data_ps.B": b, "cap_ff.A": a / 50, "cap_ff.B": b / 50,
                                 "cap_ff.CLK": 9.0, "d_clk_ps": 100.0, "d_pre_ps": 100.0})


@pytest.mark.parametrize("a, b", [(140.0, 160.0), (160.0, 140.0)])
def test_the_problems_read_the_latest_input_and_the_largest_data_capacitance(a, b):
    """Targets.problems on unequal inputs in both orders: the later input is past the delay target and the larger
    capacitance past the capacitance limit, whichever pin holds them."""
    tg = targets.Targets(d_clk_ps={"typ": 150.0}, d_data_ps={"typ": 150.0}, c_in_ff={"typ": 3.1})
    got = tg.problems(_figures(a, b))
    assert got == ["data->Z 160.0 ps > target 150.0 ps at typ", "data-input capacitance 3.20 fF > target 3.1 fF at typ"]


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_the_neighbours_slowest_arc_is_the_slowest_of_every_pin_and_edge(corner):
    """slowest_arc_ps against every input and edge of sg13g2_a21o_1 looked up one by one (numpy's interpolation over
    the kit Liberty's own table): the largest of them, and not the smallest."""
    import numpy as np
    from domino import liberty
    from domino.sim import bench
    lib = liberty.kit_lib(corner)
    out, func = liberty.output_pin(lib, "sg13g2_a21o_1")
    each = []
    for pin in liberty.function_to_python(func).inputs:
        for key in ("cell_rise", "cell_fall"):
            t = liberty.arc_tables(lib, "sg13g2_a21o_1", out, pin)[key]
            rows = [np.interp(bench.BENCH_LOAD_PF, t.index_2, r) for r in np.array(t.values)]
            each.append(1e3 * float(np.interp(bench.BENCH_SLEW_NS, t.index_1, rows)))
    assert len(each) == 6 and max(each) > min(each) * 1.05
    assert targets.slowest_arc_ps("sg13g2_a21o_1", corner) == pytest.approx(max(each), rel=1e-9)

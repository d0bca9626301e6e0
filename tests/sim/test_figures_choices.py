"""The bench figures' choices over the patterns (domino/sim/figures.py domino_figures), on made-up sessions: every
clock figure is its own worst over the evaluating patterns, every data figure its own worst over a pin's switching
patterns, the charge-sharing dip the deepest and the glitch the highest. Three unequal values are given in every
order, so the extreme stands at each position in turn and a min written for a max fails."""
import itertools

import pytest

from domino.sim import figures

from tests.sim import made_up

pytestmark = pytest.mark.quick

CLK = ("clk_011", "clk_101", "clk_111")
DATA = ("data_A_101", "data_A_111", "data_B_011")      # A switches Z under two patterns, B under one
CS = ("cs_010", "cs_100")
BASE = {"d_clk": 100e-12, "tr_z": 30e-12, "d_pre": 80e-12, "tf_z": 20e-12, "q_vdd": -10e-15, "q_clk": -3e-15}
ORDERS = list(itertools.permutations((1.0, 1.2, 1.5)))


def _session(clk=None, data=None, cs=None):
    """Every scenario domino_figures reads; clk, data and cs: scenario -> {key: value} placed over the defaults."""
    sc = {name: dict(BASE) for name in CLK}
    sc.update({name: {"d_data": 90e-12, "q_pin": -2e-15} for name in DATA})
    sc["noneval"] = {"q_vdd": -1e-15, "q_clk": -3e-15, "i_pre": -1e-9}
    sc.update({name: {"x_min": 1.1, "x_end": 1.19, "z_max": 0.01} for name in CS})
    sc["hold"] = {"x_min": 1.2, "x_end": 1.2, "z_max": 0.001, "i_eval": -1e-9}
    for given in (clk, data, cs):
        for name, vals in (given or {}).items():
            sc[name].update(vals)
    d = made_up.dut("dom_x", "dom_x_pex", ("A", "B", "C"))
    return figures.domino_figures(made_up.session(sc, d), "dom_x_pex")


@pytest.mark.parametrize("order", ORDERS, ids=str)
@pytest.mark.parametrize("key", ["d_clk", "d_pre", "tr_z", "tf_z", "q_vdd", "q_clk"])
def test_each_clock_figure_is_its_own_worst_over_every_evaluating_pattern(key, order):
    """One clock measurement at three unequal values over the patterns, the others equal: its figure is the worst
    of the three (the slowest edge, the largest energy and charge), the named pattern the one that holds it."""
    f = _session(clk={name: {key: BASE[key] * k} for name, k in zip(CLK, order)})
    top = CLK[order.index(max(order))][4:]
    vdd = 1.2
    if key == "d_clk":
        assert f.d_clk_ps == pytest.approx(150.0) and f.clk_pattern == top
    if key == "d_pre":
        assert f.d_pre_ps == pytest.approx(120.0) and f.pre_pattern == top
    if key == "tr_z":
        assert f.tr_z_ps == pytest.approx(45.0)
    if key == "tf_z":
        assert f.tf_z_ps == pytest.approx(30.0)
    if key == "q_vdd":      # the evaluating cycle's energy, (supply charge + CLK charge) x VDD: the largest
        assert f.e_eval_fj == pytest.approx((15 + 3) * vdd)
    if key == "q_clk":      # the CLK pin's capacitance is the largest charge; the energy takes it too
        assert f.cap_ff["CLK"] == pytest.approx(4.5 / vdd)
        assert f.e_eval_fj == pytest.approx((10 + 4.5) * vdd)
    # every other clock figure stays at its one value
    rest = {"d_clk": (f.d_clk_ps, 100.0), "d_pre": (f.d_pre_ps, 80.0), "tr_z": (f.tr_z_ps, 30.0),
            "tf_z": (f.tf_z_ps, 20.0)}
    for k, (got, want) in rest.items():
        if k != key:
            assert got == pytest.approx(want)


@pytest.mark.parametrize("order", list(itertools.permutations((1.0, 1.5))), ids=str)
@pytest.mark.parametrize("key", ["d_data", "q_pin"])
def test_each_data_figure_is_its_own_worst_over_the_pins_switching_patterns(key, order):
    """A's two switching patterns at unequal values, in both orders: A's figure is the larger, B's its own."""
    base = {"d_data": 90e-12, "q_pin": -2e-15}[key]
    f = _session(data={name: {key: base * k} for name, k in zip(DATA[:2], order)})
    if key == "d_data":
        assert f.d_data_ps == pytest.approx({"A": 135.0, "B": 90.0})
    else:
        assert f.cap_ff["A"] == pytest.approx(3.0 / 1.2) and f.cap_ff["B"] == pytest.approx(2.0 / 1.2)


@pytest.mark.parametrize("order", list(itertools.permutations((0.0, 1.0))), ids=str)
def test_the_charge_sharing_figures_are_the_deepest_dip_and_the_highest_glitch(order):
    """Two non-evaluating patterns, the dip and the glitch each deeper on one of them, in both orders: X's minimum
    (with that pattern's end level and name) is the lower, Z's maximum the higher."""
    cs = {name: {"x_min": 1.1 - 0.2 * k, "x_end": 1.19 - 0.01 * k, "z_max": 0.01 + 0.05 * (1 - k)}
          for name, k in zip(CS, order)}
    f = _session(cs=cs)
    deep = CS[order.index(1.0)]
    assert f.cs_x_min == pytest.approx(0.9) and f.cs_x_end == pytest.approx(1.18) and f.cs_pattern == deep[3:]
    assert f.cs_z_max == pytest.approx(0.06)


@pytest.mark.parametrize("cs, hold", [(0.02, 0.05), (0.05, 0.02)])
def test_the_bench_reports_the_higher_z_glitch(cs, hold):
    """The bench report's Z max column: the higher of the charge-sharing and the hold glitch, in both orders."""
    from domino.sim import benchrun
    f = _session()
    f.cs_z_max, f.hold_z_max = cs, hold
    assert benchrun.highest_z(f) == 0.05

"""The bench figures' choices (domino/sim/figures.py domino_figures) on made-up sessions: CLK->Z is the slowest
minimal evaluating pattern, and that pattern's own precharge, transitions, energy and CLK charge go with it; the
charge-sharing dip is the deepest and the glitch the highest; the bench report's Z maximum is the higher glitch.
Unequal values in every order, so the extreme stands at each position in turn and a min written for a max fails.
(Each figure's own worst over every evaluating pattern is not built yet: the unmet list's patterns row.)"""
import itertools

import pytest

from domino.sim import benchrun, figures
from tests.sim import made_up
from tests.sim.test_bench import _fig

pytestmark = pytest.mark.quick

CLK = ("clk_01", "clk_10")
CS = ("cs_010", "cs_100")


def _session(clk=None, cs=None):
    """Every scenario domino_figures reads; clk and cs: scenario -> {key: value} placed over the defaults."""
    sc = {name: {"d_clk": 100e-12, "tr_z": 30e-12, "d_pre": 80e-12, "tf_z": 20e-12, "q_vdd": -10e-15,
                 "q_clk": -3e-15} for name in CLK}
    sc.update({"data_A": {"d_data": 90e-12, "q_pin": -2e-15}, "data_B": {"d_data": 90e-12, "q_pin": -2e-15}})
    sc["noneval"] = {"q_vdd": -1e-15, "q_clk": -3e-15, "i_pre": -1e-9}
    sc.update({name: {"x_min": 1.1, "x_end": 1.19, "z_max": 0.01} for name in CS})
    sc["hold"] = {"x_min": 1.2, "x_end": 1.2, "z_max": 0.001, "i_eval": -1e-9}
    for given in (clk, cs):
        for name, vals in (given or {}).items():
            sc[name].update(vals)
    return figures.domino_figures(made_up.session(sc, made_up.dut()), "dom_x_pex")


@pytest.mark.parametrize("order", list(itertools.permutations((1.0, 1.5))), ids=str)
def test_clk_to_z_is_the_slowest_pattern_and_its_other_figures_go_with_it(order):
    """Two minimal evaluating patterns, one slower to evaluate, in both orders: CLK->Z is the slower, named by its
    pattern, and the precharge, the Z edges, the energy and CLK's capacitance are that pattern's."""
    slow = CLK[order.index(1.5)]
    clk = {name: {"d_clk": 100e-12 * k, "d_pre": 80e-12 * k, "tr_z": 30e-12 * k, "tf_z": 20e-12 * k,
                  "q_vdd": -10e-15 * k, "q_clk": -3e-15 * k} for name, k in zip(CLK, order)}
    f = _session(clk=clk)
    assert f.d_clk_ps == pytest.approx(150.0) and f.clk_pattern == slow[4:]
    assert (f.d_pre_ps, f.tr_z_ps, f.tf_z_ps) == pytest.approx((120.0, 45.0, 30.0))
    assert f.cap_ff["CLK"] == pytest.approx(4.5 / 1.2) and f.e_eval_fj == pytest.approx((15 + 4.5) * 1.2)


@pytest.mark.parametrize("order", list(itertools.permutations((0.0, 1.0))), ids=str)
def test_the_charge_sharing_figures_are_the_deepest_dip_and_the_highest_glitch(order):
    """Two non-evaluating patterns, the dip deeper on one and the glitch higher on the other, in both orders: X's
    minimum (with that pattern's end level and name) is the lower, Z's maximum the higher."""
    cs = {name: {"x_min": 1.1 - 0.2 * k, "x_end": 1.19 - 0.01 * k, "z_max": 0.01 + 0.05 * (1 - k)}
          for name, k in zip(CS, order)}
    f = _session(cs=cs)
    deep = CS[order.index(1.0)]
    assert f.cs_x_min == pytest.approx(0.9) and f.cs_x_end == pytest.approx(1.18) and f.cs_pattern == deep[3:]
    assert f.cs_z_max == pytest.approx(0.06)


@pytest.mark.parametrize("cs, hold", [(0.02, 0.05), (0.05, 0.02)])
def test_the_bench_reports_the_higher_z_glitch(cs, hold):
    """The bench report's Z max column: the higher of the charge-sharing and the hold glitch, in both orders."""
    f = _fig()
    f.cs_z_max, f.hold_z_max = cs, hold
    assert benchrun.highest_z(f) == 0.05

"""The characterisation's step bounds (libchar.step_ps) against a 1 ps step, on a few table points of dom_and2_1 at
typ: within the stated precision (libchar.PRECISION_PS, PRECISION_REL); the same points at four times the step
bounds are not, so a step too coarse fails. The comparison itself is tried on each side of each limit."""
import copy

import pytest

from domino import spec
from domino.views import libchar

CELL, CORNER = "dom_and2_1", "typ"
# the table's corners and its centre: the fastest and the slowest edges, the lightest and the heaviest load
POINTS = [(0, 0), (0, 4), (2, 2), (4, 0), (4, 4)]


@pytest.fixture(scope="module")
def reference(built, tmp_path_factory):
    return libchar.characterise(spec.by_name(CELL), built[CELL].gds, CORNER, tmp_path_factory.mktemp("fine"),
                                step=lambda i, j: 1.0, points=POINTS)


def test_the_production_steps_hold_the_stated_precision(reference, built, tmp_path):
    got = libchar.characterise(spec.by_name(CELL), built[CELL].gds, CORNER, tmp_path, points=POINTS)
    assert libchar.precision_problems(reference, got) == []
    # every point of POINTS compared: a value at each, None elsewhere
    grid = reference.arcs[0].tables["cell_rise"]
    assert [(i, j) for i, row in enumerate(grid) for j, v in enumerate(row) if v is not None] == POINTS


def test_four_times_the_step_bounds_fail_it(reference, built, tmp_path):
    got = libchar.characterise(spec.by_name(CELL), built[CELL].gds, CORNER, tmp_path,
                               step=lambda i, j: 4 * libchar.step_ps(i, j), points=POINTS)
    assert libchar.precision_problems(reference, got)


def _char(delay_ns: float, energy_pj: float) -> libchar.CellChar:
    grid = lambda v: [[v if (i, j) == (0, 0) else None for j in range(5)] for i in range(5)]
    arc = libchar.Arc("CLK", {"cell_rise": grid(delay_ns)}, {"rise_power": grid(energy_pj)})
    return libchar.CellChar("c", "typ", 1.2, [arc], {}, {})


@pytest.mark.quick
@pytest.mark.parametrize("ref_ns, got_ns, fails", [
    (0.1, 0.1 + 0.00149, False), (0.1, 0.1 + 0.00151, True), (0.1, 0.1 - 0.00151, True),   # the 1.5 ps floor
    (1.0, 1.0149, False), (1.0, 1.0151, True), (1.0, 0.9849, True),                          # 1.5 % above it
])
def test_the_delay_limit_on_each_side(ref_ns, got_ns, fails):
    assert bool(libchar.precision_problems(_char(ref_ns, 0.01), _char(got_ns, 0.01))) == fails


@pytest.mark.quick
@pytest.mark.parametrize("ref_pj, got_pj, fails", [
    (0.01, 0.01 * 1.0149, False), (0.01, 0.01 * 1.0151, True), (0.01, 0.01 * 0.9849, True),   # 1.5 %
    (5e-5, 5e-5 + 0.99e-4, False), (5e-5, 5e-5 + 1.01e-4, True), (5e-5, 5e-5 - 1.01e-4, True),  # the 0.1 fJ floor
])
def test_the_energy_limit_on_each_side(ref_pj, got_pj, fails):
    assert bool(libchar.precision_problems(_char(0.1, ref_pj), _char(0.1, got_pj))) == fails


@pytest.mark.quick
def test_a_point_or_an_arc_missing_is_a_problem():
    ref = _char(0.1, 0.01)
    lacking = copy.deepcopy(ref)
    lacking.arcs[0].tables["cell_rise"][0][0] = None
    assert "not characterised" in libchar.precision_problems(ref, lacking)[0]
    lacking.arcs = []
    assert "no arc" in libchar.precision_problems(ref, lacking)[0]
    assert libchar.precision_problems(ref, copy.deepcopy(ref)) == []


@pytest.mark.quick
@pytest.mark.parametrize("order", [(1.0, 1.5), (1.5, 1.0)], ids=str)
def test_each_point_holds_the_slowest_evaluating_pattern(order):
    """Two minimal evaluating patterns at a table point, one slower to evaluate, in both orders: the point's CLK
    entries (delays, transitions, energies) are the slower pattern's."""
    from types import SimpleNamespace
    from tests.sim import made_up
    d = made_up.dut("dom_x", "dom_x_char", ("A", "B"))
    keys = {"cell_rise": 1e-10, "rise_transition": 3e-11, "e_rise": -5e-15, "cell_fall": 8e-11,
            "fall_transition": 2e-11, "e_fall": -4e-15}
    sc = {f"CLK:{pat}@0,0": {q: v * k for q, v in keys.items()} for pat, k in zip(("01", "10"), order)}
    sc.update({f"{pin}@0,0": {q: keys[q] for q in ("cell_rise", "rise_transition", "e_rise")} for pin in "AB"})
    fig = SimpleNamespace(cap_ff={"A": 2.0, "B": 2.0, "CLK": 3.0}, leak_pre_nw=1.0, leak_eval_nw=1.0)
    arc = libchar.collect(made_up.session(sc, d), d, fig).arcs[0]
    assert arc.related == "CLK"
    assert arc.tables["cell_rise"][0][0] == pytest.approx(0.15) and arc.tables["cell_fall"][0][0] == pytest.approx(0.12)
    assert arc.power["rise_power"][0][0] == pytest.approx(7.5e-15 * 1.2 * 1e12)

"""The characterisation's step bounds (libchar.step_ps) against a 1 ps step, on a few table points of dom_and2_1 at
typ: within the stated precision (libchar.PRECISION_PS, PRECISION_REL); the same points at four times the step
bounds are not, so a step too coarse fails. The comparison itself is tried on each side of each limit."""
import copy
import itertools
from types import SimpleNamespace

import pytest

from domino import spec
from domino.views import libchar
from tests.sim import made_up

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


# ---------------------------------------------------------------- every entry its own worst over the patterns
KEYS = {"cell_rise": ("tables", 1e-10, 1e9), "rise_transition": ("tables", 3e-11, 1e9),
        "cell_fall": ("tables", 8e-11, 1e9), "fall_transition": ("tables", 2e-11, 1e9),
        "e_rise": ("power", -5e-15, -1.2e12), "e_fall": ("power", -4e-15, -1.2e12)}
POWER = {"e_rise": "rise_power", "e_fall": "fall_power"}
CLK_PATTERNS = ("011", "101", "111")
AT = ((0, 0), (1, 2))


def _made_up_char(key: str, order) -> libchar.CellChar:
    """A made-up characterisation session of a three-input cell: CLK under three evaluating patterns at two table
    points, A under two switching patterns; `key` takes the values base x order over the patterns (the order
    reversed at the second point), every other measurement its base."""
    d = made_up.dut("dom_x", "dom_x_char", ("A", "B", "C"))
    sc = {}
    for n, (i, j) in enumerate(AT):
        ks = order if n == 0 else order[::-1]
        for pat, k in zip(CLK_PATTERNS, ks):
            sc[f"CLK:{pat}@{i},{j}"] = {q: v * (k if q == key else 1) for q, (_, v, _) in KEYS.items()}
        for pat, k in zip(("101", "111"), ks[:2]):
            sc[f"A:{pat}@{i},{j}"] = {q: v * (k if q == key else 1) for q, (_, v, _) in KEYS.items()
                                      if q in ("cell_rise", "rise_transition", "e_rise")}
    for pin in ("B", "C"):
        for (i, j) in AT:
            sc[f"{pin}:111@{i},{j}"] = {q: KEYS[q][1] for q in ("cell_rise", "rise_transition", "e_rise")}
    fig = SimpleNamespace(cap_ff={"A": 2.0, "B": 2.0, "C": 2.0, "CLK": 3.0}, leak_pre_nw=1.0, leak_eval_nw=1.0)
    return libchar.collect(made_up.session(sc, d), d, fig)


@pytest.mark.quick
@pytest.mark.parametrize("order", list(itertools.permutations((1.0, 1.2, 1.5))), ids=str)
@pytest.mark.parametrize("key", list(KEYS))
def test_every_liberty_entry_is_its_own_worst_over_the_patterns(key, order):
    """One measurement at three unequal values over CLK's patterns (two over A's), in every order and reversed at the
    second point: its entry at each point is the slowest or the largest energy, held by the pattern named; every
    other entry keeps its one value."""
    ch = _made_up_char(key, order)
    kind, base, scale = KEYS[key]
    for arc in ch.arcs:
        if arc.related not in ("CLK", "A") or (arc.related == "A" and key not in ("cell_rise", "rise_transition",
                                                                                 "e_rise")):
            continue
        n = len(CLK_PATTERNS) if arc.related == "CLK" else 2
        pats = CLK_PATTERNS if arc.related == "CLK" else ("101", "111")
        for m, (i, j) in enumerate(AT):
            ks = (order if m == 0 else order[::-1])[:n]
            table = arc.tables[key] if kind == "tables" else arc.power[POWER[key]]
            assert table[i][j] == pytest.approx(base * scale * max(ks))
            assert ch.extra["pattern"][(arc.related, key)][(i, j)] == pats[ks.index(max(ks))]
        for other, (okind, obase, oscale) in KEYS.items():
            if other == key or (arc.related == "A" and other not in ("cell_rise", "rise_transition", "e_rise")):
                continue
            t = arc.tables[other] if okind == "tables" else arc.power[POWER[other]]
            assert t[AT[0][0]][AT[0][1]] == pytest.approx(obase * oscale)


# Every input high is the slowest precharge (CLK->Z fall) of dom_or4_1 and dom_maj3_1: the most inner nodes
# discharged, pulled up through the precharge device. The characterisation runs every evaluating pattern, so the
# table holds it: at the table's corners and the bench point, at typ, the entry's pattern is every input high.
@pytest.mark.parametrize("cell", ["dom_or4_1", "dom_maj3_1"])
def test_the_slowest_precharge_is_every_input_high_and_the_table_holds_it(cell, built, tmp_path):
    s = spec.by_name(cell)
    pts = [(0, 0), (1, 1), (4, 4)]
    ch = libchar.characterise(s, built[cell].gds, "typ", tmp_path, points=pts)
    held = ch.extra["pattern"][("CLK", "cell_fall")]
    assert held == {p: "1" * len(s.inputs) for p in pts}

"""ngspice benches: kit controls against the kit's Liberty, droop of every cell, the keeper fault,
and clear errors on bad input."""
import dataclasses
import re

import pytest

from domino.sim import bench, benchrun, figures
from tests.sim.made_up import figure_set
from domino import corners, spec


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_kit_controls_match_the_kit_liberty(benched, corner):
    pts = benched[corner].controls
    have, missing = benchrun.available_controls()
    assert len(have) >= 4 and missing == ["sg13g2_fa_1"]   # the kit has no full adder cell
    assert {p.cell for p in pts} == set(have)
    for cell in have:
        for view in ("sch", "pex"):
            mine = [p for p in pts if p.cell == cell and p.view == view]
            assert len({p.point for p in mine}) == 3
    bad = [f"{p.cell}/{p.view} {p.point} {p.edge}: {100 * p.error:+.1f} %" for p in pts if abs(p.error) > 0.10]
    assert not bad, bad


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_every_cell_meets_the_droop_limit(benched, corner):
    figs = benched[corner].domino
    assert {f.cell for f in figs} == {s.name for s in spec.all_specs() if not s.is_buffer}
    assert {f.view for f in figs} == {"sch", "pex"}
    bad = [(f.cell, f.view, f.droop_problems) for f in figs if not f.droop_ok]
    assert not bad, bad


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_figures_are_physical(benched, corner):
    for f in benched[corner].domino:
        assert 20 < f.d_clk_ps < 2000 and 20 < f.d_pre_ps < 2000
        assert all(20 < v < 2000 for v in f.d_data_ps.values()) and set(f.d_data_ps) == set(spec.by_name(f.cell).inputs)
        assert f.e_eval_fj > f.e_noneval_fj > 0
        assert all(0.1 < c < 20 for c in f.cap_ff.values())
        assert 0 < f.leak_pre_nw < 100 and 0 < f.leak_eval_nw < 100


def test_slow_is_slower_and_extraction_adds_delay(benched):
    typ = {(f.cell, f.view): f for f in benched["typ"].domino}
    slow = {(f.cell, f.view): f for f in benched["slow"].domino}
    for key, f in typ.items():
        assert slow[key].d_clk_ps > f.d_clk_ps
        if key[1] == "pex":
            assert f.d_clk_ps > typ[(key[0], "sch")].d_clk_ps


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_keeper_shorted_off_fails_the_droop_check(built, tmp_path, corner):
    duts = []
    for name in ("dom_and2_1", "dom_or4_1"):
        s = spec.by_name(name)
        duts += figures.domino_duts(s, built[name].gds, tmp_path / "pex")
        duts += figures.domino_duts(s, built[name].gds, tmp_path / "pex", keeper_fault=True)
    ses = bench.run_session(duts, corner, tmp_path / corner)
    for d in duts:
        f = figures.domino_figures(ses, d.subckt)
        if d.view.endswith("keeper-off"):
            assert not f.droop_ok, (d.subckt, f)
        else:
            assert f.droop_ok, (d.subckt, f.droop_problems)


def _broken_and2(tmp_path):
    s = spec.by_name("dom_and2_1")
    d = figures.domino_duts(s, None, tmp_path)[0]
    return s, d


def test_a_measurement_that_never_triggers_names_cell_corner_and_measurement(tmp_path):
    s, d = _broken_and2(tmp_path)
    # the footer's source disconnected: the cell can never evaluate, so Z never rises
    d.netlist = re.sub(r"^(XMNfoot foot CLK) VSS", r"\1 nowhere", d.netlist, flags=re.M)
    assert "nowhere" in d.netlist
    with pytest.raises(bench.BenchError, match=r"dom_and2_1/sch, corner typ, scenario clk_11: measurement 'CLK->Z delay'"):
        bench.run_session([d], "typ", tmp_path / "run")


def test_a_missing_model_is_named(tmp_path):
    s, d = _broken_and2(tmp_path)
    bogus = dataclasses.replace(corners.CORNERS["typ"], name="bogus", section="mos_nosuch")
    with pytest.raises(bench.BenchError, match=r"corner bogus \(dom_and2_1\): a model or library is missing"):
        bench.run_session([d], bogus, tmp_path / "run")


def test_a_simulation_that_does_not_converge_is_named(tmp_path):
    s, d = _broken_and2(tmp_path)
    # two ideal sources fighting on one node: no solution exists
    d.netlist = d.netlist.replace(".ends", "Vfight1 VDD VSS 1.2\nVfight2 VDD VSS 0.6\n.ends")
    with pytest.raises(bench.BenchError, match=r"corner typ \(dom_and2_1\): the transient did not converge"):
        bench.run_session([d], "typ", tmp_path / "run")


def test_nan_never_reaches_a_table():
    owner = {"m0": ("dom_x_1/sch", "clk_1", "CLK->Z delay"), "m1": ("dom_x_1/sch", "clk_1", "Z rise transition")}
    assert bench.parse_measurements("m0 = 1.5e-10\nm1 = 2e-11\n", owner, "typ") == {"m0": 1.5e-10, "m1": 2e-11}
    with pytest.raises(bench.BenchError, match="'Z rise transition' is nan"):
        bench.parse_measurements("m0 = 1.5e-10\nm1 = nan\n", owner, "typ")
    with pytest.raises(bench.BenchError, match="'Z rise transition' did not trigger"):
        bench.parse_measurements("m0 = 1.5e-10\n", owner, "typ")


def test_fast_corner_is_available(built, tmp_path):
    s = spec.by_name("dom_and2_1")
    duts = figures.domino_duts(s, built["dom_and2_1"].gds, tmp_path)
    duts += figures.kit_control_duts("sg13g2_and2_1", "fast", tmp_path)
    ses = bench.run_session(duts, "fast", tmp_path / "fast")
    f = figures.domino_figures(ses, duts[1].subckt)
    assert f.vdd == 1.32 and f.droop_ok
    assert all(abs(p.error) <= 0.10 for p in figures.control_points(ses, "sg13g2_and2_1"))


# The bench's step bounds (bench.CIRCUITS: edges at MAX_STEP_PS, levels and hold at LEVEL_STEP_PS) against every
# circuit at 1 ps, on dom_and2_1's extraction at typ: within the stated precision (figures.EDGE_PRECISION_REL,
# LEVEL_PRECISION_V, LEVEL_PRECISION_REL); every circuit at four times the edges' bound is not.
@pytest.fixture(scope="module")
def and2_fine(built, tmp_path_factory):
    d = figures.domino_duts(spec.by_name("dom_and2_1"), built["dom_and2_1"].gds, tmp_path_factory.mktemp("pex"),
                            views_wanted=("pex",))
    ses = bench.run_session(d, "typ", tmp_path_factory.mktemp("fine"), step_ps=1)
    return d, figures.domino_figures(ses, d[0].subckt)


def test_the_bench_steps_hold_the_stated_precision(and2_fine, tmp_path):
    d, ref = and2_fine
    got = figures.domino_figures(bench.run_session(d, "typ", tmp_path), d[0].subckt)
    assert figures.precision_problems(ref, got) == []


def test_four_times_the_edge_bound_fails_it(and2_fine, tmp_path):
    d, ref = and2_fine
    got = figures.domino_figures(bench.run_session(d, "typ", tmp_path, step_ps=4 * bench.MAX_STEP_PS), d[0].subckt)
    assert figures.precision_problems(ref, got)


# one figure changed at a time (the others equal), just inside and just past its limit on each side
EDGE = ["d_clk_ps", "d_data_ps.B", "d_pre_ps", "tr_z_ps", "tf_z_ps", "e_eval_fj", "cap_ff.CLK", "leak_eval_nw"]
LEVEL = ["cs_x_min", "cs_x_end", "cs_z_max", "hold_x_min", "hold_x_end", "hold_z_max"]


@pytest.mark.quick
@pytest.mark.parametrize("name", EDGE)
@pytest.mark.parametrize("factor, fails", [(1.0099, False), (1.0101, True), (0.9901, False), (0.9899, True)])
def test_the_edge_figures_limit_on_each_side(name, factor, fails):
    assert bool(figures.precision_problems(figure_set(), figure_set(**{name: 100.0 * factor}))) == fails


@pytest.mark.quick
@pytest.mark.parametrize("factor, fails", [(1.0199, False), (1.0201, True), (0.9801, False), (0.9799, True)])
def test_the_non_evaluating_energy_limit_on_each_side(factor, fails):
    assert bool(figures.precision_problems(figure_set(), figure_set(e_noneval_fj=100.0 * factor))) == fails


@pytest.mark.quick
@pytest.mark.parametrize("name", LEVEL)
@pytest.mark.parametrize("delta, fails", [(0.00299, False), (0.00301, True), (-0.00299, False), (-0.00301, True)])
def test_the_level_figures_limit_on_each_side(name, delta, fails):
    ref = figure_set()
    got = figure_set(**{name: getattr(ref, name) + delta})
    assert bool(figures.precision_problems(ref, got)) == fails


@pytest.mark.quick
@pytest.mark.parametrize("change", [{"clk_pattern": "01"}, {"pre_pattern": "01"}, {"cs_pattern": "01"},
                                    {"leak_pre_nw": 1.0000001}])
def test_a_pattern_or_the_precharge_leakage_unlike_is_a_problem(change):
    assert figures.precision_problems(figure_set(), figure_set(**change))


@pytest.mark.quick
def test_a_pin_not_measured_is_a_problem():
    got = figure_set()
    del got.cap_ff["B"]
    assert "cap_ff[B]: not measured" in figures.precision_problems(figure_set(), got)[0]
    assert figures.precision_problems(figure_set(), figure_set()) == []


@pytest.mark.quick
@pytest.mark.parametrize("first, second", [((9.5, 5), (19.0, 20)), ((19.0, 20), (9.5, 5))])
def test_a_circuit_made_twice_keeps_the_longer_stop_and_the_finer_bound(first, second):
    deck = bench.Deck(corners.CORNERS["typ"])
    deck.circuit("x", *first)
    deck.circuit("x", *second)
    assert deck.stops["x"] == 19.0 and deck.steps["x"] == 5


# The charge-sharing argument: the bench simulates only the maximal non-evaluating patterns (bench.maximal_false),
# those to which no input can be added without evaluating. Any other non-evaluating pattern is one of them with
# inputs taken away, which leaves fewer inner nodes joined to X, so it shares less charge. Shown here on the
# extractions of the two cells with the most non-evaluating patterns that are not maximal (dom_ao22_1: 9 against 4
# maximal, dom_maj3_1: 4 against 3), at typ and slow: every non-evaluating pattern simulated as a charge-sharing
# scenario (in a child process: the session's background benches read bench.maximal_false) dips X no deeper and
# lifts Z no higher than the maximal ones, within the levels' stated precision.
CS_PROBE = """
import json, sys
from pathlib import Path
from domino import spec
from domino.sim import bench, figures
cell, gds, work = sys.argv[1], sys.argv[2], Path(sys.argv[3])
s = spec.by_name(cell)
d = figures.domino_duts(s, Path(gds), work / "pex", views_wanted=("pex",))
out = {}
for corner in ("typ", "slow"):
    maximal = figures.domino_figures(bench.run_session(d, corner, work / f"max_{corner}"), d[0].subckt)
    only_maximal = bench.maximal_false
    bench.maximal_false = lambda inputs, f: [v for v in bench.every_combination(inputs) if not f(v)]
    every = figures.domino_figures(bench.run_session(d, corner, work / f"all_{corner}"), d[0].subckt)
    bench.maximal_false = only_maximal
    out[corner] = {k: (getattr(maximal, k), getattr(every, k)) for k in ("cs_x_min", "cs_z_max", "cs_pattern")}
print("CS", json.dumps(out))
"""


@pytest.mark.parametrize("cell", ["dom_ao22_1", "dom_maj3_1"])
def test_the_charge_sharing_patterns_bound_every_non_evaluating_pattern(cell, built, tmp_path):
    import json
    from domino import ROOT
    from tests.test_bad_input import run
    rc, out, err = run(ROOT, "-c", CS_PROBE, cell, str(built[cell].gds), str(tmp_path), module=None)
    assert rc == 0 and "CS " in out, (rc, out[-2000:], err[-2000:])
    res = json.loads(out.split("CS ", 1)[1])
    for corner, r in res.items():
        (x_max_pats, x_every), (z_max_pats, z_every) = r["cs_x_min"], r["cs_z_max"]
        assert x_every >= x_max_pats - figures.LEVEL_PRECISION_V, (corner, r)
        assert z_every <= z_max_pats + figures.LEVEL_PRECISION_V, (corner, r)

"""ngspice benches: kit controls against the kit's Liberty, droop of every cell, the keeper fault,
and clear errors on bad input."""
import dataclasses
import re

import pytest

from domino.sim import bench, benchrun, figures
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

"""A sizing-loop point is accepted only after schematic screen, layout, DRC, LVS, extraction and the
extracted netlist's delay and droop; each rejection names its check; verdicts are cached."""
import time

from domino import evaluate, spec

LOOSE = evaluate.Targets(d_clk_ps={"typ": 1000, "slow": 1500}, d_data_ps={"typ": 1000, "slow": 1500})
IMPOSSIBLE = evaluate.Targets(d_clk_ps={"typ": 10, "slow": 15}, d_data_ps={"typ": 1000, "slow": 1500})


def test_accepted_point_passed_every_check_and_is_cached(tmp_path):
    s = spec.by_name("dom_and2_1")
    v = evaluate.evaluate(s, dict(s.sizes), LOOSE, work=tmp_path / "w", cache=tmp_path / "cache")
    assert v.accepted and v.rejected_by is None and v.sites == 8
    assert set(v.seconds) == {"schematic", "layout", "drc", "lvs", "extraction", "pex"}
    assert set(v.figures["pex"]) == {"typ", "slow"}
    assert v.figures["pex"]["slow"]["d_clk_ps"] > v.figures["pex"]["typ"]["d_clk_ps"] > 0
    t0 = time.monotonic()
    again = evaluate.evaluate(s, dict(s.sizes), LOOSE, work=tmp_path / "w2", cache=tmp_path / "cache")
    assert again.cached and time.monotonic() - t0 < 5
    assert (again.key, again.sites, again.figures) == (v.key, v.sites, v.figures)
    assert not (tmp_path / "w2").exists()          # nothing was drawn or simulated


def test_impossible_target_is_rejected_by_the_schematic_screen(tmp_path):
    s = spec.by_name("dom_and2_1")
    v = evaluate.evaluate(s, dict(s.sizes), IMPOSSIBLE, work=tmp_path / "w", cache=tmp_path / "cache")
    assert not v.accepted and v.rejected_by == "schematic"
    assert any("CLK->Z" in r and "target 10 ps" in r for r in v.reasons)
    assert "drc" not in v.seconds and v.sites == 8


def test_point_the_macro_refuses_is_rejected_by_layout(tmp_path):
    s = spec.by_name("dom_and2_1")
    v = evaluate.evaluate(s, {**s.sizes, "stack_w": 1.2}, LOOSE, work=tmp_path / "w", cache=tmp_path / "cache")
    assert not v.accepted and v.rejected_by == "layout"
    assert "NWell spacing limit" in v.reasons[0]
    assert "schematic" not in v.seconds            # nothing simulated for a point that cannot be drawn


def test_key_changes_with_the_point():
    s = spec.by_name("dom_and2_1")
    a = evaluate.point_key(s, {"stack_w": 0.74}, LOOSE, ("typ",))
    b = evaluate.point_key(s, {"stack_w": 0.79}, LOOSE, ("typ",))
    assert a != b and a == evaluate.point_key(s, {"stack_w": 0.74}, LOOSE, ("typ",))


def test_a_point_whose_bench_fails_is_rejected_not_fatal(tmp_path, monkeypatch):
    """A point where Z never switches (met in the sizing of dom_and3_2 from its oversized start) makes a
    measurement fail to trigger: the point is rejected by the schematic with the bench's message and no
    figures, and the loop goes on."""
    from domino import bench, search
    s = spec.by_name("dom_and2_1")

    def no_switch(duts, corner, work, *a, **k):
        raise bench.BenchError(f"{duts[0].cell}/sch, corner {corner}, scenario clk_11: measurement "
                               "'CLK->Z delay' did not trigger (m0)")
    monkeypatch.setattr(bench, "run_session", no_switch)
    v = evaluate.screen(s, dict(s.sizes), LOOSE, work=tmp_path / "w", cache=tmp_path / "cache")
    assert v.rejected_by == "schematic" and "did not trigger" in v.reasons[0] and not v.figures
    assert search.violation(v, LOOSE) == float("inf")

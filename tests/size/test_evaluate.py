"""A sizing-loop point is accepted only after schematic screen, layout, DRC, LVS, extraction and the
extracted netlist's delay and droop; each rejection names its check; verdicts are cached."""
import pytest

from domino.sim import bench, extract
from domino.size import evaluate, targets
from domino.cell import layout
from domino import spec
from domino.check import verify
from tests.sim import made_up

LOOSE = targets.Targets(d_clk_ps={"typ": 1000, "slow": 1500}, d_data_ps={"typ": 1000, "slow": 1500})
IMPOSSIBLE = targets.Targets(d_clk_ps={"typ": 10, "slow": 15}, d_data_ps={"typ": 1000, "slow": 1500})


def count_calls(monkeypatch, targets, folder) -> dict:
    """Wrap each (module, function name) so that its calls on work under `folder` are counted; the function
    still runs. Only calls with a path under `folder` count: the session's background stages (characterisation,
    table) call the same functions at the same time on a machine with few cores. The typ and slow sessions start
    from two threads at once, so the count is taken under a lock (a bare += can lose one)."""
    import threading
    calls, lock = {}, threading.Lock()
    for mod, name in targets:
        real = getattr(mod, name)
        key = f"{mod.__name__.rsplit('.', 1)[-1]}.{name}"
        calls[key] = 0

        def counted(*a, _real=real, _key=key, **k):
            args = [y for x in [*a, *k.values()] for y in (x if isinstance(x, (list, tuple)) else [x])]
            if any(str(x).startswith(str(folder)) for x in args):
                with lock:
                    calls[_key] += 1
            return _real(*a, **k)
        monkeypatch.setattr(mod, name, counted)
    return calls


def test_accepted_point_passed_every_check_and_is_cached(tmp_path, monkeypatch):
    s = spec.by_name("dom_and2_1")
    work = [(layout, "draw"), (layout, "draw_batch"), (bench, "run_session"), (verify, "run_drc"),
            (verify, "run_lvs"), (extract, "extract"), (extract, "extract_kpex")]
    first = count_calls(monkeypatch, work, tmp_path)
    v = evaluate.evaluate(s, dict(s.sizes), LOOSE, work=tmp_path / "w", cache=tmp_path / "cache")
    assert v.accepted and v.rejected_by is None and v.sites == 8
    assert set(v.seconds) == {"schematic", "layout", "drc", "lvs", "extraction", "pex"}
    assert set(v.figures["pex"]) == {"typ", "slow"}
    assert v.figures["pex"]["slow"]["d_clk_ps"] > v.figures["pex"]["typ"]["d_clk_ps"] > 0
    # the counters see the real work (so that the zeros below mean something): one drawing, the schematic
    # and the extraction at typ and slow, DRC, LVS, one Magic extraction
    assert first == {"layout.draw": 1, "layout.draw_batch": 0, "bench.run_session": 4, "verify.run_drc": 1,
                     "verify.run_lvs": 1, "extract.extract": 1, "extract.extract_kpex": 0}, first
    again_calls = count_calls(monkeypatch, work, tmp_path)
    again = evaluate.evaluate(s, dict(s.sizes), LOOSE, work=tmp_path / "w2", cache=tmp_path / "cache")
    assert again.cached
    assert again_calls == dict.fromkeys(again_calls, 0), again_calls   # nothing drawn, simulated or checked
    assert (again.key, again.sites, again.figures) == (v.key, v.sites, v.figures)
    assert not (tmp_path / "w2").exists()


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
    from domino.sim import bench
    from domino.size import search
    s = spec.by_name("dom_and2_1")

    real = bench.run_session

    def no_switch(duts, corner, work, *a, **k):
        if not str(work).startswith(str(tmp_path)):   # the session's background stages run on, unharmed
            return real(duts, corner, work, *a, **k)
        raise bench.BenchError(f"{duts[0].cell}/sch, corner {corner}, scenario clk_11: measurement "
                               "'CLK->Z delay' did not trigger (m0)")
    monkeypatch.setattr(bench, "run_session", no_switch)
    v = evaluate.screen(s, dict(s.sizes), LOOSE, work=tmp_path / "w", cache=tmp_path / "cache")
    assert v.rejected_by == "schematic" and "did not trigger" in v.reasons[0] and not v.figures
    assert search.violation(v, LOOSE) == float("inf")


@pytest.mark.quick
@pytest.mark.parametrize("key, value, excess", [
    ("cs_x_min", 1.2 * 0.85 - 0.012, 0.012), ("cs_x_end", 1.2 * 0.98 - 0.006, 0.006), ("cs_z_max", 0.12 + 0.03, 0.03),
    ("hold_x_min", 1.2 * 0.85 - 0.024, 0.024), ("hold_x_end", 1.2 * 1.02 + 0.018, 0.018), ("hold_z_max", 0.12 + 0.006, 0.006)])
def test_the_droop_excess_is_the_term_furthest_past_its_limit(key, value, excess):
    """One term past its limit at a time, placed at every position of the droop checks, the rest inside (0 when
    none is past)."""
    from domino.sim import figures
    f = figures.DominoFigures("c", "pex", "typ", 1.2, 100.0, "11", {"A": 1.0}, 1.0, 1.0, 1.0, 1.0, 1.0, {"A": 1.0},
                              0.1, 0.1, 1.19, 1.2, 0.0, "10", 1.2, 1.2, 0.0)
    assert evaluate.droop_excess(f) == 0.0
    setattr(f, key, value)
    assert evaluate.droop_excess(f) == pytest.approx(excess / 1.2)


@pytest.mark.quick
@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_the_summary_holds_the_latest_input_the_largest_data_capacitance_and_the_lowest_x(first, second):
    """The figures a verdict keeps (evaluate._fig_summary), on unequal inputs in both orders: the later data input,
    the larger data-input capacitance (CLK left out, however large), the lower of the charge-sharing and the hold X."""
    f = made_up.figure_set(**{f"d_data_ps.{first}": 120.0, f"d_data_ps.{second}": 90.0, f"cap_ff.{first}": 2.5,
                              f"cap_ff.{second}": 1.5, "cap_ff.CLK": 7.0})
    for cs, hold in ((1.05, 1.15), (1.15, 1.05)):
        f.cs_x_min, f.hold_x_min = cs, hold
        s = evaluate._fig_summary(f)
        assert (s["d_data_ps"], s["c_in_ff"], s["x_min"]) == (120.0, 2.5, 1.05)

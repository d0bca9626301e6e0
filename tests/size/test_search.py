"""The sizing loop: grid moves, determinism on 1 and N jobs, the infeasible target, the point budget, the
committed sizes.

The loop tests run on a narrowed grid (the real loop code, fewer points) and replay their recorded runs
(tests/size/runs.py, `make size-fixtures`): every verdict is read from the fixture and the points that decide the
answer are judged again for real (`replay.decisive`); the full grid is replayed in test_replay.py. The point
budget and the committed sizes are judged for real."""
import dataclasses
import json
import subprocess
import sys

import pytest

from domino import REPORTS, ROOT, cores, spec
from domino.size import evaluate, replay, search, sizing, targets
from tests.size.conftest import SIZED
from tests.size.runs import AND2, committed_targets, judged_again, narrow, replayed, sixty_percent


@pytest.mark.quick
def test_canon_snaps_to_the_grid_and_clamps():
    p = search.canon({"stack_w": 0.77, "foot_w": 5.0, "pre_w": 0.1, "keep_w": 0.15, "keep_l": 0.26,
                      "invn_w": 0.42, "invp_w": 0.56, "inv_nf": 9, "clk_nf": 4, "pre_nf": 0, "net_nf": 7})
    assert p["stack_w"] == 0.75 and p["keep_l"] == 0.28 and p["foot_w"] == 0.95 and p["pre_w"] == 0.3
    assert p["inv_nf"] == search.GRID["inv_nf"][1] and p["net_nf"] == search.GRID["net_nf"][1]
    assert p["clk_nf"] in (3, 5) and p["clk_nf"] % 2 == 1 and p["pre_nf"] == 1     # the footer's count stays odd


@pytest.mark.quick
def test_moves_are_one_step_in_a_fixed_order():
    p = search.canon({k: lo for k, (lo, hi, st) in search.GRID.items()})
    first = list(search.moves(p, 0.2))
    assert first == list(search.moves(p, 0.2))
    assert all(d == 1 for _, d, _ in first)          # nothing below the minimum
    for k, d, q in first:
        assert q[k] > p[k]
        if k not in search.FINGERS:
            assert sum(q[j] != p[j] for j in p) == 1 and abs(q[k] - p[k] - 0.2) < 1e-9
        else:
            assert q[k] - p[k] == search.GRID[k][2]       # a finger count moves by its own step


@pytest.mark.quick
def test_finger_moves_keep_either_the_widths_or_the_total_width():
    p = search.canon({**spec.DEFAULT_SIZES, "inv_nf": 2, "invp_w": 0.9, "invn_w": 0.6})
    nf = [q for k, d, q in search.moves(p) if k == "inv_nf" and d == 1]
    assert {(q["invp_w"], q["invn_w"]) for q in nf} == {(0.9, 0.6), (0.6, 0.4)}
    # the footer: 1 -> 3 fingers with the finger's width kept, or the total footer width kept
    p = search.canon({**spec.DEFAULT_SIZES, "foot_w": 0.9, "clk_nf": 1})
    nf = [q for k, d, q in search.moves(p) if k == "clk_nf" and d == 1]
    assert {(q["clk_nf"], q["foot_w"]) for q in nf} == {(3, 0.9), (3, 0.3)}


def differences_from_real(s, items, jobs, real_cache, work) -> list[str]:
    """The decisive points judged for real (`runs.judged_again`): every difference from their recorded
    verdicts; the screens must have been judged here, not read from a cache."""
    items, real = judged_again(s, items, jobs, real_cache, work)
    assert all(not v.cached for d, v in zip(items, real) if not d.full)
    return replay.differences(items, real)


def test_infeasible_target_exits_non_zero_and_names_the_binding_constraint(tmp_path, capsys, real_cache):
    """60 % of the spec's delay targets (the statement of work's suggested ambition) cannot be met here. The
    decisive points: the best point reached and every one-step neighbour at the finest step."""
    s = spec.by_name("dom_and2_1")
    tg = sixty_percent("dom_and2_1")
    outcome, fx, _ = replayed("dom_and2_1_infeasible", tmp_path, jobs=4)
    rc = outcome.rc
    assert outcome.loop.targets == tg
    fx.check_all_read()
    err = capsys.readouterr().err
    assert rc == 1
    assert "INFEASIBLE" in err and "binding:" in err and f"'typ': {tg.d_clk_ps['typ']}" in err
    assert "Best reached:" in err and "ps vs target" in err
    assert not list(tmp_path.glob("*.sized.json"))          # nothing accepted, no sizes written
    report = (tmp_path / "sizing_dom_and2_1.md").read_text()  # ... but the infeasible target is reported
    assert "INFEASIBLE" in report and f"'typ': {tg.d_clk_ps['typ']}" in report and "| rejected by |" in report
    items = replay.decisive(outcome)
    assert items[0].why == "best reached" and len(items) >= 3
    assert differences_from_real(s, items, cores(), real_cache, tmp_path / "real") == []


def test_point_budget_exceeded_is_an_error_naming_the_budget(tmp_path, capsys):
    """A run that would screen more points than its budget (a count) stops with an error naming the budget:
    exit 2, no sizes, no report, not an infeasible verdict. The round that would pass the budget is not
    screened at all."""
    grid = narrow(AND2, {"stack_w": (0.7, 0.8), "invp_w": (0.8, 0.9)})
    lines = []
    rc = sizing.size_cell("dom_and2_1", jobs=2, out=tmp_path, cache=tmp_path / "cache", grid=grid,
                          max_points=1, log=lines.append)
    err = capsys.readouterr().err
    assert rc == 2
    assert "point budget of 1 screened points is exceeded" in err and "INFEASIBLE" not in err
    assert sum(line.startswith("  dom_and2_1 point ") for line in lines) == 1      # the start only
    assert not list(tmp_path.glob("*.sized.json")) and not list(tmp_path.glob("*.md"))
    s = spec.by_name("dom_and2_1")
    loop = search.Loop(s, targets.for_spec(s), grid=grid, cache=tmp_path / "cache")
    for paths in ((), ("given", "elsewhere")):
        try:
            loop.run(s.start, paths=paths)
        except ValueError as e:
            assert "paths" in str(e)
        else:
            raise AssertionError(f"paths={paths} was accepted")


def test_make_size_follows_one_start_alone_in_the_cache_it_is_given(tmp_path):
    """`domino.cli size --paths oversized --cache DIR` (make size PATHS=oversized SIZE_CACHE=DIR): one path, from
    the oversized start, its verdicts in DIR (an empty cache there); stopped by a budget of one point (exit 2,
    nothing written)."""
    cache, out = tmp_path / "empty cache", tmp_path / "out"
    proc = subprocess.run([sys.executable, "-m", "domino.cli", "size", "dom_and2_1", "--paths", "oversized",
                           "--cache", str(cache), "--out", str(out), "--max-points", "1", "--jobs", "1"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert proc.returncode == 2 and "point budget of 1 screened points is exceeded" in proc.stderr, proc.stderr
    big = search.canon(search.oversized(spec.by_name("dom_and2_1").start))
    brief = " ".join(f"{k}={big[k]}" for k in search.GRID)
    assert f"dom_and2_1: path 1/1 from {brief}" in proc.stdout, proc.stdout[-2000:]
    assert len(list((cache / "dom_and2_1" / "screen").glob("*.json"))) == 1
    assert not out.exists() or not any(out.iterdir())


def test_same_sizes_and_bytes_on_1_and_4_jobs(tmp_path, real_cache, committed_verdicts):
    """The recorded run replayed on 1 and on 4 jobs writes the same bytes; its decisive points (the accepted
    point and its one-step-cheaper neighbours) judged for real, the screens drawn and simulated on 1 and on 4
    jobs (one batch macro run, or four), equal the recorded verdicts."""
    s = spec.by_name("dom_and2_1")
    outs = []
    tg = committed_targets("dom_and2_1")
    for jobs in (1, 4):
        out = tmp_path / f"j{jobs}"
        outcome, fx, _ = replayed("dom_and2_1_narrow", out, jobs=jobs)
        assert outcome.rc == 0 and outcome.loop.targets == tg
        fx.check_all_read()
        outs.append(((out / "dom_and2_1.sized.json").read_bytes(), (out / "sizing_dom_and2_1.md").read_bytes()))
        items = replay.decisive(outcome)
        assert [d.why for d in items] == ["accepted", "stack_w one step cheaper", "invp_w one step cheaper"]
        assert differences_from_real(s, items, jobs, real_cache, out / "real") == []
    assert outs[0] == outs[1]
    res = json.loads(outs[0][0])
    assert res["sites"] == 8 and res["figures"]["pex"]["typ"]["d_clk_ps"] <= tg.d_clk_ps["typ"]
    # the narrowed grid holds the committed point, and the loop on it returns the committed cell
    committed = json.loads(spec.sized_path("dom_and2_1").read_text())["sizes"]
    assert res["sizes"] == {**committed, **{k: AND2[k] for k in ("clk_nf", "pre_nf", "net_nf")}}


def test_every_committed_size_rebuilds_and_passes_again(committed_verdicts):
    """Every committed result is real: its point, rebuilt from source, passes every check again (layout, kit
    DRC, kit LVS, extraction, delay and droop at both corners, and every limit it was sized for) within 1 % of
    its committed delays. A result sized for targets other than its spec's states now stands only where the
    spec's targets were reported infeasible (its sizing report is the INFEASIBLE one, with those targets): the
    cell keeps the sizes it had, judged against the targets it met, and the unmet list keeps the spec's. The
    drawing, DRC and LVS are the session's build of each cell from its spec (tests/size/conftest.py,
    `committed_verdicts`)."""
    assert {"dom_and2_1", "dom_or4_1"} <= set(SIZED) and set(committed_verdicts) == set(SIZED)
    bad = []
    for cell, v in committed_verdicts.items():
        s = spec.by_name(cell)
        committed = json.loads(spec.sized_path(cell).read_text())
        assert s.sized and s.sizes == committed["sizes"]
        stated, met = targets.for_spec(s), committed_targets(cell)
        if met != stated:
            report = (REPORTS / f"sizing_{cell}.md").read_text()
            assert report.startswith(f"# Sizing report: {cell} -- INFEASIBLE"), cell
            assert f"CLK->Z {stated.d_clk_ps}" in report and f"{stated.c_in_ff}" in report, cell
        if not (v.accepted and v.sites == committed["sites"]):
            bad.append(f"{cell}: {v.rejected_by} {v.reasons}")
        for c in ("typ", "slow"):
            for q in ("d_clk_ps", "d_data_ps"):
                got, want = v.figures.get("pex", {}).get(c, {}).get(q), committed["figures"]["pex"][c][q]
                if got is None or abs(got / want - 1) > 0.01:
                    bad.append(f"{cell} {c} {q}: {got} vs committed {want}")
    assert not bad, bad


def test_a_build_of_another_drawing_is_refused_as_checked(built, tmp_path):
    """`evaluate` takes a build's DRC and LVS only for the drawing and schematic of the point it judges: a point
    one step off the build's, another cell's build, the build with another schematic and the build unchecked
    are each refused before anything runs."""
    s = spec.by_name("dom_and2_1")
    point = {**json.loads(spec.sized_path("dom_and2_1").read_text())["sizes"], "l": s.size("l")}
    and2 = built["dom_and2_1"]
    other_cdl = tmp_path / "other.cdl"
    other_cdl.write_text(built["dom_and2_1"].cdl.read_text().replace("w=", "w=1", 1))
    cases = [({**point, "stack_w": round(point["stack_w"] - 0.05, 2)}, and2), (point, built["dom_or4_1"]),
             (point, dataclasses.replace(and2, cdl=other_cdl)), (point, dataclasses.replace(and2, lvs=None))]
    for n, (p, b) in enumerate(cases):
        with pytest.raises(ValueError, match="not this point's drawing"):
            evaluate.evaluate(s, p, committed_targets("dom_and2_1"), cache=tmp_path / str(n), checked=b)
        assert not (tmp_path / str(n)).exists()


@pytest.mark.quick
def test_floor_plans_are_every_column_setting_finger_count():
    plans = search.floor_plans()
    assert plans == search.floor_plans() and len(plans) == 6 * 3 * 2        # inverter 1-6, clock 1/3/5, network 1-2
    assert len({tuple(p.values()) for p in plans}) == len(plans)
    assert all(set(p) == {"inv_nf", "clk_nf", "net_nf"} and p["clk_nf"] % 2 for p in plans)
    assert "pre_nf" not in search.FLOOR        # the precharge sits on the clock's fingers: no column of its own


@pytest.mark.quick
def test_refit_keeps_the_widths_or_the_total_width_and_pinned_fixes_the_floor_plan():
    p = search.canon({**spec.DEFAULT_SIZES, "foot_w": 0.9, "clk_nf": 3, "pre_nf": 2, "invp_w": 0.9, "invn_w": 0.6,
                      "inv_nf": 2})
    plan = {"inv_nf": 1, "clk_nf": 1, "net_nf": 1}
    kept = search.refit(p, plan, total_kept=False)
    assert {k: kept[k] for k in search.FLOOR} == plan and (kept["foot_w"], kept["invp_w"], kept["pre_w"]) == (0.9, 0.9, 0.65)
    assert kept["pre_nf"] == 1                   # no more precharge fingers than clock fingers
    total = search.refit(p, plan, total_kept=True)
    # 3 x 0.9 um of footer and 2 x 0.65 um of precharge on one finger each, 2 x 0.9 um of inverter PMOS on one:
    # each clamped to the grid's largest; 2 x 0.6 um of inverter NMOS, 1.2 um, clamped to 0.95
    assert (total["foot_w"], total["pre_w"], total["invp_w"], total["invn_w"]) == (0.95, 1.2, 1.2, 0.95)
    wider = search.refit(total, {"inv_nf": 2, "clk_nf": 3, "net_nf": 1}, total_kept=True)
    assert (wider["foot_w"], wider["pre_nf"], wider["invp_w"]) == (0.3, 1, 0.6)    # 0.95 / 3 on the 0.05 um grid
    fixed = search.pinned(search.GRID, plan)
    assert all(q[k] == plan[k] for _, _, q in search.moves(kept, 0.05, fixed) for k in search.FLOOR)
    assert {k for k, _, _ in search.moves(kept, 0.05, fixed)} == set(search.GRID) - set(search.FLOOR)

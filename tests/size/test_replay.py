"""The sizing loop's recorded runs on the full grid, each from its spec's start: dom_mux2_1's converges to the
committed cell and dom_or4_1's ends infeasible, as each was recorded; their decisive points judged again for real
equal their recorded verdicts; a fixture that is stale, garbled, missing, short of a point, holding a point the
replay never reads, or holding a wrong verdict fails.

The runs (tests/size/runs.py): the path from the spec's own start alone (`paths=("given",)`), on `search.GRID`
unchanged (checked against the grid of the committed sizing), each with a point budget by count.
`dom_mux2_1_spec_path` screened 337 points and confirmed 2, the run that found its committed cell;
`dom_or4_1_spec_path` screened 494 and confirmed 3 and ended infeasible: with every input pattern simulated, the
all-high precharge stays past the spec's precharge limit on that path, and its data->Z at typ with it; the
committed dom_or4_1 is the oversized start's answer (`make size`, both reference paths). `make size-fixtures`
records a run again from an empty cache. The decisive points
(`replay.decisive`): of an accepted run, the accepted point (kit DRC, kit LVS, extraction, both corners) and its
one-step-cheaper neighbour in each parameter; of an infeasible run, the best point reached and every one-step
neighbour at the finest step; each screened again by the loop's own batch drawing and ngspice.

No recorded run shows an oversized start (every width 3x the spec's, 6 inverter fingers) converging to a
committed cell: brief.yaml keeps that as a row of the unmet list (sow.accept.oversized-start, the statement of
work's acceptance line) until a test shows it."""
import json
import shutil
from dataclasses import asdict
from pathlib import Path

import pytest

from domino import spec
from domino.project import layering
from domino.size import evaluate, replay, search, targets
from domino.size.targets import Targets
from tests.size import runs
from tests.size.runs import edited_copy, fixture_path, replayed, replayed_and_judged

CELL = "dom_mux2_1"
RUN = "dom_mux2_1_spec_path"
BUDGET = 400          # screened points; the recorded run needs 337
OR4, OR4_RUN = "dom_or4_1", "dom_or4_1_spec_path"

# the grid and steps the committed sizing searched (README, "The sizing loop"): the test must not narrow them
COMMITTED_GRID = {
    "stack_w": (0.30, 0.95, 0.05),
    "foot_w": (0.30, 0.95, 0.05),
    "pre_w": (0.30, 1.20, 0.05),
    "keep_w": (0.15, 0.60, 0.05),
    "keep_l": (0.13, 0.63, 0.05),
    "invn_w": (0.30, 0.95, 0.05),
    "invp_w": (0.30, 1.20, 0.05),
    "inv_nf": (1, 6, 1),
    "clk_nf": (1, 5, 2),
    "pre_nf": (1, 3, 1),
    "net_nf": (1, 2, 1),
}


@pytest.fixture(scope="module")
def acc(tmp_path_factory, real_cache, committed_verdicts):
    """dom_mux2_1's run replayed, and its decisive points judged for real: the accepted point, the committed cell,
    in the session's cache of real confirmations (`committed_verdicts` judged it there), the neighbours
    screened by the loop's batch macro runs on every core."""
    tmp = tmp_path_factory.mktemp("mux2_replay")
    return (*replayed_and_judged(RUN, tmp, real_cache), tmp)


def test_spec_start_converges_to_the_committed_cell(acc):
    assert search.GRID == COMMITTED_GRID and search.STEPS == (0.20, 0.10, 0.05)
    outcome, fx, lines, items, real, tmp = acc
    assert outcome.rc == 0, lines[-3:]
    fx.check_all_read()                              # the replay took the recorded path, point for point
    got = json.loads((tmp / "out" / f"{CELL}.sized.json").read_text())
    committed = json.loads(spec.sized_path(CELL).read_text())
    assert got["sizes"] == committed["sizes"] and got["sites"] == committed["sites"], (got["sizes"], got["sites"])
    assert got["targets"] == committed["targets"] and got["figures"] == committed["figures"]
    assert got["paths"] == 1 and not got["oversized_path"] and got["points_screened"] <= BUDGET
    assert outcome.loop.fresh == 0                    # the replay drew and simulated nothing
    # the decisive points: the accepted confirmation and each parameter's one-step-cheaper neighbour that the
    # grid holds (pre_w, keep_w, invn_w, pre_nf and net_nf sit at their minimum), judged for real
    assert [d.why for d in items if d.full] == ["accepted"] and items[0].point == committed["sizes"]
    assert {d.why for d in items if not d.full} == {f"{k} one step cheaper" for k in (
        "stack_w", "foot_w", "keep_l", "invp_w", "inv_nf", "clk_nf")}
    # each neighbour was rejected by the loop: by a check, or by the objective (no better than the accepted point)
    res = outcome.result
    mine = outcome.loop.screened[json.dumps([res.margin, res.limit_margin, res.accepted] if res.limit_margin
                                            else [res.margin, res.accepted], sort_keys=True)]
    assert all(d.recorded.rejected_by or search.score(d.recorded, d.point) > search.score(mine, res.accepted)
               for d in items[1:])
    assert replay.differences(items, real) == []
    assert real[0].accepted and all(not v.cached for v in real[1:])


@pytest.fixture(scope="module")
def or4(tmp_path_factory, real_cache):
    """dom_or4_1's run replayed, and its decisive points judged for real (the one confirmation among them in the
    session's cache of real confirmations, the screens here)."""
    tmp = tmp_path_factory.mktemp("or4_replay")
    return (*replayed_and_judged(OR4_RUN, tmp, real_cache), tmp)


def test_dom_or4_1_from_its_spec_start_is_infeasible_as_recorded(or4):
    """The spec's targets (0.45 x the neighbour, the input capacitance and the precharge limits) are reported
    infeasible, not relaxed: the replay takes the recorded path to the same best point, writes the INFEASIBLE
    report and no sizes, and every one-step neighbour of that point judged for real misses as recorded."""
    outcome, fx, lines, items, real, tmp = or4
    assert outcome.rc == 1 and outcome.result is None, lines[-3:]
    fx.check_all_read()
    assert outcome.loop.fresh == 0 and len(outcome.loop.screened) <= 1000
    assert outcome.loop.targets == targets.for_spec(spec.by_name(OR4))
    assert not (tmp / "out" / f"{OR4}.sized.json").exists()
    report = (tmp / "out" / f"sizing_{OR4}.md").read_text()
    assert report.startswith(f"# Sizing report: {OR4} -- INFEASIBLE") and "precharge (ps) {'typ': 333.5" in report
    best = {k: outcome.infeasible.best.point[k] for k in search.GRID}
    assert [d.point for d in items if d.why == "best reached"] == [best]
    near = [q for _, _, q in search.moves(best, search.STEPS[-1], outcome.loop.grid)]
    assert sorted(json.dumps(d.point, sort_keys=True) for d in items if d.why != "best reached") == sorted(
        {json.dumps(q, sort_keys=True) for q in near})
    assert all(not d.recorded.accepted for d in items)
    assert replay.differences(items, real) == []
    assert not any(v.accepted for v in real)


def _halve_typ_clk(v):
    v["figures"]["pex"]["typ"]["d_clk_ps"] = round(v["figures"]["pex"]["typ"]["d_clk_ps"] / 2, 2)


def _slow_data_one_digit(v):
    v["figures"]["pex"]["slow"]["d_data_ps"] = round(v["figures"]["pex"]["slow"]["d_data_ps"] + 0.01, 2)


def _swap_corners(v):
    sch = v["figures"]["sch"]
    sch["typ"]["d_clk_ps"], sch["slow"]["d_clk_ps"] = sch["slow"]["d_clk_ps"], sch["typ"]["d_clk_ps"]


# (what is planted, on which decisive point, how): each leaves the loop's path and answer unchanged
WRONG = {"accepted typ CLK->Z halved": ("accepted", _halve_typ_clk),
         "accepted slow data->Z one digit (0.01 ps) off": ("accepted", _slow_data_one_digit),
         "a rejected neighbour's schematic CLK->Z swapped between typ and slow": ("neighbour", _swap_corners)}


@pytest.mark.parametrize("wrong", WRONG)
def test_a_wrong_verdict_is_caught_by_the_real_judgement(acc, tmp_path, wrong):
    """One decisive point's recorded verdict made wrong in a copy of the fixture (a factor of 2, the figure's
    last digit, two corners swapped) while every other verdict stays right: the replay reads the copy, takes the
    same path to the same answer, and the real judgement names that point alone."""
    outcome, fx, lines, items, real, tmp = acc
    which, plant = WRONG[wrong]
    target = items[0] if which == "accepted" else next(d for d in items[1:] if d.recorded.rejected_by == "schematic")

    def edit(data):
        for row in data["verdicts"]:
            if row["full"] == target.full and row["verdict"]["key"] == target.recorded.key:
                plant(row["verdict"])
    outcome2, fx2, _ = replayed(RUN, tmp_path / "out", path=edited_copy(RUN, tmp_path, edit))
    assert outcome2.rc == 0 and outcome2.result.accepted == outcome.result.accepted
    fx2.check_all_read()
    planted = replay.decisive(outcome2)
    planted = [d for d in planted if d.full] + [d for d in planted if not d.full]
    assert [d.point for d in planted] == [d.point for d in items]
    diffs = replay.differences(planted, real)
    assert len(diffs) == 1 and diffs[0].startswith(f"{target.why} (") and ": figures recorded" in diffs[0], diffs


# ---------------------------------------------------------------- the fixture's gate, on the small runs

SMALL = "dom_and2_1_narrow"


@pytest.mark.quick
def test_every_committed_fixture_is_current():
    for run in runs.RUNS:
        fx = replay.Fixture.load(fixture_path(run))
        assert fx.cell == runs.RUNS[run][0] and fx.entries, run


@pytest.mark.quick
def test_a_changed_input_makes_the_fixture_stale_naming_it_and_the_command(tmp_path):
    def bench_changed(data):
        data["inputs"]["domino/sim/bench.py"] = "0" * 64
    with pytest.raises(replay.StaleFixture) as e:
        replay.Fixture.load(edited_copy(SMALL, tmp_path, bench_changed))
    msg = str(e.value)
    assert "\n" not in msg and "stale: domino/sim/bench.py changed" in msg
    assert f"`make size-fixtures RUNS={SMALL}`" in msg


@pytest.mark.quick
def test_a_stale_entry_fails_naming_the_command(tmp_path):
    """One verdict's point moved one step without its digest: the entry is not under its own digest."""
    def moved(data):
        v = data["verdicts"][0]["verdict"]
        v["point"]["stack_w"] = round(v["point"]["stack_w"] + 0.05, 2)
    with pytest.raises(replay.StaleFixture) as e:
        replay.Fixture.load(edited_copy(SMALL, tmp_path, moved))
    assert "verdict 0" in str(e.value) and "not under its own digest" in str(e.value)
    assert f"`make size-fixtures RUNS={SMALL}`" in str(e.value)


@pytest.mark.quick
def test_a_missing_or_garbled_fixture_fails_in_one_line(tmp_path):
    with pytest.raises(replay.FixtureError) as e:
        replay.Fixture.load(tmp_path / f"{SMALL}.json")
    assert "no such fixture" in str(e.value) and f"RUNS={SMALL}" in str(e.value)
    text = fixture_path(SMALL).read_text()
    for n, garbled in enumerate((text[: len(text) // 2], "", "[]", text.replace('"verdicts"', '"verdict"'),
                                 text.replace('"targets": 0', '"targets": 99', 1))):
        path = tmp_path / f"g{n}" / f"{SMALL}.json"
        path.parent.mkdir()
        path.write_text(garbled)
        with pytest.raises(replay.FixtureError) as e:
            replay.Fixture.load(path)
        assert "\n" not in str(e.value) and f"RUNS={SMALL}" in str(e.value), (n, str(e.value))


@pytest.mark.quick
def test_a_point_the_fixture_does_not_hold_is_never_evaluated(tmp_path, monkeypatch):
    """One recorded screen removed: the replay stops on it with the command that records the run again, and
    nothing is evaluated in its place."""
    data = json.loads(fixture_path(SMALL).read_text())
    last = next(n for n, row in enumerate(data["verdicts"]) if not row["full"])

    def drop(data):
        del data["verdicts"][last]
    monkeypatch.setattr(evaluate, "evaluate", lambda *a, **k: pytest.fail("a missing verdict was evaluated"))
    with pytest.raises(replay.StaleFixture) as e:
        replayed(SMALL, tmp_path / "out", path=edited_copy(SMALL, tmp_path, drop))
    assert "does not hold" in str(e.value) and f"RUNS={SMALL}" in str(e.value)


@pytest.mark.quick
def test_a_verdict_the_replay_never_reads_is_stale(tmp_path):
    """A valid extra verdict (a recorded screen under targets 10 % tighter, keyed as the loop would key it): the
    fixture loads and the replay answers, but it read fewer verdicts than the fixture holds."""
    def extra(data):
        row = next(r for r in data["verdicts"] if not r["full"])
        tg = Targets(**data["targets"][row["targets"]])
        tighter = search.scaled(tg, 1.1)
        data["targets"].append(asdict(tighter))
        v = json.loads(json.dumps(row["verdict"]))
        v["key"] = evaluate.point_key(spec.by_name(data["cell"]), v["point"], tighter, tuple(data["corners"]))
        data["verdicts"].append({"full": False, "targets": len(data["targets"]) - 1, "verdict": v})
    outcome, fx, _ = replayed(SMALL, tmp_path / "out", path=edited_copy(SMALL, tmp_path, extra))
    assert outcome.rc == 0
    with pytest.raises(replay.StaleFixture) as e:
        fx.check_all_read()
    assert "read" in str(e.value) and f"RUNS={SMALL}" in str(e.value)


@pytest.mark.quick
def test_the_key_names_every_deciding_source():
    """evaluate.DECIDING_MODULES is every module that evaluate.py imports, at any depth (so a change to any of
    them outdates the verdicts and the fixtures); the macro's Ruby files and the kit's folders are in the
    inputs."""
    mods = layering.modules(Path(evaluate.__file__).parents[1])
    seen, todo = set(), ["domino.size.evaluate"]
    while todo:
        m = todo.pop()
        if m not in seen:
            seen.add(m)
            todo += [t for t, _ in layering.imports(m, mods[m], set(mods))]
    files = {mods[m].relative_to(Path(evaluate.__file__).parents[1]).as_posix() for m in seen}
    assert files == set(evaluate.DECIDING_MODULES)
    names = set(evaluate.inputs())
    assert {"klayout", "ngspice", "magic", "macros/domino.rb", "macros/domino/draw.rb"} <= names
    assert {f"kit {k}" for k in evaluate.KIT_INPUTS} <= names


@pytest.mark.quick
def test_a_python_digest_ignores_comments_and_docstrings_not_code(tmp_path):
    a, b, c = (tmp_path / f"{n}.py" for n in "abc")
    a.write_text('"""Doc."""\nX = 1  # one\n\n\ndef f():\n    """Doc."""\n    return X\n')
    b.write_text('X = 1\ndef f():\n    return X\n')
    c.write_text('X = 2\ndef f():\n    return X\n')
    assert evaluate.python_digest(a) == evaluate.python_digest(b) != evaluate.python_digest(c)
    d = tmp_path / "kit"
    (d / "sub").mkdir(parents=True)
    (d / "sub" / "m.lib").write_text("x")
    first = evaluate.tree_digest(d)
    (d / "sub" / "m.lib").write_text("y")
    assert evaluate.tree_digest(d) != first
    shutil.rmtree(d / "sub")
    assert evaluate.tree_digest(d) != first

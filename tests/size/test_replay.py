"""The sizing loop's recorded runs on the full grid, each from one start alone: dom_or4_1 and dom_and2_1 from the
oversized start and from their spec's start, dom_mux2_1 from its spec's start; each converges to its committed
cell, as each was recorded; their decisive points judged again for real equal their recorded verdicts; a fixture
that is stale, garbled, missing, short of a point, holding a point the replay never reads, or holding a wrong
verdict fails.

The runs (tests/size/runs.py): one path alone (`paths=("given",)` from the spec's start, or `("oversized",)`:
every width 3x the spec's, 6 inverter fingers), on `search.GRID` unchanged (checked against the grid of the
committed sizing), each with a point budget by count. Each path descends from its start, searches every other
floor plan of no more sites (the floor-plan pass), where it would end infeasible searches again each floor plan
whose own extraction margin is below the path's (`search.Loop.plan_retry`: dom_or4_1 from its spec's start), and
polishes its accepted point by confirmations (`search.Loop.polish`); two starts meet at one cell only because both passes reach the same floor plan and both
polishes the same point, which is what these runs show for these cells and targets, not a proof for others.
`make size-fixtures` records a run again. The decisive points (`replay.decisive`): the accepted point (kit DRC,
kit LVS, extraction, both corners) and its one-step-cheaper neighbour in each parameter, each with the verdict
that decided it (a confirmation where the polish confirmed it, else its screen), judged again by the loop's own
batch drawing and ngspice, and the kit's checks for a confirmation."""
import json
import shutil
from dataclasses import asdict
from pathlib import Path

import pytest

from domino import spec
from domino.project import layering
from domino.size import evaluate, replay, search
from domino.size.targets import Targets
from tests.size import runs
from tests.size.runs import edited_copy, fixture_path, replayed, replayed_and_judged

# the one-path runs, each ending on its cell's committed point (from the oversized start: the statement of work's
# acceptance; the unmet list reads these lines)
SPEC_PATHS = ("dom_mux2_1_spec_path", "dom_or4_1_spec_path", "dom_and2_1_spec_path")
OVERSIZED_PATHS = ("dom_or4_1_oversized_path", "dom_and2_1_oversized_path")
RUN = "dom_mux2_1_spec_path"          # the run the wrong verdicts are planted in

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
def judged(tmp_path_factory, real_cache, committed_verdicts):
    """A recorded run replayed, and its decisive points judged for real, once a module: the accepted point, a
    committed cell, in the session's cache of real confirmations (`committed_verdicts` judged it there), the
    neighbours screened by the loop's batch macro runs on every core."""
    done = {}

    def get(run):
        if run not in done:
            tmp = tmp_path_factory.mktemp(run)
            done[run] = (*replayed_and_judged(run, tmp, real_cache), tmp)
        return done[run]
    return get


def _converges_to_the_committed_cell(run, judged):
    assert search.GRID == COMMITTED_GRID and search.STEPS == (0.20, 0.10, 0.05)
    cell, settings = runs.RUNS[run]
    outcome, fx, lines, items, real, tmp = judged(run)
    assert outcome.rc == 0, lines[-3:]
    fx.check_all_read()                              # the replay took the recorded path, point for point
    got = json.loads((tmp / "out" / f"{cell}.sized.json").read_text())
    committed = json.loads(spec.sized_path(cell).read_text())
    assert got["sizes"] == committed["sizes"] and got["sites"] == committed["sites"], (got["sizes"], got["sites"])
    assert got["targets"] == committed["targets"] and got["figures"] == committed["figures"]
    assert got["paths"] == 1 and got["points_screened"] <= settings()["max_points"]
    assert outcome.loop.fresh == 0                    # the replay drew and simulated nothing
    # the decisive points: the accepted confirmation and each parameter's one-step-cheaper neighbour that the
    # grid holds, judged for real
    assert [d.why for d in items if d.why == "accepted"] == ["accepted"] and items[0].point == committed["sizes"]
    cheaper = {k for k, (lo, hi, step) in search.GRID.items()
               if committed["sizes"][k] - (step if k in search.FINGERS else search.STEPS[-1]) >= lo - 1e-9}
    assert {d.why for d in items[1:]} == {f"{k} one step cheaper" for k in cheaper}
    # each neighbour was rejected by the loop: by a check (the polish's confirmation among them), or by the
    # objective (no better than the accepted point)
    res = outcome.result
    mine = outcome.loop.screened[json.dumps([res.margin, res.limit_margin, res.accepted] if res.limit_margin
                                            else [res.margin, res.accepted], sort_keys=True)]
    assert all(d.recorded.rejected_by or search.score(d.recorded, d.point) > search.score(mine, res.accepted)
               for d in items[1:])
    assert replay.differences(items, real) == []
    assert real[0].accepted and all(not v.cached for d, v in zip(items[1:], real[1:]) if not d.full)
    return outcome


def _started_from(run, judged, start: dict) -> bool:
    """The run's one path started from this point (the loop's own log line)."""
    lines = judged(run)[2]
    brief = " ".join(f"{k}={start[k]}" for k in search.GRID)
    return f"{runs.RUNS[run][0]}: path 1/1 from {brief}" in lines


@pytest.mark.parametrize("run", SPEC_PATHS)
def test_spec_start_converges_to_the_committed_cell(run, judged):
    _converges_to_the_committed_cell(run, judged)
    s = spec.by_name(runs.RUNS[run][0])
    assert _started_from(run, judged, search.canon({**spec.DEFAULT_SIZES, **s.start}))


@pytest.mark.parametrize("run", OVERSIZED_PATHS)
def test_oversized_start_converges_to_the_committed_cell(run, judged):
    """The statement of work's acceptance: from the oversized start alone the loop ends on the committed cell,
    the cell its spec's start alone ends on (test_spec_start_converges_to_the_committed_cell)."""
    _converges_to_the_committed_cell(run, judged)
    s = spec.by_name(runs.RUNS[run][0])
    big = search.canon(search.oversized(s.start))
    assert _started_from(run, judged, big) and big != search.canon({**spec.DEFAULT_SIZES, **s.start})
    assert big["inv_nf"] == search.GRID["inv_nf"][1] and all(big[w] >= 3 * s.start[w] - 1e-9 or
                                                             big[w] == search.GRID[w][1] for w in s.start if w.endswith("_w"))
    assert json.loads((judged(run)[-1] / "out" / f"{s.name}.sized.json").read_text())["oversized_path"]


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
def test_a_wrong_verdict_is_caught_by_the_real_judgement(judged, tmp_path, wrong):
    """One decisive point's recorded verdict made wrong in a copy of the fixture (a factor of 2, the figure's
    last digit, two corners swapped) while every other verdict stays right: the replay reads the copy, takes the
    same path to the same answer, and the real judgement names that point alone."""
    outcome, fx, lines, items, real, tmp = judged(RUN)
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

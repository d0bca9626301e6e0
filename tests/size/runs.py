"""The sizing runs the tests replay, and their recorder.

Each run is one call of the loop (`sizing.run`) on fixed settings. `make size-fixtures` (this module as a
program) runs each named run for real from an empty cache (build/size-fixtures/<run>/) and writes every verdict
it read to tests/size/fixtures/<run>.json (`replay.write`); the tests replay it (`replay.Fixture`) and judge its
decisive points for real. A run that stops on its point budget writes no fixture.

    python -m tests.size.runs [--jobs N] [--cache DIR] [RUN ...]      (all runs when none is named)

--cache DIR: a verdict cache to read from and write to instead of the run's empty one (a verdict is kept under
the digest of every input that decides it, so one found there is the verdict the run would compute).
"""
from __future__ import annotations

import json
import shutil
import sys
import time
from pathlib import Path

from domino import BUILD, cores, spec
from domino.size import replay, search, sizing, targets


def narrow(point: dict, free: dict) -> dict:
    """A grid fixed at `point` except the `free` parameters (name -> (lo, hi))."""
    g = {k: (point[k], point[k], search.GRID[k][2]) for k in search.GRID}
    g.update({k: (lo, hi, search.GRID[k][2]) for k, (lo, hi) in free.items()})
    return g


# dom_and2_1's committed point (its parity sizing), with its finger counts
AND2 = {"stack_w": 0.85, "foot_w": 0.85, "pre_w": 0.3, "keep_w": 0.15, "keep_l": 0.33, "invn_w": 0.3,
        "invp_w": 0.8, "inv_nf": 2, "clk_nf": 1, "pre_nf": 1, "net_nf": 1}


def committed_targets(cell: str) -> targets.Targets:
    """The targets a committed sized result met (dom_and2_1's: parity with sg13g2_and2_1; its spec's targets are
    reported infeasible, and the cell keeps the sizes it had)."""
    return targets.Targets(**json.loads(spec.sized_path(cell).read_text())["targets"])


def sixty_percent(cell: str) -> targets.Targets:
    """60 % of the spec's delay targets (the statement of work's suggested ambition), no other limit."""
    real = targets.for_spec(spec.by_name(cell))
    return targets.Targets({c: round(0.6 * v, 1) for c, v in real.d_clk_ps.items()},
                           {c: round(0.6 * v, 1) for c, v in real.d_data_ps.items()})


# run -> (cell, the loop's settings). Targets are computed when the run is, from the committed files they name.
# Each full-grid run is one path alone; its budget, a count, is about 1.3 x the points it screened when recorded.
FULL = dict(grid=search.GRID)
MUX2_BUDGET, OR4_SPEC_BUDGET, OR4_OVERSIZED_BUDGET = 1100, 1750, 2300
RUNS = {
    # dom_mux2_1 from its spec's start: the path that finds its committed answer
    "dom_mux2_1_spec_path": ("dom_mux2_1", lambda: dict(FULL, start="spec", paths=("given",), max_points=MUX2_BUDGET)),
    # dom_or4_1 (0.45 x its neighbour, the input capacitance and precharge limits) from each start alone
    "dom_or4_1_spec_path": ("dom_or4_1", lambda: dict(FULL, start="spec", paths=("given",), max_points=OR4_SPEC_BUDGET)),
    "dom_or4_1_oversized_path": ("dom_or4_1", lambda: dict(FULL, paths=("oversized",),
                                                             max_points=OR4_OVERSIZED_BUDGET)),
    # dom_and2_1 at the parity targets its committed cell met, from each start alone
    "dom_and2_1_spec_path": ("dom_and2_1", lambda: dict(FULL, start="spec", paths=("given",), max_points=1500,
                                                        tg=committed_targets("dom_and2_1"))),
    "dom_and2_1_oversized_path": ("dom_and2_1", lambda: dict(FULL, paths=("oversized",), max_points=1800,
                                                             tg=committed_targets("dom_and2_1"))),
    # dom_and2_1 on a grid narrowed around its committed point, at the targets it met (the 1-vs-4-jobs test)
    "dom_and2_1_narrow": ("dom_and2_1", lambda: dict(grid=narrow(AND2, {"stack_w": (0.8, 0.9), "invp_w": (0.75, 0.85)}),
                                                     tg=committed_targets("dom_and2_1"))),
    # dom_and2_1 at 60 % of its spec's delay targets, on a narrowed grid: infeasible (exit 1)
    "dom_and2_1_infeasible": ("dom_and2_1", lambda: dict(grid=narrow(AND2, {"stack_w": (0.8, 0.9), "inv_nf": (2, 3)}),
                                                         tg=sixty_percent("dom_and2_1"))),
}


def run(name: str, out, jobs: int, fixture: replay.Fixture | None = None, cache=None, log=print) -> sizing.Outcome:
    """One run: replayed from `fixture` when given (nothing drawn or simulated), else for real in `cache`."""
    cell, settings = RUNS[name]
    return sizing.run(cell, jobs=jobs, out=out, cache=cache or out / "cache", log=log, replay=fixture, **settings())


def fixture_path(name: str) -> Path:
    return replay.FIXTURES / f"{name}.json"


def replayed(name: str, out: Path, jobs: int = 4, path: Path | None = None):
    """The run replayed from its fixture (or a copy at `path`): (outcome, fixture, log lines)."""
    fx = replay.Fixture.load(path or fixture_path(name))
    out.mkdir(parents=True, exist_ok=True)
    lines = []
    outcome = run(name, out, jobs, fixture=fx, log=lines.append)
    return outcome, fx, lines


def edited_copy(name: str, tmp_path: Path, edit) -> Path:
    """A copy of a run's fixture (same file name: the run is named by it) with `edit(data)` applied."""
    data = json.loads(fixture_path(name).read_text())
    edit(data)
    path = tmp_path / "edited" / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def judged_again(s, items: list, jobs: int, real_cache: Path, work: Path) -> tuple[list, list]:
    """A run's decisive points, confirmations first, and their real verdicts: the confirmations in the session's
    cache of real confirmations, the screens in `work`, judged at `jobs`."""
    items = [d for d in items if d.full] + [d for d in items if not d.full]
    real = [*replay.reevaluate(s, [d for d in items if d.full], jobs, real_cache),
            *replay.reevaluate(s, [d for d in items if not d.full], jobs, work)]
    return items, real


def replayed_and_judged(name: str, tmp: Path, real_cache: Path):
    """The run replayed from its fixture into tmp/out and its decisive points judged for real on every core
    (confirmations in `real_cache`, screens in tmp/real): (outcome, fixture, log lines, items, real verdicts)."""
    outcome, fx, lines = replayed(name, tmp / "out")
    items, real = judged_again(spec.by_name(RUNS[name][0]), replay.decisive(outcome), cores(), real_cache,
                               tmp / "real")
    return outcome, fx, lines, items, real


def record(name: str, jobs: int, cache: Path | None = None) -> int:
    work = BUILD / "size-fixtures" / name
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    t0 = time.monotonic()
    outcome = run(name, work, jobs, cache=cache, log=lambda line: print(f"[{name}] {line}", flush=True))
    if outcome.rc == 2:
        print(f"{name}: the run passed its point budget: no fixture written", file=sys.stderr)
        return 1
    path = replay.write(replay.FIXTURES / f"{name}.json", name, outcome.loop)
    print(f"{name}: exit {outcome.rc}, {len(outcome.loop.screened)} screened and {len(outcome.loop.confirmed)} "
          f"confirmed verdicts ({outcome.loop.fresh} judged here, the rest read from {cache or 'its own cache'}) "
          f"in {time.monotonic() - t0:.0f} s on {jobs} jobs; wrote {path}", flush=True)
    return 0


def main(argv: list[str]) -> int:
    jobs, cache = cores(), None
    while argv[:1] in (["--jobs"], ["--cache"]):
        if argv[0] == "--jobs":
            jobs = int(argv[1])
        else:
            cache = Path(argv[1])
        argv = argv[2:]
    names = argv or list(RUNS)
    unknown = [n for n in names if n not in RUNS]
    if unknown:
        print(f"size-fixtures: unknown run {', '.join(unknown)} (runs: {', '.join(RUNS)})", file=sys.stderr)
        return 2
    return max(record(n, jobs, cache) for n in names)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

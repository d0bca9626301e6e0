"""Running the sizing loop for one cell: targets from its spec, start point, outputs, exit status."""
from __future__ import annotations

import json
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import REPORTS, spec
from ..sim import bench
from . import evaluate, search, targets


def start_point(s: spec.CellSpec, start: str) -> dict:
    base = {**spec.DEFAULT_SIZES, **s.start}
    if start == "spec":
        return base
    if start == "oversized":
        return search.oversized(s.start)
    return {**base, **json.loads(start)}


@dataclass
class Outcome:
    """A run of the loop: the loop itself (its screened and confirmed verdicts), the accepted result or the
    infeasible verdict, and the exit status `size_cell` gives."""
    loop: search.Loop | None
    result: search.SearchResult | None = None
    infeasible: search.Infeasible | None = None
    rc: int = 0


def size_cell(name: str, jobs: int | None = None, start: str = "spec", out: str | Path | None = None,
              cache: Path = evaluate.CACHE, log=print, grid: dict = search.GRID,
              tg: targets.Targets | None = None, oversized_path: bool = True, paths: tuple = search.PATHS,
              max_points: int | None = None, replay=None) -> int:
    """0 when a point was accepted (sizes and report written), 1 when the targets are infeasible (the best
    point reached, the targets and the binding constraint are printed; nothing is written), 2 when the run
    would screen more than max_points points (the budget, a count, is named; nothing is written: no answer,
    not an infeasible verdict either). paths: which of search.PATHS the multi-start searches. replay: a
    recorded run's verdicts (replay.Fixture) to read every verdict from instead of evaluating it."""
    return run(name, jobs, start, out, cache, log, grid, tg, oversized_path, paths, max_points, replay).rc


def run(name: str, jobs: int | None = None, start: str = "spec", out: str | Path | None = None,
        cache: Path = evaluate.CACHE, log=print, grid: dict = search.GRID,
        tg: targets.Targets | None = None, oversized_path: bool = True, paths: tuple = search.PATHS,
        max_points: int | None = None, replay=None) -> Outcome:
    """`size_cell`, returning the run itself (the recorder and the replay's decisive points read it)."""
    s = spec.by_name(name)
    if s.is_buffer:     # no dynamic node: its own small search (clockbuf.py)
        from . import clockbuf
        try:
            clockbuf.size(name, jobs=jobs or 2)
        except RuntimeError as e:
            print(f"{name}: INFEASIBLE: {e}", file=sys.stderr)
            return Outcome(None, rc=1)
        return Outcome(None)
    tg = tg or targets.for_spec(s)
    log(f"{name}: targets CLK->Z {tg.d_clk_ps} ps, data->Z {tg.d_data_ps} ps; start {start}")
    loop = search.Loop(s, tg, jobs=jobs, cache=cache, log=log, grid=grid, max_points=max_points, replay=replay)
    t0 = time.monotonic()
    try:
        res = loop.run(start_point(s, start), oversized_path=oversized_path, paths=paths)
    except search.PointBudgetExceeded as e:
        print(f"{name}: ERROR: {e}", file=sys.stderr)
        return Outcome(loop, rc=2)
    except search.Infeasible as e:
        print(f"{name}: INFEASIBLE: {e}", file=sys.stderr)
        # the infeasible target stays in the report (no sizes are written; the cell keeps its spec's sizes)
        rep = search.write_infeasible_report(name, str(e), tg, loop.screened, Path(out or REPORTS) / f"sizing_{name}.md",
                                             load_pf=bench.BENCH_LOAD_PF * s.drive)
        log(f"{name}: wrote {rep}")
        return Outcome(loop, infeasible=e, rc=1)
    sized = search.write_result(res, tg, Path(out) / f"{name}.sized.json" if out else None)
    report = search.write_report(res, tg, loop.screened, Path(out or REPORTS) / f"sizing_{name}.md",
                                 load_pf=bench.BENCH_LOAD_PF * s.drive)
    minutes = (time.monotonic() - t0) / 60
    log(f"{name}: {res.sites} sites; {res.points_screened} points screened, {res.points_checked} confirmed; "
        f"{loop.fresh} evaluated (the rest cached) in {minutes:.1f} min ({loop.fresh / max(minutes, 1e-9):.0f} "
        f"points/min); summed stage seconds "
        f"{json.dumps(loop.seconds, sort_keys=True)}; wrote {sized} and {report}")
    return Outcome(loop, result=res)

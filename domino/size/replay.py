"""Recorded runs of the sizing loop: every verdict a run read, committed as a fixture, replayed without drawing
or simulating; the points that decide the run's answer judged again for real.

A fixture (`tests/size/fixtures/<run>.json`, written by `make size-fixtures`) holds one run of the loop: every
verdict it read (the point, the targets it was judged against, a screen or a confirmation, the verdict less its
seconds), each under its digest (`evaluate.point_key`: the cell, the point, the targets, the corners and
`evaluate.inputs()`, the tools, our deciding sources, the macro and the kit's files), and those inputs as they
were when it was recorded. `Fixture.load` refuses, in one line naming the command that records the run again: a
missing or unreadable file or one of another shape; any input changed since the recording (named); an entry
whose digest is not its content's. A replay (`search.Loop(replay=...)`) reads every verdict from the fixture; a
point the fixture does not hold is refused the same way (the loop took another path: the search changed), and
so is a fixture holding verdicts the replay never read (`Fixture.check_all_read`).

The decisive points (`decisive`): for an accepted run, the accepted point (its confirmation) and, for each
parameter, its one-step-cheaper neighbour (the finest step; a finger count by its own step, the widths kept), by
its confirmation where the loop confirmed it, else as the loop screened it at the accepted path's last screen
margin (the polish's); for an infeasible run, the best point reached and every
one-step neighbour at the finest step. `reevaluate` judges them for real (the batch drawing at the given job
count, ngspice, and for a confirmation the kit's DRC and LVS and the extraction); `differences` names every
field where the real verdict is not the recorded one.
"""
from __future__ import annotations

import copy
import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import ROOT, write_atomic
from ..corners import LIBRARY_CORNERS
from ..spec import CellSpec, by_name
from . import evaluate, search
from .targets import Targets

FIXTURES = ROOT / "tests" / "size" / "fixtures"
REGENERATE = "make size-fixtures RUNS={run}"


class FixtureError(RuntimeError):
    """A fixture that cannot be read: one line, naming the command that records it again."""


class StaleFixture(FixtureError):
    """A fixture that no longer describes the run: an input changed, an entry is not its digest's, or the loop
    asks for a point it does not hold."""


def _data(v: evaluate.Verdict) -> dict:
    d = asdict(v)
    d.pop("seconds")
    d.pop("cached")
    return d


def _brief(point: dict) -> str:
    return " ".join(f"{k}={point[k]}" for k in search.GRID if k in point)


def write(path: Path, run: str, loop: search.Loop, corners: tuple = LIBRARY_CORNERS) -> Path:
    """Every verdict the loop read: its screens under the targets they were screened against (the screen margin
    of the moment) and its confirmations under the real targets; one verdict a line, sorted, so that a
    re-recording shows as a diff of the verdicts that changed."""
    tables: list[str] = []      # as JSON: 1000 and 1000.0 are equal in Python, not in the digest
    entries: dict[tuple, dict] = {}

    def add(v: evaluate.Verdict, tg: Targets, full: bool):
        t = json.dumps(asdict(tg), sort_keys=True)
        if t not in tables:
            tables.append(t)
        entries[(v.key, full)] = {"full": full, "targets": tables.index(t), "verdict": _data(v)}
    for key, v in loop.screened.items():
        margin, *limit, _ = json.loads(key)           # the loop's key: [margin, (limit margins,) point]
        add(v, search.scaled(loop.targets, margin, limit[0] if limit else None), False)
    for v in loop.confirmed.values():
        add(v, loop.targets, True)
    head = {"run": run, "cell": loop.spec.name, "corners": list(corners), "regenerate": REGENERATE.format(run=run),
            "inputs": evaluate.inputs(), "targets": [json.loads(t) for t in tables]}
    lines = [json.dumps(entries[k], sort_keys=True) for k in sorted(entries, key=lambda k: (k[1], k[0]))]
    text = json.dumps(head, indent=1, sort_keys=True)[:-2] + ',\n "verdicts": [\n' + ",\n".join(lines) + "\n ]\n}\n"
    return write_atomic(Path(path), text)


@dataclass
class Fixture:
    path: Path
    run: str
    cell: str
    corners: tuple
    entries: dict          # (key, full) -> verdict data
    read: set

    @property
    def fix(self) -> str:
        return f"record it again with `{REGENERATE.format(run=self.run)}`"

    @classmethod
    def load(cls, path: Path) -> "Fixture":
        path = Path(path)
        run = path.stem
        fix = f"record it again with `{REGENERATE.format(run=run)}`"
        if not path.is_file():
            raise FixtureError(f"{path}: no such fixture; {fix}")
        try:
            data = json.loads(path.read_text())
            cell, corners, inputs, tables = data["cell"], tuple(data["corners"]), data["inputs"], data["targets"]
            rows = data["verdicts"]
            if data["run"] != run or not isinstance(inputs, dict) or not isinstance(rows, list) or not rows:
                raise ValueError("its run, inputs or verdicts are not a fixture's")
            spec = by_name(cell)
        except (ValueError, KeyError, TypeError, IndexError) as e:
            raise FixtureError(f"{path}: not a sizing fixture ({type(e).__name__}: {str(e)[:120]}); {fix}") from None
        now = evaluate.inputs()
        changed = sorted(k for k in now.keys() | inputs.keys() if now.get(k) != inputs.get(k))
        if changed:
            more = f" and {len(changed) - 3} more" if len(changed) > 3 else ""
            raise StaleFixture(f"{path}: stale: {', '.join(changed[:3])}{more} changed since it was recorded; {fix}")
        entries = {}
        for n, row in enumerate(rows):
            try:
                v, full, tg = row["verdict"], row["full"], Targets(**tables[row["targets"]])
                key = evaluate.point_key(spec, v["point"], tg, corners)
            except (KeyError, TypeError, IndexError) as e:
                raise FixtureError(f"{path}: verdict {n} is not a verdict's entry ({type(e).__name__}: {e}); {fix}") from None
            if key != v.get("key") or not isinstance(full, bool):
                raise StaleFixture(f"{path}: verdict {n} ({_brief(v['point'])}) is not under its own digest "
                                   f"({v.get('key')} recorded, {key} computed); {fix}")
            entries[(key, full)] = v
        return cls(path, run, cell, corners, entries, set())

    def verdict(self, spec: CellSpec, point: dict, targets: Targets, corners: tuple = LIBRARY_CORNERS,
                full: bool = False) -> evaluate.Verdict:
        """The recorded verdict of this point judged against these targets (a screen, or with full a
        confirmation); a point not recorded is a StaleFixture, never evaluated."""
        if spec.name != self.cell or tuple(corners) != self.corners:
            raise FixtureError(f"{self.path}: recorded for {self.cell} at {'/'.join(self.corners)}, asked for "
                               f"{spec.name} at {'/'.join(corners)}")
        point = evaluate.normal_point(point)
        key = evaluate.point_key(spec, point, targets, corners)
        if (key, full) not in self.entries:
            raise StaleFixture(f"{self.path}: the loop asks for a {'confirmation' if full else 'screen'} of "
                               f"{_brief(point)} that the fixture does not hold (the search or its targets changed "
                               f"since the recording); {self.fix}")
        self.read.add((key, full))
        return evaluate.Verdict(**copy.deepcopy(self.entries[(key, full)]), cached=True)

    def check_all_read(self) -> None:
        """After a replay: every recorded verdict was read (else the loop took a shorter path than recorded)."""
        unread = set(self.entries) - self.read
        if unread:
            raise StaleFixture(f"{self.path}: the replay read {len(self.read)} of its {len(self.entries)} verdicts "
                               f"(the search took another path since the recording); {self.fix}")


@dataclass
class Decisive:
    why: str                   # "accepted", "stack_w one step cheaper", "best reached", "stack_w +0.05", ...
    point: dict                # the loop's parameters (no channel length)
    targets: Targets           # what the loop judged it against
    full: bool                 # a confirmation (else a screen)
    recorded: evaluate.Verdict


def decisive(outcome) -> list[Decisive]:
    """The points that decide a run's answer (`sizing.Outcome`), with the verdicts the loop read for them."""
    loop = outcome.loop
    if outcome.result is not None:
        res = outcome.result
        p, margin, limit = res.accepted, res.margin, res.limit_margin
        out = [Decisive("accepted", p, loop.targets, True, loop.confirmed[json.dumps(p, sort_keys=True)])]
        near = []
        for k, (lo, hi, step) in loop.grid.items():
            v = p[k] - (step if k in search.FINGERS else search.STEPS[-1])
            if v >= lo - 1e-9:
                q = {**p, k: search.snap(k, v, loop.grid)}
                if q != p:
                    near.append((f"{k} one step cheaper", q))
    elif outcome.infeasible is not None and outcome.infeasible.best is not None:
        e = outcome.infeasible
        p = {k: e.best.point[k] for k in search.GRID}
        margin, limit = e.margin, e.limit_margin
        out, near = [], [("best reached", p)] + [
            (f"{k} {'+' if d > 0 else '-'}{search.GRID[k][2] if k in search.FINGERS else search.STEPS[-1]}", q)
            for k, d, q in search.moves(p, search.STEPS[-1], loop.grid)]
    else:
        raise ValueError(f"{loop.spec.name}: the run neither accepted a point nor reached a best one: no decisive points")
    tg = search.scaled(loop.targets, margin, limit)
    near = [(why, q) for n, (why, q) in enumerate(near) if q not in [r for _, r in near[:n]]]   # a finger move's
    for why, q in near:                                                      # two forms can snap to one point
        key = json.dumps([margin, limit, q] if limit else [margin, q], sort_keys=True)
        if json.dumps(q, sort_keys=True) in loop.confirmed:   # confirmed and rejected (by the polish, or banned)
            out.append(Decisive(why, q, loop.targets, True, loop.confirmed[json.dumps(q, sort_keys=True)]))
        elif key in loop.screened:
            out.append(Decisive(why, q, tg, False, loop.screened[key]))
        else:
            raise ValueError(f"{loop.spec.name}: {why} ({_brief(q)}) was not judged by the loop at its margin {margin}")
    return out


def reevaluate(spec: CellSpec, items: list[Decisive], jobs: int, cache: Path, log=print) -> list[evaluate.Verdict]:
    """Every decisive point judged for real, in a cache of its own: the confirmations by `evaluate.evaluate`,
    the screens through `search.Loop.screen` (drawn by `jobs` batch macro runs, as the loop draws them), all side
    by side."""
    l = spec.size("l")
    out: dict[int, object] = {}
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        for n, d in enumerate(items):
            if d.full:
                out[n] = pool.submit(evaluate.evaluate, spec, {**d.point, "l": l}, d.targets, cache=cache)
        groups: dict[str, list[int]] = {}
        for n, d in enumerate(items):
            if not d.full:
                groups.setdefault(json.dumps(asdict(d.targets), sort_keys=True), []).append(n)
        for ns in groups.values():
            loop = search.Loop(spec, items[ns[0]].targets, jobs=jobs, cache=cache, log=log)
            for n, v in zip(ns, loop.screen([items[n].point for n in ns])):
                out[n] = v
        return [out[n].result() if hasattr(out[n], "result") else out[n] for n in range(len(items))]


def differences(items: list[Decisive], real: list[evaluate.Verdict]) -> list[str]:
    """One line per field where a decisive point's real verdict is not the recorded one (the seconds and the
    cache flag aside)."""
    lines = []
    for d, v in zip(items, real, strict=True):
        a, b = _data(d.recorded), _data(v)
        for field in sorted(a.keys() | b.keys()):
            if a.get(field) != b.get(field):
                lines.append(f"{d.why} ({_brief(d.point)}, {'confirmation' if d.full else 'screen'}): {field} "
                             f"recorded {json.dumps(a.get(field), sort_keys=True)[:200]}, "
                             f"real {json.dumps(b.get(field), sort_keys=True)[:200]}")
    return lines

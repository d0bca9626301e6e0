"""The sizing loop: the fewest 0.48 um sites that meet the delay targets and the droop limit.

Points live on a grid (GRID below). From the start point the loop
  1. grows, while the start fails the schematic screen, along the one-step move that most reduces the worst
     target violation (moves that can speed the cell up: stack, footer, inverter PMOS, inverter fingers);
  2. descends: every one-step move of every parameter (up and down) is screened; the best feasible move by
     (sites, energy of an evaluating cycle at typ, CLK->Z at typ, parameter order) is taken while it improves;
  3. confirms: the descent's answer is judged for real (layout, kit DRC, kit LVS, Magic extraction, extracted
     delay and droop at every corner). If the extraction misses a target, the loop grows from there along the
     violated target and descends again, keeping the real rejections out of the candidates.
Every choice is ordered by a key, so the same spec and start give the same answer on 1 job or N.
If no point meets the targets, the loop reports the best it reached and the binding target (never relaxes it).

Status: first draft, not yet run to an accepted point. On dom_and2_1 with 8 jobs it screened about 9 points a
minute (each screen is two ngspice sessions plus a macro run), and one-grid-step descent from the default
point needs hundreds of screens. Next: a coarse grid first, several candidates per ngspice session.
"""
from __future__ import annotations

import json
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import evaluate
from .spec import CELLS, CellSpec

# parameter -> (min, max, step); lengths in um.  The macro refuses what the row cannot hold (height limits);
# such points are rejected by "layout" and never accepted.
GRID = {
    "stack_w": (0.30, 0.96, 0.05),
    "foot_w": (0.30, 0.96, 0.05),
    "pre_w": (0.30, 1.20, 0.05),
    "keep_w": (0.15, 0.60, 0.05),
    "keep_l": (0.13, 0.63, 0.05),
    "invn_w": (0.30, 0.96, 0.05),
    "invp_w": (0.30, 1.20, 0.05),
    "inv_nf": (1, 4, 1),
}
SPEED_UP = ("stack_w", "foot_w", "invp_w", "inv_nf")   # moves that can make the evaluate edge faster


def snap(key: str, v: float):
    lo, hi, step = GRID[key]
    if key == "inv_nf":
        return int(min(max(round(v), lo), hi))
    n = round((min(max(v, lo), hi) - lo) / step)
    return round(lo + n * step, 3)


def canon(point: dict) -> dict:
    return {k: snap(k, point[k]) for k in GRID}


def moves(point: dict):
    """Every one-step neighbour, in a fixed order."""
    for k in GRID:
        for d in (-1, 1):
            lo, hi, step = GRID[k]
            v = point[k] + d * step
            if lo - 1e-9 <= v <= hi + 1e-9:
                yield k, d, {**point, k: snap(k, v)}


class Infeasible(RuntimeError):
    pass


@dataclass
class SearchResult:
    cell: str
    accepted: dict | None
    sites: int | None
    figures: dict
    points_screened: int
    points_checked: int
    log: list[dict] = field(default_factory=list)
    seconds: float = 0.0


def _violation(v: evaluate.Verdict, targets: evaluate.Targets) -> float:
    """Worst relative excess over a target across views and corners (0 when all met); droop counts 1."""
    worst = 0.0
    for view in v.figures.values():
        for corner, f in view.items():
            worst = max(worst, f["d_clk_ps"] / targets.d_clk_ps[corner] - 1,
                        f["d_data_ps"] / targets.d_data_ps[corner] - 1, 1.0 if f["droop"] else 0.0)
    return worst


def _score(v: evaluate.Verdict) -> tuple:
    typ = v.figures.get("pex", v.figures.get("sch", {})).get("typ", {})
    return (v.sites if v.sites is not None else 10 ** 6, typ.get("e_eval_fj", 1e9), typ.get("d_clk_ps", 1e9))


class Loop:
    def __init__(self, spec: CellSpec, targets: evaluate.Targets, jobs: int | None = None,
                 cache: Path = evaluate.CACHE, log=print):
        self.spec, self.targets, self.cache = spec, targets, cache
        self.jobs = jobs or os.cpu_count() or 2
        self.log = log
        self.screened: dict[str, evaluate.Verdict] = {}
        self.trace: list[dict] = []
        self.checked = 0

    def _key(self, p):
        return json.dumps(p, sort_keys=True)

    def screen(self, points: list[dict]) -> list[evaluate.Verdict]:
        """Schematic screen plus sites (the macro run), points in parallel; results in input order."""
        todo = [p for p in points if self._key(p) not in self.screened]
        with ThreadPoolExecutor(self.jobs) as pool:
            for p, v in zip(todo, pool.map(self._screen_one, todo)):
                self.screened[self._key(p)] = v
                self.log(f"  point {self._brief(p)}: {self._say(v)}")
        return [self.screened[self._key(p)] for p in points]

    def _screen_one(self, p):
        return evaluate.screen(self.spec, p, self.targets, cache=self.cache)

    def _brief(self, p):
        return " ".join(f"{k}={p[k]}" for k in GRID)

    def _say(self, v):
        if v.rejected_by:
            return f"rejected by {v.rejected_by}: {'; '.join(v.reasons)[:160]}"
        f = v.figures["sch"]["typ"]
        return f"ok {v.sites} sites, CLK->Z {f['d_clk_ps']} ps, E {f['e_eval_fj']} fJ (schematic, typ)"

    def grow(self, p: dict) -> dict:
        v = self.screen([p])[0]
        while v.rejected_by:
            cands = [(k, q) for k, d, q in moves(p) if d > 0 and k in SPEED_UP]
            if not cands:
                raise Infeasible(self._infeasible(v))
            vs = self.screen([q for _, q in cands])
            best = min(range(len(cands)), key=lambda i: (_violation(vs[i], self.targets) if vs[i].figures else 9, i))
            if vs[best].figures and _violation(vs[best], self.targets) >= _violation(v, self.targets) and vs[best].rejected_by:
                raise Infeasible(self._infeasible(v))
            p, v = cands[best][1], vs[best]
            self.trace.append({"step": "grow", "move": cands[best][0], "point": p, "verdict": v.rejected_by or "ok"})
        return p

    def descend(self, p: dict, banned: set) -> dict:
        cur = self.screen([p])[0]
        while True:
            cands = [(k, d, q) for k, d, q in moves(p) if self._key(q) not in banned]
            vs = self.screen([q for *_, q in cands])
            ok = [(i, v) for i, v in enumerate(vs) if not v.rejected_by]
            if not ok:
                return p
            i, best = min(ok, key=lambda t: (_score(t[1]), t[0]))
            if _score(best) >= _score(cur):
                return p
            k, d, p = cands[i]
            cur = best
            self.trace.append({"step": "descend", "move": f"{k}{'+' if d > 0 else '-'}", "point": p,
                               "sites": best.sites, "score": list(_score(best))})

    def run(self, start: dict) -> SearchResult:
        t0 = time.monotonic()
        p = canon(start)
        banned: set = set()
        for _ in range(20):
            p = self.grow(p)
            p = self.descend(p, banned)
            self.log(f"{self.spec.name}: checking {self._brief(p)} (layout, DRC, LVS, extraction)")
            v = evaluate.evaluate(self.spec, p, self.targets, cache=self.cache)
            self.checked += 1
            self.trace.append({"step": "check", "point": p, "verdict": "accepted" if v.accepted else v.rejected_by,
                               "reasons": v.reasons})
            if v.accepted:
                return SearchResult(self.spec.name, p, v.sites, v.figures, len(self.screened), self.checked,
                                    self.trace, round(time.monotonic() - t0, 1))
            self.log(f"{self.spec.name}: rejected by {v.rejected_by}: {'; '.join(v.reasons)}")
            banned.add(self._key(p))
            grown = [q for k, d, q in moves(p) if d > 0 and k in SPEED_UP and self._key(q) not in banned]
            if not grown:
                raise Infeasible(f"{self.spec.name}: no point beyond {self._brief(p)}; last rejection: {v.reasons}")
            p = grown[0]
        raise Infeasible(f"{self.spec.name}: no accepted point after 20 checks")

    def _infeasible(self, v: evaluate.Verdict) -> str:
        return (f"{self.spec.name}: infeasible. Best reached {self._brief(v.point)}: "
                f"{'; '.join(v.reasons)}; targets CLK->Z {self.targets.d_clk_ps} ps, data->Z {self.targets.d_data_ps} ps")


def write_result(res: SearchResult, targets: evaluate.Targets, path: Path | None = None) -> Path:
    path = Path(path or CELLS / f"{res.cell}.sized.json")
    data = {"cell": res.cell, "sizes": res.accepted, "sites": res.sites,
            "targets": asdict(targets), "figures": res.figures,
            "points_screened": res.points_screened, "points_checked": res.points_checked,
            "trace": res.log}
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return path

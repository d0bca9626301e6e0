"""The sizing loop: the fewest 0.48 um sites that meet the delay targets and the droop limit.

Objective, in this order (so the answer is unique): sites (from the macro's own floorplan), energy of an
evaluating cycle at typ, CLK->Z at typ, then the point itself (its sorted parameter tuple).

A point is screened cheaply first (schematic delay and droop at typ and slow, then the macro run for its
sites); a point is accepted only by `evaluate.evaluate` (layout, kit DRC, kit LVS, Magic extraction, extracted
delay and droop at both corners).

  0. shrink: a start the macro cannot draw (an oversized one) is shrunk until it can be drawn.
  1. grow: while the current point fails the screen, take the one-step move (every parameter, up and down)
     that most reduces the violation (worst relative excess over a delay target, plus the droop excess);
     when no move helps, halve the step; when the finest step does not help, the targets are infeasible.
  2. descend: take the best screen-passing one-step move by the objective while it improves; when none does,
     halve the step (0.20 -> 0.10 -> 0.05 um; finger count always by one).
  3. confirm with `evaluate.evaluate`. If the extracted netlist misses a target that the schematic met, the
     screen's targets are tightened by the measured extracted/schematic ratio (the margin; the real targets are
     never changed) and the loop grows and descends again from that point.
A finger-count move comes in two forms: the widths kept, or the total inverter width kept (widths rescaled and
snapped), so a finger can be traded for width without first passing through slower points.
Every choice is ordered by a key and each point is its own ngspice run, so 1 job and N jobs give the same cell.
"""
from __future__ import annotations

import itertools
import json
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import cores, write_atomic
from ..spec import DEFAULT_SIZES, CellSpec, sized_path
from ..cell import layout
from ..sim import bench
from . import evaluate
from .targets import Targets

# parameter -> (min, max, grid); lengths in um. The macro refuses what the row cannot hold; such points are
# rejected by "layout" at the screen and never accepted.
GRID = {
    "stack_w": (0.30, 0.95, 0.05),
    "foot_w": (0.30, 0.95, 0.05),
    "pre_w": (0.30, 1.20, 0.05),
    "keep_w": (0.15, 0.60, 0.05),
    "keep_l": (0.13, 0.63, 0.05),
    "invn_w": (0.30, 0.95, 0.05),
    "invp_w": (0.30, 1.20, 0.05),
    "inv_nf": (1, 6, 1),
    "clk_nf": (1, 5, 2),      # footer fingers (odd); the precharge on the first pre_nf of them
    "pre_nf": (1, 3, 1),
    "net_nf": (1, 2, 1),      # every network transistor's fingers (the macro refuses networks it cannot fold)
}
# A finger count and the width it multiplies: a move of the count comes with and without that width rescaled.
FINGERS = {"inv_nf": ("invn_w", "invp_w"), "clk_nf": ("foot_w",), "pre_nf": ("pre_w",), "net_nf": ("stack_w",)}
# The floor plan: the finger counts that set the row's columns, and so most of the sites (the precharge sits on
# the clock's fingers and adds no column: its count stays free within a floor plan).
FLOOR = ("inv_nf", "clk_nf", "net_nf")
STEPS = (0.20, 0.10, 0.05)
OVERSIZE = 3.0        # the oversized start: every width this many times the spec's, the most fingers
CONFIRMS = 6          # confirm attempts before the loop gives up
POLISH_CONFIRMS = 30  # confirmations the polish of an accepted point may spend
# A neighbour's extracted/schematic ratio differs from the point's own (measured on dom_and2_1's 8-site cells:
# 1.0895 to 1.0943); the polish screens at the point's own ratio less this, so a neighbour the extraction
# would accept is not lost to that difference.
NEIGHBOUR_SLACK = 1.01
PLAN_ROUNDS = 10      # rounds of moves the floor-plan pass's grow may spend on one floor plan before giving it up
PATHS = ("given", "spec", "oversized")   # the multi-start's paths, in the order they are searched


def snap(key: str, v: float, grid: dict = GRID):
    lo, hi, step = grid[key]
    if key in FINGERS:
        return int(lo + step * round((min(max(v, lo), hi) - lo) / step))
    n = round((min(max(v, lo), hi) - lo) / step)
    return round(lo + n * step, 3)


def oversized(start: dict) -> dict:
    """Every width OVERSIZE times the start's, the most inverter fingers; the clock and network finger counts
    stay the start's (the spec's choice of floor plan)."""
    base = {**DEFAULT_SIZES, **start}
    return {**{k: (v * OVERSIZE if k.endswith("_w") else v) for k, v in base.items()}, "inv_nf": GRID["inv_nf"][1]}


def canon(point: dict, grid: dict = GRID) -> dict:
    return {k: snap(k, point[k], grid) for k in GRID}


def moves(point: dict, step: float = STEPS[-1], grid: dict = GRID):
    """Every one-step neighbour at this step, in a fixed order: (parameter, direction, point)."""
    for k in GRID:
        lo, hi, fstep = grid[k]
        for d in (-1, 1):
            if k in FINGERS:
                nf = point[k] + d * fstep
                if not lo <= nf <= hi:
                    continue
                # fingers more or less as they are, and with the total width kept (the widths rescaled)
                scale = point[k] / nf
                kept = {**point, k: nf, **{w: snap(w, point[w] * scale, grid) for w in FINGERS[k]}}
                for q in ({**point, k: nf}, kept):
                    yield k, d, q
                continue
            v = point[k] + d * step
            if not lo - 1e-9 <= v <= hi + 1e-9:
                continue
            q = {**point, k: snap(k, v, grid)}
            if q != point:
                yield k, d, q


def trades(point: dict, grid: dict = GRID):
    """Every trade at the finest step, in a fixed order: one width or length up and another down (a move the
    one-step descent cannot make when each half alone is worse)."""
    singles = [(k, d, q) for k, d, q in moves(point, STEPS[-1], grid) if k not in FINGERS]
    for ka, da, qa in singles:
        for kb, db, qb in singles:
            if da > 0 > db and ka != kb:
                yield f"{ka}+{kb}-", {**qa, kb: qb[kb]}


def floor_plans(grid: dict = GRID) -> list[dict]:
    """Every floor plan the grid holds, in a fixed order."""
    ranges = [range(grid[k][0], grid[k][1] + 1, grid[k][2]) for k in FLOOR]
    return [dict(zip(FLOOR, c)) for c in itertools.product(*ranges)]


def refit(point: dict, plan: dict, total_kept: bool, grid: dict = GRID) -> dict:
    """The point on another floor plan: each finger count changed, its widths kept (per finger) or rescaled so
    that the total width is kept (snapped to the grid); the precharge on no more fingers than the clock has (the
    macro refuses more, params.rb)."""
    q = {**point, **plan}
    if q["pre_nf"] > q["clk_nf"]:
        q["pre_nf"] = q["clk_nf"]
    for k in (*FLOOR, "pre_nf"):
        if total_kept and q[k] != point[k]:
            q.update({w: snap(w, point[w] * point[k] / q[k], grid) for w in FINGERS[k]})
    return q


def pinned(grid: dict, plan: dict) -> dict:
    """The grid with the floor plan fixed (the widths and the keeper length free)."""
    return {**grid, **{k: (plan[k], plan[k], grid[k][2]) for k in FLOOR}}


class Infeasible(RuntimeError):
    """best: the best point the path reached; margin, limit_margin: the screen margins it was judged with."""
    def __init__(self, message: str, best: evaluate.Verdict | None = None, margin: float = 1.0,
                 limit_margin: dict | None = None):
        super().__init__(message)
        self.best, self.margin, self.limit_margin = best, margin, dict(limit_margin or {})


class GeneratorFault(Infeasible):
    """A confirmation rejected by DRC, LVS or the extraction itself: the generator drew something wrong, not a
    sizing question; the path stops and says so."""


class PointBudgetExceeded(RuntimeError):
    """The run would screen more points than its budget (a count) allows. An error of the run, not a verdict on
    the targets: nothing is accepted or reported infeasible because of it."""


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
    stage_seconds: dict = field(default_factory=dict)
    paths: int = 0
    oversized_path: bool = True
    margin: float = 1.0                # the screen margins of the path that found the answer
    limit_margin: dict = field(default_factory=dict)


def violation(v: evaluate.Verdict, targets: Targets) -> float:
    """Worst relative excess over a delay target plus the worst droop excess (0 when everything is met)."""
    if not v.figures:
        return float("inf")
    worst, droop = 0.0, 0.0
    for view in v.figures.values():
        for corner, f in view.items():
            worst = max(worst, *(got / want - 1 for _, got, want, _ in targets.limits(f, corner)))
            droop = max(droop, f.get("droop_excess", 1.0 if f["droop"] else 0.0))
    return round(worst + 10 * droop, 6)


def binding(v: evaluate.Verdict, targets: Targets) -> str:
    """The constraint furthest from being met."""
    worst = (-1e9, "")
    for view, corners in v.figures.items():
        for corner, f in corners.items():
            for what, val, tgt, unit in targets.limits(f, corner):
                worst = max(worst, (val / tgt - 1, f"{what} at {corner} ({view}): {val} {unit} vs target {tgt} {unit}"))
            if f["droop"]:
                worst = max(worst, (10 * f.get("droop_excess", 1), f"droop at {corner} ({view}): {f['droop'][0]}"))
    return worst[1]


def best_found(found: list[tuple]) -> tuple:
    """Of the paths' answers (point, verdict, margin, limit margins), the best by the objective."""
    return min(found, key=lambda t: score(t[1], t[0]))


def closest_failure(fails: list[Infeasible], targets: Targets) -> Infeasible:
    """Of the paths that ended infeasible, the one whose best point came closest (the least violation)."""
    return min(fails, key=lambda e: (violation(e.best, targets) if e.best else float("inf"), str(e)))


def extraction_ratio(pex: dict, sch: dict, qs: tuple) -> float:
    """The largest extracted/schematic ratio of the figures `qs` over the corners (corner -> figures)."""
    return max(pex[c][q] / sch[c][q] for c in pex for q in qs)


def learnt(margins: tuple, v: evaluate.Verdict, targets: Targets) -> tuple[float, dict]:
    """The screen margins (the delays', each stated limit's) after a confirmation the extraction rejected: the
    delays' raised to the measured extracted/schematic ratio of the stated figures, at least 1 % above the old
    (the margins only grow, so a search ends), each stated limit's to its own ratio (1 % above the old when the
    extraction missed that limit)."""
    margin, limit_margin = margins
    pex, sch = v.figures["pex"], v.figures["sch"]
    ratio = lambda qs: extraction_ratio(pex, sch, qs)
    # the ratio belongs to the layout, so it replaces (never compounds) the margin
    m = round(max(margin * 1.01, ratio(("d_clk_ps", "d_data_ps"))), 4)
    missed = {w for c in pex for w, got, want, _ in targets.limits(pex[c], c) if got > want}
    lm = dict(limit_margin)
    for q, what in (("c_in_ff", "data-input capacitance"), ("d_pre_ps", "precharge")):
        if getattr(targets, q):
            old = lm.get(q, 1.0)
            lm[q] = round(max(old * (1.01 if what in missed else 1.0), ratio((q,))), 4)
    return m, lm


def floor_plan_of(point: dict) -> tuple:
    return tuple(point[k] for k in FLOOR)


def score(v: evaluate.Verdict, point: dict) -> tuple:
    typ = v.figures.get("pex", v.figures.get("sch", {})).get("typ", {})
    return (v.sites if v.sites is not None else 10 ** 6, typ.get("e_eval_fj", 1e9), typ.get("d_clk_ps", 1e9),
            tuple(point[k] for k in GRID))


def scaled(targets: Targets, margin: float, limit_margin: dict | None = None) -> Targets:
    """Screen targets tightened by the margins learnt from extraction (the real targets are unchanged): the
    delays by `margin`, each stated limit by its own (the extraction adds wiring to an input's capacitance that
    the schematic does not have, a ratio that says nothing about the delays)."""
    lm = limit_margin or {}
    r = lambda d, m, nd: d and {c: round(t / m, nd) for c, t in d.items()}
    return Targets(r(targets.d_clk_ps, margin, 2), r(targets.d_data_ps, margin, 2),
                   r(targets.c_in_ff, lm.get("c_in_ff", 1.0), 4), r(targets.d_pre_ps, lm.get("d_pre_ps", 1.0), 2))


class Loop:
    def __init__(self, spec: CellSpec, targets: Targets, jobs: int | None = None,
                 cache: Path = evaluate.CACHE, log=print, grid: dict = GRID, max_points: int | None = None,
                 replay=None):
        """grid: the search space (GRID unless a test narrows it, e.g. to plant an infeasible target cheaply).
        max_points: the most points the run may screen (a count; None: no limit). A round of moves that would
        take the run past it raises PointBudgetExceeded before anything of that round is screened.
        replay: a recorded run's verdicts (replay.Fixture): every verdict is read from it, nothing is drawn or
        simulated, and a point it does not hold is an error (replay.StaleFixture), never evaluated."""
        self.spec, self.targets, self.cache, self.grid = spec, targets, Path(cache), grid
        self.max_points = max_points
        self.jobs = jobs or cores()
        self.log = log
        self.margin = 1.0
        self.limit_margin: dict = {}    # a stated limit's own margin (c_in_ff, d_pre_ps), when one was learnt
        self.replay = replay
        self.screened: dict[str, evaluate.Verdict] = {}
        self.confirmed: dict[str, evaluate.Verdict] = {}    # every confirmed point's verdict, by point
        self.given_up: dict[tuple, tuple] = {}    # the floor-plan pass's plans given up, and at which margins
        self.trace: list[dict] = []
        self.checked = 0
        self.seconds: dict[str, float] = {}
        self.fresh = 0          # points really evaluated in this run (not read from the cache)

    def _key(self, p):
        return json.dumps([self.margin, self.limit_margin, p] if self.limit_margin else [self.margin, p],
                          sort_keys=True)

    def _brief(self, p):
        return " ".join(f"{k}={p[k]}" for k in GRID)

    def _account(self, v: evaluate.Verdict):
        if not v.cached:
            self.fresh += 1
            for k, s in v.seconds.items():
                self.seconds[k] = round(self.seconds.get(k, 0) + s, 2)

    def screen(self, points: list[dict]) -> list[evaluate.Verdict]:
        """Schematic screen plus sites, points in parallel; results in input order (job count cannot matter)."""
        todo = []
        for p in points:
            if self._key(p) not in self.screened and p not in todo:
                todo.append(p)
        if self.max_points is not None and len(self.screened) + len(todo) > self.max_points:
            raise PointBudgetExceeded(
                f"{self.spec.name}: the point budget of {self.max_points} screened points is exceeded: "
                f"{len(self.screened)} screened, the next round asks for {len(todo)} more")
        tg = scaled(self.targets, self.margin, self.limit_margin)
        if self.replay:
            one = lambda p: self.replay.verdict(self.spec, {**p, "l": self.spec.size("l")}, tg, full=False)
        else:
            drawn = self._predraw(todo, tg)
            one = lambda p: evaluate.screen(self.spec, {**p, "l": self.spec.size("l")}, tg, cache=self.cache,
                                            drawn=drawn.get(json.dumps(p, sort_keys=True)))
        with ThreadPoolExecutor(max(1, self.jobs)) as pool:
            for p, v in zip(todo, pool.map(one, todo)):
                self.screened[self._key(p)] = v
                self._account(v)
                self.log(f"  {self.spec.name} point {len(self.screened):4d} {self._brief(p)}: {self._say(v)}")
        return [self.screened[self._key(p)] for p in points]

    def _predraw(self, points: list[dict], tg: Targets) -> dict:
        """The layouts of the points not yet judged, drawn by `jobs` batch macro runs side by side (KLayout's
        start-up, about 2 s, paid once a batch instead of once a point; the drawings are the same)."""
        pts = [p for p in points if not evaluate.is_cached(self.spec, {**p, "l": self.spec.size("l")}, tg,
                                                           cache=self.cache)]
        if not pts:
            return {}
        n = max(1, min(self.jobs, len(pts)))
        chunks = [pts[k::n] for k in range(n)]
        l = self.spec.size("l")

        def draw(chunk):
            dirs = []
            for p in chunk:
                d = evaluate.work_dir(self.spec, {**p, "l": l}, tg, cache=self.cache)
                shutil.rmtree(d, ignore_errors=True)
                dirs.append(d)
            params = [CellSpec(self.spec.name, self.spec.network, ports=list(self.spec.ports),
                               sizes={**p, "l": l}).macro_params() for p in chunk]
            return layout.draw_batch(self.spec.name, params, dirs)
        t0 = time.monotonic()
        with ThreadPoolExecutor(n) as pool:
            results = list(pool.map(draw, chunks))
        self.seconds["layout"] = round(self.seconds.get("layout", 0) + (time.monotonic() - t0) * n, 2)
        return {json.dumps(p, sort_keys=True): r for chunk, res in zip(chunks, results) for p, r in zip(chunk, res)}

    def _say(self, v):
        if v.rejected_by:
            return f"rejected by {v.rejected_by}: {'; '.join(v.reasons)[:140]}"
        f = v.figures["sch"]["typ"]
        return f"ok {v.sites} sites, E {f['e_eval_fj']} fJ, CLK->Z {f['d_clk_ps']} ps (schematic, typ)"

    def shrink_to_drawable(self, p: dict, grid: dict | None = None) -> dict:
        """A point the macro cannot draw (an oversized start) has no figures to grow on: take the drawable
        one-step shrink with the least violation; when none is drawable, shrink every width by the coarse step
        (and drop a finger) at once, and look again."""
        grid = grid or self.grid
        for _ in range(50):
            v = self.screen([p])[0]
            if v.rejected_by != "layout":
                return p
            cands = [(k, q) for k, d, q in moves(p, STEPS[0], grid) if d < 0]
            vs = self.screen([q for _, q in cands])
            ok = [(violation(w, self.targets), n) for n, w in enumerate(vs) if w.rejected_by != "layout"]
            if ok:
                k, p = cands[min(ok)[1]]
                self.trace.append({"step": "shrink", "move": f"{k}-{STEPS[0]}", "point": p})
                continue
            p = {k: (snap(k, p[k] - (grid[k][2] if k in FINGERS else STEPS[0]), grid)) for k in GRID}
            self.trace.append({"step": "shrink", "move": "all-", "point": p})
        raise Infeasible(f"{self.spec.name}: no drawable point below {self._brief(p)}")

    def grow(self, p: dict, banned: set, grid: dict | None = None, rounds: int | None = None) -> dict:
        """rounds: the most rounds of moves (each one screening a neighbourhood) before the grow gives up."""
        grid = grid or self.grid
        tg = scaled(self.targets, self.margin, self.limit_margin)
        p = self.shrink_to_drawable(p, grid)
        v = self.screen([p])[0]
        best_seen = v
        i = 0
        while v.rejected_by:
            if i == len(STEPS) or rounds == 0:
                raise Infeasible(self._infeasible(best_seen, tg), best_seen, self.margin, self.limit_margin)
            rounds = None if rounds is None else rounds - 1
            cands = [(k, d, q) for k, d, q in moves(p, STEPS[i], grid) if json.dumps(q, sort_keys=True) not in banned]
            vs = self.screen([q for *_, q in cands])
            j = min(range(len(cands)), key=lambda n: (not (vs[n].rejected_by in (None, "schematic")),
                                                      violation(vs[n], tg), n), default=None)
            if j is None or vs[j].rejected_by not in (None, "schematic") or violation(vs[j], tg) >= violation(v, tg):
                i += 1
                continue
            k, d, p = cands[j]
            v = vs[j]
            if violation(v, tg) < violation(best_seen, tg):
                best_seen = v
            self.trace.append({"step": "grow", "move": f"{k}{'+' if d > 0 else '-'}{STEPS[i]}", "point": p,
                               "verdict": v.rejected_by or "ok", "violation": violation(v, tg)})
        return p

    def descend(self, p: dict, banned: set, grid: dict | None = None) -> dict:
        grid = grid or self.grid
        cur = self.screen([p])[0]
        i = 0
        while i < len(STEPS):
            cands = [(k, d, q) for k, d, q in moves(p, STEPS[i], grid) if json.dumps(q, sort_keys=True) not in banned]
            vs = self.screen([q for *_, q in cands])
            ok = [(score(v, q), n) for n, (v, (*_, q)) in enumerate(zip(vs, cands)) if not v.rejected_by]
            if not ok or min(ok)[0] >= score(cur, p):
                i += 1
                continue
            n = min(ok)[1]
            if score(vs[n], cands[n][2]) >= score(cur, p):
                # each move lowers the objective, so the descent never comes back to a point and ends
                raise RuntimeError(f"{self.spec.name}: the descent's move to {self._brief(cands[n][2])} does not "
                                   "lower the objective")
            k, d, p = cands[n]
            cur = vs[n]
            self.trace.append({"step": "descend", "move": f"{k}{'+' if d > 0 else '-'}{STEPS[i] if k not in FINGERS else grid[k][2]}",
                               "point": p, "sites": cur.sites, "e_eval_fj": cur.figures["sch"]["typ"]["e_eval_fj"]})
        return p

    def floor_plan_pass(self, p: dict, banned: set) -> dict:
        """Every other floor plan that could hold the cell in no more sites than `p` (a point that passes the
        screen), searched on its own: its start is `p` refitted to it (the total width kept, or the widths kept per
        finger where the macro cannot draw that), grown and descended with the floor plan
        fixed (a grow that has not met the screen in PLAN_ROUNDS rounds gives the plan up). The floor plans are
        taken by their start's sites (then violation, then the plan); the first whose
        start needs more sites than the best point so far ends the pass. Returns the best point by the
        objective. A descent is local: from a floor plan of more sites it cannot reach one of fewer, which this
        pass reaches from any start."""
        tg = scaled(self.targets, self.margin, self.limit_margin)
        best, bv = p, self.screen([p])[0]
        self.trace.append({"step": "floor plans", "point": p, "sites": bv.sites})
        here = floor_plan_of(p)
        plans = [plan for plan in floor_plans(self.grid) if tuple(plan.values()) != here]
        # each plan's start: the total width kept (the drive, nearest the targets), or where the macro cannot draw
        # that, the widths kept per finger (a refusal costs a macro run, no simulation)
        first = [refit(p, plan, True, self.grid) for plan in plans]
        self.screen([q for q in first if json.dumps(q, sort_keys=True) not in banned])
        starts = []
        for plan, q in zip(plans, first):
            if json.dumps(q, sort_keys=True) in banned or self.screen([q])[0].rejected_by == "layout":
                q = refit(p, plan, False, self.grid)
            if json.dumps(q, sort_keys=True) not in banned:
                starts.append((plan, q))
        vs = self.screen([q for _, q in starts])
        order = [(v.sites, violation(v, tg), tuple(plan.values()), q)
                 for (plan, q), v in zip(starts, vs) if v.rejected_by != "layout"]
        for sites, _, plan, q in sorted(order, key=lambda t: t[:3]):
            if sites > bv.sites:
                break
            if self._tighter_than(self.given_up.get(plan)):
                continue
            fixed = pinned(self.grid, dict(zip(FLOOR, plan)))
            try:
                r = self.descend(self.grow(q, banned, fixed, PLAN_ROUNDS), banned, fixed)
            except Infeasible:
                self.given_up[plan] = (self.margin, dict(self.limit_margin))
                self.trace.append({"step": "floor plan", "move": "/".join(map(str, plan)), "point": q,
                                   "verdict": "infeasible"})
                continue
            rv = self.screen([r])[0]
            self.trace.append({"step": "floor plan", "move": "/".join(map(str, plan)), "point": r,
                               "verdict": "ok", "sites": rv.sites})
            if score(rv, r) < score(bv, best):
                best, bv = r, rv
        return best

    def run(self, start: dict, oversized_path: bool = True, paths: tuple = PATHS) -> SearchResult:
        """Multi-start: one path from each of the given start, the spec's own start and the oversized start
        (each path with its own margin); the best accepted point by the objective wins. A descent alone is local
        and stops in different places from different starts; the floor-plan pass and the polish bring each path
        to the same cell where the recorded runs show it (dom_and2_1 and dom_or4_1 from either start alone), and
        where two paths still differ the better wins. oversized_path=False leaves the oversized start out (a
        cheaper run). paths: which of PATHS to search (one alone follows that start by itself)."""
        if not paths or set(paths) - set(PATHS):
            raise ValueError(f"paths: a non-empty choice of {PATHS}, not {paths}")
        t0 = time.monotonic()
        named = {"given": start, "spec": self.spec.start, "oversized": oversized(self.spec.start)}
        named = {n: canon({**DEFAULT_SIZES, **self.spec.start, **q}, self.grid) for n, q in named.items()}
        starts = []
        for name in PATHS:
            if name in paths and (name != "oversized" or oversized_path) and named[name] not in starts:
                starts.append(named[name])
        found, fails = [], []
        for n, p in enumerate(starts):
            self.margin, self.limit_margin = 1.0, {}
            self.log(f"{self.spec.name}: path {n + 1}/{len(starts)} from {self._brief(p)}")
            try:
                found.append(self._path(p))
            except Infeasible as e:
                fails.append(e)
        if not found:
            # every path ended infeasible: report the one whose best point came closest
            raise closest_failure(fails, self.targets)
        p, v, margin, limit_margin = best_found(found)
        self.log(f"{self.spec.name}: accepted {self._brief(p)}, {v.sites} sites")
        return SearchResult(self.spec.name, p, v.sites, v.figures, len(self.screened), self.checked,
                            self.trace, round(time.monotonic() - t0, 1), dict(self.seconds), len(starts),
                            named["oversized"] in starts, margin, limit_margin)

    def _tighter_than(self, margins: tuple | None) -> bool:
        """The screen now is at least as tight as at these margins (a delay margin and the limits')."""
        if margins is None:
            return False
        m, lm = margins
        return self.margin >= m and all(self.limit_margin.get(q, 1.0) >= v for q, v in lm.items())

    def _path(self, p: dict) -> tuple[dict, evaluate.Verdict, float, dict]:
        banned: set = set()
        # a floor plan the pass gave up at some margins stays given up at tighter ones (the margins only grow
        # along a path): the plan -> the margins it was given up at
        self.given_up: dict[tuple, tuple] = {}
        # each floor plan an extraction rejected a point of -> the margins its own rejections measured
        self.plan_margins: dict[tuple, tuple] = {}
        try:
            return self._confirmed_path(p, banned)
        except GeneratorFault:
            raise
        except Infeasible:
            self.path_margins = (self.margin, dict(self.limit_margin))
            got = self.plan_retry(banned)
            if got is None:
                raise
            return self.polish(*got)

    def _confirmed_path(self, p: dict, banned: set) -> tuple[dict, evaluate.Verdict, float, dict]:
        for _ in range(CONFIRMS):
            try:
                p = self.descend(self.grow(p, banned), banned)
                # the descent is local: every floor plan of no more sites, then the polish of the best point
                # over every parameter (which also judges each one-step neighbour of the answer)
                p = self.descend(self.floor_plan_pass(p, banned), banned)
            except Infeasible as e:
                # the margin is only an estimate of the extraction: before giving up, the real check judges
                # the best point the tightened screen reached (when it met the real targets on the schematic)
                best = e.best
                if (self.margin == 1.0 and not self.limit_margin) or best is None or json.dumps(best_p := {k: best.point[k] for k in GRID},
                                                                    sort_keys=True) in banned:
                    raise
                p = best_p
            v = self.confirm(p)
            if v.accepted:
                self.log(f"{self.spec.name}: path accepted {v.sites} sites")
                return self.polish(p, v)
            self.log(f"{self.spec.name}: rejected by {v.rejected_by}: {'; '.join(v.reasons)}")
            banned.add(json.dumps(p, sort_keys=True))
            if v.rejected_by in ("drc", "lvs", "extraction") or (v.rejected_by == "pex" and "pex" not in v.figures):
                # the generator drew something wrong: not a sizing question, stop and say so
                raise GeneratorFault(f"{self.spec.name}: {self._brief(p)} rejected by {v.rejected_by}: {v.reasons}", v)
            if v.rejected_by == "pex":
                # tighten the screen by how much slower the extraction was than the schematic: the path's
                # margins, and the point's floor plan's own
                self.margin, self.limit_margin = learnt((self.margin, self.limit_margin), v, self.targets)
                plan = floor_plan_of(p)
                self.plan_margins[plan] = learnt(self.plan_margins.get(plan, (1.0, {})), v, self.targets)
                self.log(f"{self.spec.name}: screen margin now {self.margin}"
                         + (f", limits {json.dumps(self.limit_margin, sort_keys=True)}" if self.limit_margin else ""))
        raise Infeasible(f"{self.spec.name}: no accepted point after {CONFIRMS} confirmations")

    def plan_retry(self, banned: set) -> tuple[dict, evaluate.Verdict] | None:
        """After a path ends infeasible: the path's margins are the largest any rejection measured, and can shut
        out a floor plan whose layout extracts faster than the plan they were learnt on. Each floor plan an
        extraction rejected a point of, whose own margins are below the path's, is searched alone at them
        (the least delay margin first): grown and descended with the plan fixed from its last rejected point, the
        answer confirmed; a rejection raises that plan's margins as the path's are raised. Returns the first
        accepted (point, verdict), or None when every such plan is searched out or CONFIRMS confirmations are
        spent."""
        spent = 0
        for plan in sorted(self.plan_margins, key=lambda k: (self.plan_margins[k][0], k)):
            if not self._below_path(self.plan_margins[plan]):
                continue        # searched at these margins by the path itself
            # from the plan's last rejected point (the confirmations in the order they were made)
            q = [json.loads(key) for key in self.confirmed
                 if key in banned and floor_plan_of(json.loads(key)) == plan][-1]
            fixed = pinned(self.grid, dict(zip(FLOOR, plan)))
            while spent < CONFIRMS and self._below_path(self.plan_margins[plan]):
                self.margin, self.limit_margin = self.plan_margins[plan]
                self.log(f"{self.spec.name}: floor plan {'/'.join(map(str, plan))} alone at its own screen margin "
                         f"{self.margin}" + (f", limits {json.dumps(self.limit_margin, sort_keys=True)}"
                                             if self.limit_margin else ""))
                try:
                    r = self.descend(self.grow(q, banned, fixed), banned, fixed)
                except Infeasible:
                    break
                if json.dumps(r, sort_keys=True) in banned:
                    break
                spent += 1
                v = self.confirm(r, "plan confirm")
                if v.accepted:
                    return r, v
                banned.add(json.dumps(r, sort_keys=True))
                if v.rejected_by != "pex" or "pex" not in v.figures:
                    raise GeneratorFault(f"{self.spec.name}: {self._brief(r)} rejected by {v.rejected_by}: "
                                         f"{v.reasons}", v)
                self.plan_margins[plan] = learnt(self.plan_margins[plan], v, self.targets)
                q = r
        return None

    def _below_path(self, margins: tuple) -> bool:
        """Some margin of these is below the path's (the screen at them is looser somewhere)."""
        (m, lm), (pm, plm) = margins, self.path_margins
        return m < pm or any(lm.get(q, 1.0) < plm.get(q, 1.0) for q in lm.keys() | plm.keys())

    def confirm(self, p: dict, step: str = "confirm") -> evaluate.Verdict:
        """The real check of a point (layout, kit DRC, kit LVS, extraction, extracted figures) at the real
        targets."""
        self.log(f"{self.spec.name}: confirming {self._brief(p)} (layout, DRC, LVS, extraction)")
        full = {**p, "l": self.spec.size("l")}
        v = (self.replay.verdict(self.spec, full, self.targets, full=True) if self.replay
             else evaluate.evaluate(self.spec, full, self.targets, cache=self.cache))
        self.confirmed[json.dumps(p, sort_keys=True)] = v
        self._account(v)
        self.checked += 1
        self.trace.append({"step": step, "point": p, "verdict": "accepted" if v.accepted else v.rejected_by,
                           "reasons": v.reasons, "sites": v.sites})
        return v

    def own_margins(self, v: evaluate.Verdict) -> tuple[float, dict]:
        """The screen margins an accepted point's own extraction measures (its extracted/schematic ratios less
        NEIGHBOUR_SLACK, at least 1): the delays', and each stated limit's."""
        pex, sch = v.figures["pex"], v.figures["sch"]
        ratio = lambda qs: round(max(1.0, extraction_ratio(pex, sch, qs) / NEIGHBOUR_SLACK), 4)
        return ratio(("d_clk_ps", "d_data_ps")), {q: ratio((q,)) for q in ("c_in_ff", "d_pre_ps") if getattr(self.targets, q)}

    def polish(self, p: dict, v: evaluate.Verdict) -> tuple[dict, evaluate.Verdict, float, dict]:
        """From an accepted point, a descent judged by the real check: every one-step neighbour and every trade
        (`trades`) at the finest step is screened at the accepted point's own extraction ratios (not the path's margin, which the points
        it was learnt on set), and those better by the objective are confirmed in its order; the first accepted
        becomes the point, until none is (or POLISH_CONFIRMS confirmations are spent). Two paths that reach one
        point go on alike from it, whatever margins each learnt on the way."""
        spent = 0
        while True:
            self.margin, self.limit_margin = self.own_margins(v)
            cur = self.screen([p])[0]
            cands = [q for _, _, q in moves(p, STEPS[-1], self.grid)] + [q for _, q in trades(p, self.grid)]
            better = sorted((score(w, q), n, q) for n, (q, w) in enumerate(zip(cands, self.screen(cands)))
                            if not w.rejected_by and score(w, q) < score(cur, p))
            self.trace.append({"step": "polish", "point": p, "sites": v.sites, "margin": self.margin,
                               "candidates": len(better)})
            for _, _, q in better:
                key = json.dumps(q, sort_keys=True)
                if key in self.confirmed:
                    w = self.confirmed[key]
                else:
                    if spent == POLISH_CONFIRMS:
                        self.log(f"{self.spec.name}: the polish spent its {POLISH_CONFIRMS} confirmations")
                        return p, v, self.margin, dict(self.limit_margin)
                    spent += 1
                    w = self.confirm(q, "polish confirm")
                if w.accepted:
                    p, v = q, w
                    break
            else:
                return p, v, self.margin, dict(self.limit_margin)

    def _infeasible(self, v: evaluate.Verdict, tg: Targets) -> str:
        return (f"{self.spec.name}: infeasible. Best reached: {self._brief(v.point)} "
                f"(violation {violation(v, tg)}); binding: {binding(v, tg) or 'the row: ' + '; '.join(v.reasons)}; "
                f"targets CLK->Z {self.targets.d_clk_ps} ps, data->Z {self.targets.d_data_ps} ps "
                f"(screen margin {self.margin}{', limits ' + json.dumps(self.limit_margin, sort_keys=True) if self.limit_margin else ''})")


def write_result(res: SearchResult, targets: Targets, path: Path | None = None) -> Path:
    """The accepted sizes next to the spec. Only what the answer is, not how long it took, so that two runs
    (1 job or N) write the same bytes."""
    path = Path(path or sized_path(res.cell))
    data = {"cell": res.cell, "sizes": res.accepted, "sites": res.sites,
            "targets": asdict(targets), "figures": res.figures,
            "points_screened": res.points_screened, "points_confirmed": res.points_checked,
            "paths": res.paths, "oversized_path": res.oversized_path}
    return write_atomic(path, json.dumps(data, indent=1, sort_keys=True) + "\n")


def _limits_text(targets: Targets) -> str:
    """The optional limits, as the report states them (nothing when the spec sets none)."""
    out = ""
    if targets.c_in_ff:
        out += f", largest data-input capacitance (fF) {targets.c_in_ff}"
    if targets.d_pre_ps:
        out += f", precharge (ps) {targets.d_pre_ps}"
    return out


def _screened_table(screened: dict) -> list[str]:
    lines = ["## Every screened point", "", f"point = {' '.join(GRID)}; margin = the screen margin.", "",
             "| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |",
             "|---|---|---|---|---|---|"]
    for key in sorted(screened):
        v = screened[key]
        f = v.figures.get("sch", {})
        d = "/".join(str(f[c]["d_clk_ps"]) for c in ("typ", "slow") if c in f)
        e = f.get("typ", {}).get("e_eval_fj", "")
        x = min((f[c]["x_min"] for c in f), default="")
        p = json.loads(key)[-1]          # the key: [margin, (limit margins,) point]
        lines.append(f"| {' '.join(str(p[k]) for k in GRID)} | {v.sites or ''} | {d} | {e} | {x} | "
                     f"{(v.rejected_by or '') + (': ' + v.reasons[0] if v.reasons else '')} |")
    return lines


def write_infeasible_report(cell: str, message: str, targets: Targets, screened: dict, path: Path,
                            load_pf: float = bench.BENCH_LOAD_PF) -> Path:
    """The report of a run that reached no accepted point: the target stays, reported infeasible."""
    lines = [f"# Sizing report: {cell} -- INFEASIBLE", "",
             f"Targets (ps, at slew {bench.BENCH_SLEW_NS} ns, load {load_pf:.4g} pF): "
             f"CLK->Z {targets.d_clk_ps}, data->Z {targets.d_data_ps}{_limits_text(targets)}. "
             "Droop limit: domino/sim/bench.py DroopLimit.", "",
             "No point met every target at both corners after extraction; the targets are not relaxed, no sizes are "
             "written and the cell keeps its spec's sizes.", "", f"The loop: {message}", "",
             f"Points screened: {len(screened)}.", "", *_screened_table(screened)]
    return write_atomic(path, "\n".join(lines) + "\n")


def write_report(res: SearchResult, targets: Targets, screened: dict, path: Path,
                 load_pf: float = bench.BENCH_LOAD_PF) -> Path:
    """A short markdown report: every point tried, its sites, delay, droop, and the check that rejected it."""
    lines = [f"# Sizing report: {res.cell}", "",
             f"Targets (ps, at slew {bench.BENCH_SLEW_NS} ns, load {load_pf:.4g} pF): "
             f"CLK->Z {targets.d_clk_ps}, data->Z {targets.d_data_ps}{_limits_text(targets)}. "
             "Droop limit: domino/sim/bench.py DroopLimit.", "",
             f"Accepted: {json.dumps(res.accepted, sort_keys=True)}, {res.sites} sites.", ""]
    for view in ("sch", "pex"):
        for c in ("typ", "slow", "fast"):
            if c not in res.figures.get(view, {}):
                continue
            f = res.figures[view][c]
            extra = "".join(f"{what} {f[k]} {unit}, " for k, what, unit in (
                ("d_pre_ps", "precharge", "ps"), ("c_in_ff", "C in", "fF")) if k in f)
            lines.append(f"- {view} {c}: CLK->Z {f['d_clk_ps']} ps, data->Z {f['d_data_ps']} ps, {extra}"
                         f"E {f['e_eval_fj']} fJ, X min {f['x_min']} V, droop {'pass' if not f['droop'] else f['droop']}")
    lines += ["", f"Points screened: {res.points_screened}; confirmed (layout, DRC, LVS, extraction): "
              f"{res.points_checked}; paths searched: {res.paths} "
              f"({'with' if res.oversized_path else 'without'} the oversized start).", "", "## Path", ""]
    for t in res.log:
        lines.append(f"- {t['step']} {t.get('move', '')} {json.dumps(t['point'], sort_keys=True)}"
                     f" {t.get('verdict', '')} {t.get('sites', '') or ''}".rstrip())
    lines += ["", *_screened_table(screened)]
    return write_atomic(path, "\n".join(lines) + "\n")

"""The sizing loop's choices (the move that most reduces the violation, the best screen-passing move by the
objective, the best path's answer, the closest infeasible path, the binding constraint, the extraction margin) on
made-up verdicts: a landscape of two free parameters whose figures are a formula of the point (no drawing, no
ngspice), so the cheapest point that meets the targets is known by listing every point. The same landscape is given
with the two parameters' roles swapped, so the best move lies early in the moves' order in one and late in the
other, and the search must find the listed answer in both."""
import itertools

import pytest

from domino import spec
from domino.size import evaluate, search, targets
from tests.size.runs import AND2, narrow

pytestmark = pytest.mark.quick

FREE = {"stack_w": (0.30, 0.60), "invp_w": (0.30, 0.60)}
TARGET = targets.Targets({"typ": 100.0, "slow": 150.0}, {"typ": 100.0, "slow": 150.0})


def _figures(p: dict, slow_param: str, pex_factor: float) -> dict:
    """CLK->Z falls as either width grows, the `slow_param` the weaker lever; energy and sites grow with both."""
    strong = "invp_w" if slow_param == "stack_w" else "stack_w"
    d = 100 * (0.5 / p[strong]) ** 0.8 * (0.5 / p[slow_param]) ** 0.3
    out = {}
    for corner, k in (("typ", 1.0), ("slow", 1.5)):
        out[corner] = {"d_clk_ps": round(k * d * pex_factor, 2), "d_data_ps": round(k * d * pex_factor, 2),
                       "d_pre_ps": round(50.0 * pex_factor, 2), "c_in_ff": 1.0, "e_eval_fj": round(10 * (p["stack_w"] + p["invp_w"]), 3),
                       "x_min": 1.1, "droop": [], "droop_excess": 0.0}
    return out


def _sites(p: dict) -> int:
    return 8 + round((p["stack_w"] - 0.30) / 0.10) + round((p["invp_w"] - 0.30) / 0.10)


class Landscape:
    """A replay source (the loop's `replay`) that computes every verdict from the point: the screen judges the
    schematic figures against the screen's targets, the confirmation the extracted ones (pex_factor slower)
    against the real targets."""
    def __init__(self, slow_param: str, pex_factor: float = 1.0, drawable=lambda p: True):
        self.slow_param, self.pex_factor, self.drawable = slow_param, pex_factor, drawable

    def verdict(self, s, point: dict, tg: targets.Targets, full: bool) -> evaluate.Verdict:
        p = {k: point[k] for k in search.GRID}
        if not self.drawable(p):
            return evaluate.Verdict(s.name, dict(point), "made-up", rejected_by="layout", reasons=["too wide"])
        v = evaluate.Verdict(s.name, dict(point), "made-up", sites=_sites(p))
        v.figures["sch"] = _figures(p, self.slow_param, 1.0)
        if full:
            v.figures["pex"] = _figures(p, self.slow_param, self.pex_factor)
        return self.judged(v, tg, full)

    @staticmethod
    def judged(v: evaluate.Verdict, tg: targets.Targets, full: bool) -> evaluate.Verdict:
        """The verdict's figures judged against the targets: the schematic's by a screen, the extraction's by a
        confirmation."""
        view = "pex" if full else "sch"
        v.reasons = [f"{w} {got} > {want}" for c in ("typ", "slow")
                     for w, got, want, _ in tg.limits(v.figures[view][c], c) if got > want]
        v.rejected_by = (view if full else "schematic") if v.reasons else None
        v.accepted = full and not v.reasons
        return v


def _listed_answer(slow_param: str, pex_factor: float = 1.0) -> dict:
    """Every point of the free grid, the cheapest that meets the targets after extraction by the objective."""
    grid = narrow(AND2, FREE)
    vals = lambda k: [round(grid[k][0] + n * grid[k][2], 3) for n in range(round((grid[k][1] - grid[k][0]) / grid[k][2]) + 1)]
    best = None
    for a, b in itertools.product(vals("stack_w"), vals("invp_w")):
        p = {**AND2, "stack_w": a, "invp_w": b}
        f = _figures(p, slow_param, pex_factor)
        if all(got <= want for c in f for _, got, want, _ in TARGET.limits(f[c], c)):
            key = (_sites(p), f["typ"]["e_eval_fj"], f["typ"]["d_clk_ps"], tuple(p[k] for k in search.GRID))
            best = min(best, (key, p)) if best else (key, p)
    return best[1]


def _loop(slow_param: str, pex_factor: float = 1.0, target=TARGET, **kw) -> search.Loop:
    return search.Loop(spec.by_name("dom_and2_1"), target, jobs=1, log=lambda *a: None, grid=narrow(AND2, FREE),
                       replay=Landscape(slow_param, pex_factor, **kw))


LOW, HIGH = {"stack_w": 0.30, "invp_w": 0.30}, {"stack_w": 0.60, "invp_w": 0.60}


@pytest.mark.parametrize("slow_param", ["stack_w", "invp_w"])
def test_the_descent_finds_the_listed_answer_from_above(slow_param):
    """From the largest point every move is a shrink: the best screen-passing move by the objective, step after
    step, ends on the listed answer, with the stronger lever first or second in the moves' order. The descent
    itself reaches it (the point the floor-plan pass starts from), not only the floor-plan pass or the polish
    after it."""
    res = _loop(slow_param).run({**AND2, **HIGH}, paths=("given",))
    assert res.accepted == _listed_answer(slow_param)
    reached = [t["point"] for t in res.log if t["step"] == "floor plans"]
    assert reached and {k: reached[0][k] for k in search.GRID} == _listed_answer(slow_param)


@pytest.mark.parametrize("slow_param", ["stack_w", "invp_w"])
def test_the_grow_step_takes_the_move_that_most_reduces_the_violation(slow_param):
    """From the smallest point (it fails the screen) the first move grows the stronger lever by the coarse step."""
    strong = "invp_w" if slow_param == "stack_w" else "stack_w"
    res = _loop(slow_param).run({**AND2, **LOW}, paths=("given",))
    grows = [t for t in res.log if t["step"] == "grow"]
    assert grows[0]["move"] == f"{strong}+{search.STEPS[0]}"
    assert all(a["violation"] > b["violation"] for a, b in zip(grows, grows[1:]))


@pytest.mark.parametrize("slow_param", ["stack_w", "invp_w"])
def test_the_best_path_wins(slow_param):
    """From the smallest point the grow-and-descend path stops on a local answer (12 sites); the oversized start's
    path reaches the listed one (11): the run returns the better, whichever path found it."""
    alone = _loop(slow_param).run({**AND2, **LOW}, paths=("given",))
    both = _loop(slow_param).run({**AND2, **LOW}, paths=("given", "oversized"))
    assert alone.sites > both.sites and both.accepted == _listed_answer(slow_param)


@pytest.mark.parametrize("slow_param", ["stack_w", "invp_w"])
def test_an_extraction_slower_than_the_schematic_tightens_the_screen_to_the_listed_answer(slow_param):
    """The confirmation misses the targets the screen met: the margin learnt is the extraction's ratio, and the
    loop ends on the cheapest point that passes after extraction, confirmed once it is tightened (one rejection,
    then the answer: a margin learnt 1 % at a time would take several). The polish then screens the answer's
    neighbours at its own ratio less the neighbours' slack, and confirms none: none better passes."""
    loop = _loop(slow_param, pex_factor=1.04)
    logged = []
    loop.log = logged.append
    res = loop.run({**AND2, **HIGH}, paths=("given",))
    assert res.accepted == _listed_answer(slow_param, pex_factor=1.04)
    assert "dom_and2_1: screen margin now 1.04" in logged
    assert res.margin == round(1.04 / search.NEIGHBOUR_SLACK, 4)
    assert [t["verdict"] for t in res.log if t["step"] == "confirm"] == ["pex", "accepted"]
    assert [t["step"] for t in res.log if "confirm" in t["step"]] == ["confirm", "confirm"]


def _verdict(sites, e, d_typ, d_slow=None, x=1.1, droop=None):
    f = lambda d: {"d_clk_ps": d, "d_data_ps": round(0.9 * d, 2), "e_eval_fj": e, "x_min": x, "droop": droop or [],
                   "droop_excess": 0.5 if droop else 0.0}
    return evaluate.Verdict("dom_and2_1", dict(AND2), "k", sites=sites,
                            figures={"sch": {"typ": f(d_typ), "slow": f(d_slow or 1.5 * d_typ)}})


@pytest.mark.parametrize("order", [0, 1])
def test_the_violation_and_the_binding_constraint_are_the_worst_term(order):
    """Two corners and two views: the worst excess is placed in each position in turn."""
    worst_slow = _verdict(9, 10, 90.0, d_slow=180.0)       # slow 20 % over, typ inside
    worst_typ = _verdict(9, 10, 110.0, d_slow=140.0)       # typ 10 % over, slow inside
    for v, want, where in ((worst_slow, 0.2, "CLK->Z at slow (sch): 180.0"), (worst_typ, 0.1, "CLK->Z at typ (sch): 110.0")):
        if order:
            v.figures = dict(reversed(list(v.figures.items())))
            v.figures["sch"] = dict(reversed(list(v.figures["sch"].items())))
        assert search.violation(v, TARGET) == pytest.approx(want)
        assert search.binding(v, TARGET).startswith(where)
    droop = _verdict(9, 10, 90.0, droop=["charge sharing: X fell"])
    assert search.violation(droop, TARGET) == pytest.approx(5.0)
    assert search.binding(droop, TARGET).startswith("droop at")


@pytest.mark.parametrize("reverse", [False, True])
def test_the_best_answer_and_the_closest_failure_are_chosen_by_the_objective(reverse):
    cheap, dear = _verdict(9, 10.0, 90.0), _verdict(10, 9.0, 80.0)
    found = [({**AND2, "stack_w": 0.5}, cheap, 1.0, {}), ({**AND2, "stack_w": 0.6}, dear, 1.0, {})]
    found = found[::-1] if reverse else found
    assert search.best_found(found)[1] is cheap
    near, far = (search.Infeasible("near", _verdict(9, 10, 105.0)), search.Infeasible("far", _verdict(9, 10, 130.0)))
    fails = [far, near][::-1] if reverse else [far, near]
    assert search.closest_failure(fails, TARGET) is near


@pytest.mark.parametrize("reverse", [False, True])
def test_the_extraction_ratio_is_the_largest_over_corners_and_figures(reverse):
    sch = {"typ": {"d_clk_ps": 100.0, "d_data_ps": 100.0}, "slow": {"d_clk_ps": 100.0, "d_data_ps": 100.0}}
    pex = {"typ": {"d_clk_ps": 103.0, "d_data_ps": 101.0}, "slow": {"d_clk_ps": 102.0, "d_data_ps": 105.0}}
    if reverse:
        pex = {c: dict(reversed(list(f.items()))) for c, f in reversed(list(pex.items()))}
    assert search.extraction_ratio(pex, sch, ("d_clk_ps", "d_data_ps")) == pytest.approx(1.05)
    assert search.extraction_ratio(pex, sch, ("d_clk_ps",)) == pytest.approx(1.03)


@pytest.mark.parametrize("lo, hi", [(1.02, 1.08), (1.08, 1.02)])
def test_the_report_shows_the_lowest_x_over_corners(lo, hi, tmp_path):
    v = _verdict(9, 10, 90.0)
    v.figures["sch"]["typ"]["x_min"], v.figures["sch"]["slow"]["x_min"] = lo, hi
    lines = search._screened_table({search.json.dumps([1.0, AND2]): v})
    assert f"| {min(lo, hi)} |" in lines[-1] and f"| {max(lo, hi)} |" not in lines[-1]


@pytest.mark.parametrize("v, want", [(0.20, 0.30), (0.70, 0.60), (0.44, 0.45), (0.46, 0.45)])
def test_snap_clamps_to_the_grid_on_each_side(v, want):
    grid = narrow(AND2, FREE)
    assert search.snap("stack_w", v, grid) == want


@pytest.mark.parametrize("slow_param", ["stack_w", "invp_w"])
def test_an_undrawable_start_shrinks_by_the_move_with_the_least_violation(slow_param):
    """The largest point cannot be drawn: of the drawable one-step shrinks, the one giving up the weaker lever."""
    res = _loop(slow_param, drawable=lambda p: p["stack_w"] + p["invp_w"] < 1.15).run({**AND2, **HIGH},
                                                                                    paths=("given",))
    shrinks = [t for t in res.log if t["step"] == "shrink"]
    assert shrinks[0]["move"] == f"{slow_param}-{search.STEPS[0]}"


def test_a_precharge_limit_missed_after_extraction_learns_its_own_margin():
    """The screen meets the precharge limit (50 ps against 51), the extraction misses it (52): the limit's margin
    becomes the extraction's ratio, the larger of it and a 1 % step; no point can then pass the screen."""
    tg = targets.Targets(TARGET.d_clk_ps, TARGET.d_data_ps, d_pre_ps={"typ": 51.0, "slow": 51.0})
    with pytest.raises(search.Infeasible) as e:
        _loop("stack_w", pex_factor=1.04, target=tg).run({**AND2, **HIGH}, paths=("given",))
    assert e.value.limit_margin == {"d_pre_ps": 1.04}


@pytest.mark.parametrize("v, want", [(0, 1), (9, 6), (3, 3)])
def test_snap_clamps_a_finger_count_on_each_side(v, want):
    assert search.snap("inv_nf", v) == want


# ------------------------------------------------ a floor plan the descent cannot reach, found by the floor-plan pass

PLAN_FREE = {"stack_w": (0.30, 0.60), "invp_w": (0.30, 0.60), "inv_nf": (1, 3)}
INV_DELAY = {1: 1.2, 2: 1.0, 3: 0.8}       # fewer inverter fingers: slower, and 3 sites fewer a finger
PLAN_STARTS = {"smallest, 1 finger": {"stack_w": 0.30, "invp_w": 0.30, "inv_nf": 1},
               "smallest, 3 fingers": {"stack_w": 0.30, "invp_w": 0.30, "inv_nf": 3},
               "largest, 3 fingers": {"stack_w": 0.60, "invp_w": 0.60, "inv_nf": 3}}


class PlanLandscape(Landscape):
    """The landscape with the inverter's finger count free: each finger drives more and costs 3 sites. The
    cheapest point that meets the targets has 1 finger and the widest devices; a descent on 2 or 3 fingers
    stops there (one finger fewer at its widths misses the targets)."""
    def __init__(self):
        super().__init__("stack_w")

    def verdict(self, s, point: dict, tg: targets.Targets, full: bool) -> evaluate.Verdict:
        v = super().verdict(s, point, tg, full)
        p = {k: point[k] for k in search.GRID}
        v.sites = _sites(p) + 3 * (p["inv_nf"] - 1)
        for f in v.figures.values():
            for c in f.values():
                c["d_clk_ps"] = c["d_data_ps"] = round(c["d_clk_ps"] * INV_DELAY[p["inv_nf"]], 2)
                c["e_eval_fj"] = round(c["e_eval_fj"] + 10 * p["invp_w"] * (p["inv_nf"] - 1), 3)
        return self.judged(v, tg, full)


def _plan_answer() -> tuple:
    """Every point of the grid with the finger count free, listed: the cheapest that meets the targets."""
    grid, land, s = narrow(AND2, PLAN_FREE), PlanLandscape(), spec.by_name("dom_and2_1")
    vals = lambda k: [round(grid[k][0] + n * grid[k][2], 3) for n in range(round((grid[k][1] - grid[k][0]) / grid[k][2]) + 1)]
    ok = []
    for a, b, n in itertools.product(vals("stack_w"), vals("invp_w"), vals("inv_nf")):
        p = {**AND2, "stack_w": a, "invp_w": b, "inv_nf": int(n)}
        v = land.verdict(s, p, TARGET, True)
        if v.accepted:
            ok.append((search.score(v, p), p))
    return min(ok)


# each start alone: the local descent's end (its floor plan, its sites), before the floor-plan pass
LOCAL_ENDS = {"smallest, 1 finger": (2, 15), "smallest, 3 fingers": (3, 16), "largest, 3 fingers": (1, 14)}


@pytest.mark.parametrize("start", PLAN_STARTS)
def test_the_floor_plan_pass_reaches_the_listed_answer_from_each_start_alone(start):
    """From each start alone the local descent stops on a floor plan of its own (2, 3 or 1 fingers); the
    floor-plan pass then searches every floor plan of no more sites and ends on the listed answer, the same from
    every start."""
    loop = search.Loop(spec.by_name("dom_and2_1"), TARGET, jobs=1, log=lambda *a: None, grid=narrow(AND2, PLAN_FREE),
                       replay=PlanLandscape())
    res = loop.run({**AND2, **PLAN_STARTS[start]}, paths=("given",))
    (sites, *_), want = _plan_answer()
    assert res.accepted == want and res.sites == sites == 14 and want["inv_nf"] == 1
    local = next(t for t in res.log if t["step"] == "floor plans")
    assert (local["point"]["inv_nf"], local["sites"]) == LOCAL_ENDS[start]
    searched = [t["move"] for t in res.log if t["step"] == "floor plan"]
    # a floor plan is searched only while its start can be drawn in no more sites than the best point so far
    assert ("1/1/1" in searched) == (local["point"]["inv_nf"] != 1)
    assert "3/1/1" not in searched


@pytest.mark.parametrize("pex_factor, want", [(0.99, 1.0), (1.04, round(1.04 / search.NEIGHBOUR_SLACK, 4))])
def test_the_polish_margin_is_the_extraction_ratio_less_the_slack_and_never_below_one(pex_factor, want):
    """An accepted point's own margins: its extracted/schematic ratio less NEIGHBOUR_SLACK, the larger of that
    and 1, for an extraction faster than the schematic (the floor wins) and one slower (the ratio wins)."""
    tg = targets.Targets(TARGET.d_clk_ps, TARGET.d_data_ps, d_pre_ps={"typ": 51.0, "slow": 51.0})
    v = evaluate.Verdict("dom_and2_1", dict(AND2), "made-up", sites=9)
    v.figures["sch"], v.figures["pex"] = _figures(AND2, "stack_w", 1.0), _figures(AND2, "stack_w", pex_factor)
    margin, limits = _loop("stack_w", target=tg).own_margins(v)
    assert margin == pytest.approx(want, abs=2e-4) and limits == {"d_pre_ps": pytest.approx(want, abs=2e-4)}


class TwoPlanLandscape(Landscape):
    """Two floor plans (1 or 2 inverter fingers) whose layouts extract differently: 1 finger is slower on the
    schematic (x1.15) but extracts 2 % slower than it, 2 fingers are faster (x1.0) and cost 3 sites more but
    extract 50 % slower, so no 2-finger point meets the targets after extraction."""
    INV, PEX, EXTRA = {1: 1.15, 2: 1.0}, {1: 1.02, 2: 1.5}, {1: 0, 2: 3}

    def __init__(self):
        super().__init__("stack_w")

    def verdict(self, s, point: dict, tg: targets.Targets, full: bool) -> evaluate.Verdict:
        p = {k: point[k] for k in search.GRID}
        nf = p["inv_nf"]
        v = evaluate.Verdict(s.name, dict(point), "made-up", sites=_sites(p) + self.EXTRA[nf])
        v.figures["sch"] = _figures(p, "stack_w", self.INV[nf])
        if full:
            v.figures["pex"] = _figures(p, "stack_w", self.INV[nf] * self.PEX[nf])
        return self.judged(v, tg, full)


TWO_PLANS = {"stack_w": (0.30, 0.60), "invp_w": (0.30, 0.60), "inv_nf": (1, 2)}


@pytest.mark.parametrize("start", [{"stack_w": 0.30, "invp_w": 0.30, "inv_nf": 1},
                                   {"stack_w": 0.60, "invp_w": 0.60, "inv_nf": 2}], ids=["smallest", "largest"])
def test_a_path_ended_infeasible_searches_again_the_floor_plan_that_extracts_faster(start):
    """The path's margin is the largest ratio any rejection measured: 1 finger's rejection (2 %) and then
    2 fingers' (50 %) leave no point passing the screen, and the path ends infeasible. The 1-finger plan, searched
    alone at its own margin, gives the listed answer (the cheapest point of either plan that meets the targets
    after extraction)."""
    loop = search.Loop(spec.by_name("dom_and2_1"), TARGET, jobs=1, log=lambda *a: None,
                       grid=narrow(AND2, TWO_PLANS), replay=TwoPlanLandscape())
    res = loop.run({**AND2, **start}, paths=("given",))
    land, grid, s = TwoPlanLandscape(), narrow(AND2, TWO_PLANS), spec.by_name("dom_and2_1")
    vals = lambda k: [round(grid[k][0] + n * grid[k][2], 3) for n in range(round((grid[k][1] - grid[k][0]) / grid[k][2]) + 1)]
    ok = [(search.score(v, p), p) for a, b, n in itertools.product(vals("stack_w"), vals("invp_w"), vals("inv_nf"))
          for p in [{**AND2, "stack_w": a, "invp_w": b, "inv_nf": int(n)}] for v in [land.verdict(s, p, TARGET, True)]
          if v.accepted]
    assert res.accepted == min(ok)[1] and res.accepted["inv_nf"] == 1
    confirms = [(t["step"], t["point"]["inv_nf"], t["verdict"]) for t in res.log if "confirm" in t["step"]]
    # the path rejected both plans' points, then the retry of the 1-finger plan was accepted
    assert {c[1] for c in confirms if c[0] == "confirm"} == {1, 2} and all(c[2] == "pex" for c in confirms if c[0] == "confirm")
    assert [c for c in confirms if c[0] == "plan confirm"][-1] == ("plan confirm", 1, "accepted")

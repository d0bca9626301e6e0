"""Characterisation for the Liberty view: NLDM delay and transition tables, internal energy, pin capacitance
and leakage of every cell, from our own ngspice runs on its Magic extraction.

Tables span the kit's own index range (its 7x7 template runs 0.0186-2.5074 ns and 0.001-0.3 pF); we take five
points of each, the ends, the bench's point and two between, so the bench point lies on the grid.

Arcs of a domino cell (the related pin's transition is the table's first index; the others switch at the
bench slew):
  CLK -> Z rise (evaluate) with the inputs of a minimal evaluating pattern ready (the slowest pattern at each
  point), CLK -> Z fall (precharge) in the same run, and <pin> -> Z rise for each input arriving while CLK is
  high, the other inputs at a sensitizing pattern. Z never falls on a data input (it falls only in precharge).
The buffer: A -> Z rise and fall.

One ngspice session per cell and corner (the sessions side by side, one per core). Inside it one circuit holds
one instance per scenario and runs once per table point (add_char): its own stop time (the point's load settles)
and its own step bound (step_ps), the circuit and its models parsed once. Energies (pJ = V x pC): internal = supply charge x VDD over the phase, less the load's C x VDD^2
on the phase that charges Z.
"""
from __future__ import annotations

import functools
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD, log
from ..corners import LIBRARY_CORNERS
from ..spec import CellSpec
from ..cell import layout
from ..sim import bench, figures
from ..sim.bench import SLEW_HI, SLEW_LO, Deck, Dut, Probe, pwl

SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)        # ns, 20-80 %
LOADS = (0.001, 0.0234, 0.0648, 0.18, 0.3)             # pF
T0 = 0.1                                               # ns: first edge
KEYS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def settle_ns(load_pf: float) -> float:
    """Time left for Z to settle after an edge: generous at the largest load and the slow corner."""
    return 1.5 + 15.0 * load_pf


# The time step bound (ps) of table point (slew i, load j), STEP_PS[i][j]: a transient's points are at most this
# far apart, so the bound sets how finely an edge is sampled where a measurement interpolates it (ngspice's own
# error control let a 20 ps bound misplace 20-35 ps edges by 15-30 %). Each bound is the smaller of the slew's,
# (5, 8, 12, 25, 50) ps, which keeps the edges inside the cell (X follows CLK) and so the energies, and a tenth
# of the fastest Z edge (20-80 %) measured at that point at a 1 ps step on dom_ao21_1 (typ, slow), dom_and2_2
# and dom_clkbuf_1 (typ), the strongest outputs; never below 5 ps, the bound every point had before. The
# precision this gives against a 1 ps step is PRECISION below, held by tests/views/test_libchar.py.
STEP_PS = ((5, 5, 5, 5, 5),
           (5, 5, 7, 8, 8),
           (5, 5, 8, 12, 12),
           (5, 9, 12, 18, 25),
           (6, 12, 16, 21, 28))
# the stated precision of a table entry against the same point at a 1 ps step: delays and transitions within the
# larger of PRECISION_PS and PRECISION_REL, energies within the larger of PRECISION_PJ and PRECISION_REL (an
# internal energy left after the load's C x VDD^2 is taken off can be near zero: 0.063 fJ on dom_or4_2 at slow)
PRECISION_PS = 1.5
PRECISION_PJ = 1e-4
PRECISION_REL = 0.015


def step_ps(i: int, j: int) -> float:
    return float(STEP_PS[i][j])


def _alter_pwl(source: str, wave: str) -> str:
    """An ngspice `alter` of a PWL source's points (bench.pwl's text)."""
    return f"alter @{source}[pwl] = [ {wave[4:-1]} ]"


def add_char(deck: Deck, d: Dut, ramp: float | None = None, load: float | None = None, step=None,
             points: list[tuple[int, int]] | None = None) -> list[Probe]:
    """The Liberty runs of one DUT (its scenario writer: bench.Dut.scenarios): one circuit holding one instance
    per scenario (each minimal evaluating pattern on CLK, each data pin; the buffer's A), run once per table
    point: between the transients, `alter` gives every instance the point's load and its ramps their slew, and
    each transient has the point's own stop time and step bound. The circuit is parsed and its models loaded
    once. The session's ramp and load are not used. step: (i, j) -> ps, step_ps unless given; points: the table
    points to run, every one unless given (a fine-step reference runs a few)."""
    step_of = step or step_ps
    vdd, half = deck.c.vdd, deck.c.vdd / 2
    lo, hi = SLEW_LO * vdd, SLEW_HI * vdd
    rb = bench.ramp_for_slew()
    own = lambda sc, q: (f"{d.cell}/{d.view}", sc, q)
    t_clk, t_data = T0 + rb + 0.2, T0 + rb + 0.3

    def waves(kind, key, r, st):
        """The instance's sources at ramp r and settle st: (pin -> PWL text)."""
        if kind == "buffer":
            return {"A": pwl([(T0, 1), (T0 + r + st, 0)], vdd, r)}
        if kind == "clk":
            out = {"CLK": pwl([(t_clk, 1), (t_clk + r + st, 0)], vdd, r)}
            out.update({p: pwl([(T0, 1)] if key[p] else [], vdd, rb) for p in d.inputs})
            return out
        v = bench.sensitizing(d.inputs, d.function, key)
        out = {"CLK": pwl([(T0, 1)], vdd, rb)}
        out.update({p: pwl([(t_data, 1)], vdd, r) if p == key else pwl([(T0, 1)] if v[p] else [], vdd, rb)
                    for p in d.inputs})
        return out

    kinds = ([("buffer", None)] if d.buffer else
             [("clk", v) for v in bench.minimal_true(d.inputs, d.function)] + [("data", p) for p in d.inputs])
    points = points or [(i, j) for i in range(len(SLEWS)) for j in range(len(LOADS))]
    probes, insts = [], []
    for n, (i, j) in enumerate(points):
        r, c, st = bench.ramp_for_slew(SLEWS[i]), LOADS[j], settle_ns(LOADS[j])
        step = step_of(i, j)
        # the stop rounded up to 10 ps, plus 5 ps: stops on the step's grid (dom_clkbuf_1's (3, 0) at 7.34 ns and
        # 10 ps) or half a step off it (dom_and2_2 at a 1 ps step) made ngspice end a run on a step of 0 or 1e-24 s
        # ("Timestep too small" at the stop time, after every measurement)
        stop = (math.ceil(round(((T0 if d.buffer else t_clk) + 2 * (r + st)) * 100, 6)) * 10 + 5) / 1000
        if n == 0:
            # the circuit and its instances, at the first point. The session runs a transient of every circuit
            # before its measurements: here a stub of one step; each point runs its own below.
            deck.circuit("char", bench.MAX_STEP_PS / 1000)
            for kind, key in kinds:
                w = waves(kind, key, r, st)
                insts.append((kind, key, w, *bench.instance(deck, d, w, c)))
        for kind, key, now, t, nets in insts:      # the point's load and ramps
            if n:
                deck.meas.append(f"alter C{t}l = {c}p")
            for p, w in waves(kind, key, r, st).items():
                if w != now[p]:
                    deck.meas.append(_alter_pwl(f"V{t}{p.lower()}", w))
                    now[p] = w
        deck.meas.append(f"tran {step / 1000:.6g}n {stop:.6g}n 0 {step:.6g}p")
        for kind, key, _, t, nets in insts:
            z = f"v({nets['Z']})"
            if kind == "buffer":
                t1 = T0 + r + st
                sc, a = f"A@{i},{j}", f"v({nets['A']})"
                probes.append(Probe(d, sc, {
                    **bench.edges(deck, lambda q: own(sc, q), a, z, KEYS, ("A->Z rise", "Z rise", "A->Z fall", "Z fall")),
                    "e_rise": deck.m(own(sc, "supply charge, rise"), f"integ i(V{t}dd) from={T0}n to={t1}n"),
                    "e_fall": deck.m(own(sc, "supply charge, fall"), f"integ i(V{t}dd) from={t1}n to={t1 + r + st}n"),
                }))
            elif kind == "clk":
                t_pre = t_clk + r + st
                sc, k = f"CLK:{bench.bits(d.inputs, key)}@{i},{j}", f"v({nets['CLK']})"
                probes.append(Probe(d, sc, {
                    **bench.edges(deck, lambda q: own(sc, q), k, z, KEYS, ("CLK->Z rise", "Z rise", "CLK->Z fall", "Z fall")),
                    "e_rise": deck.m(own(sc, "supply charge, evaluate"), f"integ i(V{t}dd) from={t_clk}n to={t_pre}n"),
                    "e_fall": deck.m(own(sc, "supply charge, precharge"), f"integ i(V{t}dd) from={t_pre}n to={t_pre + r + st}n"),
                }))
            else:
                sc, a = f"{key}@{i},{j}", f"v({nets[key]})"
                probes.append(Probe(d, sc, {
                    "cell_rise": deck.m(own(sc, f"{key}->Z rise"), f"trig {a} val={half} rise=1 targ {z} val={half} rise=1"),
                    "rise_transition": deck.m(own(sc, "Z rise"), f"trig {z} val={lo} rise=1 targ {z} val={hi} rise=1"),
                    "e_rise": deck.m(own(sc, "supply charge"), f"integ i(V{t}dd) from={t_data}n to={t_data + r + st}n"),
                }))
    deck.circ = "short"
    return probes


@dataclass
class Arc:
    related: str
    tables: dict[str, list[list[float]]]     # cell_rise, rise_transition, [cell_fall, fall_transition] (ns)
    power: dict[str, list[list[float]]]      # rise_power, [fall_power] (pJ)


@dataclass
class CellChar:
    cell: str
    corner: str
    vdd: float
    arcs: list[Arc]
    caps: dict[str, float]                   # pF
    leak_pw: dict[str, float]                # 'CLK' (evaluate), '!CLK' (precharge), or '' for the buffer
    seconds: float = 0.0
    extra: dict = field(default_factory=dict)


def _grid(fn, have=None) -> list[list[float | None]]:
    """The table of fn(i, j); None at a point not run (`have`: the points run, all when not given)."""
    return [[fn(i, j) if have is None or (i, j) in have else None for j in range(len(LOADS))]
            for i in range(len(SLEWS))]


def collect(ses: bench.Session, d: Dut, bench_fig) -> CellChar:
    vdd = ses.corner.vdd
    probes = [p for p in ses.probes if p.dut.subckt == d.subckt and "@" in p.scenario]
    by = {}
    for p in probes:
        pin = p.scenario.split("@")[0].split(":")[0]
        i, j = (int(x) for x in p.scenario.split("@")[1].split(","))
        by.setdefault(pin, {}).setdefault((i, j), []).append(p)
    arcs = []
    for pin in ([d.clock] if d.clock else []) + list(d.inputs):      # the clock's arc first, then the data's
        pts = by[pin]
        # the slowest pattern at each point (several minimal evaluating patterns on CLK)
        worst = {ij: max(ps, key=lambda p: ses.get(p, "cell_rise")) for ij, ps in pts.items()}
        val = lambda key, scale=1e9: _grid(lambda i, j: round(ses.get(worst[(i, j)], key) * scale, 6), worst)
        tables = {"cell_rise": val("cell_rise"), "rise_transition": val("rise_transition")}
        load_e = lambda i, j: LOADS[j] * vdd * vdd
        power = {"rise_power": _grid(lambda i, j: round(-ses.get(worst[(i, j)], "e_rise") * vdd * 1e12 - load_e(i, j), 6),
                                     worst)}
        if "cell_fall" in next(iter(worst.values())).names:
            tables.update(cell_fall=val("cell_fall"), fall_transition=val("fall_transition"))
            power["fall_power"] = _grid(lambda i, j: round(-ses.get(worst[(i, j)], "e_fall") * vdd * 1e12, 6), worst)
        arcs.append(Arc(pin, tables, power))
    if d.buffer:
        caps = {"A": round(bench_fig.cap_ff * 1e-3, 6)}
        leak = {"": round(bench_fig.leak_nw * 1e3, 3)}
    else:
        caps = {p: round(v * 1e-3, 6) for p, v in bench_fig.cap_ff.items()}
        leak = {"!CLK": round(bench_fig.leak_pre_nw * 1e3, 3), "CLK": round(bench_fig.leak_eval_nw * 1e3, 3)}
    return CellChar(d.cell, ses.corner.name, vdd, arcs, caps, leak, ses.seconds)


def characterise(s: CellSpec, gds: Path, corner: str, work: Path, step=None, points=None) -> CellChar:
    """One cell at one corner: the Liberty runs and the bench (pin capacitance, leakage) in one session.
    Everything of this worker (its extraction and its session) lands in work/<corner>: the typ and the slow
    worker of one cell run side by side and must not share a folder. step, points: as add_char's (a reference
    at a finer step on a few points; the tables hold None elsewhere)."""
    work = Path(work) / corner
    pex = figures.domino_duts(s, gds, work / "pex", views_wanted=("pex",))[0]
    scenarios = functools.partial(add_char, step=step, points=points)
    char = Dut(**{**pex.__dict__, "mode": "char", "subckt": pex.subckt, "scenarios": scenarios})
    ses = bench.run_session([pex, char], corner, work)
    fig = figures.buffer_figures(ses, pex.subckt) if s.is_buffer else figures.domino_figures(ses, pex.subckt)
    return collect(ses, char, fig)


def precision_problems(ref: CellChar, got: CellChar) -> list[str]:
    """Where `got` is off `ref` (the same cell and corner at a finer step) by more than the stated precision:
    delays and transitions by more than the larger of PRECISION_PS and PRECISION_REL, energies by more than the
    larger of PRECISION_PJ and PRECISION_REL. Compared at the points `ref` holds; a point `ref` holds and `got` lacks is a problem."""
    out = []
    for ra in ref.arcs:
        ga = next((a for a in got.arcs if a.related == ra.related), None)
        if ga is None:
            out.append(f"{ref.cell} {ra.related}: no arc")
            continue
        for kind, timing in ((ra.tables, True), (ra.power, False)):
            for key, grid in kind.items():
                other = (ga.tables if timing else ga.power).get(key)
                for i, row in enumerate(grid):
                    for j, v in enumerate(row):
                        w = other[i][j] if other else None
                        if v is None:
                            continue
                        if w is None:
                            out.append(f"{ref.cell} {ra.related} {key} ({i},{j}): not characterised")
                            continue
                        limit = max(PRECISION_PS / 1000 if timing else PRECISION_PJ, PRECISION_REL * abs(v))
                        if abs(w - v) > limit:
                            out.append(f"{ref.cell} {ra.related} {key} ({i},{j}): {w:.6g} against {v:.6g} at the "
                                       f"finer step, off by more than {limit:.3g}")
    return out


def characterise_all(specs: list[CellSpec], corners=LIBRARY_CORNERS, jobs: int = 8,
                     work: Path | None = None, gds_by_cell: dict | None = None) -> dict[str, dict[str, CellChar]]:
    """{corner: {cell: CellChar}}, every (cell, corner) its own session, `jobs` side by side."""
    work = Path(work or BUILD / "char")
    gds_by_cell = gds_by_cell or {s.name: BUILD / s.name / f"{s.name}.gds" for s in specs}
    todo = [(s, c) for c in corners for s in specs]

    def one(t):
        s, c = t
        ch = characterise(s, gds_by_cell[s.name], c, work / s.name)
        log(f"char {c:4s} {s.name:14s} {ch.seconds:6.1f} s")
        return ch
    out: dict[str, dict[str, CellChar]] = {c: {} for c in corners}
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        for ch in pool.map(one, todo):
            out[ch.corner][ch.cell] = ch
    return out

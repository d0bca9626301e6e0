"""Characterisation for the Liberty view: NLDM delay and transition tables, internal energy, pin capacitance
and leakage of every cell, from our own ngspice runs on its Magic extraction.

Tables span the kit's own index range (its 7x7 template runs 0.0186-2.5074 ns and 0.001-0.3 pF); we take five
points of each, the ends, the bench's point and two between, so the bench point lies on the grid.

Arcs of a domino cell (the related pin's transition is the table's first index; the others switch at the
bench slew):
  CLK -> Z rise (evaluate) with the inputs of an evaluating pattern ready, CLK -> Z fall (precharge) of an
  evaluating pattern from its settled evaluated state, each run for every evaluating pattern that can occur
  (spec `exclusive`), and <pin> -> Z rise for each input arriving while CLK is high, run for every pattern of
  the other inputs under which it alone switches Z. Every entry (delay, transition, energy) at every table
  point is its own worst over the arc's patterns: the slowest, or the largest energy. Z never falls on a data
  input (it falls only in precharge).
The buffer: A -> Z rise and fall.

One ngspice session per cell and corner (the sessions side by side, one per core); inside it one edge per run,
each circuit run once per table point with its own stop time and step bound (add_char). Energies (pJ = V x pC):
on a rise of Z the internal charge (the supply's less the load's) x VDD, on a fall the supply's charge x VDD.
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
# settle_ns (ns, ns/pF): after a rising edge 4.8 ns at 0.3 pF, after a falling one 6.0 (the time every edge had
# before). The slowest Z crossing measured past the input's ramp, with the Liberty of the previous release: 80 %
# after 4.11 ns on a rise (dom_ao22_2, CLK, slow, 0.3 pF), 20 % after 5.37 ns on a fall (dom_ao22_1 precharge).
SETTLE_RISE = (1.2, 12.0)
SETTLE_FALL = (1.5, 15.0)


def settle_ns(load_pf: float, rising: bool) -> float:
    """Time left after an edge of Z for Z to cross 80 % (20 %) and the cell's inner currents to die, with a margin
    at the heaviest load, the weakest output and the slow corner. Z's own tail beyond it no longer matters: the
    internal charge of a rise is measured with the load's taken off as it flows (add_char)."""
    a, b = SETTLE_RISE if rising else SETTLE_FALL
    return a + b * load_pf


# The time step bound (ps) of table point (slew i, load j), STEP_PS[i][j]: a transient's points are at most this
# far apart, so the bound sets how finely an edge is sampled where a measurement interpolates it (ngspice's own
# error control let a 20 ps bound misplace 20-35 ps edges by 15-30 %). Started from the smaller of a bound per
# slew, (5, 8, 12, 25, 50) ps, which keeps the edges inside the cell (X follows CLK) and so the energies, and a
# tenth of the fastest Z edge (20-80 %) measured at that point at a 1 ps step on dom_ao21_1 (typ, slow),
# dom_and2_2 and dom_clkbuf_1 (typ), the strongest outputs; then made coarser where full tables of those four
# still held the precision against their 1 ps runs. The precision is PRECISION below, held on dom_and2_1 by
# tests/views/test_libchar.py.
STEP_PS = ((5, 7, 7, 12, 16),
           (5, 8, 8, 12, 12),
           (7, 7, 10, 14, 18),
           (10, 10, 12, 18, 25),
           (10, 12, 16, 21, 28))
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


def _edge(deck: Deck, owner, trig: str, z: str, rise: bool, labels: tuple[str, str]) -> tuple[str, str]:
    """Z's edge after trig's (both rising or both falling): the delay (50 % to 50 %) and Z's 20-80 % transition."""
    vdd = deck.c.vdd
    half, lo, hi = vdd / 2, SLEW_LO * vdd, SLEW_HI * vdd
    e, a, b = ("rise", lo, hi) if rise else ("fall", hi, lo)
    return (deck.m(owner(labels[0]), f"trig {trig} val={half} {e}=1 targ {z} val={half} {e}=1"),
            deck.m(owner(labels[1]), f"trig {z} val={a} {e}=1 targ {z} val={b} {e}=1"))


def add_char(deck: Deck, d: Dut, ramp: float | None = None, load: float | None = None, step=None,
             points: list[tuple[int, int]] | None = None) -> list[Probe]:
    """The Liberty runs of one DUT (its scenario writer: bench.Dut.scenarios), one edge per run, in three circuits:
    evaluate (an instance per minimal evaluating pattern, CLK rising from the precharged state), precharge (the
    same patterns, CLK falling from the evaluated state, which the operating point at t = 0 holds settled) and the
    data pins (an instance per pin, rising while CLK is high); the buffer's A rising and falling in one. Each
    circuit runs once per table point: between the transients, `alter` gives every instance the point's load and
    its ramp the point's slew, and each transient has the point's own stop time and step bound; a circuit is
    parsed and its models loaded once. Each load hangs behind an ammeter: on Z's rise the internal charge is the
    supply's less the load's, integrated together, so a window that ends before Z's tail has settled cuts both
    alike; on Z's fall the load discharges to ground and the supply's charge is all internal. The session's ramp
    and load are not used. step: (i, j) -> ps, step_ps unless given; points: the table points to run, every one
    unless given (a fine-step reference runs a few)."""
    step_of = step or step_ps
    vdd = deck.c.vdd
    rb = bench.ramp_for_slew()
    own = lambda sc: (lambda q: (f"{d.cell}/{d.view}", sc, q))
    t_clk, t_data = T0 + rb + 0.2, T0 + rb + 0.3
    high = f"PWL(0n {vdd:.4f})"                             # high from t = 0

    def waves(kind, key, r, st):
        """The instance's sources at ramp r and settle st: (pin -> PWL text)."""
        if kind == "buffer":
            return {"A": pwl([(T0, 1), (T0 + r + st, 0)], vdd, r)}
        if kind == "eval":
            return {"CLK": pwl([(t_clk, 1)], vdd, r), **{p: pwl([(T0, 1)] if key[p] else [], vdd, rb) for p in d.inputs}}
        if kind == "pre":
            return {"CLK": f"PWL(0n {vdd:.4f} {T0:.4f}n {vdd:.4f} {T0 + r:.4f}n 0.0000)",
                    **{p: high if key[p] else pwl([], vdd, rb) for p in d.inputs}}
        pin, v = key
        return {"CLK": pwl([(T0, 1)], vdd, rb),
                **{p: pwl([(t_data, 1)], vdd, r) if p == pin else pwl([(T0, 1)] if v[p] else [], vdd, rb)
                   for p in d.inputs}}

    def stop_ns(kind, r, st):
        """The run's end: its last edge plus its settling, rounded up to 10 ps plus 5 ps: stops on the step's grid
        (dom_clkbuf_1's (3, 0) at 7.34 ns and 10 ps) or half a step off it (dom_and2_2 at 1 ps) made ngspice end
        a run on a step of 0 or 1e-24 s ("Timestep too small" at the stop time, after every measurement)."""
        end = {"buffer": T0 + 2 * (r + st), "eval": t_clk + r + st, "pre": T0 + r + st, "data": t_data + r + st}[kind]
        return (math.ceil(round(end * 100, 6)) * 10 + 5) / 1000

    patterns = [] if d.buffer else bench.evaluating(d.inputs, d.function, d.exclusive)
    switching = [] if d.buffer else [(p, v) for p in d.inputs
                                     for v in bench.sensitizing_all(d.inputs, d.function, p, d.exclusive)]
    groups = ([("buffer", [("buffer", None)])] if d.buffer else
              [("eval", [("eval", v) for v in patterns]), ("pre", [("pre", v) for v in patterns]),
               ("data", [("data", k) for k in switching])])
    points = points or [(i, j) for i in range(len(SLEWS)) for j in range(len(LOADS))]
    names: dict[str, dict] = {}               # scenario -> its measurement names (a pattern's from two circuits)
    for group, kinds in groups:
        insts = []
        for n, (i, j) in enumerate(points):
            # a rise settles sooner than a precharge; the buffer's one run holds both edges
            r, c, st = bench.ramp_for_slew(SLEWS[i]), LOADS[j], settle_ns(LOADS[j], group in ("eval", "data"))
            if n == 0:
                # the circuit and its instances, at the first point. The session runs a transient of every
                # circuit before its measurements: here a stub of one step; each point runs its own below.
                deck.circuit(f"char_{group}", bench.MAX_STEP_PS / 1000)
                for kind, key in kinds:
                    w = waves(kind, key, r, st)
                    t, nets = bench.instance(deck, d, w, c)
                    cap = deck.lines.pop()          # the load, behind an ammeter
                    z = nets["Z"]
                    deck.lines.extend([f"V{t}ld {z} {z}_ld 0", cap.replace(f" {z} ", f" {z}_ld ", 1)])
                    insts.append((kind, key, w, t, nets))
            for kind, key, now, t, nets in insts:      # the point's load and ramps
                if n:
                    deck.meas.append(f"alter C{t}l = {c}p")
                for p, w in waves(kind, key, r, st).items():
                    if w != now[p]:
                        deck.meas.append(_alter_pwl(f"V{t}{p.lower()}", w))
                        now[p] = w
            step = step_of(i, j)
            deck.meas.append(f"tran {step / 1000:.6g}n {stop_ns(group, r, st):.6g}n 0 {step:.6g}p")
            for kind, key, _, t, nets in insts:
                z = f"v({nets['Z']})"
                deck.meas.append(f"let qi_{t} = i(V{t}dd) + i(V{t}ld)")     # the internal current
                if kind == "buffer":
                    sc, a, t1 = f"A@{i},{j}", f"v({nets['A']})", T0 + r + st
                    m = names.setdefault(sc, {})
                    m["cell_rise"], m["rise_transition"] = _edge(deck, own(sc), a, z, True, ("A->Z rise", "Z rise"))
                    m["cell_fall"], m["fall_transition"] = _edge(deck, own(sc), a, z, False, ("A->Z fall", "Z fall"))
                    m["e_rise"] = deck.m(own(sc)("internal charge, rise"), f"integ qi_{t} from={T0}n to={t1}n")
                    m["e_fall"] = deck.m(own(sc)("supply charge, fall"), f"integ i(V{t}dd) from={t1}n to={t1 + r + st}n")
                elif kind == "eval":
                    sc, k = f"CLK:{bench.bits(d.inputs, key)}@{i},{j}", f"v({nets['CLK']})"
                    m = names.setdefault(sc, {})
                    m["cell_rise"], m["rise_transition"] = _edge(deck, own(sc), k, z, True, ("CLK->Z rise", "Z rise"))
                    m["e_rise"] = deck.m(own(sc)("internal charge, evaluate"), f"integ qi_{t} from={t_clk}n to={t_clk + r + st}n")
                elif kind == "pre":
                    sc, k = f"CLK:{bench.bits(d.inputs, key)}@{i},{j}", f"v({nets['CLK']})"
                    m = names.setdefault(sc, {})
                    m["cell_fall"], m["fall_transition"] = _edge(deck, own(sc), k, z, False, ("CLK->Z fall", "Z fall"))
                    m["e_fall"] = deck.m(own(sc)("supply charge, precharge"), f"integ i(V{t}dd) from={T0}n to={T0 + r + st}n")
                else:
                    pin, v = key
                    sc, a = f"{pin}:{bench.bits(d.inputs, v)}@{i},{j}", f"v({nets[pin]})"
                    m = names.setdefault(sc, {})
                    m["cell_rise"], m["rise_transition"] = _edge(deck, own(sc), a, z, True, (f"{pin}->Z rise", "Z rise"))
                    m["e_rise"] = deck.m(own(sc)("internal charge"), f"integ qi_{t} from={t_data}n to={t_data + r + st}n")
    deck.circ = bench.EDGES
    return [Probe(d, sc, m) for sc, m in names.items()]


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
    patterns: dict = {}          # (pin, table key) -> {(i, j): the pattern holding that entry}
    for pin in ([d.clock] if d.clock else []) + list(d.inputs):      # the clock's arc first, then the data's
        pts = by[pin]

        def worst(key, scale):
            """The table of `key`: every entry its own worst over the arc's patterns at its point, the slowest
            delay and transition, the largest energy (they need not come from one pattern); which pattern holds
            each entry is kept in extra['pattern'][(pin, key)]."""
            held = {}

            def at(i, j):
                p = max(pts[(i, j)], key=lambda p: ses.get(p, key) * scale)
                held[(i, j)] = p.scenario.split("@")[0].partition(":")[2]
                return round(ses.get(p, key) * scale, 6)
            grid = _grid(at, pts)
            patterns[(pin, key)] = held
            return grid
        tables = {"cell_rise": worst("cell_rise", 1e9), "rise_transition": worst("rise_transition", 1e9)}
        power = {"rise_power": worst("e_rise", -vdd * 1e12)}
        if "cell_fall" in next(iter(pts.values()))[0].names:
            tables.update(cell_fall=worst("cell_fall", 1e9), fall_transition=worst("fall_transition", 1e9))
            power["fall_power"] = worst("e_fall", -vdd * 1e12)
        arcs.append(Arc(pin, tables, power))
    if d.buffer:
        caps = {"A": round(bench_fig.cap_ff * 1e-3, 6)}
        leak = {"": round(bench_fig.leak_nw * 1e3, 3)}
    else:
        caps = {p: round(v * 1e-3, 6) for p, v in bench_fig.cap_ff.items()}
        leak = {"!CLK": round(bench_fig.leak_pre_nw * 1e3, 3), "CLK": round(bench_fig.leak_eval_nw * 1e3, 3)}
    return CellChar(d.cell, ses.corner.name, vdd, arcs, caps, leak, ses.seconds, extra={"pattern": patterns})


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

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

One ngspice session per cell and corner (the sessions side by side, one per core); inside a session one
circuit per input transition, each with its own stop time, so fast edges are not simulated for as long as
the slowest. Energies (pJ = V x pC): internal = supply charge x VDD over the phase, less the load's C x VDD^2
on the phase that charges Z.
"""
from __future__ import annotations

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


def add_char(deck: Deck, d: Dut, ramp: float | None = None, load: float | None = None) -> list[Probe]:
    """The Liberty runs of one DUT (its scenario writer: bench.Dut.scenarios). Every table point has its own
    transition and load, so the session's ramp and load are not used."""
    vdd, half = deck.c.vdd, deck.c.vdd / 2
    lo, hi = SLEW_LO * vdd, SLEW_HI * vdd
    rb = bench.ramp_for_slew()
    own = lambda sc, q: (f"{d.cell}/{d.view}", sc, q)
    probes = []
    for i, s in enumerate(SLEWS):
        r = bench.ramp_for_slew(s)
        for j, c in enumerate(LOADS):
            st = settle_ns(c)
            if d.buffer:
                t1 = T0 + r + st
                deck.circuit(f"s{i}", t1 + r + st)
                t, n = bench.instance(deck, d, {"A": pwl([(T0, 1), (t1, 0)], vdd, r)}, c)
                a, z = f"v({n['A']})", f"v({n['Z']})"
                sc = f"A@{i},{j}"
                probes.append(Probe(d, sc, {
                    **bench.edges(deck, lambda q: own(sc, q), a, z, KEYS, ("A->Z rise", "Z rise", "A->Z fall", "Z fall")),
                    "e_rise": deck.m(own(sc, "supply charge, rise"), f"integ i(V{t}dd) from={T0}n to={t1}n"),
                    "e_fall": deck.m(own(sc, "supply charge, fall"), f"integ i(V{t}dd) from={t1}n to={t1 + r + st}n"),
                }))
                continue
            # CLK arcs: inputs of each minimal evaluating pattern ready, CLK rises, evaluates, falls
            t_clk = T0 + rb + 0.2
            t_pre = t_clk + r + st
            deck.circuit(f"s{i}", t_pre + r + st)
            for v in bench.minimal_true(d.inputs, d.function):
                sc = f"CLK:{bench.bits(d.inputs, v)}@{i},{j}"
                waves = {"CLK": pwl([(t_clk, 1), (t_pre, 0)], vdd, r)}
                for p in d.inputs:
                    waves[p] = pwl([(T0, 1)] if v[p] else [], vdd, rb)
                t, n = bench.instance(deck, d, waves, c)
                k, z = f"v({n['CLK']})", f"v({n['Z']})"
                probes.append(Probe(d, sc, {
                    **bench.edges(deck, lambda q: own(sc, q), k, z, KEYS, ("CLK->Z rise", "Z rise", "CLK->Z fall", "Z fall")),
                    "e_rise": deck.m(own(sc, "supply charge, evaluate"), f"integ i(V{t}dd) from={t_clk}n to={t_pre}n"),
                    "e_fall": deck.m(own(sc, "supply charge, precharge"), f"integ i(V{t}dd) from={t_pre}n to={t_pre + r + st}n"),
                }))
            # data arcs: CLK high first, the pin rises late
            t_data = T0 + rb + 0.3
            deck.circuit(f"s{i}", t_data + r + st)
            for pin in d.inputs:
                v = bench.sensitizing(d.inputs, d.function, pin)
                sc = f"{pin}@{i},{j}"
                waves = {"CLK": pwl([(T0, 1)], vdd, rb)}
                for p in d.inputs:
                    waves[p] = pwl([(t_data, 1)], vdd, r) if p == pin else pwl([(T0, 1)] if v[p] else [], vdd, rb)
                t, n = bench.instance(deck, d, waves, c)
                a, z = f"v({n[pin]})", f"v({n['Z']})"
                probes.append(Probe(d, sc, {
                    "cell_rise": deck.m(own(sc, f"{pin}->Z rise"), f"trig {a} val={half} rise=1 targ {z} val={half} rise=1"),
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


def _grid(fn) -> list[list[float]]:
    return [[fn(i, j) for j in range(len(LOADS))] for i in range(len(SLEWS))]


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
        val = lambda key, scale=1e9: _grid(lambda i, j: round(ses.get(worst[(i, j)], key) * scale, 6))
        tables = {"cell_rise": val("cell_rise"), "rise_transition": val("rise_transition")}
        load_e = lambda i, j: LOADS[j] * vdd * vdd
        power = {"rise_power": _grid(lambda i, j: round(-ses.get(worst[(i, j)], "e_rise") * vdd * 1e12 - load_e(i, j), 6))}
        if "cell_fall" in worst[(0, 0)].names:
            tables.update(cell_fall=val("cell_fall"), fall_transition=val("fall_transition"))
            power["fall_power"] = _grid(lambda i, j: round(-ses.get(worst[(i, j)], "e_fall") * vdd * 1e12, 6))
        arcs.append(Arc(pin, tables, power))
    if d.buffer:
        caps = {"A": round(bench_fig.cap_ff * 1e-3, 6)}
        leak = {"": round(bench_fig.leak_nw * 1e3, 3)}
    else:
        caps = {p: round(v * 1e-3, 6) for p, v in bench_fig.cap_ff.items()}
        leak = {"!CLK": round(bench_fig.leak_pre_nw * 1e3, 3), "CLK": round(bench_fig.leak_eval_nw * 1e3, 3)}
    return CellChar(d.cell, ses.corner.name, vdd, arcs, caps, leak, ses.seconds)


def characterise(s: CellSpec, gds: Path, corner: str, work: Path) -> CellChar:
    """One cell at one corner: the Liberty runs and the bench (pin capacitance, leakage) in one session.
    Everything of this worker (its extraction and its session) lands in work/<corner>: the typ and the slow
    worker of one cell run side by side and must not share a folder."""
    work = Path(work) / corner
    pex = figures.domino_duts(s, gds, work / "pex", views_wanted=("pex",))[0]
    char = Dut(**{**pex.__dict__, "mode": "char", "subckt": pex.subckt, "scenarios": add_char})
    ses = bench.run_session([pex, char], corner, work)
    fig = figures.buffer_figures(ses, pex.subckt) if s.is_buffer else figures.domino_figures(ses, pex.subckt)
    return collect(ses, char, fig)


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

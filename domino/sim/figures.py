"""Devices under test for the benches (our domino cells, the kit's static controls) and the figures
taken from a bench session: delays, transitions, energy, capacitance, leakage, droop against its limit."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, liberty
from ..spec import CellSpec
from ..cell import netlist
from . import bench, extract
from .bench import DROOP_LIMIT, Dut, Session

# Table points of the kit Liberty used for the controls: (input transition index, load index).
CONTROL_POINTS = [(1, 1), (3, 3), (0, 5)]
CONTROL_ARCS = {"sg13g2_and2_1": "A", "sg13g2_or4_1": "A", "sg13g2_a21o_1": "A1", "sg13g2_fa_1": "A",
                "sg13g2_mux2_1": "A0"}


def load_pf(spec: CellSpec) -> float:
    """The load on Z: drive x the bench load for a domino cell; the clock buffer's own stated load (its CLK
    pins), measured when it was sized (clockbuf.py), else its spec's first estimate."""
    if spec.is_buffer:
        b = spec.bench
        return float(b["load_pf"]) if "load_pf" in b else round(1e-3 * (b["fanout"] * 2.0 + b["wire_ff"]), 6)
    return bench.BENCH_LOAD_PF * spec.drive


def domino_duts(spec: CellSpec, gds: Path | None, work: Path, keeper_fault: bool = False,
                kpex: bool = False, mode: str = "bench", views_wanted=("sch", "pex", "kpex")) -> list[Dut]:
    """The schematic (from the spec) and, given a GDS, the Magic extraction of one cell (and, with
    kpex=True, the klayout-pex 2.5D extraction as a third view). mode='truth': the every-combination check.
    The clock buffer comes out as a buffer DUT (no clock, no dynamic node)."""
    duts = []
    sch = netlist.spice(spec)
    views = [("sch", sch, spec.name)]
    if gds is not None:
        ex = extract.extract(gds, spec.name, Path(work) / f"{spec.name}_pex")
        views.append(("pex", ex.spice.read_text(), spec.name))
    if gds is not None and kpex:
        cdl = Path(work) / f"{spec.name}_kpex" / f"{spec.name}.cdl"
        cdl.parent.mkdir(parents=True, exist_ok=True)
        cdl.write_text(netlist.cdl(spec))
        ex = extract.extract_kpex(gds, cdl, spec.name, cdl.parent)
        views.append(("kpex", ex.spice.read_text(), spec.name))
    for view, text, name in views:
        if view not in views_wanted:
            continue
        sub = f"{name}_{view}{'_nokeeper' if keeper_fault else ''}{'_truth' if mode == 'truth' else ''}"
        text = bench.rename_subckt(text, name, sub)
        if spec.is_buffer:
            duts.append(Dut(cell=spec.name, subckt=sub, netlist=text, ports=bench.subckt_ports(text, sub),
                            inputs=list(spec.inputs), output="Z", function=spec.function, view=view,
                            load_pf=load_pf(spec), mode=mode, buffer=True))
            continue
        body = _body(text, sub)
        x = bench.find_dynamic_node(body)
        if keeper_fault:
            text = bench.keeper_off(text, x)
        duts.append(Dut(cell=spec.name, subckt=sub, netlist=text, ports=bench.subckt_ports(text, sub),
                        inputs=list(spec.inputs), output="Z", function=spec.function, clock=spec.clock,
                        exclusive=list(spec.exclusive), xnode=x, view=view + ("+keeper-off" if keeper_fault else ""),
                        load_pf=load_pf(spec), mode=mode))
    return duts


def _body(text: str, name: str) -> str:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends", text, re.M | re.S | re.I)
    return m.group(0) if m else text


def kit_spice_text(cell: str) -> str:
    """The kit's schematic netlist of one cell, read in place."""
    text = (kit.stdcell_dir() / "spice" / "sg13g2_stdcell.spice").read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise KeyError(f"{cell} not in the kit's spice netlist")
    return m.group(0) + "\n"


def kit_control_duts(cell: str, corner: str, work: Path) -> list[Dut]:
    """The kit cell's schematic and a Magic extraction of the kit's own GDS (read in place)."""
    lib = liberty.kit_lib(corner)
    out, func = liberty.output_pin(lib, cell)
    f = liberty.function_to_python(func)
    pin = CONTROL_ARCS[cell]
    table = liberty.arc_tables(lib, cell, out, pin)["cell_rise"]
    ex = extract.extract(kit.stdcell_gds(), cell, Path(work) / f"{cell}_pex")
    duts = []
    for view, text in (("sch", kit_spice_text(cell)), ("pex", ex.spice.read_text())):
        sub = f"{cell}_{view}"
        text = bench.rename_subckt(text, cell, sub)
        duts.append(Dut(cell=cell, subckt=sub, netlist=text, ports=bench.subckt_ports(text, sub),
                        inputs=f.inputs, output=out, function=f, view=view,
                        arcs=[(pin, CONTROL_POINTS)], slews=table.index_1, loads=table.index_2))
    return duts


@dataclass
class DominoFigures:
    cell: str
    view: str
    corner: str
    vdd: float
    d_clk_ps: float
    clk_pattern: str
    d_data_ps: dict[str, float]
    d_pre_ps: float
    tr_z_ps: float
    tf_z_ps: float
    e_eval_fj: float
    e_noneval_fj: float
    cap_ff: dict[str, float]
    leak_pre_nw: float
    leak_eval_nw: float
    cs_x_min: float
    cs_x_end: float
    cs_z_max: float
    cs_pattern: str
    hold_x_min: float
    hold_x_end: float
    hold_z_max: float
    pre_pattern: str = ""          # the evaluating pattern of the slowest precharge (a report written before it: "")
    droop_problems: list[str] = field(default_factory=list)

    @property
    def droop_ok(self) -> bool:
        return not self.droop_problems

    @property
    def cs_droop_pct(self) -> float:
        return 100 * (self.vdd - self.cs_x_min) / self.vdd


def domino_figures(s: Session, subckt: str) -> DominoFigures:
    probes = [p for p in s.probes if p.dut.subckt == subckt]
    d = probes[0].dut
    vdd = s.corner.vdd
    g = s.get
    clk = [p for p in probes if p.scenario.startswith("clk_")]
    # every clock figure is its own worst over the evaluating patterns (the slowest evaluate, the slowest
    # precharge, the slowest edges, the largest energy and CLK charge need not come from one pattern)
    worst = max(clk, key=lambda p: g(p, "d_clk"))
    worst_pre = max(clk, key=lambda p: g(p, "d_pre"))
    data_probes = [p for p in probes if p.scenario.startswith("data_")]
    pins = list(dict.fromkeys(bench.scenario_pin(p.scenario) for p in data_probes))
    of_pin = lambda pin: [p for p in data_probes if bench.scenario_pin(p.scenario) == pin]
    # per pin, the latest arrival and the largest charge over its switching patterns
    data = {pin: max(g(p, "d_data") for p in of_pin(pin)) * 1e12 for pin in pins}
    cap = {pin: max(-g(p, "q_pin") for p in of_pin(pin)) / vdd * 1e15 for pin in pins}
    cap["CLK"] = max(-g(p, "q_clk") for p in clk) / vdd * 1e15
    non = next(p for p in probes if p.scenario == "noneval")
    energy = lambda p: (-g(p, "q_vdd") - g(p, "q_clk")) * vdd * 1e15
    cs = [p for p in probes if p.scenario.startswith("cs_")]
    cs_worst = min(cs, key=lambda p: g(p, "x_min"))
    hold = next(p for p in probes if p.scenario == "hold")
    fig = DominoFigures(
        cell=d.cell, view=d.view, corner=s.corner.name, vdd=vdd,
        d_clk_ps=g(worst, "d_clk") * 1e12, clk_pattern=worst.scenario[4:], d_data_ps=data,
        d_pre_ps=g(worst_pre, "d_pre") * 1e12, pre_pattern=worst_pre.scenario[4:],
        tr_z_ps=max(g(p, "tr_z") for p in clk) * 1e12, tf_z_ps=max(g(p, "tf_z") for p in clk) * 1e12,
        e_eval_fj=max(energy(p) for p in clk), e_noneval_fj=energy(non), cap_ff=cap,
        leak_pre_nw=-g(non, "i_pre") * vdd * 1e9, leak_eval_nw=-g(hold, "i_eval") * vdd * 1e9,
        cs_x_min=g(cs_worst, "x_min"), cs_x_end=g(cs_worst, "x_end"), cs_z_max=max(g(p, "z_max") for p in cs),
        cs_pattern=cs_worst.scenario[3:],
        hold_x_min=g(hold, "x_min"), hold_x_end=g(hold, "x_end"), hold_z_max=g(hold, "z_max"))
    fig.droop_problems = droop_problems(fig)
    return fig


def droop_checks(f: DominoFigures) -> list[tuple[float, str]]:
    """Each droop limit as (how far past it in V, > 0 = violated; the message if violated)."""
    L, v = DROOP_LIMIT, f.vdd
    out = []
    for what, xmin, xend, zmax in (("charge sharing", f.cs_x_min, f.cs_x_end, f.cs_z_max),
                                   ("hold", f.hold_x_min, f.hold_x_end, f.hold_z_max)):
        out.append((v * (1 - L.x_peak) - xmin,
                    f"{what}: X fell to {xmin:.3f} V, below {(1 - L.x_peak) * 100:.0f} % of VDD"))
        out.append((abs(xend - v) - v * L.x_hold,
                    f"{what}: X at {xend:.3f} V at the end of evaluate, not within {L.x_hold * 100:.0f} % of VDD"))
        out.append((zmax - v * L.z_glitch,
                    f"{what}: Z rose to {zmax:.3f} V, above {L.z_glitch * 100:.0f} % of VDD"))
    return out


def droop_problems(f: DominoFigures) -> list[str]:
    return [msg for excess, msg in droop_checks(f) if excess > 0]


# The stated precision of a domino cell's bench figures against the same session at a 1 ps step (bench.run_session's
# step_ps), each figure by the circuit that measures it. The edges circuit (bench.MAX_STEP_PS): delays, transitions,
# the evaluating cycle's energy and the pin capacitances within EDGE_PRECISION_REL (worst measured 0.53 %, dom_maj3_1
# sch Z rise transition at typ, on 7 cells at typ and slow). The levels and hold circuits (bench.LEVEL_STEP_PS): X
# and Z levels and extremes within LEVEL_PRECISION_V (worst 2.0 mV, dom_ao22_1's charge-sharing dip; the droop
# limits sit 120-180 mV from the rails), the non-evaluating cycle's energy within LEVEL_PRECISION_REL (worst
# 1.3 %, dom_and4_1 pex), the evaluate leakage (an average over 0.95 ns of the hold) within EDGE_PRECISION_REL;
# the precharge leakage is an operating point and the patterns are names: both equal.
EDGE_PRECISION_REL = 0.01
LEVEL_PRECISION_V = 0.003
LEVEL_PRECISION_REL = 0.02
_EDGE_FIGURES = ("d_clk_ps", "d_data_ps", "d_pre_ps", "tr_z_ps", "tf_z_ps", "e_eval_fj", "cap_ff", "leak_eval_nw")
_LEVEL_FIGURES = ("cs_x_min", "cs_x_end", "cs_z_max", "hold_x_min", "hold_x_end", "hold_z_max")
_EQUAL_FIGURES = ("clk_pattern", "pre_pattern", "cs_pattern", "leak_pre_nw")


def precision_problems(ref: DominoFigures, got: DominoFigures) -> list[str]:
    """Where `got` is off `ref` (the same cell, view and corner at a finer step) by more than the stated precision
    (EDGE_PRECISION_REL, LEVEL_PRECISION_V, LEVEL_PRECISION_REL; the patterns and the precharge leakage equal).
    A pin `ref` has and `got` lacks is a problem."""
    out = []
    where = f"{ref.cell}/{ref.view} {ref.corner}"

    def check(name, r, g, limit, unit):
        if g is None:
            out.append(f"{where} {name}: not measured")
        elif abs(g - r) > limit:
            out.append(f"{where} {name}: {g:.6g} against {r:.6g}{unit} at the finer step, off by more than "
                       f"{limit:.3g}{unit}")

    for name in _EDGE_FIGURES + ("e_noneval_fj",):
        rel = LEVEL_PRECISION_REL if name == "e_noneval_fj" else EDGE_PRECISION_REL
        r, g = getattr(ref, name), getattr(got, name)
        pairs = ([(f"{name}[{k}]", v, g.get(k)) for k, v in r.items()] if isinstance(r, dict) else [(name, r, g)])
        for label, rv, gv in pairs:
            check(label, rv, gv, rel * abs(rv), "")
    for name in _LEVEL_FIGURES:
        check(name, getattr(ref, name), getattr(got, name), LEVEL_PRECISION_V, " V")
    for name in _EQUAL_FIGURES:
        if getattr(ref, name) != getattr(got, name):
            out.append(f"{where} {name}: {getattr(got, name)!r} against {getattr(ref, name)!r} at the finer step")
    return out


@dataclass
class ControlPoint:
    cell: str
    view: str
    corner: str
    point: tuple[int, int]
    slew_ns: float
    load_pf: float
    edge: str
    measured_ps: float
    liberty_ps: float

    @property
    def error(self) -> float:
        return self.measured_ps / self.liberty_ps - 1


def control_points(s: Session, cell: str) -> list[ControlPoint]:
    lib = liberty.kit_lib(s.corner.name)
    out = []
    for p in (p for p in s.probes if p.dut.cell == cell):
        pin = p.scenario.split("@")[0]
        i, j = (int(v) for v in p.scenario.split("@")[1].split(","))
        tables = liberty.arc_tables(lib, cell, p.dut.output, pin)
        for key in ("cell_rise", "cell_fall"):
            t = tables[key]
            out.append(ControlPoint(cell, p.dut.view, s.corner.name, (i, j), t.index_1[i], t.index_2[j],
                                    key, s.get(p, key) * 1e12, t.at(i, j) * 1e3))
    return out


@dataclass
class BufferFigures:
    cell: str
    view: str
    corner: str
    vdd: float
    load_pf: float
    d_rise_ps: float
    d_fall_ps: float
    tr_z_ps: float
    tf_z_ps: float
    e_cycle_fj: float
    cap_ff: float
    vth: float
    vol: float
    voh: float
    leak_nw: float

    def dc_problems(self) -> list[str]:
        """The stated DC test: threshold within 15 % of VDD/2, output levels within 1 % of the rails."""
        out = []
        if abs(self.vth - self.vdd / 2) > 0.15 * self.vdd:
            out.append(f"switching threshold {self.vth:.3f} V is not within 15 % of VDD of VDD/2")
        if self.vol > 0.01 * self.vdd or self.voh < 0.99 * self.vdd:
            out.append(f"output levels {self.vol:.4f} / {self.voh:.4f} V not within 1 % of the rails")
        return out


def buffer_figures(s: Session, subckt: str) -> BufferFigures:
    probes = {p.scenario: p for p in s.probes if p.dut.subckt == subckt}
    e, dc = probes["edge"], probes["dc"]
    d, vdd, g = e.dut, s.corner.vdd, s.get
    return BufferFigures(
        cell=d.cell, view=d.view, corner=s.corner.name, vdd=vdd, load_pf=d.load_pf,
        d_rise_ps=g(e, "d_rise") * 1e12, d_fall_ps=g(e, "d_fall") * 1e12, tr_z_ps=g(e, "tr_z") * 1e12,
        tf_z_ps=g(e, "tf_z") * 1e12, e_cycle_fj=-g(e, "q_vdd") * vdd * 1e15, cap_ff=-g(e, "q_pin") / vdd * 1e15,
        vth=g(dc, "vth"), vol=g(dc, "vol"), voh=g(dc, "voh"), leak_nw=-g(dc, "i_lo") * vdd * 1e9)

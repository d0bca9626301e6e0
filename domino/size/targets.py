"""Delay targets of a cell spec, in ps per corner at the bench's slew and load.

A spec states its targets as a rule, not as numbers typed in:
    targets: {neighbour_fraction: 1.0}   # CLK->Z and data->Z at most this fraction of the slowest arc of the
                                         # spec's kit neighbour (its Liberty, same slew, load and corner)
or as explicit numbers:
    targets: {d_clk_ps: {typ: 150, slow: 230}, d_data_ps: {typ: 150, slow: 230}}
and may add:
    neighbour_measured: true             # the neighbour's slowest arc as the comparison table measures it (our
                                         # bench on the kit's own GDS, Magic extraction: reports/comparison.json)
    input_cap_vs_neighbour: 1.0          # every data input's capacitance at most this fraction of the
                                         # neighbour's largest input capacitance, as the table measures it
    precharge_ps: {typ: 333.5, slow: 528.2}   # CLK falling -> Z falling no slower than this
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import REPORTS, corners, liberty
from ..spec import CellSpec
from ..sim import bench, figures


TABLE = REPORTS / "comparison.json"     # the comparison table's figures (domino/sim/table.py writes them)


@dataclass(frozen=True)
class Targets:
    """Delay targets (ps) per corner, at the bench's stated slew and load; optional limits (per corner) on the
    largest data-input capacitance (fF) and on the precharge delay (ps)."""
    d_clk_ps: dict
    d_data_ps: dict
    c_in_ff: dict | None = None
    d_pre_ps: dict | None = None

    def limits(self, f: dict, corner: str) -> list[tuple[str, float, float, str]]:
        """(what, measured, limit, unit) of every target and limit at this corner, from a figure summary
        (evaluate's: d_clk_ps, d_data_ps = the latest input, c_in_ff = the largest data input, d_pre_ps)."""
        out = [("CLK->Z", f["d_clk_ps"], self.d_clk_ps[corner], "ps"),
               ("data->Z", f["d_data_ps"], self.d_data_ps[corner], "ps")]
        if self.c_in_ff:
            out.append(("data-input capacitance", f["c_in_ff"], self.c_in_ff[corner], "fF"))
        if self.d_pre_ps:
            out.append(("precharge", f["d_pre_ps"], self.d_pre_ps[corner], "ps"))
        return out

    def problems(self, f: figures.DominoFigures) -> list[str]:
        summary = {"d_clk_ps": f.d_clk_ps, "d_data_ps": max(f.d_data_ps.values()),
                   "c_in_ff": max(v for k, v in f.cap_ff.items() if k != "CLK"), "d_pre_ps": f.d_pre_ps}
        return [f"{what} {got:.{2 if unit == 'fF' else 1}f} {unit} > target {want} {unit} at {f.corner}"
                for what, got, want, unit in self.limits(summary, f.corner) if got > want]


def _interp(table: liberty.Table, slew: float, load: float) -> float:
    """Bilinear in the table (the kit's own NLDM lookup), ns."""
    v = np.array(table.values)
    rows = [np.interp(load, table.index_2, r) for r in v]
    return float(np.interp(slew, table.index_1, rows))


def slowest_arc_ps(cell: str, corner: str, slew_ns: float = bench.BENCH_SLEW_NS,
                   load_pf: float = bench.BENCH_LOAD_PF) -> float:
    """The slowest cell_rise / cell_fall of any input of a kit cell at (slew, load), from the kit Liberty."""
    lib = liberty.kit_lib(corner)
    out, func = liberty.output_pin(lib, cell)
    worst = 0.0
    for pin in liberty.function_to_python(func).inputs:
        t = liberty.arc_tables(lib, cell, out, pin)
        worst = max(worst, _interp(t["cell_rise"], slew_ns, load_pf), _interp(t["cell_fall"], slew_ns, load_pf))
    return worst * 1e3


def measured_neighbour(spec: CellSpec, corner: str, table: Path = TABLE) -> dict:
    """The spec's kit neighbour at its load and this corner as the comparison table measured it (our bench on
    the kit's own GDS): {delay_ps, arc, cap_ff, ...}."""
    load = bench.BENCH_LOAD_PF * spec.drive
    try:
        kit = json.loads(Path(table).read_text())[corner]["kit"]
    except (OSError, ValueError, KeyError):
        raise ValueError(f"{spec.name}: targets from the measured neighbour need {table} at {corner} "
                         f"(make table)") from None
    key = f"{spec.neighbour}@{load:g}"
    if key not in kit:
        raise ValueError(f"{spec.name}: {table} holds no {spec.neighbour} at {load:g} pF, {corner} (make table)")
    return kit[key]


def for_spec(spec: CellSpec, table: Path = TABLE) -> Targets:
    t = spec.targets
    measured = bool(t.get("neighbour_measured"))
    if (measured or "neighbour_fraction" in t or "input_cap_vs_neighbour" in t) and not spec.neighbour:
        raise ValueError(f"{spec.name}: targets from a neighbour, but the spec names none")
    if "neighbour_fraction" in t:
        load = bench.BENCH_LOAD_PF * spec.drive
        arc = (lambda c: measured_neighbour(spec, c, table)["delay_ps"]) if measured else \
            (lambda c: slowest_arc_ps(spec.neighbour, c, load_pf=load))
        ps = {c: round(t["neighbour_fraction"] * arc(c), 1) for c in corners.LIBRARY_CORNERS}
        d_clk, d_data = dict(ps), dict(ps)
    elif "d_clk_ps" in t:
        d_clk, d_data = dict(t["d_clk_ps"]), dict(t.get("d_data_ps", t["d_clk_ps"]))
    else:
        raise ValueError(f"{spec.name}: the spec states no delay targets")
    cap = None
    if "input_cap_vs_neighbour" in t:
        cap = {c: round(t["input_cap_vs_neighbour"] * measured_neighbour(spec, c, table)["cap_ff"], 3)
               for c in corners.LIBRARY_CORNERS}
    pre = {c: float(v) for c, v in t["precharge_ps"].items()} if "precharge_ps" in t else None
    return Targets(d_clk_ps=d_clk, d_data_ps=d_data, c_in_ff=cap, d_pre_ps=pre)

"""Delay targets of a cell spec, in ps per corner at the bench's slew and load.

A spec states its targets as a rule, not as numbers typed in:
    targets: {neighbour_fraction: 1.0}   # CLK->Z and data->Z at most this fraction of the slowest arc of the
                                         # spec's kit neighbour (its Liberty, same slew, load and corner)
or as explicit numbers:
    targets: {d_clk_ps: {typ: 150, slow: 230}, d_data_ps: {typ: 150, slow: 230}}
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import corners, liberty
from ..spec import CellSpec
from ..sim import bench, figures


@dataclass(frozen=True)
class Targets:
    """Delay targets (ps) per corner, at the bench's stated slew and load."""
    d_clk_ps: dict
    d_data_ps: dict

    def problems(self, f: figures.DominoFigures) -> list[str]:
        out = []
        if f.d_clk_ps > self.d_clk_ps[f.corner]:
            out.append(f"CLK->Z {f.d_clk_ps:.1f} ps > target {self.d_clk_ps[f.corner]} ps at {f.corner}")
        latest = max(f.d_data_ps.values())
        if latest > self.d_data_ps[f.corner]:
            out.append(f"data->Z {latest:.1f} ps > target {self.d_data_ps[f.corner]} ps at {f.corner}")
        return out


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


def for_spec(spec: CellSpec) -> Targets:
    t = spec.targets
    if "neighbour_fraction" in t:
        if not spec.neighbour:
            raise ValueError(f"{spec.name}: targets from a neighbour, but the spec names none")
        load = bench.BENCH_LOAD_PF * spec.drive
        ps = {c: round(t["neighbour_fraction"] * slowest_arc_ps(spec.neighbour, c, load_pf=load), 1)
              for c in corners.LIBRARY_CORNERS}
        return Targets(d_clk_ps=dict(ps), d_data_ps=dict(ps))
    if "d_clk_ps" in t:
        return Targets(d_clk_ps=dict(t["d_clk_ps"]), d_data_ps=dict(t.get("d_data_ps", t["d_clk_ps"])))
    raise ValueError(f"{spec.name}: the spec states no delay targets")

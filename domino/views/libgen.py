"""The Liberty view, one file per corner (lib/retune_domino_<corner>.lib), written with the jinja2 template
templates/lib.j2 from the characterisation (libchar.py). Also the re-simulation check: one arc per cell,
looked up in a Liberty file, against an independent bench run of the same extraction."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .. import LIB, LIBRARY, corners, kit, write_atomic
from ..spec import CellSpec
from ..sim import bench
from . import jinja, libchar



def lib_path(corner: str, folder: Path = LIB) -> Path:
    return Path(folder) / f"{LIBRARY}_{corner}.lib"


def _num(v: float) -> str:
    return f"{v:.6g}"


def cell_view(s: CellSpec, ch: libchar.CellChar, sites: int) -> dict:
    f = kit.row_facts()
    expr = s.network
    function = f"({s.clock}*({expr}))" if s.clock else f"({expr})"     # Z is 0 while the clock is low
    inputs = [{"name": p.name, "cap": _num(ch.caps[p.name]), "clock": p.use == "clock"} for p in s.pins("input")]
    leak = list(ch.leak_pw.items())
    return {"name": s.name, "area": _num(round(sites * f.site_w * f.row_h, 4)),
            "footprint": s.name.rsplit("_", 1)[0], "function": function,
            "leakage": _num(sum(v for _, v in leak) / len(leak)),
            "leak_when": [(w, _num(v)) for w, v in leak if w] or [],
            "inputs": inputs,
            "arcs": [{"related": a.related,
                      "tables": [(k, [[_num(v) for v in row] for row in a.tables[k]])
                                 for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
                                 if k in a.tables],
                      "power": [(k, [[_num(v) for v in row] for row in rows]) for k, rows in a.power.items()]}
                     for a in ch.arcs]}


def render(corner: str, views: list[dict]) -> str:
    return jinja.get("lib.j2").render(library=LIBRARY, corner=corners.CORNERS[corner],
                                      slews=[_num(v) for v in libchar.SLEWS],
                                      loads=[_num(v) for v in libchar.LOADS], cells=views)


def write(corner: str, specs: list[CellSpec], chars: dict[str, libchar.CellChar], sites: dict[str, int],
          folder: Path = LIB) -> Path:
    views = [cell_view(s, chars[s.name], sites[s.name]) for s in sorted(specs, key=lambda s: s.name)]
    path = lib_path(corner, folder)
    return write_atomic(path, render(corner, views))


# ---------------------------------------------------------------- reading our own Liberty back
def table(text: str, cell: str, related: str, key: str) -> tuple[list[float], list[float], np.ndarray]:
    """(index_1, index_2, values) of one table of a cell's Z pin in a Liberty text written by this module."""
    m = re.search(rf"cell \({re.escape(cell)}\) \{{(.*?)\n  \}}", text, re.S)
    if not m:
        raise KeyError(f"{cell} not in the Liberty")
    body = m.group(1)
    head = re.search(r'index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);', text)
    i1 = [float(v) for v in head.group(1).split(",")]
    i2 = [float(v) for v in head.group(2).split(",")]
    t = re.search(rf'timing \(\) \{{\s*related_pin : "{related}";.*?{key} \([^)]*\) \{{\s*values \((.*?)\);', body, re.S)
    if not t:
        raise KeyError(f"{cell}: no {key} table from {related}")
    rows = [[float(v) for v in r.split(",")] for r in re.findall(r'"([^"]*)"', t.group(1))]
    return i1, i2, np.array(rows)


def lookup(text: str, cell: str, related: str, key: str, slew: float, load: float) -> float:
    """Bilinear interpolation in the table, as an STA tool does inside the grid (ns)."""
    i1, i2, v = table(text, cell, related, key)
    rows = [np.interp(load, i2, r) for r in v]
    return float(np.interp(slew, i1, rows))


# ---------------------------------------------------------------- the re-simulation check
def resim(text: str, specs: list[CellSpec], domino_figs: dict, buffer_figs: dict) -> list[tuple]:
    """One arc per cell: the Liberty's CLK->Z rise (the buffer: A->Z rise), looked up at the bench's slew and
    the cell's own load, against the same arc from an independent bench run of the same extraction
    (its own waveforms: the second of two cycles). [(cell, liberty ps, bench ps, relative error)]."""
    from ..sim import figures
    out = []
    for s in specs:
        load = figures.load_pf(s)
        if s.is_buffer:
            got, rel = buffer_figs[s.name].d_rise_ps, "A"
        else:
            got, rel = domino_figs[s.name].d_clk_ps, "CLK"
        lib_ps = 1e3 * lookup(text, s.name, rel, "cell_rise", bench.BENCH_SLEW_NS, load)
        out.append((s.name, round(lib_ps, 2), round(got, 2), round(lib_ps / got - 1, 4)))
    return out


def halve_one_delay(text: str, cell: str, related: str = "CLK") -> str:
    """Damage for the check: every value of one cell's cell_rise table from `related` halved."""
    m = re.search(rf"cell \({re.escape(cell)}\) \{{.*?related_pin : \"{related}\";.*?cell_rise \([^)]*\) \{{\s*values \((.*?)\);",
                  text, re.S)
    start, end = m.span(1)
    halved = re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda v: _num(float(v.group(0)) / 2), text[start:end])
    return text[:start] + halved + text[end:]


def cap(text: str, cell: str, pin: str) -> float:
    """An input pin's capacitance (pF) in a Liberty text written by this module."""
    m = re.search(rf"cell \({re.escape(cell)}\) \{{.*?pin \({re.escape(pin)}\) \{{[^}}]*?capacitance : ([\d.eE+-]+);",
                  text, re.S)
    if not m:
        raise KeyError(f"{cell}/{pin}: no capacitance")
    return float(m.group(1))

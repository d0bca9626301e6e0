"""Planted faults, made by code on a copy of a freshly built cell; the checkers must catch each one."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import kit


def remove_footer(gds: Path, cell: str, place: dict, out: Path) -> Path:
    """Delete the footer NMOS: its gate poly over the NMOS diffusion goes, so foot shorts to VSS."""
    clk = next(col for col in place["columns"] if col["role"] == "clk")
    half = clk["l"] // 2
    cut = kdb.Region(kdb.Box(clk["x"] - half, 0, clk["x"] + half, place["y"]["r1"][0]))
    return kit.edit_layer(gds, cell, "GatPoly.drawing", lambda reg, c, ly: reg - cut, out)


def cut_spacing(gds: Path, cell: str, pin: str, gap_um: float, out: Path) -> Path:
    """Put a copy of a pin's Metal1 bar `gap_um` to its right: a Metal1 spacing below M1.b."""
    ly, c = kit.open_cell(gds, cell)
    m1 = kit.layer_index(ly, "Metal1.drawing", create=True)
    at = next(p for text, p in kit.texts(ly, c, kit.row_facts().label_layer) if text == pin)
    bar = next(p for p in kdb.Region(c.shapes(m1)).merged().each() if p.bbox().contains(at))
    b = bar.bbox()
    gap = round(gap_um / ly.dbu)
    c.shapes(m1).insert(kdb.Box(b.right + gap, b.bottom, b.right + gap + b.width(), b.top))
    ly.write(str(out))
    return out


def swap_pins(gds: Path, cell: str, a: str, b: str, out: Path) -> Path:
    """Swap the pin labels of two inputs: the layout's input `a` is now called `b` and the other way round
    (in an asymmetric cell a different function)."""
    ly, c = kit.open_cell(gds, cell)
    txt = kit.layer_index(ly, kit.row_facts().label_layer, create=True)
    hit = 0
    for s in list(c.shapes(txt).each()):
        if s.is_text() and s.text.string in (a, b):
            s.text = kdb.Text(b if s.text.string == a else a, s.text.trans)
            hit += 1
    if hit != 2:
        raise ValueError(f"{cell}: expected one label each for {a} and {b}, found {hit}")
    ly.write(str(out))
    return out


def _cut(gds: Path, cell: str, layer: str, box: kdb.Box, out: Path) -> Path:
    def cut(before, c, ly):
        reg = before - kdb.Region(box)
        if reg == before:
            raise ValueError(f"{cell}: nothing of {layer} inside {box}")
        return reg
    return kit.edit_layer(gds, cell, layer, cut, out)


def remove_only_contact(gds: Path, cell: str, place: dict, out: Path) -> Path:
    """Remove the one contact that joins the dynamic node's Metal1 (domino: X; the buffer: Y) to the output
    stage's gate poly, in channel row R1: the output stage's input is left floating."""
    y = place["y"]
    return _cut(gds, cell, "Cont.drawing", kdb.Box(0, y["r1"][0], 10 ** 6, y["r1"][1]), out)


def cut_inner_node(gds: Path, cell: str, place: dict, out: Path) -> Path:
    """Cut the shared diffusion of an inner node of the pull-down stack (the first uncontacted one between
    two series transistors): the stack is open there."""
    cols = place["columns"]
    k = next(i for i, c in enumerate(cols) if c["role"] == "netd" and c["n"] not in ("X", "foot"))
    left, right = cols[k - 1], cols[k + 1]
    x0, x1 = left["x"] + left["l"] // 2 + 10, right["x"] - right["l"] // 2 - 10
    y = place["y"]
    return _cut(gds, cell, "Activ.drawing", kdb.Box(x0, y["nmos_bottom"] - 10, x1, y["nmos_top"] + 10), out)


def _cut_bridge_over(gds: Path, cell: str, place: dict, col: dict, out: Path) -> Path:
    """Cut a bridge (the Metal1 bar along the top of the NMOS band, place.json's y.foot_bridge) over a column."""
    y0, y1 = place["y"]["foot_bridge"]
    return _cut(gds, cell, "Metal1.drawing", kdb.Box(col["x"] - 20, y0 - 5, col["x"] + 20, y1 + 5), out)


def cut_foot_bridge(gds: Path, cell: str, place: dict, out: Path) -> Path:
    """Cut the foot bridge (the Metal1 bar joining the footer fingers' foot columns) over the first VSS column
    between them: the first footer finger's foot is cut off from the network."""
    vss = next(c for c in place["columns"] if c["role"] == "cf" and c["n"] == "VSS")
    return _cut_bridge_over(gds, cell, place, vss, out)


def cut_inner_bridge(gds: Path, cell: str, place: dict, out: Path) -> Path:
    """Cut the bridge joining a folded stack's inner net over the network's column between its two ends (the
    foot column after the break): the two fingers' inner nets are apart."""
    cols = place["columns"]
    i_brk = next(i for i, c in enumerate(cols) if c["kind"] == "brk")
    mid = next(c for c in cols[i_brk + 1:] if c["kind"] == "d" and c["n"] == "foot")
    return _cut_bridge_over(gds, cell, place, mid, out)

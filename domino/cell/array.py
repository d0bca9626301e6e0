"""Abutment array: every generated cell between kit cells, plain and mirrored, in two rows sharing a rail.

Row 0 is upright; row 1 is flipped about its bottom edge so the two rows share the VDD rail.  In each row a
cell stands between sg13g2_inv_1 and sg13g2_fill_1, next to its own mirror image, and next to the other
generated cells.  The kit cells are read from the kit's GDS in place; the array is written under build/.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import BUILD, kit
from ..spec import all_specs
from ..check import verify
from . import layout

ARRAY_TOP = "dom_abut_array"
KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_fill_1")


@dataclass
class Placement:
    cell: str
    x: float
    row: int
    mirror: bool


def row_sequence(ours: list[str]) -> list[tuple[str, bool]]:
    """inv | cell | fill | cell(mirrored) | inv ... then all of ours side by side, ending on a kit cell."""
    seq: list[tuple[str, bool]] = []
    for name in ours:
        seq += [(KIT_NEIGHBOURS[0], False), (name, False), (KIT_NEIGHBOURS[1], False), (name, True),
                (KIT_NEIGHBOURS[0], True)]
    for k, name in enumerate(ours):
        seq.append((name, bool(k % 2)))
    seq.append((KIT_NEIGHBOURS[1], False))
    return seq


def make_array(gds_by_cell: dict[str, Path], out: Path) -> Path:
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.read(str(kit.stdcell_gds()))
    for path in gds_by_cell.values():
        ly.read(str(path))
    top = ly.create_cell(ARRAY_TOP)
    facts = kit.row_facts()
    h = round(facts.row_h / ly.dbu)
    seq = row_sequence(sorted(gds_by_cell))
    for row in (0, 1):
        x = 0
        for name, mirror in seq:
            cell = ly.cell(name)
            w = round(kit_width(ly, cell) / ly.dbu)
            # mirror about the cell's vertical axis keeps it inside [x, x+w]
            if row == 0:
                t = kdb.Trans(kdb.Trans.M90, x + w, 0) if mirror else kdb.Trans(x, 0)
            else:
                t = kdb.Trans(kdb.Trans.R180, x + w, 2 * h) if mirror else kdb.Trans(kdb.Trans.M0, x, 2 * h)
            top.insert(kdb.CellInstArray(cell.cell_index(), t))
            x += w
    # keep only what the array uses
    for ci in [c.cell_index() for c in ly.each_cell() if c.is_top() and c.name != ARRAY_TOP]:
        ly.delete_cell_rec(ci)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def kit_width(ly: kdb.Layout, cell: kdb.Cell) -> float:
    """Cell width from its prBoundary box (what abutment is defined by)."""
    return cell.dbbox_per_layer(kit.layer_index(ly, kit.row_facts().boundary_layer)).width()


def build_and_check(mp: int = 4, gds_by_cell: dict[str, Path] | None = None, out_dir: Path | None = None):
    out_dir = Path(out_dir or BUILD / "array")
    if gds_by_cell is None:
        gds_by_cell = {}
        for s in all_specs():
            gds = BUILD / s.name / f"{s.name}.gds"
            if not gds.exists():
                gds = layout.draw(s.name, s.macro_params()).gds
            gds_by_cell[s.name] = gds
    gds = make_array(gds_by_cell, out_dir / f"{ARRAY_TOP}.gds")
    return verify.run_drc(gds, ARRAY_TOP, out_dir / "drc", mode="deep", mp=mp)

"""No cell of ours may be a kit cell under another name: a KLayout XOR of Activ, GatPoly and Metal1 against
every kit cell of the same size (flattened) must never come out empty on all three layers."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import kit

LAYERS = ("Activ.drawing", "GatPoly.drawing", "Metal1.drawing")


def _regions(ly: kdb.Layout, cell: kdb.Cell) -> list[kdb.Region]:
    return [kit.region(ly, cell, name) for name in LAYERS]


def equal_kit_cells(gds: Path, cell: str) -> list[str]:
    """Names of the kit cells whose Activ, GatPoly and Metal1 all XOR to nothing against `cell`."""
    ly = kdb.Layout()
    ly.read(str(gds))
    ours = ly.cell(cell)
    if ours is None:
        raise KeyError(f"{cell} not in {gds}")
    mine = _regions(ly, ours)
    kly = kit.kit_layout()
    same = []
    for kc in kly.each_cell():
        if round(kc.bbox().width() * kly.dbu, 3) != round(ours.bbox().width() * ly.dbu, 3) or kc.is_empty():
            continue
        theirs = _regions(kly, kc)
        if all((a ^ b).is_empty() for a, b in zip(mine, theirs)):
            same.append(kc.name)
    return sorted(same)

"""Pins: the pin-layer shapes each label sits on, and the check that every signal pin can take a Via1 on a Metal2
track (pin access from the router's side). Returns a list of problems (empty = pass)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import kit
from .rowfacts import on_label


def pin_shapes(gds: Path, cell: str) -> tuple[dict[str, kdb.Region], float]:
    """(pin name -> the pin-layer polygons its label sits on, database unit)."""
    f = kit.row_facts()
    ly, c = kit.open_cell(gds, cell)
    pinreg = kit.region(ly, c, f.pin_layer)
    return {text: on_label(pinreg, at) for text, at in kit.texts(ly, c, f.label_layer)}, ly.dbu


def check_pin_access(gds: Path, cell: str, pins: list[str]) -> list[str]:
    """Every signal pin holds the Metal1 of a Via1 (either orientation) centred on a Metal2 track."""
    shapes, dbu = pin_shapes(gds, cell)
    pitch, off, _ = kit.routing_pitch("Metal2")
    vx, vy = kit.via1_m1_enclosure()
    problems = []
    for pin in pins:
        reg = shapes.get(pin)
        if reg is None or reg.is_empty():
            problems.append(f"{pin}: no pin shape")
            continue
        b = reg.bbox().to_dtype(dbu)
        ok = False
        k = int((b.left - off) // pitch)
        while off + k * pitch <= b.right + 1e-9 and not ok:
            t = off + k * pitch
            for (w, h) in ((vx, vy), (vy, vx)):
                y = b.bottom
                while y + h <= b.top + 1e-9:
                    probe = kdb.Region(kdb.DBox(t - w / 2, y, t + w / 2, y + h).to_itype(dbu))
                    if (probe - reg).is_empty():
                        ok = True
                        break
                    y += 0.005
                if ok:
                    break
            k += 1
        if not ok:
            problems.append(f"{pin}: no Via1 landing on a Metal2 track (pitch {pitch}, offset {off}) inside {b}")
    return problems

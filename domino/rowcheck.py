"""Checks that a generated cell obeys the row facts measured from the kit, and that its pins are reachable.

Each check returns a list of problems (empty = pass); tests feed them broken copies to see them fail.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from . import kit


def _load(gds: Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise KeyError(f"{cell} not in {gds}")
    return ly, c


def _reg(ly, cell, name) -> kdb.Region:
    ln, dt = kit.layers()[name]
    idx = ly.find_layer(ln, dt)
    return kdb.Region() if idx is None else kdb.Region(cell.begin_shapes_rec(idx)).merged()


def _dbox(ly, x0, y0, x1, y1) -> kdb.Box:
    return kdb.DBox(x0, y0, x1, y1).to_itype(ly.dbu)


def check_row_facts(gds: Path, cell: str, pins: list[str]) -> list[str]:
    f = kit.row_facts()
    ly, c = _load(gds, cell)
    problems = []
    bnd = _reg(ly, c, f.boundary_layer)
    if bnd.count() != 1:
        return [f"{f.boundary_layer}: expected one boundary box, found {bnd.count()}"]
    b = bnd.bbox().to_dtype(ly.dbu)
    W = b.width()
    if (b.left, b.bottom, round(b.height(), 4)) != (0, 0, f.row_h):
        problems.append(f"boundary {b} is not (0,0)-(W,{f.row_h})")
    if abs(W / f.site_w - round(W / f.site_w)) > 1e-6:
        problems.append(f"width {W} is not a whole number of {f.site_w} um sites")

    def covers(name, box, what):
        reg = _reg(ly, c, name)
        want = kdb.Region(_dbox(ly, *box))
        if not (want - reg).is_empty():
            problems.append(f"{what}: {name} does not cover {box}")
        return reg

    m1 = covers("Metal1.drawing", (0, f.vss_rail[0], W, f.vss_rail[1]), "VSS rail")
    covers("Metal1.drawing", (0, f.vdd_rail[0], W, f.vdd_rail[1]), "VDD rail")
    covers(f.pin_layer, (0, f.vss_rail[0], W, f.vss_rail[1]), "VSS rail pin")
    covers(f.pin_layer, (0, f.vdd_rail[0], W, f.vdd_rail[1]), "VDD rail pin")
    # rails are exactly the measured width where they cross the cell edge
    for x in (0.0, W):
        edge = m1 & kdb.Region(_dbox(ly, x - 0.001 if x else 0, f.vss_rail[0] - 1, x if x else 0.001, f.vdd_rail[1] + 1))
        ys = sorted((round(p.bbox().bottom * ly.dbu, 4), round(p.bbox().top * ly.dbu, 4)) for p in edge.each())
        if ys != sorted([tuple(f.vss_rail), tuple(f.vdd_rail)]):
            problems.append(f"Metal1 at the cell edge x={x} is {ys}, expected only the rails")
    nw = _reg(ly, c, "NWell.drawing")
    want_nw = (-f.nwell_ext, f.nwell_y[0], W + f.nwell_ext, f.nwell_y[1])
    if nw.count() != 1 or nw.bbox() != _dbox(ly, *want_nw):
        problems.append(f"NWell {nw.bbox().to_dtype(ly.dbu)} is not {want_nw}")
    psd = _reg(ly, c, "pSD.drawing")
    for box in ((-f.psd_ext, f.psd_y[0], W + f.psd_ext, f.psd_y[1]),
                (-f.psd_ext, f.ptap_psd_y[0], W + f.psd_ext, f.ptap_psd_y[1])):
        if not any(p.bbox() == _dbox(ly, *box) for p in psd.each()):
            problems.append(f"pSD has no {box}")
    act = _reg(ly, c, "Activ.drawing")
    for ty, what in ((f.ptap_y, "ptap"), (f.ntap_y, "ntap")):
        if not (kdb.Region(_dbox(ly, 0, ty[0], W, ty[1])) - act).is_empty():
            problems.append(f"{what} strip {ty} not full width")
        cont = _reg(ly, c, "Cont.drawing") & kdb.Region(_dbox(ly, 0, ty[0], W, ty[1]))
        xs = sorted(round(p.bbox().left * ly.dbu, 4) for p in cont.each())
        want = []
        x = f.tie_x0
        while x + f.tie_size <= W + 1e-9:
            want.append(round(x, 4))
            x += f.tie_pitch
        if xs != want:
            problems.append(f"{what} tie contacts at {xs}, expected {want}")
    # labels on the label layer inside a pin shape, for every pin
    ln, dt = kit.layers()[f.label_layer]
    idx = ly.find_layer(ln, dt)
    labels = {}
    if idx is not None:
        for s in c.shapes(idx).each():
            if s.is_text():
                labels.setdefault(s.text.string, []).append(s.text.trans.disp)
    pinreg = _reg(ly, c, f.pin_layer)
    for pin in pins + ["VDD", "VSS"]:
        pts = labels.get(pin)
        if not pts:
            problems.append(f"pin {pin}: no label on {f.label_layer}")
        elif not any(pinreg.interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count() for p in pts):
            problems.append(f"pin {pin}: label not on a {f.pin_layer} shape")
    return problems


def pin_shapes(gds: Path, cell: str) -> tuple[dict[str, kdb.Region], float]:
    """(pin name -> the pin-layer polygons its label sits on, database unit)."""
    f = kit.row_facts()
    ly, c = _load(gds, cell)
    pinreg = _reg(ly, c, f.pin_layer)
    ln, dt = kit.layers()[f.label_layer]
    out = {}
    for s in c.shapes(ly.find_layer(ln, dt)).each():
        if s.is_text():
            p = s.text.trans.disp
            out[s.text.string] = pinreg.interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
    return out, ly.dbu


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

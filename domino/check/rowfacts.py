"""The check that a generated cell obeys the row facts measured from the kit: boundary, rails, wells, implants,
tie strips and contacts, every contact the kit's one size, and a label on a pin shape for every pin. Returns a
list of problems (empty = pass); tests feed it broken copies to see it fail."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import kit


def _dbox(ly, x0, y0, x1, y1) -> kdb.Box:
    return kdb.DBox(x0, y0, x1, y1).to_itype(ly.dbu)


def on_label(region: kdb.Region, at: kdb.Point) -> kdb.Region:
    """The polygons of `region` a label at `at` sits on."""
    return region.interacting(kdb.Region(kdb.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1)))


def check_row_facts(gds: Path, cell: str, pins: list[str]) -> list[str]:
    """`pins`: every pin of the cell (its spec's ports, the rails too), each to have its label on a pin shape."""
    f = kit.row_facts()
    ly, c = kit.open_cell(gds, cell)
    problems = []
    bnd = kit.region(ly, c, f.boundary_layer)
    if bnd.count() != 1:
        return [f"{f.boundary_layer}: expected one boundary box, found {bnd.count()}"]
    b = bnd.bbox().to_dtype(ly.dbu)
    W = b.width()
    if (b.left, b.bottom, round(b.height(), 4)) != (0, 0, f.row_h):
        problems.append(f"boundary {b} is not (0,0)-(W,{f.row_h})")
    if abs(W / f.site_w - round(W / f.site_w)) > 1e-6:
        problems.append(f"width {W} is not a whole number of {f.site_w} um sites")

    def covers(name, box, what):
        reg = kit.region(ly, c, name)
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
    nw = kit.region(ly, c, "NWell.drawing")
    want_nw = (-f.nwell_ext, f.nwell_y[0], W + f.nwell_ext, f.nwell_y[1])
    if nw.count() != 1 or nw.bbox() != _dbox(ly, *want_nw):
        problems.append(f"NWell {nw.bbox().to_dtype(ly.dbu)} is not {want_nw}")
    psd = kit.region(ly, c, "pSD.drawing")
    for box in ((-f.psd_ext, f.psd_y[0], W + f.psd_ext, f.psd_y[1]),
                (-f.psd_ext, f.ptap_psd_y[0], W + f.psd_ext, f.ptap_psd_y[1])):
        if not any(p.bbox() == _dbox(ly, *box) for p in psd.each()):
            problems.append(f"pSD has no {box}")
    act = kit.region(ly, c, "Activ.drawing")
    for ty, what in ((f.ptap_y, "ptap"), (f.ntap_y, "ntap")):
        if not (kdb.Region(_dbox(ly, 0, ty[0], W, ty[1])) - act).is_empty():
            problems.append(f"{what} strip {ty} not full width")
        cont = kit.region(ly, c, "Cont.drawing") & kdb.Region(_dbox(ly, 0, ty[0], W, ty[1]))
        xs = sorted(round(p.bbox().left * ly.dbu, 4) for p in cont.each())
        want = []
        x = f.tie_x0
        while x + f.tie_size <= W + 1e-9:
            want.append(round(x, 4))
            x += f.tie_pitch
        if xs != want:
            problems.append(f"{what} tie contacts at {xs}, expected {want}")
    # every contact the kit's one square size: the kit deck size-checks its squares and bars, not a smaller contact
    size = f.cont_size
    odd = []
    for p in kit.region(ly, c, "Cont.drawing").each():
        b = p.bbox().to_dtype(ly.dbu)
        w, h = round(b.width(), 4), round(b.height(), 4)
        if not p.is_box() or (w, h) != (size, size):
            odd.append(f"{w} x {h} um{'' if p.is_box() else ' (not a rectangle)'} at ({round(b.left, 4)}, "
                       f"{round(b.bottom, 4)})")
    if odd:
        more = f"; and {len(odd) - 3} more" if len(odd) > 3 else ""
        problems.append(f"Cont.drawing: {len(odd)} contact(s) not the kit's {size} x {size} um: "
                        f"{'; '.join(odd[:3])}{more}")
    # labels on the label layer inside a pin shape, for every pin
    labels = {}
    for text, at in kit.texts(ly, c, f.label_layer):
        labels.setdefault(text, []).append(at)
    pinreg = kit.region(ly, c, f.pin_layer)
    for pin in pins:
        pts = labels.get(pin)
        if not pts:
            problems.append(f"pin {pin}: no label on {f.label_layer}")
        elif not any(on_label(pinreg, p).count() for p in pts):
            problems.append(f"pin {pin}: label not on a {f.pin_layer} shape")
    return problems

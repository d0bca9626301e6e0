"""Deliberate damages for the LVS tests, applied to copies (a cell's GDS, its schematic, the kit's LVS output); none
is a switch in the product. Also `same_circuit`, which says when a swap of two pins damages nothing."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from domino import kit
from domino.cell import netlist


# ---- the schematic -----------------------------------------------------------------------------------------------

def _header(text: str, cell: str) -> re.Match:
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"no .SUBCKT {cell} line")
    return m


def swap_header_ports(text: str, cell: str, a: str, b: str) -> str:
    """Deliberate damage: ports `a` and `b` swapped in the cell's .SUBCKT line, its body unchanged."""
    m = _header(text, cell)
    ports = m.group(1).split()
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return text[:m.start(1)] + " ".join(ports) + text[m.end(1):]


def scale_device(text: str, device: str, param: str, factor: float) -> str:
    """Deliberate damage: one device line's w= or l= times `factor`, written with every digit it needs."""
    m = re.search(rf"^({re.escape(device)}\s.*?\b{param}=)([0-9.eE+-]+)u\b", text, re.M)
    if not m:
        raise ValueError(f"no {param}= on a line of device {device}")
    value = float(m.group(2)) * factor
    return text[:m.start(2)] + repr(value) + text[m.end(2):]


def _subckt_netlist(text: str, cell: str, folder: Path, tag: str) -> kdb.Netlist:
    path = Path(folder) / f"{cell}.{tag}.cir"
    path.write_text(text)
    nl = kdb.Netlist()
    nl.read(str(path), kdb.NetlistSpiceReader())
    nl.simplify()
    return nl


def same_circuit(text: str, cell: str, a: str, b: str, folder: Path) -> bool:
    """True when pins `a` and `b` are interchangeable: the schematic with the two swapped in its body (the same
    circuit a swap of their labels or header places make) equals the original with every pin paired with its
    namesake (KLayout's NetlistComparer, forced pairs)."""
    m = _header(text, cell)
    start, end = m.end(), text.index(".ENDS", m.end())
    swap = {a: b, b: a}
    body = "\n".join(" ".join(swap.get(t, t) for t in line.split()) for line in text[start:end].splitlines())
    swapped = text[:start] + body + "\n" + text[end:]
    na = _subckt_netlist(text, cell, folder, "orig")
    nb = _subckt_netlist(swapped, cell, folder, f"{a}{b}")
    ca, cb = na.circuit_by_name(cell.upper()), nb.circuit_by_name(cell.upper())
    cmp = kdb.NetlistComparer()
    for pin in m.group(1).split():
        cmp.same_nets(ca, cb, ca.net_by_name(pin.upper()), cb.net_by_name(pin.upper()), True)
    return cmp.compare(na, nb)


def first_distinct_pair(text: str, cell: str, pins: list[str], folder: Path) -> tuple[str, str] | None:
    """The first pair of `pins` (in their order) that is not interchangeable, or None."""
    for i, a in enumerate(pins):
        for b in pins[i + 1:]:
            if not same_circuit(text, cell, a, b, folder):
                return a, b
    return None


# ---- the layout ----------------------------------------------------------------------------------------------------

def _pin(ly: kdb.Layout, c: kdb.Cell, pin: str):
    """The label (shape) of `pin`, the merged pin-layer polygon it sits on, and the pin-layer shapes forming it."""
    f = kit.row_facts()
    txt, pl = kit.layer_index(ly, f.label_layer), kit.layer_index(ly, f.pin_layer)
    labels = [s for s in c.shapes(txt).each() if s.is_text() and s.text.string == pin]
    if len(labels) != 1:
        raise ValueError(f"{c.name}: {len(labels)} labels {pin}, one expected")
    at = labels[0].text.trans.disp
    polys = [q for q in kit.region(ly, c, f.pin_layer).each() if q.inside(kdb.Point(at.x, at.y))]
    if len(polys) != 1:
        raise ValueError(f"{c.name}: label {pin} on {len(polys)} pin polygons, one expected")
    shapes = [s for s in c.shapes(pl).each() if kdb.Region(s.polygon).interacting(kdb.Region(polys[0])).count()]
    return labels[0], polys[0], shapes


def free_metal1_spot(ly: kdb.Layout, c: kdb.Cell, w: int, h: int) -> kdb.Box:
    """A w x h box (dbu) inside the cell between its rails, at least the kit's Metal1 spacing from all Metal1."""
    f = kit.row_facts()
    space = round(kit.rules()["M1_b"] / ly.dbu)
    m1 = kit.region(ly, c, "Metal1.drawing").sized(space)
    bnd = kit.region(ly, c, f.boundary_layer).bbox()
    y0, y1 = round(f.vss_rail[1] / ly.dbu) + space, round(f.vdd_rail[0] / ly.dbu) - space - h
    step = 10
    for y in range(y0, y1 + 1, step):
        for x in range(bnd.left + space, bnd.right - space - w + 1, step):
            box = kdb.Box(x, y, x + w, y + h)
            if (m1 & kdb.Region(box)).is_empty():
                return box
    raise ValueError(f"{c.name}: no free {w} x {h} dbu Metal1 spot")


def _move_pin(ly: kdb.Layout, c: kdb.Cell, pin: str, box: kdb.Box, out: Path) -> Path:
    """The pin's label and pin shapes deleted, a pin shape `box` and the label at its centre written instead."""
    f = kit.row_facts()
    label, _, shapes = _pin(ly, c, pin)
    c.shapes(kit.layer_index(ly, f.pin_layer)).insert(box)
    c.shapes(kit.layer_index(ly, f.label_layer)).insert(kdb.Text(pin, kdb.Trans(box.center().x, box.center().y)))
    label.delete()
    for shape in shapes:
        shape.delete()
    ly.write(str(out))
    return out


def pin_on_island(gds: Path, cell: str, pin: str, out: Path) -> Path:
    """Deliberate damage: the pin's shape and label moved onto a new Metal1 island, clear of every other Metal1
    shape by the kit's spacing; its own net keeps its metal but loses its label."""
    ly, c = kit.open_cell(gds, cell)
    poly = _pin(ly, c, pin)[1]
    box = free_metal1_spot(ly, c, poly.bbox().width(), poly.bbox().height())
    c.shapes(kit.layer_index(ly, "Metal1.drawing")).insert(box)
    return _move_pin(ly, c, pin, box, out)


def pin_on_other_net(gds: Path, cell: str, pin: str, other: str, out: Path) -> Path:
    """Deliberate damage: the pin's shape and label moved onto the metal of pin `other`'s net (inside its pin
    shape, clear of its label)."""
    ly, c = kit.open_cell(gds, cell)
    poly = _pin(ly, c, pin)[1]
    other_label, other_poly, _ = _pin(ly, c, other)
    ob, at = other_poly.bbox(), other_label.text.trans.disp
    w, h = min(poly.bbox().width(), ob.width()), min(poly.bbox().height(), ob.height())
    # the corner of the other pin shape farther from its label
    x = ob.left if abs(at.x - ob.left) > abs(at.x - ob.right) else ob.right - w
    y = ob.bottom if abs(at.y - ob.bottom) > abs(at.y - ob.top) else ob.top - h
    return _move_pin(ly, c, pin, kdb.Box(x, y, x + w, y + h), out)


def lvs_schematic(text: str, cell: str) -> str:
    """The LVS schematic of one cell's (possibly damaged) library CDL, as the build writes it."""
    from domino import spec
    return netlist.lvs_schematic(text, {cell: netlist.ports(spec.by_name(cell))})

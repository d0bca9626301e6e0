"""The LEF view, written from the generated GDS (pin shapes, other Metal1 as OBS, boundary) and the spec
(pin directions, gate areas), with a jinja2 template; and the check that a LEF's pins lie on the GDS pins."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from .. import LIB, LIBRARY, kit, write_atomic
from ..spec import CellSpec
from ..check import pins as pincheck
from ..cell import netlist
from . import jinja

LEF = LIB / f"{LIBRARY}.lef"
LEF_USE = {"data": "SIGNAL", "clock": "CLOCK", "power": "POWER", "ground": "GROUND"}   # a spec port's use -> USE


def _rects(region: kdb.Region, dbu: float) -> list[tuple[str, ...]]:
    """A Manhattan region as rectangles (um strings, sorted so the output is stable)."""
    out = []
    for poly in region.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        b = poly.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return [tuple(_um(v, dbu) for v in r) for r in sorted(out)]


def _um(v: int, dbu: float) -> str:
    return f"{v * dbu:.3f}".rstrip("0").rstrip(".")


def _gate_areas(spec: CellSpec) -> dict[str, float]:
    """Gate area (um^2) each input pin (data and clock) drives: W x L of every gate on that net, from the schematic."""
    areas: dict[str, float] = {}
    for m in netlist.devices(spec):
        areas[m.g] = areas.get(m.g, 0.0) + m.w * m.l
    return areas


def _diff_area(ly: kdb.Layout, cell: kdb.Cell, net_metal: kdb.Region) -> float:
    """Source/drain area (um^2) under contacts of this Metal1: Activ minus GatPoly pieces that a Cont on this
    metal lands on."""
    act = kit.region(ly, cell, "Activ.drawing") - kit.region(ly, cell, "GatPoly.drawing")
    cont = kit.region(ly, cell, "Cont.drawing") & net_metal
    sd = act.interacting(cont)
    return round(sd.area() * ly.dbu ** 2, 4)


def cell_view(spec: CellSpec, gds: Path) -> dict:
    f = kit.row_facts()
    ly, cell = kit.open_cell(gds, spec.name)
    dbu = ly.dbu
    pins, _ = pincheck.pin_shapes(gds, spec.name)
    m1 = kit.region(ly, cell, "Metal1.drawing")
    gate = _gate_areas(spec)
    order = spec.port_names
    missing = [p for p in order if p not in pins or pins[p].is_empty()]
    if missing:
        raise ValueError(f"{spec.name}: no GDS pin shape for {missing}")
    view_pins = []
    for port in spec.ports:
        name, use, direction = port.name, LEF_USE[port.use], port.direction.upper()
        view_pins.append({
            "name": name, "use": use, "direction": direction, "rects": _rects(pins[name], dbu),
            "gate_area": f"{gate[name]:.4f}" if direction == "INPUT" else None,
            "diff_area": f"{_diff_area(ly, cell, pins[name]):.4f}" if direction == "OUTPUT" else None})
    allpins = kdb.Region()
    for name in order:
        allpins += pins[name]
    sites = round(cell.bbox_per_layer(kit.layer_index(ly, f.boundary_layer)).width() * dbu / f.site_w)
    return {"name": spec.name, "width": _um(round(sites * f.site_w / dbu), dbu), "height": _um(round(f.row_h / dbu), dbu),
            "site": f.site, "pins": view_pins, "obs": _rects(m1 - allpins, dbu)}


def render(views: list[dict]) -> str:
    return jinja.get("lef.j2").render(library=LIBRARY, cells=views)


def write(specs_and_gds: list[tuple[CellSpec, Path]], path: Path) -> Path:
    views = [cell_view(s, g) for s, g in sorted(specs_and_gds, key=lambda t: t[0].name)]
    path = Path(path)
    return write_atomic(path, render(views))


# ---------------------------------------------------------------- the LEF-against-GDS check
def macros(text: str):
    """(name, body) of every MACRO in a LEF text; the name is the whole word (dom_and2_1 is not
    dom_and2_1_renamed)."""
    for m in re.finditer(r"^MACRO (\S+)[ \t]*$(.*?)^END \1[ \t]*$", text, re.M | re.S):
        yield m.group(1), m.group(2)


def parse_pins(text: str) -> dict[str, dict[str, list[tuple[float, ...]]]]:
    """macro -> pin -> Metal1 RECTs, from a LEF text."""
    out: dict[str, dict[str, list]] = {}
    for name, body in macros(text):
        pins = {}
        for p in re.finditer(r"^\s*PIN (\S+)[ \t]*$(.*?)^\s*END \1[ \t]*$", body, re.M | re.S):
            pins[p.group(1)] = [tuple(float(v) for v in r.groups())
                                for r in re.finditer(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", p.group(2))]
        out[name] = pins
    return out


def check_against_gds(lef_text: str, cell: str, gds: Path) -> list[str]:
    """Every LEF pin rectangle lies on the GDS pin shapes of the same net; every GDS pin is in the LEF."""
    lef = parse_pins(lef_text).get(cell)
    if lef is None:
        return [f"{cell}: not in the LEF"]
    shapes, dbu = pincheck.pin_shapes(gds, cell)
    problems = [f"{cell}/{p}: GDS pin missing from the LEF" for p in shapes if p not in lef]
    for pin, rects in lef.items():
        reg = shapes.get(pin)
        if reg is None:
            problems.append(f"{cell}/{pin}: LEF pin with no GDS pin shape")
            continue
        for r in rects:
            box = kdb.Region(kdb.DBox(*r).to_itype(dbu))
            if not (box - reg).is_empty():
                problems.append(f"{cell}/{pin}: LEF RECT {r} is not on the GDS pin shape")
        if not rects:
            problems.append(f"{cell}/{pin}: no RECT")
    return problems

"""Kit paths, layer names, design rules, and the row facts MEASURED from the kit's own LEF and GDS.

Nothing about the row (site, rails, wells, implants, ties) is typed in here: every figure is read from
sg13g2_stdcell.lef / sg13g2_stdcell.gds, and the layer numbers from the kit's own sg13g2.lyp.
"""
from __future__ import annotations

import json
import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass, asdict, field
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

from . import preflight
from .preflight import PDK_NAME   # the project's kit, whatever the shell's PDK says

# Kit cells the row facts are measured on; they must all agree (tests check it).
REFERENCE_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_and2_1", "sg13g2_a21o_1", "sg13g2_nor2_1",
                   "sg13g2_or4_1", "sg13g2_mux2_1")


def pdk_root() -> Path:
    """$PDK_ROOT/ihp-sg13g2; a missing kit is preflight.MissingKit (one line naming the folder)."""
    return preflight.kit_root()


def stdcell_dir() -> Path:
    return pdk_root() / "libs.ref" / "sg13g2_stdcell"


def stdcell_verilog() -> list[Path]:
    """The kit cells' Verilog models and the primitives they use (for Icarus)."""
    return [stdcell_dir() / "verilog" / "sg13g2_stdcell.v", stdcell_dir() / "verilog" / "sg13g2_udp.v"]


def stdcell_lef() -> Path:
    return stdcell_dir() / "lef" / "sg13g2_stdcell.lef"


def tech_lef() -> Path:
    return stdcell_dir() / "lef" / "sg13g2_tech.lef"


def stdcell_gds() -> Path:
    return stdcell_dir() / "gds" / "sg13g2_stdcell.gds"


def stdcell_cdl() -> Path:
    return stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl"


def klayout_tech() -> Path:
    return pdk_root() / "libs.tech" / "klayout" / "tech"


def drc_script() -> Path:
    return klayout_tech() / "drc" / "run_drc.py"


def lvs_script() -> Path:
    return klayout_tech() / "lvs" / "run_lvs.py"


def rules_json() -> Path:
    """The design-rule values the kit's own DRC deck reads."""
    return klayout_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def kit_python() -> str:
    """The interpreter that runs the kit's decks (it has klayout, docopt, pandas)."""
    return preflight.python_exe()


def kit_env() -> dict:
    env = preflight.child_env()    # PDK=ihp-sg13g2: the shell defaults to sky130A
    env["PDK_ROOT"] = str(pdk_root().parent)
    return env


@lru_cache(maxsize=None)
def layers() -> dict[str, tuple[int, int]]:
    """Layer name ('Metal1.pin') -> (layer, datatype), from the kit's layer properties file."""
    out = {}
    for props in ET.parse(klayout_tech() / "sg13g2.lyp").getroot().iter("properties"):
        name, src = props.findtext("name"), props.findtext("source")
        if not name or not src:
            continue
        m = re.match(r"\s*(\d+)/(\d+)", src)
        if m:
            out[name.strip()] = (int(m.group(1)), int(m.group(2)))
    return out


@lru_cache(maxsize=None)
def rules() -> dict[str, float]:
    data = json.loads(rules_json().read_text())
    return {k: v for k, v in data["drc_rules"].items() if isinstance(v, (int, float))}


# ---------------------------------------------------------------- LEF reading
@dataclass
class LefPin:
    name: str
    direction: str
    use: str
    rects: list[tuple[str, float, float, float, float]] = field(default_factory=list)


@dataclass
class LefMacro:
    name: str
    size: tuple[float, float]
    site: str
    pins: dict[str, LefPin]
    obs: list[tuple[str, float, float, float, float]]


def parse_lef_sites(text: str) -> dict[str, tuple[float, float]]:
    """SITE blocks (a line 'SITE name' opening a block, not the 'SITE name ;' inside a MACRO)."""
    return {m.group(1): (float(m.group(2)), float(m.group(3)))
            for m in re.finditer(r"^\s*SITE\s+(\S+)\s*$(?:(?!^\s*END).)*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)",
                                 text, re.S | re.M)}


@lru_cache(maxsize=None)
def kit_sites() -> dict[str, tuple[float, float]]:
    return parse_lef_sites(stdcell_lef().read_text())


def parse_lef_macros(text: str) -> dict[str, LefMacro]:
    macros = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\s*$", text, re.S | re.M):
        name, body = m.group(1), m.group(2)
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
        site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
        pins = {}
        for p in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", body, re.S | re.M):
            d = re.search(r"DIRECTION\s+(\S+)", p.group(2))
            u = re.search(r"USE\s+(\S+)", p.group(2))
            pins[p.group(1)] = LefPin(p.group(1), d.group(1) if d else "", u.group(1) if u else "",
                                      _rects(p.group(2)))
        obs = re.search(r"^\s*OBS(.*?)^\s*END\s*$", body, re.S | re.M)
        macros[name] = LefMacro(name, (float(size.group(1)), float(size.group(2))),
                                site.group(1) if site else "", pins, _rects(obs.group(1)) if obs else [])
    return macros


def _rects(body: str):
    out, layer = [], None
    for line in body.splitlines():
        lm = re.match(r"\s*LAYER\s+(\S+)\s*;", line)
        if lm:
            layer = lm.group(1)
        rm = re.match(r"\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;", line)
        if rm:
            out.append((layer,) + tuple(float(v) for v in rm.groups()))
    return out


@lru_cache(maxsize=None)
def kit_macros() -> dict[str, LefMacro]:
    return parse_lef_macros(stdcell_lef().read_text())


@lru_cache(maxsize=None)
def routing_pitch(layer: str) -> tuple[float, float, str]:
    """(pitch, offset, direction) of a routing layer from the kit's tech LEF."""
    text = tech_lef().read_text()
    m = re.search(rf"^LAYER\s+{layer}\s*$(.*?)^END\s+{layer}", text, re.S | re.M)
    body = m.group(1)
    pitch = float(re.search(r"PITCH\s+([\d.]+)", body).group(1))
    off = re.search(r"OFFSET\s+([\d.]+)", body)
    direction = re.search(r"DIRECTION\s+(\S+)", body).group(1)
    return pitch, float(off.group(1)) if off else 0.0, direction


@lru_cache(maxsize=None)
def via1_m1_enclosure() -> tuple[float, float]:
    """(x, y) size of the Metal1 part of the kit's default Via1 (Via1_XX) from the tech LEF."""
    text = tech_lef().read_text()
    m = re.search(r"VIA\s+Via1_XX\s+DEFAULT(.*?)END\s+Via1_XX", text, re.S | re.I)
    r = re.search(r"LAYER\s+Metal1\s*;\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", m.group(1))
    x0, y0, x1, y1 = (float(v) for v in r.groups())
    return round(x1 - x0, 4), round(y1 - y0, 4)


# ---------------------------------------------------------------- GDS by the kit's layer names
# One way for every stage (checks, views, planted faults, the row facts below) to read and edit a layout.
def open_cell(gds: Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    """The layout read from `gds` and its cell `cell` (a KeyError when the GDS has no such cell)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise KeyError(f"{cell} not in {gds}")
    return ly, c


def layer_index(ly: kdb.Layout, name: str, create: bool = False) -> int | None:
    """The layout's index of a kit layer ('Metal1.pin'); None when it has no such layer, unless create."""
    ln, dt = layers()[name]
    return ly.layer(ln, dt) if create else ly.find_layer(ln, dt)


def region(ly: kdb.Layout, cell: kdb.Cell, name: str, merged: bool = True) -> kdb.Region:
    """Every shape of a kit layer in `cell` and below it (empty when the layout has no such layer), merged unless
    asked not to (the row facts count the kit's own shapes one by one)."""
    idx = layer_index(ly, name)
    if idx is None:
        return kdb.Region()
    reg = kdb.Region(cell.begin_shapes_rec(idx))
    return reg.merged() if merged else reg


def texts(ly: kdb.Layout, cell: kdb.Cell, name: str) -> list[tuple[str, kdb.Point]]:
    """The labels (text, position) on a kit layer in `cell` itself, in the layout's order."""
    idx = layer_index(ly, name)
    if idx is None:
        return []
    return [(s.text.string, s.text.trans.disp) for s in cell.shapes(idx).each() if s.is_text()]


def edit_layer(gds: Path, cell: str, name: str, edit, out: Path) -> Path:
    """A copy of `gds` written to `out` with the shapes of one kit layer in `cell` itself replaced by
    edit(region, cell, layout) (the planted faults and the damage tests)."""
    ly, c = open_cell(gds, cell)
    li = layer_index(ly, name, create=True)
    reg = edit(kdb.Region(c.shapes(li)), c, ly)
    c.shapes(li).clear()
    c.shapes(li).insert(reg)
    ly.write(str(out))
    return Path(out)


# ---------------------------------------------------------------- the row facts, measured on kit cells
@lru_cache(maxsize=None)
def kit_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.read(str(stdcell_gds()))
    return ly


def _um(v: int, ly: kdb.Layout) -> float:
    return round(v * ly.dbu, 4)


@dataclass(frozen=True)
class RowFacts:
    site: str
    site_w: float
    row_h: float
    boundary_layer: str
    boundary_gds: tuple[int, int]
    vss_rail: tuple[float, float]        # Metal1 y-range of the ground rail (full cell width)
    vdd_rail: tuple[float, float]
    pin_layer: str
    label_layer: str
    nwell_y: tuple[float, float]
    nwell_ext: float                     # NWell overhang past each vertical cell edge
    psd_y: tuple[float, float]           # pSD over the PMOS band
    psd_ext: float
    ptap_y: tuple[float, float]          # full-width Activ strip under the VSS rail
    ptap_psd_y: tuple[float, float]      # pSD over that strip
    ntap_y: tuple[float, float]          # full-width Activ strip under the VDD rail (no pSD)
    tie_pitch: float
    tie_x0: float                        # x of the first tie contact's left edge
    tie_size: float
    ntap_has_psd: bool
    cont_size: float                     # the one square size of every Cont.drawing shape in the kit's GDS

    def as_dict(self) -> dict:
        return asdict(self)


def one_contact_size(ly: kdb.Layout) -> float:
    """The side (um) of the one square every Cont.drawing shape of `ly` is, each cell's own shapes counted once;
    a ValueError naming the sizes found (and where, a few) when they are not all one square size."""
    li = layer_index(ly, "Cont.drawing")
    found: dict[tuple, list[str]] = {}
    for cell in ly.each_cell():
        for p in (kdb.Region(cell.shapes(li)).each() if li is not None else ()):
            b = p.bbox()
            key = (_um(b.width(), ly), _um(b.height(), ly), p.is_box())
            found.setdefault(key, []).append(f"{cell.name} ({_um(b.left, ly)}, {_um(b.bottom, ly)})")
    (w, h, box), = found if len(found) == 1 else ((None, None, False),)
    if not box or w != h:
        sizes = "; ".join(f"{w} x {h} um{'' if box else ' (not a rectangle)'}: {len(at)}, e.g. {', '.join(at[:3])}"
                          for (w, h, box), at in sorted(found.items(), key=lambda kv: -len(kv[1])))
        raise ValueError(f"the kit's contacts (Cont.drawing) are not all one square size: {sizes or 'none found'}")
    return w


@lru_cache(maxsize=None)
def kit_contact_size() -> float:
    """The kit's contact size, measured on every cell of its standard-cell GDS."""
    return one_contact_size(kit_layout())


def measure_cell(name: str) -> RowFacts:
    """Measure the row facts on one kit cell."""
    ly = kit_layout()
    cell = ly.cell(name)
    if cell is None:
        raise KeyError(f"kit cell {name} not in {stdcell_gds()}")
    sites = kit_sites()
    macro = kit_macros()[name]
    site_w, row_h = sites[macro.site]
    W = macro.size[0]
    dbu = ly.dbu

    # Boundary: the prBoundary.* layer holding exactly the (0,0)-(W,H) box.
    boundary = None
    for lname in sorted(n for n in layers() if n.startswith("prBoundary.")):
        reg = region(ly, cell, lname, merged=False)
        if reg.count() == 1 and reg.bbox() == kdb.DBox(0, 0, W, row_h).to_itype(dbu):
            boundary = lname
    if boundary is None:
        raise ValueError(f"{name}: no prBoundary layer holds the cell box")

    # Rails: the LEF's power and ground pins' full-width rectangles, confirmed on the GDS pin layer.
    def rail(use):
        pin = next(p for p in macro.pins.values() if p.use == use)
        full = [r for r in pin.rects if abs(r[1]) < 1e-6 and abs(r[3] - W) < 1e-6]
        return (full[0][2], full[0][4])

    vss, vdd = rail("GROUND"), rail("POWER")
    # Pin layer: the Metal1 purpose other than drawing whose shapes lie on the LEF pin geometry and touch
    # every pin.
    pin_layer = label_layer = None
    pin_geo = {p.name: kdb.Region([kdb.DBox(*r[1:]).to_itype(dbu) for r in p.rects]) for p in macro.pins.values()}
    all_geo = kdb.Region()
    for g in pin_geo.values():
        all_geo += g
    for lname in sorted(n for n in layers() if n.startswith("Metal1.") and n != "Metal1.drawing"):
        reg = region(ly, cell, lname, merged=False)
        if not reg.is_empty() and (reg - all_geo).is_empty() and all(not (reg & g).is_empty() for g in pin_geo.values()):
            pin_layer = lname
    for lname in sorted(n for n in layers() if n.startswith("Metal1.")):
        idx = layer_index(ly, lname)
        if idx is None:
            continue
        texts = {s.text.string for s in cell.shapes(idx).each() if s.is_text()}
        if set(macro.pins) <= texts:
            label_layer = lname
    if not pin_layer or not label_layer:
        raise ValueError(f"{name}: pin or label layer not found")

    nw = region(ly, cell, "NWell.drawing", merged=False).bbox()
    psd = region(ly, cell, "pSD.drawing", merged=False)
    act = region(ly, cell, "Activ.drawing", merged=False)
    cont = region(ly, cell, "Cont.drawing", merged=False)
    full_w = [p.bbox() for p in act.each() if p.bbox().left <= 0 and p.bbox().right >= round(W / dbu)]
    ptap = min(full_w, key=lambda b: b.bottom)
    ntap = max(full_w, key=lambda b: b.bottom)
    psd_boxes = sorted((p.bbox() for p in psd.each()), key=lambda b: b.bottom)
    ptap_psd = next(b for b in psd_boxes if b.contains(ptap.center()))
    upper = [b for b in psd_boxes if b.bottom > ptap.top]
    psd_band = upper[0]
    ntap_has_psd = any(b.contains(ntap.center()) for b in psd_boxes)
    ties = sorted({c.bbox().left for c in cont.each() if ptap.contains(c.bbox().center())})
    pitch = min(b - a for a, b in zip(ties, ties[1:])) if len(ties) > 1 else round(site_w / dbu)
    tie_size = next(c.bbox().width() for c in cont.each() if ptap.contains(c.bbox().center()))
    return RowFacts(
        site=macro.site, site_w=site_w, row_h=row_h,
        boundary_layer=boundary, boundary_gds=layers()[boundary],
        vss_rail=vss, vdd_rail=vdd, pin_layer=pin_layer, label_layer=label_layer,
        nwell_y=(_um(nw.bottom, ly), _um(nw.top, ly)), nwell_ext=_um(-nw.left, ly),
        psd_y=(_um(psd_band.bottom, ly), _um(psd_band.top, ly)), psd_ext=_um(-psd_band.left, ly),
        ptap_y=(_um(ptap.bottom, ly), _um(ptap.top, ly)),
        ptap_psd_y=(_um(ptap_psd.bottom, ly), _um(ptap_psd.top, ly)),
        ntap_y=(_um(ntap.bottom, ly), _um(ntap.top, ly)),
        tie_pitch=_um(pitch, ly), tie_x0=_um(ties[0] % pitch, ly), tie_size=_um(tie_size, ly),
        ntap_has_psd=ntap_has_psd, cont_size=kit_contact_size(),
    )


def agreed_row_facts(cells: tuple[str, ...]) -> RowFacts:
    """The row facts measured on each of `cells`; they must agree on every one (a ValueError names the first
    cell that differs and how)."""
    facts = [measure_cell(c) for c in cells]
    for name, f in zip(cells[1:], facts[1:]):
        if f != facts[0]:
            diff = {k: (v, getattr(f, k)) for k, v in facts[0].as_dict().items() if getattr(f, k) != v}
            raise ValueError(f"row facts of {name} differ from {cells[0]}: {diff}")
    return facts[0]


@lru_cache(maxsize=None)
def row_facts() -> RowFacts:
    """The row facts, measured on the reference kit cells; they must agree on every one."""
    return agreed_row_facts(REFERENCE_CELLS)

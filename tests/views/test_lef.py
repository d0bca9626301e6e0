"""The LEF view: written from the GDS, read by OpenROAD with the kit's LEFs, its pins on the GDS pins,
the committed file equal to the regenerated one."""
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from domino import kit, preflight, spec
from domino.views import lef


@pytest.fixture(scope="module")
def lef_text(built, tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / "retune_domino.lef"
    lef.write([(s, built[s.name].gds) for s in spec.all_specs()], path)
    return path


def test_committed_lef_equals_the_regenerated_one(lef_text):
    assert lef.LEF.read_text() == lef_text.read_text(), "lib/retune_domino.lef is stale: run `make views`"


def test_openroad_reads_it_with_the_kit_lefs_without_warnings(lef_text, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {kit.tech_lef()}\nread_lef {kit.stdcell_lef()}\nread_lef {lef_text}\n"
                      "foreach m [[[ord::get_db] findLib retune_domino] getMasters] "
                      "{ puts \"MASTER [$m getName] [$m getWidth] [$m getHeight] [llength [$m getMTerms]]\" }\n")
    out = preflight.run(["openroad", "-exit", "-no_init", str(script)], guard=120)   # hang guard; 0.1 s measured
    log = out.stdout + out.stderr
    assert out.returncode == 0, log
    assert not re.search(r"WARNING|ERROR", log), log
    masters = {m.group(1): m.groups()[1:] for m in re.finditer(r"^MASTER (\S+) (\d+) (\d+) (\d+)", log, re.M)}
    f = kit.row_facts()
    for s in spec.all_specs():
        w, h, pins = masters[s.name]
        assert int(h) == round(f.row_h * 1000) and int(w) % round(f.site_w * 1000) == 0
        assert int(pins) == len(s.ports)                    # every port, the rails too


def test_every_lef_pin_lies_on_its_gds_pin(built, lef_text):
    text = lef_text.read_text()
    for s in spec.all_specs():
        assert lef.check_against_gds(text, s.name, built[s.name].gds) == [], s.name
    pins = lef.parse_pins(text)["dom_and2_1"]
    assert "USE CLOCK" in re.search(r"PIN CLK.*?END CLK", text, re.S).group(0)
    assert pins["A"] and pins["VDD"] and pins["Z"]


@pytest.mark.parametrize("cell,pin", [("dom_and2_1", "A"), ("dom_or4_1", "Z")])
def test_a_pin_moved_off_its_shape_is_caught(built, lef_text, cell, pin):
    text = lef_text.read_text()
    macro = re.search(rf"^MACRO {cell}\b.*?^END {cell}", text, re.M | re.S)
    block = re.search(rf"PIN {pin}\b.*?END {pin}", macro.group(0), re.S)

    def shift(m):
        x0, y0, x1, y1 = (float(v) for v in m.groups())
        return f"RECT {x0 + 0.5:.3f} {y0:.3f} {x1 + 0.5:.3f} {y1:.3f} ;"
    moved_block = re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", shift, block.group(0), count=1)
    damaged = text.replace(macro.group(0), macro.group(0).replace(block.group(0), moved_block, 1), 1)
    assert damaged != text
    problems = lef.check_against_gds(damaged, cell, built[cell].gds)
    assert any(f"{cell}/{pin}" in p and "not on the GDS pin" in p for p in problems), problems


def pin_bars_gds(s: spec.CellSpec, path: Path) -> Path:
    """A stand-in layout of `s` (nothing drawn by the macro): its boundary and one Metal1 pin bar with its label
    per port, placed in the reverse of the spec's order (the LEF's order must come from the spec, not the GDS)."""
    f = kit.row_facts()
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(s.name)
    n = len(s.ports)
    c.shapes(kit.layer_index(ly, f.boundary_layer, create=True)).insert(kdb.DBox(0, 0, n * f.site_w, f.row_h))
    for k, name in enumerate(reversed(s.port_names)):
        bar = kdb.DBox(k * f.site_w + 0.16, 1.0, k * f.site_w + 0.32, 2.0)
        for layer in ("Metal1.drawing", f.pin_layer):
            c.shapes(kit.layer_index(ly, layer, create=True)).insert(bar)
        label = kdb.DText(name, bar.center().x, bar.center().y)
        c.shapes(kit.layer_index(ly, f.label_layer, create=True)).insert(label)
    ly.write(str(path))
    return path


@pytest.mark.quick
def test_lef_pins_come_from_the_spec_ports(and2_b_first, tmp_path):
    """PIN order, DIRECTION and USE are the spec's ports: data inputs listed B first give PIN B first."""
    s = and2_b_first
    text = lef.render([lef.cell_view(s, pin_bars_gds(s, tmp_path / "bars.gds"))])
    pins = re.findall(r"^  PIN (\S+)\n    DIRECTION (\S+) ;\n    USE (\S+) ;", text, re.M)
    assert pins == [("B", "INPUT", "SIGNAL"), ("A", "INPUT", "SIGNAL"), ("CLK", "INPUT", "CLOCK"),
                    ("Z", "OUTPUT", "SIGNAL"), ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]
    antenna = dict(re.findall(r"^  PIN (\S+)\n(?:(?!  END).*\n)*?\s+(ANTENNA\w+AREA)", text, re.M))
    assert antenna == {"B": "ANTENNAGATEAREA", "A": "ANTENNAGATEAREA", "CLK": "ANTENNAGATEAREA",
                       "Z": "ANTENNADIFFAREA"}

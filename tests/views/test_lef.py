"""The LEF view: written from the GDS, read by OpenROAD with the kit's LEFs, its pins on the GDS pins,
the committed file equal to the regenerated one."""
import re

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
        assert int(pins) == len(s.signal_pins) + 2          # and VDD, VSS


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

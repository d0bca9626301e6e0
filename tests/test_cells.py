"""Every cell builds from source: 0 kit DRC errors, LVS match, row facts obeyed, pins reachable."""
import pytest

from domino import array, faults, rowcheck, spec

NAMES = [s.name for s in spec.all_specs()]
ISSUE_CELLS = {"dom_and2_1", "dom_and3_1", "dom_and4_1", "dom_or2_1", "dom_or4_1", "dom_ao21_1", "dom_ao22_1"}


def test_the_cell_set_is_complete():
    assert ISSUE_CELLS <= set(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_drc_clean(built, name):
    r = built[name]
    assert r.drc.clean, r.drc.by_rule


@pytest.mark.parametrize("name", NAMES)
def test_lvs_match(built, name):
    r = built[name]
    assert r.lvs.match, r.lvs.problems


@pytest.mark.parametrize("name", NAMES)
def test_obeys_row_facts(built, name):
    s = spec.by_name(name)
    assert rowcheck.check_row_facts(built[name].gds, name, s.inputs + ["CLK", "Z"]) == []


@pytest.mark.parametrize("name", NAMES)
def test_pins_reachable_from_metal2_tracks(built, name):
    s = spec.by_name(name)
    assert rowcheck.check_pin_access(built[name].gds, name, s.inputs + ["CLK", "Z"]) == []


def test_row_fact_check_catches_a_clipped_nwell(built, tmp_path):
    import klayout.db as kdb
    from domino import kit
    name = "dom_and2_1"
    ly = kdb.Layout()
    ly.read(str(built[name].gds))
    c = ly.cell(name)
    nw = ly.layer(*kit.layers()["NWell.drawing"])
    reg = kdb.Region(c.shapes(nw)) - kdb.Region(kdb.Box(-1000, 0, 0, 5000))   # clipped at the cell edge
    c.shapes(nw).clear()
    c.shapes(nw).insert(reg)
    bad = tmp_path / "clipped.gds"
    ly.write(str(bad))
    problems = rowcheck.check_row_facts(bad, name, ["A", "B", "CLK", "Z"])
    assert any("NWell" in p for p in problems)


def test_pin_access_check_catches_an_off_track_pin(built, tmp_path):
    """A pin bar narrowed to 0.16 um between two tracks cannot hold a via."""
    import klayout.db as kdb
    from domino import kit
    name = "dom_and2_1"
    ly = kdb.Layout()
    ly.read(str(built[name].gds))
    c = ly.cell(name)
    pin = ly.layer(*kit.layers()["Metal1.pin"])
    shapes, dbu = rowcheck.pin_shapes(built[name].gds, name)
    box = shapes["A"].bbox()
    reg = kdb.Region(c.shapes(pin)) - kdb.Region(box)
    reg.insert(kdb.Box(240 + 480 * (box.left // 480) - 80 + 1000, box.bottom, 240 + 480 * (box.left // 480) + 80 + 1000, box.top))
    c.shapes(pin).clear()
    c.shapes(pin).insert(reg)
    # move the label onto the narrowed bar
    txt = ly.layer(*kit.layers()["Metal1.text"])
    for s in list(c.shapes(txt).each()):
        if s.is_text() and s.text.string == "A":
            s.text = kdb.Text("A", kdb.Trans(240 + 480 * (box.left // 480) + 1000, box.center().y))
    bad = tmp_path / "offtrack.gds"
    ly.write(str(bad))
    assert rowcheck.check_pin_access(bad, name, ["A"]) != []


def test_abutment_array_drc_clean(built, tmp_path):
    res = array.build_and_check(mp=4, gds_by_cell={n: built[n].gds for n in NAMES}, out_dir=tmp_path)
    assert res.clean, res.by_rule


def test_abutment_array_drc_catches_a_fault(built, tmp_path):
    name = "dom_and2_1"
    bad = faults.cut_spacing(built[name].gds, name, "A", 0.10, tmp_path / f"{name}.gds")
    gds = {n: built[n].gds for n in NAMES}
    gds[name] = bad
    res = array.build_and_check(mp=4, gds_by_cell=gds, out_dir=tmp_path / "arr")
    assert not res.clean and res.by_rule.get("M1.b", 0) >= 1

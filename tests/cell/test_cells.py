"""Every cell builds from source: 0 kit DRC errors, LVS match, row facts obeyed, pins reachable."""
import pytest

from domino.cell import array
from domino import kit, spec
from domino.check import faults, pins, rowfacts

NAMES = [s.name for s in spec.all_specs()]
# issue 5: seven functions in drives 1 and 2, the carry, the comparator bit, the mux and the clock buffer
ISSUE_CELLS = {f"dom_{f}_{d}" for f in ("and2", "and3", "and4", "or2", "or4", "ao21", "ao22") for d in (1, 2)} | {
    "dom_maj3_1", "dom_cmp_1", "dom_mux2_1", "dom_clkbuf_1"}


def test_the_cell_set_is_complete():
    assert ISSUE_CELLS <= set(NAMES) and len(ISSUE_CELLS) == 18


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
    assert rowfacts.check_row_facts(built[name].gds, name, s.port_names) == []


@pytest.mark.parametrize("name", NAMES)
def test_pins_reachable_from_metal2_tracks(built, name):
    s = spec.by_name(name)
    assert pins.check_pin_access(built[name].gds, name, s.signal_pins) == []


def test_row_fact_check_catches_a_clipped_nwell(built, tmp_path):
    import klayout.db as kdb
    name = "dom_and2_1"
    clip = lambda reg, c, ly: reg - kdb.Region(kdb.Box(-1000, 0, 0, 5000))   # clipped at the cell edge
    bad = kit.edit_layer(built[name].gds, name, "NWell.drawing", clip, tmp_path / "clipped.gds")
    problems = rowfacts.check_row_facts(bad, name, spec.by_name(name).port_names)
    assert any("NWell" in p for p in problems)


def test_pin_access_check_catches_an_off_track_pin(built, tmp_path):
    """A pin bar narrowed to 0.16 um between two tracks cannot hold a via."""
    import klayout.db as kdb
    name = "dom_and2_1"
    shapes, dbu = pins.pin_shapes(built[name].gds, name)
    box = shapes["A"].bbox()
    x = 240 + 480 * (box.left // 480) + 1000          # 0.28 um past a track, 0.20 um before the next

    def narrow(reg, c, ly):
        txt = kit.layer_index(ly, "Metal1.text", create=True)   # move the label onto the narrowed bar
        for s in list(c.shapes(txt).each()):
            if s.is_text() and s.text.string == "A":
                s.text = kdb.Text("A", kdb.Trans(x, box.center().y))
        out = reg - kdb.Region(box)
        out.insert(kdb.Box(x - 80, box.bottom, x + 80, box.top))
        return out

    bad = kit.edit_layer(built[name].gds, name, "Metal1.pin", narrow, tmp_path / "offtrack.gds")
    assert pins.check_pin_access(bad, name, ["A"]) != []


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

"""The row facts are measured from the kit's LEF and GDS and agree on every reference cell."""
import json

import klayout.db as kdb
import pytest

from domino import ROOT, kit, spec
from domino.cell import layout
from domino.check import rowfacts, verify

pytestmark = pytest.mark.quick


def test_facts_agree_across_reference_cells():
    facts = [kit.measure_cell(c) for c in kit.REFERENCE_CELLS]
    assert len(kit.REFERENCE_CELLS) >= 5
    assert all(f == facts[0] for f in facts)
    assert kit.row_facts() == facts[0]


def test_facts_are_self_consistent():
    f = kit.row_facts()
    # rails centred on the row edges, ties under the rails, NWell over the upper half, pSD inside NWell
    assert f.vss_rail[0] == -f.vss_rail[1] and abs((f.vdd_rail[0] + f.vdd_rail[1]) / 2 - f.row_h) < 1e-9
    assert f.vss_rail[0] <= f.ptap_y[0] and f.ptap_y[1] <= f.vss_rail[1]
    assert f.vdd_rail[0] <= f.ntap_y[0] and f.ntap_y[1] <= f.vdd_rail[1]
    assert f.nwell_y[0] < f.psd_y[0] < f.psd_y[1] < f.ntap_y[0] < f.nwell_y[1]
    assert f.nwell_ext > 0 and f.psd_ext > 0 and not f.ntap_has_psd
    assert abs(f.tie_pitch - f.site_w) < 1e-9
    assert abs(f.tie_x0 + f.tie_size / 2 - f.site_w / 2) < 1e-9  # tie contacts centred in each site
    assert f.boundary_layer.startswith("prBoundary") and f.pin_layer == "Metal1.pin"


def test_site_comes_from_the_lef():
    sites = kit.parse_lef_sites(kit.stdcell_lef().read_text())
    f = kit.row_facts()
    assert sites[f.site] == (f.site_w, f.row_h)


def test_disagreeing_cell_is_detected():
    """The agreement check can fail: sg13g2_buf_1's pSD overhang (0.065) differs from the others (0.07). (The
    check is called on its own cell list: the cached facts the session's background stages read stay as they
    are.)"""
    assert kit.agreed_row_facts(kit.REFERENCE_CELLS) == kit.row_facts()
    with pytest.raises(ValueError, match="row facts of sg13g2_buf_1 differ .*psd_ext"):
        kit.agreed_row_facts(kit.REFERENCE_CELLS + ("sg13g2_buf_1",))


def test_contact_size_is_measured_on_every_kit_contact():
    """Every Cont.drawing shape of the kit's GDS is one 0.16 um square, the deck's Cnt.a."""
    assert kit.row_facts().cont_size == kit.kit_contact_size() == 0.16 == kit.rules()["Cnt_a"]


def test_a_kit_of_two_contact_sizes_is_refused():
    ly = kdb.Layout()
    ly.read(str(kit.stdcell_gds()))          # a copy: the cached kit layout stays as it is
    li = kit.layer_index(ly, "Cont.drawing")
    shape = next(iter(ly.cell("sg13g2_inv_1").shapes(li).each()))
    shape.box = kdb.Box(shape.box.left, shape.box.bottom, shape.box.right, shape.box.top - 20)
    with pytest.raises(ValueError, match=r"not all one square size: 0.16 x 0.16 um: \d+, .*; 0.16 x 0.14 um: 1, "
                                         r"e.g. sg13g2_inv_1"):
        kit.one_contact_size(ly)


def test_the_macro_inputs_carry_the_contact_size(tmp_path):
    facts, _ = layout.write_tech_inputs(tmp_path)
    assert json.loads(facts.read_text())["cont_size"] == kit.row_facts().cont_size


CELL = "dom_and2_1"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return layout.draw(CELL, spec.by_name(CELL).macro_params(), tmp_path_factory.mktemp("drawn")).gds


def resized_tie_contact(gds, w, h, out):
    # A deliberate damage used by a test: the first ptap tie contact redrawn w x h um (left edge and centre kept).
    f = kit.row_facts()
    cy = (f.ptap_y[0] + f.ptap_y[1]) / 2

    def edit(reg, c, ly):
        old = kdb.DBox(f.tie_x0, cy - f.tie_size / 2, f.tie_x0 + f.tie_size, cy + f.tie_size / 2).to_itype(ly.dbu)
        assert [p.bbox() for p in reg.each() if p.bbox() == old] == [old]
        new = reg - kdb.Region(old)
        new.insert(kdb.DBox(f.tie_x0, cy - h / 2, f.tie_x0 + w, cy + h / 2).to_itype(ly.dbu))
        return new

    return kit.edit_layer(gds, CELL, "Cont.drawing", edit, out)


def test_the_drawn_cell_has_only_kit_size_contacts(drawn):
    assert rowfacts.check_row_facts(drawn, CELL, spec.by_name(CELL).port_names) == []


def test_a_shrunk_tie_contact_passes_the_kit_drc_but_not_the_row_facts(drawn, tmp_path):
    bad = resized_tie_contact(drawn, 0.16, 0.14, tmp_path / "shrunk.gds")
    assert verify.run_drc(bad, CELL, tmp_path / "drc").clean      # the kit deck size-checks squares and bars only
    assert rowfacts.check_row_facts(bad, CELL, spec.by_name(CELL).port_names) == [
        "Cont.drawing: 1 contact(s) not the kit's 0.16 x 0.16 um: 0.16 x 0.14 um at (0.16, -0.07)"]


def test_a_contact_one_nm_too_wide_fails_the_row_facts(drawn, tmp_path):
    bad = resized_tie_contact(drawn, 0.161, 0.16, tmp_path / "wide.gds")
    assert rowfacts.check_row_facts(bad, CELL, spec.by_name(CELL).port_names) == [
        "Cont.drawing: 1 contact(s) not the kit's 0.16 x 0.16 um: 0.161 x 0.16 um at (0.16, -0.08)"]


# The tie pitch is the smallest gap between the ptap's tie contacts: on a copy of the kit's sg13g2_or4_1 with one
# inner tie contact removed (gaps 0.48 and 0.96 um), measured in a child process (the session's background
# stages read the kit layout this test edits).
TIE_PROBE = """
from domino import kit
ly = kit.kit_layout()
cell = ly.cell("sg13g2_or4_1")
f = kit.measure_cell("sg13g2_or4_1")
li = kit.layer_index(ly, "Cont.drawing")
ties = [s for s in cell.shapes(li).each() if s.bbox().top * ly.dbu < f.ptap_y[1]]
xs = sorted({s.bbox().left for s in ties})
assert len(xs) >= 4, xs
for s in [s for s in ties if s.bbox().left == xs[2]]:     # the kit draws some contacts twice, one on another
    cell.shapes(li).erase(s)
print("pitch", kit.measure_cell("sg13g2_or4_1").tie_pitch)
"""


@pytest.mark.quick
def test_the_tie_pitch_is_the_smallest_gap_between_tie_contacts():
    from tests.test_bad_input import run
    rc, out, err = run(ROOT, "-c", TIE_PROBE, module=None)
    assert rc == 0 and "pitch 0.48" in out, (rc, out, err)

"""The row facts are measured from the kit's LEF and GDS and agree on every reference cell."""
import pytest

from domino import kit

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

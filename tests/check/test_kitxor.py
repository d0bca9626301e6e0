"""The KLayout XOR finds no cell of ours equal to a kit cell, and does find a kit cell under our name."""
import klayout.db as kdb

from domino import kit, spec
from domino.check import kitxor


def test_no_cell_of_ours_equals_a_kit_cell(built):
    for s in spec.all_specs():
        assert kitxor.equal_kit_cells(built[s.name].gds, s.name) == [], s.name


def test_a_renamed_kit_cell_is_caught(tmp_path):
    kly = kit.kit_layout()
    ly = kdb.Layout()
    ly.dbu = kly.dbu
    fake = ly.create_cell("dom_and2_1")
    fake.copy_tree(kly.cell("sg13g2_and2_1"))
    gds = tmp_path / "renamed.gds"
    ly.write(str(gds))
    assert "sg13g2_and2_1" in kitxor.equal_kit_cells(gds, "dom_and2_1")

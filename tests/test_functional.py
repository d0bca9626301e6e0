"""Every cell's Magic extraction evaluates its spec's function at every input combination, typ and slow;
the check fails on a layout whose two inputs of an asymmetric cell are swapped."""
import pytest

from domino import faults, functional, spec


@pytest.mark.parametrize("corner", functional.CORNERS)
def test_every_cell_matches_its_truth_table(truth, corner):
    assert truth[corner] == []


def test_the_check_covers_every_combination_of_every_cell(built, tmp_path):
    duts = functional.truth_duts(spec.all_specs(), {n: r.gds for n, r in built.items()}, tmp_path)
    assert {d.cell for d in duts} == {s.name for s in spec.all_specs()}
    assert all(d.view == "pex" and d.mode == "truth" for d in duts)


def test_swapped_inputs_of_an_asymmetric_cell_are_caught(built, tmp_path):
    """dom_ao21_1 is (A*B)+C: with the labels of A and C swapped the layout computes (C*B)+A."""
    name = "dom_ao21_1"
    bad = faults.swap_pins(built[name].gds, name, "A", "C", tmp_path / f"{name}.gds")
    res = functional.check_cells([spec.by_name(name)], tmp_path / "run", {name: bad}, corners=("typ",))
    assert any("inputs ['A', 'B', 'C']=001" in m for m in res["typ"]), res

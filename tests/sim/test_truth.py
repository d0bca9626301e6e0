"""Every cell's Magic extraction agrees with its Verilog model at every input combination, typ and slow; the
check fails on a layout whose two inputs of an asymmetric cell are swapped, and on a wrong model. The Verilog
models match every cell's truth table in Icarus on the same schedule (a wrong model is caught)."""
import pytest

from domino.check import faults
from domino.sim import bench, truth
from domino import corners, spec
from domino.views import verilog


@pytest.mark.parametrize("corner", corners.LIBRARY_CORNERS)
def test_every_cell_matches_its_verilog_model(truth_results, corner):
    assert truth_results[corner] == []


def test_the_check_covers_every_combination_of_every_cell(built, tmp_path):
    duts = truth.truth_duts(spec.all_specs(), {n: r.gds for n, r in built.items()}, tmp_path)
    assert {d.cell for d in duts} == {s.name for s in spec.all_specs()}
    assert all(d.view == "pex" and d.mode == "truth" for d in duts)


# (cell, the two inputs swapped, a combination where the swapped layout differs from the cell's function)
SWAPS = [("dom_ao21_1", "A", "C", "001"),       # (A*B)+C computes (C*B)+A
         ("dom_ao22_1", "B", "C", "1100")]      # (A*B)+(C*D) computes (A*C)+(B*D)


@pytest.mark.parametrize("name,a,b,combo", SWAPS)
def test_swapped_inputs_of_an_asymmetric_cell_are_caught(built, tmp_path, name, a, b, combo):
    bad = faults.swap_pins(built[name].gds, name, a, b, tmp_path / f"{name}.gds")
    res = truth.check_cells([spec.by_name(name)], tmp_path / "run", {name: bad}, corners=("typ",))
    inputs = list(spec.by_name(name).inputs)
    assert any(f"inputs {inputs}={combo}" in m for m in res["typ"]), res


# (what the wrong model of dom_and2_1 does, a disagreement the extraction must show)
WRONG_MODELS = [("else if (A | B) z = 1'b1;", "=01, Z at eval1"),    # computes A | B
                ("else z = A & B;", "=11, Z at eval2")]               # lets Z fall when the inputs fall in evaluate


@pytest.mark.parametrize("model_line,disagreement", WRONG_MODELS)
def test_a_wrong_verilog_model_is_caught_by_the_extraction(built, tmp_path, model_line, disagreement):
    wrong = tmp_path / "wrong.v"
    wrong.write_text(verilog.VERILOG.read_text().replace("else if (A & B) z = 1'b1;", model_line, 1))
    name = "dom_and2_1"
    res = truth.check_cells([spec.by_name(name)], tmp_path / "run", {name: built[name].gds},
                            corners=("typ",), model=wrong)
    assert any(disagreement in m for m in res["typ"]), res


def test_an_undefined_model_output_is_refused(tmp_path):
    """A model whose Z stays unknown gives no expected values: the check stops instead of comparing."""
    broken = tmp_path / "x.v"
    broken.write_text(verilog.VERILOG.read_text().replace("if (CLK !== 1'b1) z = 1'b0;", "if (CLK !== 1'b1) z = 1'bx;", 1))
    with pytest.raises(RuntimeError, match="gives Z=x"):
        truth.model_samples([spec.by_name("dom_and2_1")], broken, "typ", tmp_path)


def test_verilog_models_match_every_truth_table(tmp_path):
    bad, n = truth.check_models(spec.all_specs(), verilog.VERILOG, tmp_path)
    assert n == sum(2 ** len(s.inputs) for s in spec.all_specs()) and bad == [], bad


def test_a_wrong_verilog_model_is_caught(tmp_path):
    """dom_and2_1's model computing A | B, and a model that lets Z fall in evaluate."""
    text = verilog.VERILOG.read_text()
    wrong = tmp_path / "wrong.v"
    wrong.write_text(text.replace("else if (A & B) z = 1'b1;", "else if (A | B) z = 1'b1;", 1))
    bad, _ = truth.check_models([spec.by_name("dom_and2_1")], wrong, tmp_path / "a")
    assert any(b.startswith("MISMATCH dom_and2_1 A B=01 at eval1") for b in bad), bad
    leaky = tmp_path / "leaky.v"
    leaky.write_text(text.replace("else if (A & B) z = 1'b1;", "else z = A & B;", 1))
    bad, _ = truth.check_models([spec.by_name("dom_and2_1")], leaky, tmp_path / "b")
    assert any(b.startswith("MISMATCH dom_and2_1 A B=11 at eval2") for b in bad), bad


# The check's step bound (truth.TRUTH_STEP_PS) against a 1 ps step: dom_or4_1 at typ (its extraction, every one of
# its 16 combinations), the cell whose levels moved most at coarse bounds.
def test_the_check_step_holds_the_stated_precision(built, tmp_path):
    name = "dom_or4_1"
    duts = truth.truth_duts([spec.by_name(name)], {name: built[name].gds}, tmp_path)
    ref = truth.samples(bench.run_session(duts, "typ", tmp_path / "fine", step_ps=1))
    got = truth.samples(bench.run_session(duts, "typ", tmp_path / "production"))
    assert len(ref) == 16 * len(truth.TRUTH_SAMPLES) and set(got) == set(ref)
    assert truth.precision_problems(ref, got) == []


@pytest.mark.quick
@pytest.mark.parametrize("got, fails", [(1.0 + 0.00099, False), (1.0 + 0.00101, True), (1.0 - 0.00101, True)])
def test_the_level_limit_on_each_side(got, fails):
    key = ("dom_and2_1_pex_truth", "truth_11", "eval2")
    assert bool(truth.precision_problems({key: 1.0}, {key: got})) == fails


@pytest.mark.quick
def test_a_level_not_read_is_a_problem():
    key = ("dom_and2_1_pex_truth", "truth_11", "eval2")
    assert "not read" in truth.precision_problems({key: 1.0}, {})[0]

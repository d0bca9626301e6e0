"""The 4-bit ACS slice (first part of issue 7): the reference model and its tie rule, the exhaustive cases and
the structural netlist equal to what the code writes, and the netlist of our cells and kit flip-flops against
every case in Icarus; a damaged netlist (one mux's select rails swapped) is caught."""
from domino.blocks import acs
from domino import kit, spec
from domino.views import verilog


def test_the_model_adds_compares_and_selects_with_the_references_tie_rule():
    assert acs.acs_step(3, 5, 4, 1) == (6, 1)          # S0 = 7, S1 = 6: S1 is smaller
    assert acs.acs_step(5, 3, 1, 4) == (6, 0)          # S0 = 6, S1 = 7: S0 is smaller
    assert acs.acs_step(2, 4, 4, 2) == (6, 1)          # equal: S1 counts as the smaller (the reference)
    assert acs.acs_step(15, 15, 7, 7) == (22, 1)       # the carry is kept: no overflow
    cases = list(acs.all_cases())
    assert len(cases) == 2 ** 14 and len({c[:4] for c in cases}) == 2 ** 14
    assert all(pm == min(a + c, b + d) for a, b, c, d, pm, _ in cases)


def test_committed_cases_and_netlist_equal_the_generated_ones(tmp_path):
    assert acs.CASES.read_text() == acs.write_cases(tmp_path / "cases.txt").read_text()
    assert acs.AUX_CASES.read_text() == acs.write_aux_cases(tmp_path / "aux.txt").read_text()
    net = acs.FLOW / "acs4_domino.v"
    assert net.read_text() == acs.write_netlist(tmp_path / "acs4.v").read_text()


def test_the_block_uses_every_cell_of_the_library():
    counts = acs.instance_counts((acs.FLOW / "acs4_domino.v").read_text())
    ours = {s.name for s in spec.all_specs()}
    assert ours <= set(counts) and set(counts) - ours == {"sg13g2_dfrbp_1", "sg13g2_inv_4"}
    assert counts["sg13g2_dfrbp_1"] == 14 + 6 + len(acs.extra_cells())


def test_every_case_in_icarus(tmp_path):
    n, errors, lines = acs.run_icarus(acs.FLOW / "acs4_domino.v", verilog.VERILOG, kit.stdcell_verilog(),
                                      acs.CASES, tmp_path)
    assert n == 2 ** 14 and errors == 0, lines


def test_a_damaged_netlist_is_caught_and_named(tmp_path):
    text = (acs.FLOW / "acs4_domino.v").read_text()
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(".S(cmp_d), .SN(cmp_d_n)", ".S(cmp_d_n), .SN(cmp_d)", 1))
    assert bad.read_text() != text
    n, errors, lines = acs.run_icarus(bad, verilog.VERILOG, kit.stdcell_verilog(), acs.CASES, tmp_path / "run")
    assert errors > 0 and lines[0].startswith("MISMATCH pm0=")
    # one of the cells around the slice fed the wrong input
    s, pins = acs.extra_cells()[0]
    line = next(l for l in text.splitlines() if ".Z(aux_0)" in l)
    wrong = tmp_path / "wrong_aux.v"
    wrong.write_text(text.replace(line, line.replace(f".{s.inputs[0]}({pins[0][0]})", f".{s.inputs[0]}(pm1_q3)")))
    assert wrong.read_text() != text
    n, errors, lines = acs.run_icarus(wrong, verilog.VERILOG, kit.stdcell_verilog(), acs.CASES, tmp_path / "aux")
    assert errors > 0 and any("aux=" in line for line in lines)

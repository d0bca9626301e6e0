"""The DRC and LVS checkers: kit cells pass (the control), planted faults fail."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from domino.check import faults, verify
from domino import kit, spec
from domino.cell import layout, netlist

FAULT_CELLS = ["dom_and2_1", "dom_or4_1", "dom_maj3_1"]
STACKED = ["dom_and2_1", "dom_maj3_1"]          # cells with an inner node in their pull-down stack


def test_kit_cell_control_passes(tmp_path):
    with ThreadPoolExecutor(2) as pool:
        drc = pool.submit(verify.run_drc, kit.stdcell_gds(), "sg13g2_and2_1", tmp_path / "drc")
        lvs = pool.submit(verify.run_lvs, kit.stdcell_gds(), kit.stdcell_cdl(), "sg13g2_and2_1", tmp_path / "lvs")
        drc, lvs = drc.result(), lvs.result()
    assert drc.clean, drc.by_rule
    assert lvs.match, lvs.problems


def test_lvs_on_the_wrong_netlist_fails(tmp_path):
    """Kit and2_1 layout against kit or2_1 schematic renamed: the verdict must be a mismatch."""
    text = kit.stdcell_cdl().read_text()
    start = text.index(".SUBCKT sg13g2_or2_1")
    body = text[start:text.index(".ENDS", start) + 5]
    wrong = tmp_path / "wrong.cdl"
    wrong.write_text(body.replace("sg13g2_or2_1", "sg13g2_and2_1") + "\n")
    res = verify.run_lvs(kit.stdcell_gds(), wrong, "sg13g2_and2_1", tmp_path / "lvs")
    assert not res.match and res.problems


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    out = {}
    for name in FAULT_CELLS:
        s = spec.by_name(name)
        d = tmp_path_factory.mktemp(name)
        res = layout.draw(name, s.macro_params(), d)
        cdl = netlist.write_cdl(s, d)[1]
        out[name] = (res, cdl, d)
    return out


@pytest.mark.parametrize("name", FAULT_CELLS)
def test_footer_removed_fails_lvs(fresh, name):
    res, cdl, d = fresh[name]
    good = verify.run_lvs(res.gds, cdl, name, d / "lvs_good")
    assert good.match, good.problems
    bad = faults.remove_footer(res.gds, name, res.place, d / "nofoot.gds")
    lvs = verify.run_lvs(bad, cdl, name, d / "lvs_nofoot")
    assert not lvs.match
    assert any("device" in p for p in lvs.problems)


@pytest.mark.parametrize("name", FAULT_CELLS)
def test_spacing_cut_fails_drc(fresh, name):
    res, cdl, d = fresh[name]
    bad = faults.cut_spacing(res.gds, name, "A", 0.10, d / "spacing.gds")
    drc = verify.run_drc(bad, name, d / "drc_spacing")
    assert not drc.clean
    assert drc.by_rule.get("M1.b", 0) >= 1


@pytest.mark.parametrize("name", FAULT_CELLS)
def test_only_contact_removed_fails_lvs(fresh, name):
    res, cdl, d = fresh[name]
    bad = faults.remove_only_contact(res.gds, name, res.place, d / "nocontact.gds")
    assert not verify.run_lvs(bad, cdl, name, d / "lvs_nocontact").match


@pytest.mark.parametrize("name", STACKED)
def test_inner_node_cut_fails_lvs(fresh, name):
    res, cdl, d = fresh[name]
    bad = faults.cut_inner_node(res.gds, name, res.place, d / "cut.gds")
    assert not verify.run_lvs(bad, cdl, name, d / "lvs_cut").match


def test_swapped_input_labels_fail_lvs(tmp_path):
    """dom_ao21_1 is (A*B)+C; with the labels of A and C swapped the layout computes (C*B)+A. The kit's LVS
    compares in strict port mode and says so in its lvsdb's log and its summary, which the verdict reads (every
    pair status is still a match). Every cell's case: tests/check/test_lvs.py."""
    name = "dom_ao21_1"
    s = spec.by_name(name)
    res = layout.draw(name, s.macro_params(), tmp_path)
    cdl = netlist.write_cdl(s, tmp_path)[1]
    bad = faults.swap_pins(res.gds, name, "A", "C", tmp_path / "swapped.gds")
    lvs = verify.run_lvs(bad, cdl, name, tmp_path / "lvs_swapped")
    assert not lvs.match
    assert "lvsdb log error: Port mismatch 'A' vs. 'C'" in lvs.problems and "kit summary: Status FAIL" in lvs.problems


# every finger mechanism in one cell: footer in 5 fingers, precharge on 2, the OR's transistors in 2 each
FINGERED = ("dom_or4_1", {"stack_w": 0.7, "foot_w": 0.7, "pre_w": 0.4, "keep_w": 0.15, "keep_l": 0.26,
                          "invn_w": 0.3, "invp_w": 0.8, "inv_nf": 2, "clk_nf": 5, "pre_nf": 2, "net_nf": 2})


@pytest.fixture(scope="module")
def fingered(tmp_path_factory):
    name, sizes = FINGERED
    s = spec.by_name(name)
    s.sizes = dict(sizes)
    d = tmp_path_factory.mktemp("fingered")
    res = layout.draw(name, s.macro_params(), d)
    cdl = netlist.write_cdl(s, d)[1]
    return res, cdl, d


def test_fingered_cell_is_drc_clean_and_matches(fingered):
    res, cdl, d = fingered
    name = FINGERED[0]
    with ThreadPoolExecutor(2) as pool:
        drc = pool.submit(verify.run_drc, res.gds, name, d / "drc")
        lvs = pool.submit(verify.run_lvs, res.gds, cdl, name, d / "lvs")
        drc, lvs = drc.result(), lvs.result()
    assert drc.clean, drc.by_rule
    assert lvs.match, lvs.problems
    assert [c["role"] for c in res.place["columns"]].count("clk") == 5


@pytest.fixture(scope="module")
def folded(tmp_path_factory):
    """dom_and2_1's stack in two fingers sharing their inner net, on a 3-finger footer."""
    s = spec.by_name("dom_and2_1")
    s.sizes = {**FINGERED[1], "stack_w": 0.8, "foot_w": 0.8, "clk_nf": 3, "pre_nf": 1, "net_nf": 2}
    d = tmp_path_factory.mktemp("folded")
    res = layout.draw(s.name, s.macro_params(), d)
    cdl = netlist.write_cdl(s, d)[1]
    return res, cdl, d


def test_folded_stack_is_drc_clean_and_matches(folded):
    res, cdl, d = folded
    with ThreadPoolExecutor(2) as pool:
        drc = pool.submit(verify.run_drc, res.gds, "dom_and2_1", d / "drc")
        lvs = pool.submit(verify.run_lvs, res.gds, cdl, "dom_and2_1", d / "lvs")
        drc, lvs = drc.result(), lvs.result()
    assert drc.clean, drc.by_rule
    assert lvs.match, lvs.problems


def test_inner_net_bridge_cut_fails_lvs(folded):
    """The bridge joining the stack fingers' inner net, cut over the foot column between them: the two fingers
    no longer share n1 (two stacks, not one folded stack)."""
    res, cdl, d = folded
    bad = faults.cut_inner_bridge(res.gds, "dom_and2_1", res.place, d / "nobridge.gds")
    lvs = verify.run_lvs(bad, cdl, "dom_and2_1", d / "lvs_nobridge")
    assert not lvs.match and lvs.problems


def test_foot_bridge_cut_fails_lvs(fingered):
    res, cdl, d = fingered
    name = FINGERED[0]
    bad = faults.cut_foot_bridge(res.gds, name, res.place, d / "nobridge.gds")
    lvs = verify.run_lvs(bad, cdl, name, d / "lvs_nobridge")
    assert not lvs.match and lvs.problems

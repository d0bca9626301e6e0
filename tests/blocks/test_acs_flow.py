"""The ACS slice through OpenROAD (issue 7): the routed domino block's merged GDS passes the kit's DRC and
LVS, its routed netlist and the static baseline's pass every case in Icarus, and STA gives both a clock
period at typ and slow."""
import re

import pytest

from domino import LIB
from domino.blocks import flow
from domino.cell import netlist
from domino.check import verify
from tests.check import lvs_damages as damage


@pytest.fixture(scope="module")
def routed_work(tmp_path_factory):
    return tmp_path_factory.mktemp("acs4")


@pytest.fixture(scope="module")
def routed(built, routed_work):
    return flow.run(routed_work, cells=built)


def test_merged_gds_passes_kit_drc_and_lvs(routed):
    d = routed[flow.DESIGN]
    assert d.drc_errors == 0, d.drc_by_rule
    assert d.lvs_match, d.lvs_problems


def test_a_library_header_swapped_fails_the_block_lvs(routed, routed_work, tmp_path):
    """dom_maj3_1's .SUBCKT line in the library the block's LVS reads, with A and B swapped (not interchangeable:
    the majority's networks differ); the routed netlist's instances were written against the wrappers in the
    views' port order and stay as they are. The block's LVS fails on the copy (the original matches:
    test_merged_gds_passes_kit_drc_and_lvs)."""
    work = routed_work / "domino"
    text = (work / f"{flow.DESIGN}_lvs.cdl").read_text()
    assert re.search(r"^X\S+ .* dom_maj3_1$", text, re.M | re.I), "no instance of dom_maj3_1's wrapper"
    routed_cdl = (flow.results_dir(work) / "6_final.cdl").read_text()
    assert not re.search(rf"^X\S+ .* dom_maj3_1{netlist.LIBRARY_SUFFIX}$", routed_cdl, re.M | re.I), \
        "the routed netlist instantiates the library's subcircuit itself"
    bad = tmp_path / "swapped.cdl"
    bad.write_text(damage.swap_header_ports(text, f"dom_maj3_1{netlist.LIBRARY_SUFFIX}", "A", "B"))
    assert bad.read_text() != text
    lvs = verify.run_lvs(flow.results_dir(work) / "6_final.gds", bad, flow.DESIGN, tmp_path / "lvs")
    assert not lvs.match and lvs.problems


def test_routed_netlists_pass_every_case(routed):
    assert routed[flow.DESIGN].gate_sim == (2 ** 14, 0)
    assert routed[flow.STATIC].gate_sim == (2 ** 14, 0)


def test_sta_reports_a_period_at_both_corners(routed):
    for r in routed.values():
        assert 0.2 < r.period_ns["typ"] < r.period_ns["slow"] < 40
        assert r.power_mw["typ"] > 0 and r.area_um2 > 0
    counts = routed[flow.DESIGN].instances
    assert counts["sg13g2_dfrbp_1"] == 31 and counts["dom_maj3_1"] == 8


def test_a_stale_lef_is_refused(built, tmp_path):
    """The flow checks that the LEF it routes with matches the cells it merges."""
    from domino.views import lef, libgen
    text = (LIB / lef.LEF.name).read_text()
    bad = tmp_path / lef.LEF.name
    bad.write_text(text.replace("MACRO dom_and2_1\n", "MACRO dom_and2_1_renamed\n", 1))
    with pytest.raises(RuntimeError, match="does not match"):
        flow.run(tmp_path / "run", lib=tmp_path, cells=built)


def test_the_flow_refuses_a_netlist_that_is_not_the_generated_one(tmp_path):
    """The flow routes the committed flow/acs4/acs4_domino.v and never rewrites it (a tracked file): a netlist
    that differs from the one `make acs` writes, or none, is refused with the command that fixes it."""
    assert flow.check_netlist() == flow.NETLIST
    text = flow.NETLIST.read_text()
    bad = tmp_path / "acs4_domino.v"
    bad.write_text(text.replace(".S(cmp_d), .SN(cmp_d_n)", ".S(cmp_d_n), .SN(cmp_d)", 1))
    assert bad.read_text() != text
    with pytest.raises(RuntimeError, match="make acs"):
        flow.check_netlist(bad)
    with pytest.raises(RuntimeError, match="missing"):
        flow.check_netlist(tmp_path / "none.v")

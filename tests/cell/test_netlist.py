"""The CDL writer (from the spec's logic) is equivalent to a schematic written from the circuit diagram."""
from pathlib import Path

import klayout.db as kdb
import pytest

from domino import ROOT, spec
from domino.cell import netlist

pytestmark = pytest.mark.quick

CASES = ROOT / "tests" / "cases"


def read_cdl(text: str, tmp: Path) -> kdb.Netlist:
    p = tmp / "n.cdl"
    p.write_text(text)
    nl = kdb.Netlist()
    nl.read(str(p), kdb.NetlistSpiceReader())
    nl.combine_devices()   # parallel inverter fingers compare as one device, as in the kit's LVS
    return nl


def same(a: str, b: str, tmp: Path) -> bool:
    (tmp / "a").mkdir()
    (tmp / "b").mkdir()
    return kdb.NetlistComparer().compare(read_cdl(a, tmp / "a"), read_cdl(b, tmp / "b"))


def at_spec_start(name: str) -> spec.CellSpec:
    """The spec at its own sizes (the circuit-diagram CDL has them), not the sizing loop's result."""
    s = spec.by_name(name)
    s.sizes = dict(s.start)
    return s


def test_writer_matches_hand_written_and2(tmp_path):
    s = at_spec_start("dom_and2_1")
    assert same(netlist.cdl(s), (CASES / "dom_and2_1.cdl").read_text(), tmp_path)


def test_comparison_can_fail_on_a_missing_footer(tmp_path):
    s = at_spec_start("dom_and2_1")
    devs = [d for d in netlist.devices(s) if d.name != "MNfoot"]
    assert not same(netlist.cdl(s, devs), (CASES / "dom_and2_1.cdl").read_text(), tmp_path)


def test_comparison_can_fail_on_a_width(tmp_path):
    s = at_spec_start("dom_and2_1")
    s.sizes["w_A"] = 0.84
    assert not same(netlist.cdl(s), (CASES / "dom_and2_1.cdl").read_text(), tmp_path)


def test_device_counts_follow_the_function():
    for name, n_stack in [("dom_and4_1", 4), ("dom_or4_1", 4), ("dom_ao22_1", 4), ("dom_ao21_1", 3)]:
        s = spec.by_name(name)
        devs = netlist.devices(s)
        nf = {k: int(s.size(k)) for k in ("inv_nf", "clk_nf", "pre_nf", "net_nf")}
        stack = [d for d in devs if d.g in s.inputs]
        assert len(stack) == n_stack * nf["net_nf"]
        assert len([d for d in devs if d.g == "CLK"]) == nf["clk_nf"] + nf["pre_nf"]
        assert len(devs) == n_stack * nf["net_nf"] + nf["pre_nf"] + 1 + nf["clk_nf"] + 2 * nf["inv_nf"]


FINGERED_OR2 = {"stack_w": 0.6, "foot_w": 0.7, "pre_w": 0.4, "keep_w": 0.15, "keep_l": 0.26, "invn_w": 0.42,
                "invp_w": 0.56, "inv_nf": 2, "clk_nf": 3, "pre_nf": 2, "net_nf": 2}


def fingered_or2() -> spec.CellSpec:
    s = spec.by_name("dom_or2_1")
    s.sizes = dict(FINGERED_OR2)
    return s


def test_writer_matches_hand_written_fingers(tmp_path):
    """Footer, precharge and network fingers as the circuit-diagram schematic has them."""
    assert same(netlist.cdl(fingered_or2()), (CASES / "dom_or2_fingers.cdl").read_text(), tmp_path)


@pytest.mark.parametrize("drop", ["MNfoot2", "MPpre1", "MNA1"])
def test_comparison_can_fail_on_a_missing_finger(tmp_path, drop):
    s = fingered_or2()
    devs = [d for d in netlist.devices(s) if d.name != drop]
    assert len(devs) == len(netlist.devices(s)) - 1
    assert not same(netlist.cdl(s, devs), (CASES / "dom_or2_fingers.cdl").read_text(), tmp_path)


@pytest.mark.parametrize("key,value", [("clk_nf", 5), ("pre_nf", 1), ("net_nf", 1)])
def test_comparison_can_fail_on_a_finger_count(tmp_path, key, value):
    s = fingered_or2()
    s.sizes[key] = value
    assert not same(netlist.cdl(s), (CASES / "dom_or2_fingers.cdl").read_text(), tmp_path)


def test_truth_of_specs():
    s = spec.by_name("dom_ao22_1")
    assert s.function({"A": 1, "B": 1, "C": 0, "D": 0}) == 1
    assert s.function({"A": 1, "B": 0, "C": 0, "D": 1}) == 0


def test_the_subcircuit_ports_are_the_specs_in_its_order(and2_b_first):
    """The port list comes from the spec's ports: data inputs listed B first give B first; nothing else moves."""
    s = and2_b_first
    assert netlist.cdl(s).splitlines()[1] == ".SUBCKT dom_and2_1 B A CLK Z VDD VSS"
    assert netlist.spice(s).splitlines()[0] == ".subckt dom_and2_1 B A CLK Z VDD VSS"
    assert netlist.devices(s) == netlist.devices(at_spec_start("dom_and2_1"))
    assert netlist.ports(spec.by_name("dom_clkbuf_1")) == ["A", "Z", "VDD", "VSS"]


def test_a_stacks_fingers_share_its_inner_net(tmp_path):
    """net_nf=2 on A*B: each transistor twice between the same nets (one inner net), which compares equal to the
    stack of double width and not to two separate stacks."""
    s = at_spec_start("dom_and2_1")
    s.sizes["net_nf"] = 2
    devs = [d for d in netlist.devices(s) if d.g in ("A", "B")]
    assert sorted((d.g, d.d, d.s) for d in devs) == [("A", "X", "n1"), ("A", "X", "n1"), ("B", "n1", "foot"),
                                                      ("B", "n1", "foot")]
    wide = at_spec_start("dom_and2_1")
    wide.sizes["stack_w"] = 2 * s.size("stack_w")
    assert same(netlist.cdl(s), netlist.cdl(wide), tmp_path)
    apart = [d if d.name not in ("MNA1", "MNB1") else
             netlist.Mos(d.name, d.d if d.d != "n1" else "n2", d.g, d.s if d.s != "n1" else "n2", d.b, d.model, d.w, d.l)
             for d in netlist.devices(s)]
    (tmp_path / "apart").mkdir()
    assert not same(netlist.cdl(s, apart), netlist.cdl(wide), tmp_path / "apart")

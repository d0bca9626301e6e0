"""Magic extraction: every device comes out with the schematic's sizes, ports are found by name."""
from pathlib import Path

import klayout.db as kdb
import pytest

from domino.sim import extract
from domino.cell import netlist
from domino import spec


def _netlist(text: str, path: Path) -> kdb.Netlist:
    path.write_text(text)
    nl = kdb.Netlist()
    nl.read(str(path), kdb.NetlistSpiceReader())
    nl.combine_devices()
    return nl


def _devices_only(text: str) -> str:
    """The transistors as M lines (so W and L are compared); the parasitic capacitors dropped."""
    out = []
    for line in text.splitlines():
        if line.startswith("C"):
            continue
        out.append("M" + line if line.startswith("X") else line)
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("name", ["dom_and2_1", "dom_or4_1", "dom_ao22_1"])
def test_extracted_devices_match_the_schematic(built, tmp_path, name):
    s = spec.by_name(name)
    ex = extract.extract(built[name].gds, name, tmp_path)
    assert sorted(ex.ports) == sorted(netlist.ports(s))
    assert ex.devices == len(netlist.devices(s)) and ex.capacitors > 0
    a = _netlist(_devices_only(ex.spice.read_text()), tmp_path / "a.sp")
    b = _netlist(netlist.cdl(s), tmp_path / "b.sp")
    assert kdb.NetlistComparer().compare(a, b)
    # and the comparison can fail: a different width in the schematic
    s.sizes["invn_w"] = 0.5
    c = _netlist(netlist.cdl(s), tmp_path / "c.sp")
    assert not kdb.NetlistComparer().compare(a, c)


def test_instance_line_maps_ports_by_name(built, tmp_path):
    ex = extract.extract(built["dom_and2_1"].gds, "dom_and2_1", tmp_path)
    conn = {p: f"n_{p.lower()}" for p in ex.ports}
    line = ex.instance_line("Xdut", conn)
    assert line.split()[1:-1] == [f"n_{p.lower()}" for p in ex.ports]
    with pytest.raises(extract.ExtractError, match="no net given"):
        ex.instance_line("Xdut", {"A": "a"})


def test_missing_cell_is_an_error(built, tmp_path):
    with pytest.raises(extract.ExtractError):
        extract.extract(built["dom_and2_1"].gds, "dom_nosuch_1", tmp_path)


def test_klayout_pex_agrees_with_magic_on_and2(built, tmp_path):
    """The second engine: klayout-pex 2.5D and Magic give delays within 5 % of each other on dom_and2_1."""
    from domino.sim import bench, figures
    assert extract.kpex_available(), "klayout-pex missing: `make kpex` installs it"
    s = spec.by_name("dom_and2_1")
    duts = figures.domino_duts(s, built["dom_and2_1"].gds, tmp_path, kpex=True)
    assert [d.view for d in duts] == ["sch", "pex", "kpex"]
    ses = bench.run_session(duts, "typ", tmp_path / "typ")
    f = {d.view: figures.domino_figures(ses, d.subckt) for d in duts}
    assert abs(f["kpex"].d_clk_ps / f["pex"].d_clk_ps - 1) < 0.05
    assert f["kpex"].d_clk_ps > f["sch"].d_clk_ps


def test_two_extractions_of_one_gds_are_byte_identical(built, tmp_path):
    """Magic lists the capacitors in another order from run to run (measured: four runs on dom_or4_1, four
    different files); the netlist is rewritten in one order, so ngspice gets the same input every time."""
    gds = built["dom_or4_1"].gds
    first = extract.extract(gds, "dom_or4_1", tmp_path / "a").spice.read_bytes()
    second = extract.extract(gds, "dom_or4_1", tmp_path / "b").spice.read_bytes()
    assert first == second
    caps = [line.split() for line in first.decode().splitlines() if line.startswith("C")]
    assert [c[0] for c in caps] == [f"C{k}" for k in range(len(caps))] and len(caps) > 10
    assert all(c[1] <= c[2] for c in caps) and [c[1:] for c in caps] == sorted(c[1:] for c in caps)


_NETLIST = """* NGSPICE file created from x.ext - technology: ihp-sg13g2

.subckt x VSS VDD Z A
X0 Z A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u
X1 Z A VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.7u l=0.13u
C0 A Z 0.0123f
C1 VDD A 0.02f
C2 Z VDD 0.05f
C3 A VSS 0.03f
C4 Z VSS 0
C5 a_1_2# VSS 0.001f
.ends
"""


def test_the_capacitor_order_is_canonical_whatever_magic_wrote():
    """Shuffled C lines, swapped node pairs and other numbers give the same bytes; the devices stay in place."""
    import random
    want = extract.canonical_capacitors(_NETLIST)
    lines = _NETLIST.splitlines()
    caps = [line for line in lines if line.startswith("C")]
    rng = random.Random(7)
    seen = set()
    for trial in range(20):
        shuffled = caps[:]
        rng.shuffle(shuffled)
        out = []
        for k, line in enumerate(shuffled):
            name, a, b, value = line.split()
            if rng.random() < 0.5:
                a, b = b, a
            out.append(f"C{k + 40} {a} {b} {value}")
        text = "\n".join(lines[:5] + out + lines[-1:]) + "\n"
        seen.add(text)
        assert extract.canonical_capacitors(text) == want
    assert len(seen) > 10                                   # the inputs did differ
    assert extract.canonical_capacitors(want) == want       # canonical stays canonical
    assert want.splitlines()[:5] == lines[:5] and want.endswith(".ends\n")
    assert [line for line in want.splitlines() if line.startswith("C")] == [
        "C0 A VDD 0.02f", "C1 A VSS 0.03f", "C2 A Z 0.0123f", "C3 VDD Z 0.05f", "C4 VSS Z 0",
        "C5 VSS a_1_2# 0.001f"]
    # and a different capacitance is still a different netlist
    assert extract.canonical_capacitors(_NETLIST.replace("0.05f", "0.06f")) != want

"""Magic extraction: every device comes out with the schematic's sizes, ports are found by name."""
from pathlib import Path

import klayout.db as kdb
import pytest

from domino import extract, netlist, spec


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
    from domino import bench, figures
    assert extract.kpex_available(), "klayout-pex missing: `make kpex` installs it"
    s = spec.by_name("dom_and2_1")
    duts = figures.domino_duts(s, built["dom_and2_1"].gds, tmp_path, kpex=True)
    assert [d.view for d in duts] == ["sch", "pex", "kpex"]
    ses = bench.run_session(duts, "typ", tmp_path / "typ")
    f = {d.view: figures.domino_figures(ses, d.subckt) for d in duts}
    assert abs(f["kpex"].d_clk_ps / f["pex"].d_clk_ps - 1) < 0.05
    assert f["kpex"].d_clk_ps > f["sch"].d_clk_ps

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

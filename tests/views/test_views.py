"""The Liberty and Verilog views: regenerated from source equal to the committed ones; OpenSTA reads the
Liberty with no error or warning; one arc per cell re-simulates within 10 % of its table (a halved delay is
caught); every cell has its datasheet. (The Verilog models against the truth tables: tests/sim/test_truth.py.)"""
import re

import pytest

from domino.views import datasheet, jinja, libchar, libgen, verilog
from domino import LIB, liberty, preflight, spec
from domino.corners import LIBRARY_CORNERS as CORNERS
from domino.sim import table


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_equals_the_regenerated_one(regenerated, corner):
    assert libgen.lib_path(corner).read_text() == regenerated[f"lib_{corner}"].read_text(), \
        f"{libgen.lib_path(corner)} is stale: run `make views`"


def test_committed_verilog_equals_the_regenerated_one(regenerated):
    assert verilog.VERILOG.read_text() == regenerated["verilog"].read_text(), "run `make views`"


def _sta(script_text, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(script_text)
    out = preflight.run(["sta", "-no_init", "-exit", str(script)], guard=300)   # hang guard; 0.2 s measured
    return out.returncode, out.stdout + out.stderr


def test_opensta_reads_our_liberty_and_the_kits_without_warnings(tmp_path):
    reads = "".join(f"read_liberty {p}\n" for c in CORNERS for p in (liberty.kit_lib(c), libgen.lib_path(c)))
    rc, log = _sta(reads + 'puts "STA-DONE"\n', tmp_path)
    assert rc == 0 and "STA-DONE" in log, log
    assert not re.search(r"(?i)\b(warning|error)\b", log), log


def test_opensta_catches_a_broken_liberty(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(libgen.lib_path("typ").read_text().replace("timing_sense : positive_unate;",
                                                              "timing_sense : sideways;", 1))
    rc, log = _sta(f"read_liberty {bad}\nputs STA-DONE\n", tmp_path)
    assert re.search(r"(?i)\b(warning|error)\b", log), log


@pytest.mark.parametrize("corner", CORNERS)
def test_one_arc_per_cell_resimulates_within_10_percent(benched, corner):
    text = libgen.lib_path(corner).read_text()
    r = benched[corner]
    dom = {f.cell: f for f in r.domino if f.view == "pex"}
    buf = {f.cell: f for f in r.buffers if f.view == "pex"}
    rows = libgen.resim(text, spec.all_specs(), dom, buf)
    assert {c for c, *_ in rows} == {s.name for s in spec.all_specs()}
    bad = [row for row in rows if abs(row[3]) > 0.10]
    assert not bad, bad


# (cell, the arc's related pin): a domino cell of each kind of network and the clock buffer
HALVED = [("dom_and2_1", "CLK"), ("dom_or4_1", "CLK"), ("dom_clkbuf_1", "A")]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell,related", HALVED)
def test_a_halved_liberty_delay_is_caught(benched, regenerated, corner, cell, related):
    """The freshly regenerated Liberty with one cell's arc halved: that cell fails the re-simulation, the
    others still pass."""
    text = libgen.halve_one_delay(regenerated[f"lib_{corner}"].read_text(), cell, related)
    dom = {f.cell: f for f in benched[corner].domino if f.view == "pex"}
    buf = {f.cell: f for f in benched[corner].buffers if f.view == "pex"}
    rows = {c: err for c, _, _, err in libgen.resim(text, spec.all_specs(), dom, buf)}
    assert rows[cell] < -0.4 and all(abs(e) <= 0.10 for c, e in rows.items() if c != cell)


@pytest.mark.parametrize("name", [s.name for s in spec.all_specs()])
def test_every_cell_has_a_datasheet(name):
    folder = LIB / "datasheets"
    page = (folder / f"{name}.md").read_text()
    assert (folder / f"{name}_layout.png").stat().st_size > 1000
    assert (folder / f"{name}_wave.png").stat().st_size > 1000
    for what in ("## Pins", "## Transistors", "## Figures and the kit neighbour", "**typ**", "**slow**"):
        assert what in page
    assert ("## Droop" in page) != spec.by_name(name).is_buffer


def _committed_libs() -> dict[str, str]:
    return {c: libgen.lib_path(c).read_text() for c in CORNERS}


@pytest.mark.quick
def test_verilog_ports_and_paths_come_from_the_spec_ports(and2_b_first):
    """The module's ports and inputs in the spec's order (data inputs listed B first); a path from the clock and
    every data input, a fall arc from the clock only; the buffer: its one input, with a fall arc."""
    s = and2_b_first
    v = verilog.cell_view(s, _committed_libs())
    assert (v["ports"], v["inputs"], v["outputs"]) == (["B", "A", "CLK", "Z"], ["B", "A", "CLK"], ["Z"])
    assert [p["pin"] for p in v["paths"]] == ["CLK", "B", "A"]
    assert [p["fall"] != p["rise"] for p in v["paths"]] == [True, False, False]
    text = verilog.render([s], _committed_libs())
    assert "module dom_and2_1 (B, A, CLK, Z);\n  input B, A, CLK;\n  output Z;\n" in text
    b = verilog.cell_view(spec.by_name("dom_clkbuf_1"), _committed_libs())
    assert (b["ports"], b["inputs"], [p["pin"] for p in b["paths"]]) == (["A", "Z"], ["A"], ["A"])
    assert b["paths"][0]["fall"] != b["paths"][0]["rise"]


@pytest.mark.quick
def test_liberty_pins_and_function_come_from_the_spec_ports(and2_b_first):
    """The pin groups are the input ports in the spec's order, `clock : true` from the clock's use; the function
    holds the clock when the cell has one."""
    char = lambda caps, leak: libchar.CellChar("x", "typ", 1.2, [], caps, leak)
    view = libgen.cell_view(and2_b_first, char({"A": 0.002, "B": 0.0021, "CLK": 0.003}, {"!CLK": 1.0, "CLK": 2.0}), 6)
    assert [(p["name"], p["cap"], p["clock"]) for p in view["inputs"]] == [
        ("B", "0.0021", False), ("A", "0.002", False), ("CLK", "0.003", True)]
    assert view["function"] == "(CLK*(A*B))"
    buf = libgen.cell_view(spec.by_name("dom_clkbuf_1"), char({"A": 0.0035}, {"": 1.0}), 7)
    assert [(p["name"], p["clock"]) for p in buf["inputs"]] == [("A", False)] and buf["function"] == "(A)"


@pytest.mark.quick
def test_datasheet_pins_come_from_the_spec_ports(and2_b_first, tmp_path):
    page = datasheet.cell_page(and2_b_first, _committed_libs(), 6, table.read_figures(), tmp_path)
    md = jinja.get("datasheet.j2").render(**page)
    rows = re.search(r"## Pins\n\n.*?\n.*?\n((?:\|.*\n)+)", md).group(1).splitlines()
    assert [r.split(" | ")[:2] for r in rows] == [["| B", "input"], ["| A", "input"], ["| CLK", "input (clock)"],
                                                 ["| Z", "output"], ["| VDD, VSS", "supply (rails, abutting)"]]


@pytest.mark.quick
@pytest.mark.parametrize("typ, slow, fails", [(0.1, 0.2, False), (0.2, 0.1, True), (0.1, 0.1, False)])
def test_a_specify_triplet_out_of_order_is_refused(typ, slow, fails):
    """min and typ from typ, max from slow (verilog.TRIPLET_CORNERS): the faster corner first passes, the two given
    the other way round are refused."""
    if fails:
        with pytest.raises(verilog.TripletError, match="not min <= typ <= max"):
            verilog.triplet({"typ": typ, "slow": slow}, "x")
    else:
        assert verilog.triplet({"typ": typ, "slow": slow}, "x") == f"{typ:.4f}:{typ:.4f}:{slow:.4f}"


@pytest.mark.quick
def test_the_specify_triplets_come_from_named_corners_and_a_swapped_pair_is_caught():
    libs = _committed_libs()
    v = verilog.cell_view(spec.by_name("dom_or4_1"), libs)
    for p in v["paths"]:
        for edge in ("rise", "fall"):
            lo, mid, hi = (float(x) for x in p[edge].split(":"))
            assert lo == mid < hi, (p["pin"], edge)
    with pytest.raises(verilog.TripletError, match="dom_or4_1 CLK cell_rise"):
        verilog.cell_view(spec.by_name("dom_or4_1"), {"typ": libs["slow"], "slow": libs["typ"]})

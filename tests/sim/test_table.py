"""The comparison table's figures beside the kit (issue 16): the total transistor widths against counts made
another way (a CDL written from the circuit diagram and the kit's own CDL, both read by KLayout; Magic's extraction of the kit's GDS
and of our built cells), a width read in the wrong unit caught, and the light-load delays physical on one cell
in a small session, whose light-load copies leave the bench-load figures unchanged to the digit. (The whole
table's figures, rebuilt byte for byte and each with its precision: tests/project/test_reports.py.)"""
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from domino import ROOT, kit, spec
from domino.cell import netlist
from domino.corners import LIBRARY_CORNERS
from domino.sim import bench, extract, figures, table

CASES = ROOT / "tests" / "cases"


def kit_cdl() -> Path:
    """The kit's other schematic netlist of its cells (CDL, M lines; the table reads its SPICE netlist)."""
    return kit.stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl"


def klayout_widths(path: Path) -> dict[str, tuple[float, int]]:
    """(total W in um, MOS devices) per circuit of a CDL file as KLayout's SPICE reader reads it (it scales
    every value by its unit and multiplies W by m)."""
    nl = kdb.Netlist()
    nl.read(str(path), kdb.NetlistSpiceReader())
    out = {}
    for c in nl.each_circuit():
        mos = [d for d in c.each_device() if "MOS" in d.device_class().name.upper()]
        out[c.name.lower()] = (sum(d.parameter("W") for d in mos), len(mos))
    return out


def kit_cells() -> list[str]:
    text = (kit.stdcell_dir() / "spice" / "sg13g2_stdcell.spice").read_text()
    return re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)


def kit_width_mismatches() -> list[str]:
    """Every kit cell whose width from its SPICE netlist (table.kit_width_um) is not KLayout's count of its CDL."""
    counted = klayout_widths(kit_cdl())
    return [f"{c}: {table.kit_width_um(c):.5f} um, the kit's CDL {counted[c][0]:.5f} um"
            for c in kit_cells() if c in counted and counted[c][1]
            and abs(table.kit_width_um(c) - counted[c][0]) > 1e-9]


# the sizes of the fingered OR2 written from the circuit diagram (tests/cases/dom_or2_fingers.cdl, its header)
FINGERED_OR2 = {"stack_w": 0.6, "foot_w": 0.7, "pre_w": 0.4, "keep_w": 0.15, "keep_l": 0.26, "invn_w": 0.42,
                "invp_w": 0.56, "inv_nf": 2, "clk_nf": 3, "pre_nf": 2, "net_nf": 2}


@pytest.mark.quick
@pytest.mark.parametrize("cell,cdl,devices", [("dom_and2_1", "dom_and2_1.cdl", 9),
                                              ("dom_or2_1", "dom_or2_fingers.cdl", 14)])
def test_our_width_counts_every_device_of_the_hand_written_schematic(cell, cdl, devices):
    """The schematics written from the circuit diagram: dom_and2_1 at its spec's own sizes (two inverter fingers), dom_or2_1 with
    footer, precharge, network and inverter fingers; the same total W over the same devices, every finger
    counted."""
    s = spec.by_name(cell)
    s.sizes = dict(s.start) if cell == "dom_and2_1" else dict(FINGERED_OR2)
    hand_w, hand_n = klayout_widths(CASES / cdl)[cell]
    assert hand_n == devices == len(netlist.devices(s))
    assert table.schematic_width_um(s) == pytest.approx(hand_w, abs=1e-9)


@pytest.mark.quick
def test_kit_width_is_the_kit_cdl_as_klayout_reads_it():
    cells = kit_cells()
    counted = klayout_widths(kit_cdl())
    neighbours = {s.neighbour for s in spec.all_specs() if s.neighbour}
    assert neighbours <= set(cells) and neighbours <= set(counted)
    assert sum(1 for c in cells if c in counted and counted[c][1]) >= 70
    assert not kit_width_mismatches()


@pytest.mark.quick
def test_kit_width_counts_every_finger_the_kit_gds_draws(tmp_path):
    """The kit's w is a device's width over its ng fingers: the neighbours with fingered devices (ng > 1), their
    total W as Magic extracts the kit's own GDS (a device per finger, w in um) is the table's."""
    fingered = sorted(n for n in {s.neighbour for s in spec.all_specs() if s.neighbour}
                      if re.search(r"\bng=([2-9]|\d\d)", figures.kit_spice_text(n)))
    assert "sg13g2_buf_2" in fingered
    for cell in fingered:
        ex = extract.extract(kit.stdcell_gds(), cell, tmp_path / cell)
        ws = re.findall(r"^X\S*\s.*\bsg13_lv_[np]mos\b.*\sw=(\S+)", ex.spice.read_text(), re.M)
        assert ws and all(w.endswith("u") for w in ws), (cell, ws)
        assert sum(float(w[:-1]) for w in ws) == pytest.approx(table.kit_width_um(cell), abs=1e-9), cell


@pytest.mark.quick
def test_a_width_read_in_the_wrong_unit_is_caught(monkeypatch):
    assert table.spice_value("640.00n") == pytest.approx(6.4e-7, rel=1e-12)
    assert table.spice_value("1.12u") == pytest.approx(1.12e-6, rel=1e-12)
    assert table.spice_value("6.4e-07") == pytest.approx(6.4e-7, rel=1e-12)   # a bare number is SI already
    assert table.spice_value("1m") == pytest.approx(1e-3) and table.spice_value("2MEG") == pytest.approx(2e6)
    for bad in ("1.2x", "640.00nm", "u", ""):
        with pytest.raises(ValueError, match="not a SPICE number"):
            table.spice_value(bad)
    with pytest.raises(ValueError, match="no w="):
        table.netlist_width_um("XM1 d g s b sg13_lv_nmos l=0.13u\n")
    # planted: the scale factor dropped and every number taken as um ("640.00n" read as 640 um)
    num = re.compile(bench.NUM)
    monkeypatch.setattr(table, "spice_value", lambda text: float(num.match(text).group(0)) * 1e-6)
    bad = kit_width_mismatches()
    assert any(b.startswith("sg13g2_and2_1:") for b in bad), bad[:5]


def test_our_width_is_what_magic_extracts_from_every_built_cell(built, tmp_path):
    """Every cell's schematic width (every finger counted) against its LVS-clean layout: the total W of Magic's
    extraction of the built GDS."""
    bad = []
    for s in spec.all_specs():
        ex = extract.extract(built[s.name].gds, s.name, tmp_path / s.name)
        ws = re.findall(r"^X\S*\s.*\bsg13_lv_[np]mos\b.*\sw=(\S+)", ex.spice.read_text(), re.M)
        got = sum(table.spice_value(w) for w in ws) * 1e6
        if abs(got - table.schematic_width_um(s)) > 1e-6:
            bad.append(f"{s.name}: schematic {table.schematic_width_um(s):.4f} um, extracted {got:.4f} um")
    assert not bad, bad


def test_light_load_delays_are_physical_on_one_cell(built, tmp_path):
    """dom_and2_1 and sg13g2_and2_1 in the table's own run (one session per corner): at the light load both are
    faster than at the bench load, the ratio is the two delays' and the slow corner is slower. A session of the
    bench-load DUTs alone gives the same bench-load figures: the light copies, in circuits of their own, move
    none of them."""
    s = spec.by_name("dom_and2_1")
    load = figures.load_pf(s)
    res = table.run([s], tmp_path / "table", {s.name: built[s.name]})
    for c in LIBRARY_CORNERS:
        f, b = res[c]["ours"][s.name], res[c]["beside_kit"][s.name]
        k = res[c]["kit"][(s.neighbour, load)]
        assert b.light_load_pf == table.LIGHT_LOAD_PF < load and b.kit_cell == s.neighbour == k.cell
        assert 20 < b.light_clk_ps < f.d_clk_ps and 20 < b.light_data_ps < max(f.d_data_ps.values()), (c, b)
        assert b.light_ps == max(b.light_clk_ps, b.light_data_ps)
        assert 20 < b.kit_light_ps < k.delay_ps, (c, b, k)
        assert b.light_ratio == pytest.approx(b.light_ps / b.kit_light_ps, rel=1e-12) and 0.3 < b.light_ratio < 3
        assert b.cap_data_ff == max(v for p, v in f.cap_ff.items() if p != "CLK") and b.cap_clk_ff == f.cap_ff["CLK"]
        assert b.kit_cap_ff == k.cap_ff and b.cap_ratio == pytest.approx(b.cap_data_ff / k.cap_ff, rel=1e-12)
        assert b.width_um == table.schematic_width_um(s) and b.kit_width_um == table.kit_width_um(s.neighbour)
    typ, slow = res["typ"]["beside_kit"][s.name], res["slow"]["beside_kit"][s.name]
    assert slow.light_ps > typ.light_ps and slow.kit_light_ps > typ.kit_light_ps
    ours = figures.domino_duts(s, built[s.name].gds, tmp_path / "alone" / "pex", views_wanted=("pex",))
    neighbour = table.neighbour_dut(s.neighbour, load, "typ", tmp_path / "alone" / "kit")
    ses = bench.run_session(ours + [neighbour], "typ", tmp_path / "alone" / "typ")
    assert figures.domino_figures(ses, ours[0].subckt) == res["typ"]["ours"][s.name]
    assert table.kit_figures(ses, neighbour) == res["typ"]["kit"][(s.neighbour, load)]

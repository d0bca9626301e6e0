"""The clock buffer: its load is measured from the CLK pins it drives (not typed in), its extraction meets the
stated transition and its DC test at typ and slow, and the DC test fails on a buffer with a leaky output."""
import dataclasses
import json

import pytest

from domino.sim import bench, figures
from domino.size import clockbuf
from domino import corners, spec

NAME = "dom_clkbuf_1"


@pytest.fixture(scope="module")
def sized():
    return json.loads(spec.sized_path(NAME).read_text())


def test_the_committed_load_is_the_measured_one(sized, tmp_path):
    load, cell, cap = clockbuf.measured_load(spec.by_name(NAME), tmp_path)
    assert (cell, cap) == (sized["load_from"]["cell"], sized["load_from"]["clk_cap_ff"])
    # the reported capacitance is rounded to 0.001 fF: 8 of them agree with the load to 8 x 0.0005 fF
    assert load == sized["load_pf"] == pytest.approx(1e-3 * (8 * cap + 10.0), abs=8 * 0.0005e-3)


@pytest.mark.parametrize("corner", corners.LIBRARY_CORNERS)
def test_extraction_meets_the_transition_and_the_dc_test(built, tmp_path, corner, sized):
    s = spec.by_name(NAME)
    assert s.sized and s.sizes == sized["sizes"]
    pex = figures.domino_duts(s, built[NAME].gds, tmp_path)[1]
    f = figures.buffer_figures(bench.run_session([pex], corner, tmp_path / corner), pex.subckt)
    assert f.load_pf == sized["load_pf"]
    assert clockbuf._problems(f, 1e3 * s.bench["slew_ns"]) == []
    assert f.tr_z_ps == pytest.approx(sized["figures"][corner]["tr_z_ps"], rel=0.01)


def test_the_dc_test_fails_on_a_leaky_output(tmp_path):
    """A 10 kOhm path from Z to VDD (a resistive short): Z no longer reaches the low rail."""
    s = spec.by_name(NAME)
    d = figures.domino_duts(s, None, tmp_path)[0]
    d.netlist = d.netlist.replace(".ends", "Rshort Z VDD 10k\n.ends")
    f = figures.buffer_figures(bench.run_session([d], "typ", tmp_path / "typ"), d.subckt)
    assert any("output levels" in p for p in f.dc_problems())


@pytest.mark.quick
@pytest.mark.parametrize("reverse", [False, True])
def test_the_load_is_measured_on_the_widest_clock(reverse):
    """Three cells whose clock devices differ (the widest in the middle, then first and last), and a tie broken by
    the name."""
    from domino.size import clockbuf
    base = spec.by_name("dom_and2_1")
    mk = lambda name, nf, w: dataclasses.replace(base, name=name, sizes={**base.sizes, "clk_nf": nf, "foot_w": w})
    narrow, wide, mid = mk("dom_a", 1, 0.5), mk("dom_b", 3, 0.9), mk("dom_c", 1, 0.9)
    specs = [narrow, wide, mid][::-1] if reverse else [wide, narrow, mid]
    assert clockbuf.widest_clock(specs).name == "dom_b"
    assert clockbuf.widest_clock([mk("dom_x", 1, 0.9), mk("dom_y", 1, 0.9)][::-1 if reverse else 1]).name == "dom_y"

"""The clock buffer: its load is measured from the CLK pins it drives (not typed in), its extraction meets the
stated transition and its DC test at typ and slow, and the DC test fails on a buffer with a leaky output."""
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

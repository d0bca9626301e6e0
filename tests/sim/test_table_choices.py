"""The comparison table's choices on made-up sessions, each extreme placed at each position in turn: the kit
neighbour's slowest arc (over pins and edges) with its energy, its largest input capacitance; our light-load
figures (the slowest CLK->Z pattern, the latest data input, the slower of the two; the buffer's slower edge)."""
import itertools
from types import SimpleNamespace

import pytest

from domino.sim import table
from tests.sim import made_up

pytestmark = pytest.mark.quick

KIT = made_up.dut("sg13g2_and2_1", "sg13g2_and2_1_pex", ("A", "B"), clock=None, loads=(0.0234,))


def _kit_session(slow_pin, slow_edge, big_cap_pin, order):
    scen = {}
    for pin in order:
        scen[f"{pin}@1,1"] = {"cell_rise": 50e-12, "cell_fall": 60e-12, "q_pin": -1.2e-15, "q_vdd": -10e-15}
    scen[f"{slow_pin}@1,1"][slow_edge] = 90e-12
    scen[f"{slow_pin}@1,1"]["q_vdd"] = -30e-15
    scen[f"{big_cap_pin}@1,1"]["q_pin"] = -2.4e-15
    return made_up.session(scen, KIT)


@pytest.mark.parametrize("slow_pin, slow_edge, order",
                         [(p, e, o) for p in "AB" for e in ("cell_rise", "cell_fall") for o in ("AB", "BA")])
def test_the_neighbours_slowest_arc_and_its_energy(slow_pin, slow_edge, order):
    k = table.kit_figures(_kit_session(slow_pin, slow_edge, "A", order), KIT)
    assert k.delay_ps == pytest.approx(90.0) and k.arc == f"{slow_pin} {slow_edge}"
    assert k.e_cycle_fj == pytest.approx(30e-15 * 1.2 * 1e15)


@pytest.mark.parametrize("big, order", list(itertools.product("AB", ("AB", "BA"))))
def test_the_neighbours_largest_input_capacitance(big, order):
    k = table.kit_figures(_kit_session("A", "cell_rise", big, order), KIT)
    assert k.cap_ff == pytest.approx(2.0)


OURS = made_up.dut("dom_x", "dom_x_pex_40", ("A", "B"))


def _light(slow_at: str, value: float):
    sc = {"clk_01": {"d_clk": 50e-12}, "clk_11": {"d_clk": 50e-12},
          "data_A_10": {"d_data": 45e-12}, "data_A_11": {"d_data": 45e-12}, "data_B_11": {"d_data": 45e-12}}
    sc[slow_at]["d_clk" if slow_at.startswith("clk_") else "d_data"] = value
    return table.light_figures(made_up.session(sc, OURS), OURS)


@pytest.mark.parametrize("at", ["clk_01", "clk_11"])
def test_the_light_clk_delay_is_the_slowest_pattern_and_the_slower_of_the_two(at):
    f = _light(at, 70e-12)
    assert f["light_clk_ps"] == pytest.approx(70.0) and f["light_data_ps"] == pytest.approx(45.0)
    assert f["light_ps"] == pytest.approx(70.0) and f["light_what"] == "CLK->Z"


@pytest.mark.parametrize("at", ["data_A_10", "data_A_11", "data_B_11"])
def test_the_light_data_delay_is_the_latest_input_and_the_slower_of_the_two(at):
    f = _light(at, 70e-12)
    assert f["light_data_ps"] == pytest.approx(70.0) and f["light_clk_ps"] == pytest.approx(50.0)
    assert f["light_ps"] == pytest.approx(70.0) and f["light_what"] == f"{at[5]}->Z"


@pytest.mark.parametrize("rise, fall", [(60e-12, 40e-12), (40e-12, 60e-12)])
def test_the_light_buffer_delay_is_its_slower_edge(rise, fall):
    buf = made_up.dut("dom_clkbuf_1", "dom_clkbuf_1_pex_40", ("A",), clock=None, buffer=True)
    f = table.light_figures(made_up.session({"edge": {"d_rise": rise, "d_fall": fall}}, buf), buf)
    assert f["light_ps"] == pytest.approx(60.0)


# the comparison table's columns for our cells: the latest data input, the largest data-input capacitance (CLK left
# out, however large), the clock buffer's slower edge; unequal values in both orders
@pytest.mark.parametrize("a, b", [(40.0, 55.0), (55.0, 40.0)])
def test_the_tables_latest_input_and_largest_data_capacitance(a, b):
    f = SimpleNamespace(d_data_ps={"A": a, "B": b}, cap_ff={"A": a / 10, "B": b / 10, "CLK": 9.0})
    assert table.latest_data_ps(f) == 55.0
    assert table.largest_data_cap_ff(f) == 5.5


@pytest.mark.parametrize("rise, fall", [(60.0, 40.0), (40.0, 60.0)])
def test_the_tables_buffer_delay_is_its_slower_edge(rise, fall):
    assert table.buffer_delay_ps(SimpleNamespace(d_rise_ps=rise, d_fall_ps=fall)) == 60.0

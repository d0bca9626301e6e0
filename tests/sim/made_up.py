"""Made-up bench sessions for the tests of the figures' choices: a Session whose measurements are given, not
simulated, so a worst, least or greatest value can be placed at each position in turn."""
from domino.corners import CORNERS
from domino.sim import bench, figures


def dut(cell="dom_x", subckt="dom_x_pex", inputs=("A", "B"), clock="CLK", buffer=False, loads=()) -> bench.Dut:
    return bench.Dut(cell=cell, subckt=subckt, netlist="", ports=[*inputs, "Z"], inputs=list(inputs), output="Z",
                     function=lambda v: 0, clock=clock, view="pex", buffer=buffer, loads=list(loads))


def session(scenarios: dict[str, dict[str, float]], d: bench.Dut | None = None, corner="typ") -> bench.Session:
    """scenario -> {key: value}, in the order given (the order the figures meet them in)."""
    d = d or dut()
    values, probes = {}, []
    for sc, figs in scenarios.items():
        names = {}
        for k, v in figs.items():
            names[k] = f"m{len(values)}"
            values[names[k]] = v
        probes.append(bench.Probe(d, sc, names))
    return bench.Session(CORNERS[corner], values, probes, 0.0, None)


def figure_set(**change) -> figures.DominoFigures:
    """A figure set of dom_and2_1 with every value given (100 where it is a delay, an energy or a capacitance);
    `change` sets one: a name, or name.pin for a per-pin figure (d_data_ps.A)."""
    f = figures.DominoFigures(
        cell="dom_and2_1", view="pex", corner="typ", vdd=1.2, d_clk_ps=100.0, clk_pattern="11",
        d_data_ps={"A": 100.0, "B": 100.0}, d_pre_ps=100.0, pre_pattern="11", tr_z_ps=100.0, tf_z_ps=100.0, e_eval_fj=100.0,
        e_noneval_fj=100.0, cap_ff={"A": 100.0, "B": 100.0, "CLK": 100.0}, leak_pre_nw=1.0, leak_eval_nw=100.0,
        cs_x_min=1.1, cs_x_end=1.19, cs_z_max=0.001, cs_pattern="10", hold_x_min=1.2, hold_x_end=1.2,
        hold_z_max=0.001)
    for k, v in change.items():
        if "." in k:
            name, pin = k.split(".")
            getattr(f, name)[pin] = v
        else:
            setattr(f, k, v)
    return f

"""Made-up bench sessions for the tests of the figures' choices: a Session whose measurements are given, not
simulated, so a worst, least or greatest value can be placed at each position in turn."""
from domino.corners import CORNERS
from domino.sim import bench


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

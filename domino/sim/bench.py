"""ngspice benches: one ngspice session per corner (the kit models are loaded once), every cell and every
scenario as its own small test circuit in that one deck, figures taken with ngspice's own `meas`.

Domino cells (CLK, inputs, Z):
  clk_<pattern>  inputs of an evaluating pattern ready before CLK rises, one instance for every evaluating
                 pattern that can occur (spec `exclusive`): CLK->Z delay (evaluate), Z rise transition,
                 precharge delay CLK falling -> Z falling, Z fall transition, energy of an evaluating cycle,
                 CLK pin capacitance. Each figure is its own worst over the patterns (figures.py).
  data_<pin>_<pattern>  CLK already high, the other inputs ready, <pin> rising late: <pin>->Z delay, <pin>
                 capacitance; one instance for every pattern of the other inputs under which <pin> alone
                 switches Z (the pattern's bits with <pin> high), each figure its own worst per pin.
  noneval        inputs low: energy of a non-evaluating cycle, leakage in precharge.
  cs_<pattern>   droop (a): cycle 1 evaluates with every input high (inner nodes discharged), the inputs fall in
                 precharge (coupling inner nodes below 0 V), then cycle 2 applies a maximal non-evaluating
                 pattern just after CLK rises; every such pattern is simulated and the worst is reported.
  hold           droop (b): a 12 ns evaluate phase with the network off (keeper against leakage); leakage
                 in evaluate.
Static kit cells (the controls): one arc at several (slew, load) table points, both edges.

Times in the deck are ns, capacitances pF, as in the kit's Liberty.
"""
from __future__ import annotations

import itertools
import math
import os
import re
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import cores, kit, preflight
from ..corners import CORNERS, Corner
from ..spec import occurs

# ngspice processes at once: one per core. Each runs one thread (set num_threads=1 in its .spiceinit): with
# ngspice's default OpenMP threads, 8 sessions side by side took 20-90 s each against 1.6 s alone on this 8-vCPU
# machine; single-threaded, 8 side by side take 5.6 s against 4.7 s alone (dom_or4_1, slow; measured).
SPICE_SLOTS = int(os.environ.get("DOMINO_SPICE_SLOTS", cores()))
_spice_slots = threading.BoundedSemaphore(SPICE_SLOTS)
# Hang guard (s) of one ngspice session, far above the measured time: the full bench stage's sessions took
# 290-304 s in `make` on 8 cores (454 s for the stage on 2 cores), the longest characterisation session 234 s.
SESSION_GUARD_S = 3600

# ---------------------------------------------------------------- conditions
# Stated bench conditions: a table point of the kit's own Liberty (20-80 % slew, load on Z).
BENCH_SLEW_NS = 0.0966
BENCH_LOAD_PF = 0.0234
SLEW_LO, SLEW_HI = 0.2, 0.8          # the kit Liberty's slew thresholds
T_STOP_NS = 19.0      # the long circuits: hold (12 ns of evaluate), static cells, the buffer's DC ramp
T_SHORT_NS = 9.5      # the short circuits: every other domino scenario ends by 8.3 ns
# Time step bounds (ps). A transient's points are at most this far apart; the instances of one circuit share them.
# MAX_STEP_PS: circuits whose edges are measured (delays, transitions, the charge an edge draws): a measurement
# interpolates the edge between points, and ngspice's own error control lets coarser points misplace it (on
# dom_ao22_1 at typ a 20 ps bound moved CLK->Z by 1 %, the pin capacitances by 1.9 %, against a 1 ps run).
# LEVEL_STEP_PS: circuits measured only for levels, extremes and a whole cycle's charge (non-evaluating cycle,
# charge sharing, hold, the buffer's DC ramp), which ngspice's error control keeps within the stated precision of a
# 1 ps run at this bound (figures.LEVEL_PRECISION_V and LEVEL_PRECISION_REL, held by tests/sim/test_bench.py).
MAX_STEP_PS = 5
LEVEL_STEP_PS = 20
# The bench's circuits: name -> (stop ns, step bound ps).
EDGES, LEVELS, HOLD, STATIC = "edges", "levels", "hold", "static"
CIRCUITS = {EDGES: (T_SHORT_NS, MAX_STEP_PS),       # clk_*, data_*, the buffer's edge
            LEVELS: (T_SHORT_NS, LEVEL_STEP_PS),    # noneval, cs_*
            HOLD: (T_STOP_NS, LEVEL_STEP_PS),       # hold, the buffer's DC ramp
            STATIC: (T_STOP_NS, MAX_STEP_PS)}       # the kit controls' arcs


@dataclass(frozen=True)
class DroopLimit:
    """Noise limits of a domino cell (fractions of VDD), applied at every corner.

    x_peak:  the dynamic node X may dip at most this far below VDD at any time. The output inverter is skewed
             (strong PMOS), so its switching point sits above VDD/2; 15 % keeps X well above it.
    z_glitch: Z may rise at most this far above 0 V while it should stay low. Z drives the NMOS of the next
             domino stage; 10 % of VDD (0.12 V at typ) is a third of the low-voltage NMOS threshold.
    x_hold:  at the end of the evaluate phase X must be back within this of VDD, in either direction. The
             keeper makes the node pseudo-static: a disturbance (charge sharing, leakage, clock feed-through
             that lifts X above VDD when CLK rises) must be restored, not kept, or successive disturbances
             add up. A working keeper restores X within tens of ps; 2 % of VDD (24 mV at typ) at the end of a
             1.8 ns (charge sharing) or 12 ns (hold) evaluate phase separates a held node from a floating one.
    """
    x_peak: float = 0.15
    z_glitch: float = 0.10
    x_hold: float = 0.02


DROOP_LIMIT = DroopLimit()


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- devices under test
@dataclass
class Dut:
    cell: str                      # the cell it stands for (for messages and tables)
    subckt: str                    # subcircuit name in the deck (unique)
    netlist: str                   # .subckt text
    ports: list[str]               # port order of that .subckt
    inputs: list[str]
    output: str
    function: Callable[[dict], int]
    clock: str | None = None       # 'CLK' for a domino cell, None for a static cell
    xnode: str | None = None       # the dynamic node's name inside the subckt
    view: str = "sch"              # 'sch' or 'pex'
    arcs: list[tuple[str, list[tuple[int, int]]]] = field(default_factory=list)   # static: (pin, points)
    slews: list[float] = field(default_factory=list)   # static: the table's input transitions (ns)
    loads: list[float] = field(default_factory=list)   # static: the table's loads (pF)
    load_pf: float | None = None   # domino, buffer: the load on Z (None: the session's load)
    mode: str = "bench"            # what the DUT is run for: 'bench' (the figures), 'truth' (every input
                                   # combination, sim/truth.py) or 'char' (the Liberty tables, views/libchar.py)
    buffer: bool = False           # the static clock buffer (Z = A, no clock)
    exclusive: list = field(default_factory=list)   # groups of inputs never high together (spec `exclusive`)
    # Its own scenario writer, (deck, dut, ramp ns, load pF) -> probes, for a DUT run for something other than
    # the bench's figures (the truth check, the characterisation): the stages above this module bring their
    # scenarios with the DUT, so this module never imports them.
    scenarios: Callable[["Deck", "Dut", float, float], list] | None = None


def subckt_ports(text: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise BenchError(f"{name}: no .subckt {name} in its netlist")
    return m.group(1).split()


def rename_subckt(text: str, old: str, new: str) -> str:
    return re.sub(rf"^(\.subckt\s+){re.escape(old)}\b", rf"\g<1>{new}", text, flags=re.M | re.I).replace(
        f".ends {old}", f".ends {new}")


def find_dynamic_node(text: str) -> str:
    """X is the drain of the precharge PMOS: the PMOS whose gate is CLK, on its non-VDD side."""
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "XxMm" and len(f) >= 6 and "pmos" in f[5] and f[2] == "CLK":
            return f[1] if f[3] == "VDD" else f[3]
    raise BenchError("no precharge PMOS (gate CLK) found")


def keeper_off(text: str, xnode: str) -> str:
    """Planted fault: the keeper's gate tied to VDD (the keeper never conducts)."""
    out, hit = [], 0
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "XxMm" and len(f) >= 6 and "pmos" in f[5] and f[2] == "Z" and xnode in (f[1], f[3]):
            f[2] = "VDD"
            line = " ".join(f)
            hit += 1
        out.append(line)
    if hit == 0:
        raise BenchError("no keeper (PMOS with gate Z on the dynamic node) found")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- patterns
def bits(inputs, values) -> str:
    return "".join(str(values[i]) for i in inputs)


def every_combination(inputs) -> list[dict]:
    """Every input pattern, in counting order ({'A': 0, 'B': 0}, {'A': 0, 'B': 1}, ...)."""
    return [dict(zip(inputs, combo)) for combo in itertools.product((0, 1), repeat=len(inputs))]


def minimal_true(inputs, f) -> list[dict]:
    """Evaluating patterns from which no input can be dropped: one conducting path each."""
    return [v for v in every_combination(inputs) if f(v) and all(not f({**v, i: 0}) for i in inputs if v[i])]


def maximal_false(inputs, f) -> list[dict]:
    """Non-evaluating patterns to which no input can be added: the most inner capacitance on X."""
    return [v for v in every_combination(inputs) if not f(v) and all(f({**v, i: 1}) for i in inputs if not v[i])]


def evaluating(inputs, f, exclusive=()) -> list[dict]:
    """Every evaluating pattern that can occur (no two inputs of an exclusive group high), in counting order."""
    return [v for v in every_combination(inputs) if f(v) and occurs(v, exclusive)]


def sensitizing_all(inputs, f, pin, exclusive=()) -> list[dict]:
    """Every pattern of the other inputs under which `pin` alone switches the output, `pin` high included in
    what can occur (exclusive); each a full pattern with `pin` high, in counting order."""
    out = []
    for v in every_combination(inputs):
        if v[pin] and occurs(v, exclusive) and f(v) != f({**v, pin: 0}):
            out.append(v)
    return out


def data_scenario(pin: str, inputs, v: dict) -> str:
    """The name of a data scenario: data_<pin>_<the pattern's bits, pin high>."""
    return f"data_{pin}_{bits(inputs, v)}"


def scenario_pin(scenario: str) -> str:
    """The data pin of a data scenario's name (data_<pin>_<bits>)."""
    return scenario.split("_")[1]


def sensitizing(inputs, f, pin) -> dict | None:
    """Fewest other inputs high such that `pin` alone switches the output."""
    best = None
    others = [i for i in inputs if i != pin]
    for combo in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, combo))
        if f({**v, pin: 0}) != f({**v, pin: 1}):
            if best is None or sum(combo) < sum(best.values()):
                best = v
    return best


# ---------------------------------------------------------------- deck writing
def ramp_for_slew(slew_ns: float = BENCH_SLEW_NS) -> float:
    """The full length of a linear input ramp whose 20-80 % time is slew_ns (the bench's by default)."""
    return slew_ns / (SLEW_HI - SLEW_LO)


def pwl(events: list[tuple[float, float]], vdd: float, ramp: float) -> str:
    """Steps at times (ns) to levels (0/1), each a linear ramp of `ramp` ns starting at its time."""
    pts = [(0.0, 0.0)]
    level = 0.0
    for t, lv in sorted(events):
        if lv == level:
            continue
        pts += [(t, level * vdd), (t + ramp, lv * vdd)]
        level = lv
    return "PWL(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in pts) + ")"


class Deck:
    """Several circuits in one ngspice session, each with its own stop time and step bound (CIRCUITS, or made by
    `circuit`). All instances of a circuit share one time step, so scenarios of unlike length or unlike step
    bound run in circuits of their own instead of dragging the others (measured: the 19 ns scenarios apart made
    dom_maj3_1's schematic 1.6x faster). `circ` says which circuit new lines go to; the circuits run one after the
    other, the models compiled once."""
    def __init__(self, corner: Corner):
        self.c = corner
        self._lines: dict[str, list[str]] = {}
        self._meas: dict[str, list[str]] = {}
        self.stops: dict[str, float] = {}
        self.steps: dict[str, float] = {}
        self.dc: dict[str, list[str]] = {}     # circuit -> the `op` probes read after its transient
        self.owner: dict[str, tuple[str, str, str]] = {}   # meas name -> (cell/view, scenario, quantity)
        self.n = 0
        for name, (stop, step) in CIRCUITS.items():
            self.circuit(name, stop, step)
        self.circ = EDGES

    def circuit(self, name: str, stop_ns: float, step_ps: float = MAX_STEP_PS):
        """Make `name` the circuit new lines go to (created with its stop time and step bound; a later call
        extends the stop and tightens the bound)."""
        self._lines.setdefault(name, [])
        self._meas.setdefault(name, [])
        self.stops[name] = max(self.stops.get(name, 0.0), stop_ns)
        self.steps[name] = min(self.steps.get(name, step_ps), step_ps)
        self.circ = name

    @property
    def lines(self) -> list[str]:
        return self._lines[self.circ]

    @property
    def meas(self) -> list[str]:
        return self._meas[self.circ]

    def tag(self) -> str:
        self.n += 1
        return f"t{self.n}"

    def op(self, owner: tuple[str, str, str], expr: str) -> str:
        name = f"m{len(self.owner)}"
        self.owner[name] = owner
        self.dc.setdefault(self.circ, []).extend([f"let {name} = {expr}", f"print {name}"])
        return name

    def m(self, owner: tuple[str, str, str], text: str) -> str:
        name = f"m{len(self.owner)}"
        self.owner[name] = owner
        self.meas.append(f"meas tran {name} {text}")
        return name


def instance(deck: Deck, d: Dut, waves: dict[str, str], load: float) -> tuple[str, dict]:
    """One copy of the DUT with its own supply, a source per driven pin (in `waves` order) and the load on its
    output: (tag, nets by port)."""
    t = deck.tag()
    nets = {p: f"{p.lower()}_{t}" for p in d.ports}
    nets["VSS"] = "0"
    deck.lines.append(f"V{t}dd {nets['VDD']} 0 {deck.c.vdd}")
    for pin, w in waves.items():
        deck.lines.append(f"V{t}{pin.lower()} {nets[pin]} 0 {w}")
    deck.lines.append(f"X{t} {' '.join(nets[p] for p in d.ports)} {d.subckt}")
    deck.lines.append(f"C{t}l {nets[d.output]} 0 {load}p")
    return t, nets


def spiceinit(work: Path) -> Path:
    """The kit's .spiceinit (OSDI models, source path) beside a deck, plus one thread per ngspice: many small
    sessions run side by side, and ngspice's OpenMP threads otherwise fight each other for the cores."""
    init = (kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    path = Path(work) / ".spiceinit"
    path.write_text(init + "\nset num_threads=1\n")
    return path


def edges(deck: Deck, owner: Callable[[str], tuple], trig: str, z: str, keys: tuple[str, str, str, str],
          labels: tuple[str, str, str, str], n: int = 1) -> dict[str, str]:
    """The n-th rising and n-th falling edge of z after trig: delay (50 % to 50 %) and z's 20-80 % transition
    for each, as measurements named by `keys` (rise delay, rise transition, fall delay, fall transition)."""
    vdd = deck.c.vdd
    half, lo, hi = vdd / 2, SLEW_LO * vdd, SLEW_HI * vdd
    texts = (f"trig {trig} val={half} rise={n} targ {z} val={half} rise={n}",
             f"trig {z} val={lo} rise={n} targ {z} val={hi} rise={n}",
             f"trig {trig} val={half} fall={n} targ {z} val={half} fall={n}",
             f"trig {z} val={hi} fall={n} targ {z} val={lo} fall={n}")
    return {k: deck.m(owner(what), text) for k, what, text in zip(keys, labels, texts)}


@dataclass
class Probe:
    """The measurement names of one scenario instance."""
    dut: Dut
    scenario: str
    names: dict[str, str]


# A domino cell's two precharge-evaluate cycles (ns): evaluate from 2 and from 6 ns, every figure read in the
# second; an input "ready" for an evaluate phase rises before CLK and falls in the precharge after it.
CLK2 = [(2.0, 1), (4.0, 0), (6.0, 1), (8.0, 0)]


def _ready(pins) -> dict[str, list]:
    return {p: [(1.5, 1), (4.3, 0), (5.5, 1), (8.3, 0)] for p in pins}


def _domino_instance(deck: Deck, d: Dut, ramp: float, load: float, clk_events, in_events: dict[str, list]):
    vdd = deck.c.vdd
    waves = {"CLK": pwl(clk_events, vdd, ramp)}
    waves.update({pin: pwl(in_events.get(pin, []), vdd, ramp) for pin in d.inputs})
    return instance(deck, d, waves, load)


def add_domino_delays(deck: Deck, d: Dut, ramp: float, load: float) -> list[Probe]:
    """The delay scenarios of a domino cell alone (clk_<pattern>, data_<pin>), in the deck's current circuit:
    the first part of `add_domino`, and what a DUT run only for its delays brings as its scenario writer (the
    comparison table's light load)."""
    half = deck.c.vdd / 2
    probes = []
    inst = lambda sc, clk_events, in_events: _domino_instance(deck, d, ramp, load, clk_events, in_events)
    own = lambda sc, q: (f"{d.cell}/{d.view}", sc, q)

    for v in evaluating(d.inputs, d.function, d.exclusive):
        sc = f"clk_{bits(d.inputs, v)}"
        t, nets = inst(sc, CLK2, _ready([p for p in d.inputs if v[p]]))
        z, clk = f"v({nets[d.output]})", f"v({nets['CLK']})"
        names = {
            **edges(deck, lambda q: own(sc, q), clk, z, ("d_clk", "tr_z", "d_pre", "tf_z"),
                    ("CLK->Z delay", "Z rise transition", "precharge delay", "Z fall transition"), n=2),
            "q_vdd": deck.m(own(sc, "supply charge"), f"integ i(V{t}dd) from=4n to=8n"),
            "q_clk": deck.m(own(sc, "CLK charge"), f"integ i(V{t}clk) from={6 - 0.1}n to={6 + ramp + 0.3}n"),
        }
        probes.append(Probe(d, sc, names))

    for pin, v in ((pin, v) for pin in d.inputs for v in sensitizing_all(d.inputs, d.function, pin, d.exclusive)):
        sc = data_scenario(pin, d.inputs, v)
        ev = _ready([p for p in d.inputs if p != pin and v[p]])
        ev[pin] = [(2.5, 1), (4.3, 0), (6.5, 1), (8.3, 0)]
        t, nets = inst(sc, CLK2, ev)
        z, a = f"v({nets[d.output]})", f"v({nets[pin]})"
        names = {
            "d_data": deck.m(own(sc, f"{pin}->Z delay"), f"trig {a} val={half} rise=2 targ {z} val={half} rise=2"),
            "q_pin": deck.m(own(sc, f"{pin} charge"), f"integ i(V{t}{pin.lower()}) from={6.5 - 0.05}n to={6.5 + ramp + 0.3}n"),
        }
        probes.append(Probe(d, sc, names))
    return probes


def add_domino(deck: Deck, d: Dut, ramp: float, load: float) -> list[Probe]:
    """Every scenario of a domino cell: the delays (`add_domino_delays`), then noneval, cs_<pattern> and hold."""
    probes = add_domino_delays(deck, d, ramp, load)
    inst = lambda sc, clk_events, in_events: _domino_instance(deck, d, ramp, load, clk_events, in_events)
    own = lambda sc, q: (f"{d.cell}/{d.view}", sc, q)

    deck.circ = LEVELS
    t, nets = inst("noneval", CLK2, {})
    probes.append(Probe(d, "noneval", {
        "q_vdd": deck.m(own("noneval", "supply charge"), f"integ i(V{t}dd) from=4n to=8n"),
        "q_clk": deck.m(own("noneval", "CLK charge"), f"integ i(V{t}clk) from={6 - 0.1}n to={6 + ramp + 0.3}n"),
    }))
    # precharge leakage from the DC operating point after the transient (CLK and inputs at 0 V at t=0)
    probes[-1].names["i_pre"] = deck.op(own("noneval", "precharge leakage"), f"i(V{t}dd)")

    for v in maximal_false(d.inputs, d.function):
        sc = f"cs_{bits(d.inputs, v)}"
        ev = {p: [(1.5, 1), (4.3, 0)] + ([(6.1, 1), (8.3, 0)] if v[p] else []) for p in d.inputs}
        t, nets = inst(sc, CLK2, ev)
        x = f"v(X{t}.{d.xnode})"
        probes.append(Probe(d, sc, {
            "x_min": deck.m(own(sc, "X minimum"), f"min {x} from=6n to=8n"),
            "x_end": deck.m(own(sc, "X at end of evaluate"), f"avg {x} from=7.8n to=7.95n"),
            "z_max": deck.m(own(sc, "Z maximum"), f"max v({nets[d.output]}) from=6.2n to=8n"),
        }))

    deck.circ = HOLD
    t, nets = inst("hold", [(2.0, 1), (4.0, 0), (6.0, 1), (18.0, 0)], {})
    x = f"v(X{t}.{d.xnode})"
    probes.append(Probe(d, "hold", {
        "x_min": deck.m(own("hold", "X minimum"), f"min {x} from=6n to=18n"),
        "x_end": deck.m(own("hold", "X at end of evaluate"), f"avg {x} from=17.8n to=17.95n"),
        "z_max": deck.m(own("hold", "Z maximum"), f"max v({nets[d.output]}) from=6.2n to=18n"),
        "i_eval": deck.m(own("hold", "evaluate leakage"), f"avg i(V{t}dd) from=17n to=17.95n"),
    }))
    deck.circ = EDGES
    return probes


def add_static(deck: Deck, d: Dut, circuit: str = STATIC) -> list[Probe]:
    """One arc per (pin, table point) of a static cell: pin rises at 1 ns and falls at 9 ns (after the
    output has settled at the largest table load). `circuit`: the deck's circuit they go to (19 ns or longer)."""
    vdd, half = deck.c.vdd, deck.c.vdd / 2
    lo, hi = SLEW_LO * vdd, SLEW_HI * vdd
    probes = []
    deck.circ = circuit
    for pin, points in d.arcs:
        v = sensitizing(d.inputs, d.function, pin)
        positive = d.function({**v, pin: 1}) == 1
        for (i, j) in points:
            slew, load = d.slews[i], d.loads[j]
            ramp = ramp_for_slew(slew)
            t = deck.tag()
            nets = {p: f"{p.lower()}_{t}" for p in d.ports}
            nets["VSS"] = "0"
            deck.lines.append(f"V{t}dd {nets['VDD']} 0 {vdd}")
            for p in d.inputs:
                ev = [(1.0, 1), (9.0, 0)] if p == pin else ([(0.0, 1)] if v[p] else [])
                deck.lines.append(f"V{t}{p.lower()} {nets[p]} 0 {pwl(ev, vdd, ramp) if p == pin else (vdd if v[p] else 0)}")
            deck.lines.append(f"X{t} {' '.join(nets[p] for p in d.ports)} {d.subckt}")
            deck.lines.append(f"C{t}l {nets[d.output]} 0 {load}p")
            a, z = f"v({nets[pin]})", f"v({nets[d.output]})"
            sc = f"{pin}@{i},{j}"
            out_r, out_f = ("rise", "fall") if positive else ("fall", "rise")
            own = lambda q: (f"{d.cell}/{d.view}", sc, q)
            names = {
                f"cell_{out_r}": deck.m(own(f"{pin} rise -> {d.output} {out_r}"),
                                        f"trig {a} val={half} rise=1 targ {z} val={half} {out_r}=1"),
                f"cell_{out_f}": deck.m(own(f"{pin} fall -> {d.output} {out_f}"),
                                        f"trig {a} val={half} fall=1 targ {z} val={half} {out_f}=1"),
                "tr_z": deck.m(own(f"{d.output} rise transition"), f"trig {z} val={lo} rise=1 targ {z} val={hi} rise=1"),
                "tf_z": deck.m(own(f"{d.output} fall transition"), f"trig {z} val={hi} fall=1 targ {z} val={lo} fall=1"),
                "q_vdd": deck.m(own("supply charge"), f"integ i(V{t}dd) from=0.5n to=17n"),
                "q_pin": deck.m(own(f"{pin} charge"), f"integ i(V{t}{pin.lower()}) from=0.95n to={1 + ramp + 0.3}n"),
            }
            probes.append(Probe(d, sc, names))
    return probes


def add_buffer(deck: Deck, d: Dut, ramp: float, load: float, circuit: str = EDGES,
               dc: bool = True) -> list[Probe]:
    """The clock buffer: A rises at 1 ns and falls at 5 ns (delays, Z transitions, energy of the cycle, A's
    capacitance; ends by 9 ns); a second copy sees A ramp slowly (8 ns) from 0 to VDD for its DC test: the
    switching threshold (A where Z crosses VDD/2) and the output levels with A held low and high (19 ns).
    `circuit`: the deck's circuit the edge goes to (the DC ramp goes to HOLD); dc=False: the edge alone (the
    comparison table's light load)."""
    vdd, half = deck.c.vdd, deck.c.vdd / 2
    own = lambda sc, q: (f"{d.cell}/{d.view}", sc, q)
    probes = []
    for sc, wave, circ in (("edge", pwl([(1.0, 1), (5.0, 0)], vdd, ramp), circuit),
                           ("dc", f"PWL(0n 0 9n 0 17n {vdd} 19n {vdd})", HOLD))[:2 if dc else 1]:
        deck.circ = circ
        t, nets = instance(deck, d, {"A": wave}, load)
        a, z = f"v({nets['A']})", f"v({nets['Z']})"
        if sc == "edge":
            probes.append(Probe(d, sc, {
                **edges(deck, lambda q: own(sc, q), a, z, ("d_rise", "tr_z", "d_fall", "tf_z"),
                        ("A->Z rise delay", "Z rise transition", "A->Z fall delay", "Z fall transition")),
                "q_vdd": deck.m(own(sc, "supply charge"), f"integ i(V{t}dd) from=0.5n to=9n"),
                "q_pin": deck.m(own(sc, "A charge"), f"integ i(V{t}a) from=0.95n to={1 + ramp + 0.3}n"),
            }))
        else:
            probes.append(Probe(d, sc, {
                "vth": deck.m(own(sc, "switching threshold"), f"find {a} when {z}={half} rise=1"),
                "vol": deck.m(own(sc, "Z with A low"), f"avg {z} from=8n to=8.9n"),
                "voh": deck.m(own(sc, "Z with A high"), f"avg {z} from=18n to=18.9n"),
                "i_lo": deck.m(own(sc, "leakage, A low"), f"avg i(V{t}dd) from=8n to=8.9n"),
            }))
    return probes


# ---------------------------------------------------------------- running a session
@dataclass
class Session:
    corner: Corner
    values: dict[str, float]
    probes: list[Probe]
    seconds: float
    deck: Path

    def get(self, probe: Probe, key: str) -> float:
        return self.values[probe.names[key]]


NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run_session(duts: list[Dut], corner: str | Corner, work: Path,
                ramp_ns: float | None = None, load_pf: float = BENCH_LOAD_PF, step_ps: float | None = None) -> Session:
    """One ngspice process for one corner: every DUT and scenario in one deck, models loaded once. step_ps: every
    circuit's transient at this bound instead of its own (a reference at a finer step)."""
    c = CORNERS[corner] if isinstance(corner, str) else corner
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    spiceinit(work)
    deck = Deck(c)
    ramp = ramp_ns if ramp_ns is not None else ramp_for_slew()
    probes: list[Probe] = []
    defs: dict[str, str] = {}
    for d in duts:
        defs.setdefault(d.subckt, d.netlist)
        if d.scenarios is not None:
            probes += d.scenarios(deck, d, ramp, d.load_pf or load_pf)
        elif d.mode != "bench":
            raise BenchError(f"{d.cell}/{d.view}: a DUT run for '{d.mode}' brings its own scenario writer")
        elif d.buffer:
            probes += add_buffer(deck, d, ramp, d.load_pf or load_pf)
        elif d.clock:
            probes += add_domino(deck, d, ramp, d.load_pf or load_pf)
        else:
            probes += add_static(deck, d)
        deck.circ = EDGES
    cells = sorted({d.cell for d in duts})
    head = lambda what: [f"* retune-domino bench, corner {c.name} ({what}): {c.section} {c.vdd} V {c.temp} C; "
                         f"cells {' '.join(cells)}", f".lib cornerMOSlv.lib {c.section}", f".temp {c.temp}",
                         ".option method=gear", *defs.values()]
    tran = lambda stop, step: f"tran {step / 1000:.6g}n {stop:.4g}n 0 {step:.6g}p"
    circuits = [k for k, v in deck._lines.items() if v]
    control = []
    for n, k in enumerate(circuits):
        if n:   # a further circuit of the same session: sourced after the previous one's measurements
            (work / f"bench_{c.name}_{k}.cir").write_text("\n".join(head(k) + deck._lines[k] + [".end", ""]))
            control.append(f"source bench_{c.name}_{k}.cir")
        control += [tran(deck.stops[k], step_ps or deck.steps[k]), *deck._meas[k]]
        if deck.dc.get(k):
            control += ["op", *deck.dc[k]]
    text = "\n".join(head(circuits[0] if circuits else "empty") + (deck._lines[circuits[0]] if circuits else []) + [
        ".control", *control, "echo BENCH-DONE", ".endc", ".end", ""])
    path = work / f"bench_{c.name}.sp"
    path.write_text(text)
    env = {**kit.kit_env(), "OMP_NUM_THREADS": "1"}
    with _spice_slots:
        t0 = time.monotonic()
        proc = preflight.run(["ngspice", "-b", path.name], guard=SESSION_GUARD_S, cwd=work, env=env)
        seconds = time.monotonic() - t0
    log = proc.stdout + proc.stderr
    (work / f"bench_{c.name}.log").write_text(log)
    where = f"corner {c.name} ({', '.join(cells)})"
    for pat, what in ((r"could not find|Could not find|No such file|section definition .* not found", "a model or library is missing"),
                      (r"[Tt]imestep too small|simulation\(s\) aborted|singular matrix|doAnalyses", "the transient did not converge")):
        m = re.search(pat, log)
        if m:
            line = log[log.rfind("\n", 0, m.start()) + 1: log.find("\n", m.end())]
            raise BenchError(f"{where}: {what}: {line.strip()} (log {work / f'bench_{c.name}.log'})")
    if "BENCH-DONE" not in log:
        raise BenchError(f"{where}: ngspice stopped before the measurements (exit {proc.returncode}); see the log")
    return Session(c, parse_measurements(log, deck.owner, c.name), probes, seconds, path)


def parse_measurements(log: str, owner: dict[str, tuple[str, str, str]], corner: str) -> dict[str, float]:
    """Every expected measurement as a finite number, or an error naming cell, corner and measurement."""
    values = {}
    for m in re.finditer(rf"^(m\d+)\s*=\s*({NUM}|-?nan|-?inf)", log, re.M | re.I):
        values[m.group(1)] = float(m.group(2))
    for name, (cell, sc, q) in owner.items():
        v = values.get(name)
        if v is None:
            raise BenchError(f"{cell}, corner {corner}, scenario {sc}: measurement '{q}' did not trigger ({name})")
        if math.isnan(v) or math.isinf(v):
            raise BenchError(f"{cell}, corner {corner}, scenario {sc}: measurement '{q}' is {v} ({name})")
    return values

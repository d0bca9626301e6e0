"""Cell specs: the logic function (a series/parallel pull-down network), pins, sizes and targets."""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import ROOT

CELLS = ROOT / "cells"

# Macro parameters and their defaults (um); the macro refuses values outside its limits.
# Fingers: inv_nf the output inverter's; clk_nf the footer's (odd), the precharge on the first pre_nf of them;
# net_nf parallel copies of the pull-down network (macros/domino/columns.rb, network.rb).
DEFAULT_SIZES = {"stack_w": 0.74, "foot_w": 0.74, "pre_w": 0.64, "keep_w": 0.15, "keep_l": 0.26,
                 "invn_w": 0.42, "invp_w": 0.56, "inv_nf": 2, "clk_nf": 1, "pre_nf": 1, "net_nf": 1, "l": 0.13}
# The clock buffer: first stage (one finger) and output stage (inv_nf fingers).
BUFFER_SIZES = {"bufn_w": 0.42, "bufp_w": 0.56, "invn_w": 0.42, "invp_w": 0.56, "inv_nf": 2, "l": 0.13}


class SpecError(ValueError):
    pass


# ---------------------------------------------------------------- the network expression
def parse_network(text: str):
    """'(A*B)+C' -> ('par', [('ser', [('in','A'), ('in','B')]), ('in','C')]). '*' series, '+' parallel.
    A malformed expression is a SpecError saying what was expected and where (column, from 1)."""
    if not isinstance(text, str):
        raise SpecError(f"network {text!r} is not a text (e.g. \"(A*B)+C\")")
    # ASCII only, as the macro's parser (Ruby's \w and \s): a non-ASCII letter or space is a bad character
    toks = [(m.group(), m.start() + 1) for m in re.finditer(r"[A-Za-z_]\w*|[()+*]|\S", text, re.ASCII)]
    pos = 0

    def peek():
        return toks[pos][0] if pos < len(toks) else None

    def take():
        nonlocal pos
        t = peek()
        pos += 1
        return t

    def where(expected: str):
        """'ends early' or 'unexpected X at column N', with what was expected there."""
        if pos >= len(toks):
            after = f" after {toks[-1][0]!r} (column {toks[-1][1]})" if toks else ""
            return f"network {text!r}: the expression ends early{after}: expected {expected}"
        t, col = toks[pos]
        return f"network {text!r}: unexpected {t!r} at column {col}: expected {expected}"

    def expr():
        items = [term()]
        while peek() == "+":
            take()
            items.append(term())
        return items[0] if len(items) == 1 else ("par", items)

    def term():
        items = [factor()]
        while peek() == "*":
            take()
            items.append(factor())
        return items[0] if len(items) == 1 else ("ser", items)

    def factor():
        t = peek()
        if t == "(":
            col = toks[pos][1]
            take()
            e = expr()
            if peek() != ")":
                raise SpecError(where(f"')' closing the '(' at column {col}" +
                                      (", or '*' or '+'" if pos < len(toks) else "")))
            take()
            return e
        if t and re.fullmatch(r"[A-Za-z_]\w*", t, re.ASCII):
            take()
            return ("in", t)
        raise SpecError(where("an input name or '('"))

    if not toks:
        raise SpecError("network is empty: expected input names joined by '*' (series) and '+' (parallel)")
    tree = expr()
    if pos != len(toks):
        raise SpecError(where("'*', '+' or the end of the expression"))
    return tree


def network_inputs(tree) -> list[str]:
    if tree[0] == "in":
        return [tree[1]]
    return [n for c in tree[1] for n in network_inputs(c)]


def evaluate(tree, values: dict[str, int]) -> int:
    """The pull-down conducts (and Z goes high in evaluate) when this is 1."""
    if tree[0] == "in":
        return int(values[tree[1]])
    parts = [evaluate(c, values) for c in tree[1]]
    return int(all(parts)) if tree[0] == "ser" else int(any(parts))


# ---------------------------------------------------------------- the spec file
DIRECTIONS = ("input", "output", "inout")
USES = ("data", "clock", "power", "ground")
# which uses go with which direction (a power or ground pin is an inout rail, as in the kit's LEF)
USES_BY_DIRECTION = {"input": ("data", "clock"), "output": ("data",), "inout": ("power", "ground")}
PORT_KEYS = ("name", "direction", "use")


@dataclass(frozen=True)
class Port:
    """One pin of the cell, as the spec lists it (its place in `CellSpec.ports` is its place in the subcircuit)."""
    name: str
    direction: str      # input, output, inout
    use: str            # data, clock, power, ground


@dataclass
class CellSpec:
    name: str
    network: str
    ports: list[Port]                            # every pin, in the cell's port order (from the spec file)
    sizes: dict = field(default_factory=dict)
    description: str = ""
    targets: dict = field(default_factory=dict)
    neighbour: str = ""
    start: dict = field(default_factory=dict)    # the spec's own sizes: where the sizing loop starts
    sized: bool = False                          # sizes come from the loop's committed result
    drive: int = 1                               # benches and targets at drive x the bench load
    kind: str = "domino"                         # 'domino', or 'buffer' (the static clock buffer, Z = A)
    bench: dict = field(default_factory=dict)    # buffer: its stated load and slew target
    # groups of data inputs of which at most one is high in an evaluate phase (the two rails of a dual-rail
    # signal: dom_mux2_1's S and SN); an input pattern with two of a group high never occurs and is not simulated
    exclusive: list = field(default_factory=list)

    def __post_init__(self):
        if not isinstance(self.ports, (list, tuple)) or not all(isinstance(p, Port) for p in self.ports):
            raise TypeError(f"{self.name}: ports must be Port objects (a spec's own, or those of the spec a "
                            f"candidate comes from), not {self.ports!r}")

    @property
    def tree(self):
        return parse_network(self.network)

    def size(self, key):
        return self.sizes.get(key, (BUFFER_SIZES if self.is_buffer else DEFAULT_SIZES).get(key))

    def stack_w(self, pin: str) -> float:
        return float(self.sizes.get(f"w_{pin}", self.size("stack_w")))

    @property
    def is_buffer(self) -> bool:
        return self.kind == "buffer"

    def pins(self, direction: str | None = None, use: str | None = None) -> list[Port]:
        """The ports of this direction and/or use, in port order."""
        return [p for p in self.ports if direction in (None, p.direction) and use in (None, p.use)]

    @property
    def port_names(self) -> list[str]:
        """Every pin, in port order (the subcircuit's, the LEF's)."""
        return [p.name for p in self.ports]

    @property
    def inputs(self) -> list[str]:
        """The data inputs, in port order (the network's inputs)."""
        return [p.name for p in self.pins("input", "data")]

    @property
    def clock(self) -> str | None:
        """The clock input's name (CLK), or None (the clock buffer has none)."""
        clocks = self.pins("input", "clock")
        return clocks[0].name if clocks else None

    @property
    def signal_pins(self) -> list[str]:
        """Every pin but the supplies, in port order."""
        return [p.name for p in self.ports if p.use not in ("power", "ground")]

    def macro_params(self) -> dict:
        if self.is_buffer:
            p = {"kind": "buffer"}
            for k, v in sorted({**BUFFER_SIZES, **self.sizes}.items()):
                p[k] = v
            return p
        p = {"network": self.network, "inputs": ",".join(self.inputs)}
        for k, v in sorted({**DEFAULT_SIZES, **self.sizes}.items()):
            p[k] = v
        return p

    def function(self, values: dict[str, int]) -> int:
        return evaluate(self.tree, values)

    def can_occur(self, values: dict[str, int]) -> bool:
        """An input pattern that can occur in an evaluate phase: no two inputs of one exclusive group high."""
        return occurs(values, self.exclusive)


def occurs(values: dict[str, int], exclusive=()) -> bool:
    """No two inputs of one exclusive group high in `values`."""
    return all(sum(values[i] for i in group) <= 1 for group in exclusive)


SPEC_KEYS = ("name", "description", "kind", "network", "ports", "drive", "neighbour", "sizes", "targets", "bench",
             "exclusive")
REQUIRED_KEYS = ("name", "network", "ports")
KINDS = ("domino", "buffer")
RESERVED_NETS = ("CLK", "Z", "X", "VDD", "VSS")
GRID_UM = 0.005                      # the kit's layout grid: every length in um is a multiple of it
WHOLE_SIZES = ("inv_nf", "clk_nf", "pre_nf", "net_nf")   # counts (fingers), not lengths


def _rel(path: Path) -> str:
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def size_keys(kind: str = "domino", inputs=()) -> list[str]:
    """The size names a spec of this kind may give (the macro's parameters; w_<pin> for one input's NMOS)."""
    if kind == "buffer":
        return list(BUFFER_SIZES)
    return list(DEFAULT_SIZES) + [f"w_{i}" for i in inputs]


def check_sizes(sizes, kind: str = "domino", inputs=(), where: str = "sizes") -> dict:
    """Known keys only; lengths positive numbers on the 0.005 um grid; fingers whole numbers >= 1. The macro's
    own limits (minimum widths, what fits the row) stay the macro's: it refuses with its own message."""
    if not isinstance(sizes, dict):
        raise SpecError(f"{where}: sizes must be a mapping of size names to numbers, not {sizes!r}")
    known = size_keys(kind, inputs)
    unknown = [str(k) for k in sizes if k not in known]
    if unknown:
        raise SpecError(f"{where}: unknown size key(s) {', '.join(unknown)} (a {kind} cell knows {', '.join(known)})")
    for k, v in sizes.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise SpecError(f"{where}: {k}={v!r} is not a number")
        if k in WHOLE_SIZES:
            if v != int(v) or v < 1:
                raise SpecError(f"{where}: {k}={v!r} must be a whole number >= 1")
        elif v <= 0:
            raise SpecError(f"{where}: {k}={v!r} um must be positive")
        elif abs(v / GRID_UM - round(v / GRID_UM)) > 1e-6:
            raise SpecError(f"{where}: {k}={v!r} um is off the {GRID_UM} um grid")
    return sizes


def _check(data, path: Path) -> None:
    """A spec file's keys, name, kind, drive, network, ports and sizes, before anything is built from it."""
    where = _rel(path)
    if not isinstance(data, dict):
        raise SpecError(f"{where}: a spec is a mapping of keys ({', '.join(REQUIRED_KEYS)}, ...), not "
                        f"{type(data).__name__}")
    missing = [k for k in REQUIRED_KEYS if k not in data]
    if missing:
        raise SpecError(f"{where}: missing key(s) {', '.join(missing)}")
    unknown = [str(k) for k in data if k not in SPEC_KEYS]
    if unknown:
        raise SpecError(f"{where}: unknown key(s) {', '.join(unknown)} (known: {', '.join(SPEC_KEYS)})")
    name, kind, drive = data["name"], data.get("kind", "domino"), data.get("drive", 1)
    if not isinstance(name, str) or not re.fullmatch(r"dom_[a-z0-9_]+", name):
        raise SpecError(f"{where}: name {name!r} must be dom_ and lower-case letters, digits and '_'")
    if name != Path(path).stem:
        raise SpecError(f"{where}: name {name!r} differs from its file name {Path(path).name}")
    if kind not in KINDS:
        raise SpecError(f"{where}: kind {kind!r} must be one of {', '.join(KINDS)}")
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise SpecError(f"{where}: drive {drive!r} must be a whole number >= 1")
    if not name.endswith(f"_{drive}"):
        raise SpecError(f"{where}: the name {name} must end in its drive _{drive}")
    try:
        used = network_inputs(parse_network(data["network"]))
    except SpecError as e:
        raise SpecError(f"{where}: {e}") from None
    inputs = _check_ports(data["ports"], used, kind, where)
    for k, what in (("description", str), ("neighbour", str), ("targets", dict), ("bench", dict)):
        if data.get(k) is not None and not isinstance(data[k], what):
            raise SpecError(f"{where}: {k} must be a {'text' if what is str else 'mapping'}, not {data[k]!r}")
    check_sizes(data.get("sizes") or {}, kind, inputs, where)
    _check_exclusive(data.get("exclusive"), inputs, where)


def _check_exclusive(groups, inputs: list[str], where: str) -> None:
    """`exclusive`: a list of groups, each two or more of the cell's data inputs, no input in two groups."""
    if groups is None:
        return
    if not isinstance(groups, list) or not all(isinstance(g, list) for g in groups):
        raise SpecError(f"{where}: exclusive must be a list of groups of data inputs (e.g. [[S, SN]]), not {groups!r}")
    seen = []
    for g in groups:
        bad = [str(i) for i in g if i not in inputs]
        if bad:
            raise SpecError(f"{where}: exclusive group {g}: {', '.join(bad)} not a data input ({', '.join(inputs)})")
        if len(g) < 2 or len(set(g)) != len(g):
            raise SpecError(f"{where}: exclusive group {g} must name two or more different data inputs")
        twice = [i for i in g if i in seen]
        if twice:
            raise SpecError(f"{where}: exclusive: {', '.join(twice)} in two groups")
        seen += g


def _check_ports(ports, used: list[str], kind: str, where: str) -> list[str]:
    """A spec's ports: one {name, direction, use} mapping per pin; the data inputs the network's inputs; a domino
    cell's one clock input CLK (the buffer has none); one data output Z; the rails VDD (power) and VSS (ground).
    Returns the data inputs, in port order."""
    example = "- {name: A, direction: input, use: data}"
    if not isinstance(ports, list) or not ports:
        raise SpecError(f"{where}: ports must be a list of pins, one mapping each ({example}), not {ports!r}")
    for k, p in enumerate(ports, 1):
        if not isinstance(p, dict) or sorted(map(str, p)) != sorted(PORT_KEYS):
            raise SpecError(f"{where}: port {k} {p!r} must be a mapping of exactly {', '.join(PORT_KEYS)} "
                            f"({example})")
        name, direction, use = p["name"], p["direction"], p["use"]
        if not isinstance(name, str) or not re.fullmatch(r"[A-Z][A-Z0-9]*", name):
            raise SpecError(f"{where}: port {k} name {name!r} is not a pin name (A, B, C ...: capitals and digits)")
        if direction not in DIRECTIONS:
            raise SpecError(f"{where}: port {name}: direction {direction!r} must be one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise SpecError(f"{where}: port {name}: use {use!r} must be one of {', '.join(USES)}")
        if use not in USES_BY_DIRECTION[direction]:
            raise SpecError(f"{where}: port {name}: an {direction} is of use "
                            f"{' or '.join(USES_BY_DIRECTION[direction])}, not {use}")
    names = [p["name"] for p in ports]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise SpecError(f"{where}: port(s) {', '.join(twice)} listed twice")
    of = lambda direction, use: [p["name"] for p in ports if p["direction"] == direction and p["use"] == use]
    inputs = of("input", "data")
    for i in inputs:
        if i in RESERVED_NETS:
            raise SpecError(f"{where}: data input {i!r} is a reserved net name ({' '.join(RESERVED_NETS)})")
    if sorted(inputs) != sorted(set(used)):
        raise SpecError(f"{where}: data inputs {inputs} differ from the network's {sorted(set(used))}")
    clocks = of("input", "clock")
    if kind == "buffer" and clocks:
        raise SpecError(f"{where}: a buffer has no clock, but ports give clock input(s) {', '.join(clocks)}")
    if kind != "buffer" and clocks != ["CLK"]:
        raise SpecError(f"{where}: a domino cell has exactly one clock input, CLK (direction input, use clock), "
                        f"not {clocks}")
    outputs = [p["name"] for p in ports if p["direction"] == "output"]
    if outputs != ["Z"]:
        raise SpecError(f"{where}: a cell has exactly one output, Z (direction output, use data), not {outputs}")
    for rail, use in (("VDD", "power"), ("VSS", "ground")):
        if of("inout", use) != [rail]:
            raise SpecError(f"{where}: a cell has exactly one {use} pin, {rail} (direction inout, use {use}), "
                            f"not {of('inout', use)}")
    return inputs


def read_sized(path: Path, spec: CellSpec) -> dict:
    """The sizing loop's committed result for `spec` (cells/<name>.sized.json), checked like a spec's sizes."""
    where = _rel(path)
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise SpecError(f"{where}: not readable JSON ({e})") from None
    if not isinstance(data, dict):
        raise SpecError(f"{where}: a sized result is a JSON object, not {type(data).__name__}")
    missing = [k for k in ("cell", "sizes") if k not in data]
    if missing:
        raise SpecError(f"{where}: missing key(s) {', '.join(missing)}")
    if data["cell"] != spec.name:
        raise SpecError(f"{where}: cell {data['cell']!r} is not {spec.name!r}")
    check_sizes(data["sizes"], spec.kind, spec.inputs, where)
    if "load_pf" in data:
        v = data["load_pf"]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
            raise SpecError(f"{where}: load_pf={v!r} must be a positive number (pF)")
    return data


def load(path: Path) -> CellSpec:
    """A cell spec, checked (SpecError naming the file and the problem), with its committed sizes if any."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as e:
        raise SpecError(f"{_rel(path)}: cannot read the spec ({e.strerror or e})") from None
    except yaml.YAMLError as e:
        raise SpecError(f"{_rel(path)}: not valid YAML ({' '.join(str(e).split())})") from None
    _check(data, path)
    start = dict(data.get("sizes") or {})
    spec = CellSpec(name=data["name"], network=data["network"], ports=[Port(**p) for p in data["ports"]],
                    sizes=dict(start), description=data.get("description") or "",
                    targets=dict(data.get("targets") or {}), neighbour=data.get("neighbour") or "",
                    start=start, drive=data.get("drive", 1), kind=data.get("kind", "domino"),
                    bench=dict(data.get("bench") or {}), exclusive=[list(g) for g in data.get("exclusive") or []])
    sized = sized_path(spec.name, path.parent)
    if sized.exists():      # the sizing loop's accepted point, committed next to the spec
        data = read_sized(sized, spec)
        spec.sizes, spec.sized = dict(data["sizes"]), True
        if "load_pf" in data:   # the clock buffer's load, measured when it was sized
            spec.bench["load_pf"] = data["load_pf"]
    return spec


def sized_path(name: str, folder: Path = CELLS) -> Path:
    return Path(folder) / f"{name}.sized.json"


def all_specs() -> list[CellSpec]:
    return [load(p) for p in sorted(CELLS.glob("dom_*.yaml"))]


def known_cells() -> list[str]:
    return [p.stem for p in sorted(CELLS.glob("dom_*.yaml"))]


def by_name(name: str) -> CellSpec:
    """The spec of one cell; an unknown name is a SpecError naming it, where specs live and the known cells."""
    path = CELLS / f"{name}.yaml"
    if not re.fullmatch(r"[A-Za-z0-9_]+", str(name)) or not path.is_file():
        raise SpecError(f"unknown cell {name!r}: no spec {CELLS}/{name}.yaml (specs live in {CELLS}; known cells: "
                        f"{', '.join(known_cells()) or 'none'})")
    return load(path)

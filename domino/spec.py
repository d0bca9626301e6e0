"""Cell specs: the logic function (a series/parallel pull-down network), pins, sizes and targets."""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# Macro parameters and their defaults (um); the macro refuses values outside its limits.
DEFAULT_SIZES = {"stack_w": 0.74, "foot_w": 0.74, "pre_w": 0.64, "keep_w": 0.15, "keep_l": 0.26,
                 "invn_w": 0.42, "invp_w": 0.56, "inv_nf": 2, "l": 0.13}
# The clock buffer: first stage (one finger) and output stage (inv_nf fingers).
BUFFER_SIZES = {"bufn_w": 0.42, "bufp_w": 0.56, "invn_w": 0.42, "invp_w": 0.56, "inv_nf": 2, "l": 0.13}


class SpecError(ValueError):
    pass


# ---------------------------------------------------------------- the network expression
def parse_network(text: str):
    """'(A*B)+C' -> ('par', [('ser', [('in','A'), ('in','B')]), ('in','C')]). '*' series, '+' parallel."""
    toks = re.findall(r"[A-Za-z_]\w*|[()+*]|\S", text)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        t = peek()
        pos += 1
        return t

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
        t = take()
        if t == "(":
            e = expr()
            if take() != ")":
                raise SpecError(f"network {text!r}: missing ')'")
            return e
        if t and re.fullmatch(r"[A-Za-z_]\w*", t):
            return ("in", t)
        raise SpecError(f"network {text!r}: unexpected {t!r}")

    if not toks:
        raise SpecError("empty network")
    tree = expr()
    if pos != len(toks):
        raise SpecError(f"network {text!r}: trailing {toks[pos]!r}")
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
@dataclass
class CellSpec:
    name: str
    network: str
    inputs: list[str]
    sizes: dict = field(default_factory=dict)
    description: str = ""
    targets: dict = field(default_factory=dict)
    neighbour: str = ""
    start: dict = field(default_factory=dict)    # the spec's own sizes: where the sizing loop starts
    sized: bool = False                          # sizes come from the loop's committed result
    drive: int = 1                               # benches and targets at drive x the bench load
    kind: str = "domino"                         # 'domino', or 'buffer' (the static clock buffer, Z = A)
    bench: dict = field(default_factory=dict)    # buffer: its stated load and slew target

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

    @property
    def signal_pins(self) -> list[str]:
        """Every pin but the supplies: inputs, CLK (domino), Z."""
        return list(self.inputs) + ([] if self.is_buffer else ["CLK"]) + ["Z"]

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


def load(path: Path) -> CellSpec:
    data = yaml.safe_load(Path(path).read_text())
    start = dict(data.get("sizes") or {})
    spec = CellSpec(name=data["name"], network=data["network"], inputs=list(data["inputs"]),
                    sizes=dict(start), description=data.get("description", ""),
                    targets=dict(data.get("targets") or {}), neighbour=data.get("neighbour", ""),
                    start=start, drive=int(data.get("drive", 1)), kind=data.get("kind", "domino"),
                    bench=dict(data.get("bench") or {}))
    sized = sized_path(spec.name, Path(path).parent)
    if sized.exists():      # the sizing loop's accepted point, committed next to the spec
        data = json.loads(sized.read_text())
        spec.sizes, spec.sized = dict(data["sizes"]), True
        if "load_pf" in data:   # the clock buffer's load, measured when it was sized
            spec.bench["load_pf"] = data["load_pf"]
    used = network_inputs(spec.tree)
    if not re.fullmatch(rf"dom_\w+_{spec.drive}", spec.name):
        raise SpecError(f"{path}: the name must end in its drive _{spec.drive}")
    if sorted(set(used)) != sorted(spec.inputs):
        raise SpecError(f"{path}: inputs {spec.inputs} differ from the network's {sorted(set(used))}")
    return spec


def sized_path(name: str, folder: Path = CELLS) -> Path:
    return Path(folder) / f"{name}.sized.json"


def all_specs() -> list[CellSpec]:
    return [load(p) for p in sorted(CELLS.glob("dom_*.yaml"))]


def by_name(name: str) -> CellSpec:
    return load(CELLS / f"{name}.yaml")

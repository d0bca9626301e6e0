"""The Verilog view (lib/retune_domino.v): a behavioural model per cell with a specify block whose delays
come from our Liberty files, written with the jinja2 template templates/verilog.j2."""
from __future__ import annotations

import re
from pathlib import Path

from .. import LIB, LIBRARY, write_atomic
from ..spec import CellSpec
from ..sim import bench, figures
from . import jinja, libgen

VERILOG = LIB / f"{LIBRARY}.v"


def _expr(network: str) -> str:
    """'(A*B)+C' -> '(A & B) | C' (the spec's AND/OR expression in Verilog)."""
    return re.sub(r"\s+", " ", network.replace("*", " & ").replace("+", " | ")).strip()


# The corner each value of a specify triplet min:typ:max is read from, by name: min from the fastest corner the
# library is characterised at (typ: the kit's fast corner is not characterised), typ from typ, max from the slowest.
TRIPLET_CORNERS = {"min": "typ", "typ": "typ", "max": "slow"}


class TripletError(ValueError):
    pass


def triplet(values: dict[str, float], what: str) -> str:
    """'min:typ:max' of values (corner -> ns) read by TRIPLET_CORNERS; a triplet out of order (min > typ or
    typ > max: corners swapped or misnamed) is a TripletError naming `what`."""
    lo, mid, hi = (values[TRIPLET_CORNERS[k]] for k in ("min", "typ", "max"))
    if not lo <= mid <= hi:
        raise TripletError(f"{what}: the specify triplet {lo:.4f}:{mid:.4f}:{hi:.4f} is not min <= typ <= max "
                           f"(corners {TRIPLET_CORNERS})")
    return f"{lo:.4f}:{mid:.4f}:{hi:.4f}"


def cell_view(s: CellSpec, libs: dict[str, str]) -> dict:
    load, slew = figures.load_pf(s), bench.BENCH_SLEW_NS
    corners = sorted(set(TRIPLET_CORNERS.values()))
    at = lambda rel, key: triplet({c: libgen.lookup(libs[c], s.name, rel, key, slew, load) for c in corners},
                                  f"{s.name} {rel} {key}")
    out = s.pins("output")[0].name          # the one output (the spec check sees to it)
    paths = []
    # a path from the clock (first) and from every data input; a fall arc from the clock, and from every input
    # of a cell without a clock (a domino cell's data inputs only make Z rise)
    for p in s.pins("input", "clock") + s.pins("input", "data"):
        rise = at(p.name, "cell_rise")
        has_fall = p.use == "clock" or not s.clock
        fall = at(p.name, "cell_fall") if has_fall else rise
        paths.append({"pin": p.name, "out": out, "rise": rise, "fall": fall})
    # the module's ports: the spec's, in its order, but the rails (a behavioural model has no supplies)
    return {"name": s.name, "ports": s.signal_pins, "inputs": [p.name for p in s.pins("input")],
            "outputs": [out], "buffer": s.is_buffer,
            "expr": _expr(s.network), "paths": paths}


def render(specs: list[CellSpec], libs: dict[str, str]) -> str:
    return jinja.get("verilog.j2").render(
        library=LIBRARY, slew=bench.BENCH_SLEW_NS,
        cells=[cell_view(s, libs) for s in sorted(specs, key=lambda s: s.name)])


def write(specs: list[CellSpec], libs: dict[str, str], path: Path = VERILOG) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_atomic(path, render(specs, libs))

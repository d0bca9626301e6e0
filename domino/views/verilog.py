"""The Verilog view (lib/retune_domino.v): a behavioural model per cell with a specify block whose delays
come from our Liberty files, written with the jinja2 template templates/verilog.j2."""
from __future__ import annotations

import re
from pathlib import Path

from .. import LIB, LIBRARY, write_atomic
from ..spec import CellSpec
from ..sim import bench, figures
from . import libgen, templates

VERILOG = LIB / f"{LIBRARY}.v"


def _expr(network: str) -> str:
    """'(A*B)+C' -> '(A & B) | C' (the spec's AND/OR expression in Verilog)."""
    return re.sub(r"\s+", " ", network.replace("*", " & ").replace("+", " | ")).strip()


def _mtm(typ: float, slow: float) -> str:
    return f"{typ:.4f}:{typ:.4f}:{slow:.4f}"


def cell_view(s: CellSpec, libs: dict[str, str]) -> dict:
    load, slew = figures.load_pf(s), bench.BENCH_SLEW_NS
    at = lambda corner, rel, key: libgen.lookup(libs[corner], s.name, rel, key, slew, load)
    paths = []
    for pin in (s.inputs if s.is_buffer else ["CLK"] + list(s.inputs)):
        rise = _mtm(at("typ", pin, "cell_rise"), at("slow", pin, "cell_rise"))
        has_fall = s.is_buffer or pin == "CLK"
        fall = _mtm(at("typ", pin, "cell_fall"), at("slow", pin, "cell_fall")) if has_fall else rise
        paths.append({"pin": pin, "rise": rise, "fall": fall})
    inputs = list(s.inputs) + ([] if s.is_buffer else ["CLK"])
    return {"name": s.name, "ports": inputs + ["Z"], "inputs": inputs, "buffer": s.is_buffer,
            "expr": _expr(s.network), "paths": paths}


def render(specs: list[CellSpec], libs: dict[str, str]) -> str:
    return templates.get("verilog.j2").render(
        library=LIBRARY, slew=bench.BENCH_SLEW_NS,
        cells=[cell_view(s, libs) for s in sorted(specs, key=lambda s: s.name)])


def write(specs: list[CellSpec], libs: dict[str, str], path: Path = VERILOG) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_atomic(path, render(specs, libs))

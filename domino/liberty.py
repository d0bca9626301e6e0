"""Reading the kit's Liberty files: NLDM tables and output functions (for the bench controls)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import kit

KIT_LIBS = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
            "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def kit_lib(corner: str) -> Path:
    return kit.stdcell_dir() / "lib" / KIT_LIBS[corner]


def _group(text: str, start: int) -> tuple[int, int]:
    """(open, close) brace positions of the group whose header ends at or after `start`."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return i, j
    raise ValueError("unbalanced braces")


def groups(text: str, kind: str, name: str | None = None):
    """Yield (name, body) of every `kind (name) { ... }` at any depth in text."""
    pat = re.compile(rf"\b{kind}\s*\(\s*\"?([^)\"]*)\"?\s*\)\s*\{{")
    pos = 0
    while True:
        m = pat.search(text, pos)
        if not m:
            return
        a, b = _group(text, m.start())
        if name is None or m.group(1) == name:
            yield m.group(1), text[a + 1:b]
        pos = b


@lru_cache(maxsize=None)
def _read(path: Path) -> str:
    return Path(path).read_text()


@lru_cache(maxsize=None)
def _cell_bodies(path: Path) -> dict[str, str]:
    """Every cell group of a Liberty file, by name: one pass over the file (a kit file holds about 80 cells)."""
    return dict(groups(_read(path), "cell"))


def cell_body(path: Path, cell: str) -> str:
    try:
        return _cell_bodies(path)[cell]
    except KeyError:
        raise KeyError(f"{cell} not in {path}") from None


def _floats(s: str) -> list[float]:
    return [float(v) for v in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", s)]


@dataclass
class Table:
    index_1: list[float]   # input transition (ns)
    index_2: list[float]   # output load (pF)
    values: list[list[float]]

    def at(self, i: int, j: int) -> float:
        return self.values[i][j]


def _table(body: str, kind: str) -> Table | None:
    for _, tb in groups(body, kind):
        i1 = _floats(re.search(r"index_1\s*\(\s*\"([^\"]*)\"", tb).group(1))
        i2 = _floats(re.search(r"index_2\s*\(\s*\"([^\"]*)\"", tb).group(1))
        rows = re.findall(r"\"([^\"]*)\"", re.search(r"values\s*\((.*?)\)\s*;", tb, re.S).group(1))
        return Table(i1, i2, [_floats(r) for r in rows])
    return None


def output_pin(path: Path, cell: str) -> tuple[str, str]:
    """(pin, function) of the cell's output."""
    body = cell_body(path, cell)
    for name, pb in groups(body, "pin"):
        m = re.search(r"function\s*:\s*\"([^\"]+)\"", pb)
        if m and re.search(r"direction\s*:\s*\"?output", pb):
            return name, m.group(1)
    raise KeyError(f"{cell}: no output pin with a function")


def arc_tables(path: Path, cell: str, out: str, related: str) -> dict[str, Table]:
    """cell_rise / cell_fall / rise_transition / fall_transition of the first timing arc from `related`."""
    body = cell_body(path, cell)
    for name, pb in groups(body, "pin"):
        if name != out:
            continue
        for _, tb in groups(pb, "timing", ""):
            if re.search(rf"related_pin\s*:\s*\"{re.escape(related)}\"", tb):
                return {k: t for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                        if (t := _table(tb, k)) is not None}
    raise KeyError(f"{cell}: no arc {related} -> {out}")


def function_to_python(expr: str):
    """Liberty boolean function -> callable(values) -> 0/1.  Operators: ! ' * & + | ^ and juxtaposition."""
    py = expr.replace("!", " not ").replace("*", " and ").replace("&", " and ").replace("+", " or ")
    py = py.replace("|", " or ").replace("^", " != ")
    names = sorted(set(re.findall(r"[A-Za-z_]\w*", expr)))
    code = compile(py.strip(), "<liberty function>", "eval")

    def f(values: dict[str, int]) -> int:
        return int(bool(eval(code, {"__builtins__": {}}, {n: bool(values[n]) for n in names})))
    f.inputs = names
    return f

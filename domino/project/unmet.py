"""The unmet list: every row of brief.yaml that is not yet built or not yet met, computed from the repository.

brief.yaml holds one row per item the library owes (each build step, cell, next-release item, acceptance line,
CI check and planted fault of the statement of work, and every figure an issue sets as a target). A row carries
one machine check, read here from the files of a checkout (never typed in):

  built:  a list of checks that must all hold --
            file: <path or glob>              at least one file matches
            test: <tests/x.py::test_name>     the test function exists (CI runs it; nothing may be skipped)
            text: {file: <glob>, has: <re>}   every matching file (at least one) contains the pattern
            lacks: {file: <glob>, has: <re>}  no matching file contains the pattern
            kit_lacks: {file: <glob>, has: <re>}  the same on the kit's files ($PDK_ROOT/ihp-sg13g2): a finding in
                                              a kit file we may not change stays listed while the kit has it
            cell: <name>                      the cell through the pipeline (see `_cell`)
  figure: {measure: <name below>, ..., target: {max|min: v} or {by_cores: {cores: max}}, unit, source}

A row may be repeated over values with `for_each: {key: [values]}` ({key} is replaced in its strings).
`rows()` answers for every row: met, or the reason it is not ('not built' / 'not met', the measured value beside
the target). The list reports; the tests decide CI.
"""
from __future__ import annotations

import ast
import itertools
import json
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from .. import ROOT, preflight
from ..corners import LIBRARY_CORNERS

BRIEF = ROOT / "brief.yaml"
CI_RECORD = Path("build") / "ci" / "last_run.json"      # written by .ci/run after the tests


class BriefError(ValueError):
    pass


class Unmeasured(Exception):
    """The measured value cannot be read (its source is missing or lacks the entry)."""


@dataclass
class Row:
    id: str
    what: str
    asked: str
    status: str          # 'met', 'not built', 'not met'
    detail: str = ""

    @property
    def met(self) -> bool:
        return self.status == "met"


# ---------------------------------------------------------------- the brief
def _fill(obj, values: dict):
    if isinstance(obj, str):      # only the for_each keys are replaced (a regex keeps its own braces)
        for k, v in values.items():
            obj = obj.replace("{" + k + "}", v)
        return obj
    if isinstance(obj, list):
        return [_fill(x, values) for x in obj]
    if isinstance(obj, dict):
        return {k: _fill(v, values) for k, v in obj.items()}
    return obj


def load_brief(path: Path = BRIEF) -> list[dict]:
    """The brief's rows, `for_each` expanded, each with id, what, asked and one check."""
    try:
        data = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise BriefError(f"{path}: cannot read the brief ({e})") from None
    if not isinstance(data, dict) or not isinstance(data.get("rows"), list):
        raise BriefError(f"{path}: the brief must be a mapping with a list 'rows'")
    out = []
    for n, raw in enumerate(data["rows"]):
        if not isinstance(raw, dict) or not {"id", "what", "asked"} <= set(raw):
            raise BriefError(f"{path}: row {n + 1} needs id, what and asked")
        if ("built" in raw) == ("figure" in raw):
            raise BriefError(f"{path}: row {raw['id']}: give either 'built' or 'figure'")
        each = raw.get("for_each") or {}
        keys = list(each)
        for combo in itertools.product(*(each[k] for k in keys)):
            row = _fill({k: v for k, v in raw.items() if k != "for_each"}, dict(zip(keys, map(str, combo))))
            out.append(row)
    ids = [r["id"] for r in out]
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise BriefError(f"{path}: duplicate row ids {dup}")
    return out


# ---------------------------------------------------------------- "built" checks
def _glob(root: Path, pattern: str) -> list[Path]:
    return sorted(p for p in root.glob(pattern) if p.is_file())


def _file(root: Path, pattern: str) -> str | None:
    return None if _glob(root, pattern) else f"no {pattern}"


def _test(root: Path, node: str) -> str | None:
    path, _, name = node.partition("::")
    f = root / path
    if not f.is_file():
        return f"no {path}"
    tree = ast.parse(f.read_text())
    names = {n.name for n in ast.walk(tree) if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))}
    return None if name.split("::")[-1] in names else f"no test {node}"


def _text(root: Path, spec: dict, want: bool) -> str | None:
    files = _glob(root, spec["file"])
    if not files:
        return f"no {spec['file']}"
    pat = re.compile(spec["has"], re.M)
    for f in files:
        if bool(pat.search(f.read_text(errors="replace"))) != want:
            rel = f.relative_to(root)
            return f"{rel} lacks /{spec['has']}/" if want else f"{rel} has /{spec['has']}/"
    return None


def _cell(root: Path, name: str) -> str | None:
    """Built = its spec, the loop's sized result, its LEF macro, its Liberty cell at every corner the library
    has, its Verilog module, its datasheet, and its row beside its kit neighbour in the comparison table."""
    try:
        _spec(root, name)                     # the spec exists and reads as a spec
    except Unmeasured as e:
        return str(e)
    missing = []
    if not (root / "cells" / f"{name}.sized.json").is_file():
        infeasible = root / "reports" / f"sizing_{name}.md"
        missing.append("not sized by the loop" + (" (its target reported INFEASIBLE)" if infeasible.is_file()
                                                   and "INFEASIBLE" in infeasible.read_text() else ""))
    lef = root / "lib" / "retune_domino.lef"
    if not (lef.is_file() and re.search(rf"^MACRO {name}$", lef.read_text(), re.M)):
        missing.append("no LEF macro")
    libs = _glob(root, "lib/retune_domino_*.lib")
    for lib in libs or [root / "lib" / "retune_domino_typ.lib"]:
        if not (lib.is_file() and re.search(rf"\bcell\s*\(\s*\"?{name}\"?\s*\)", lib.read_text())):
            missing.append(f"not in {lib.name}")
    v = root / "lib" / "retune_domino.v"
    if not (v.is_file() and re.search(rf"^\s*module\s+{name}\b", v.read_text(), re.M)):
        missing.append("no Verilog model")
    if not (root / "lib" / "datasheets" / f"{name}.md").is_file():
        missing.append("no datasheet")
    try:
        cmp = _comparison(root)
        if any(name not in cmp[c]["ours"] for c in cmp):
            missing.append("not in the comparison table")
    except Unmeasured:
        missing.append("no comparison table")
    return "; ".join(missing) or None


def _built(root: Path, checks: list) -> str | None:
    for check in checks:
        (kind, arg), = check.items()
        why = {"file": lambda: _file(root, arg), "test": lambda: _test(root, arg),
               "text": lambda: _text(root, arg, True), "lacks": lambda: _text(root, arg, False),
               "kit_lacks": lambda: _text(preflight.kit_dir(), arg, False),
               "cell": lambda: _cell(root, arg)}.get(kind, lambda: f"unknown check {kind!r}")()
        if why:
            return why
    return None


# ---------------------------------------------------------------- measured figures
def _comparison(root: Path) -> dict:
    path = root / "reports" / "comparison.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError):
        raise Unmeasured("no readable reports/comparison.json") from None


def _ours(root: Path, cell: str, corner: str) -> dict:
    cmp = _comparison(root)
    try:
        return cmp[corner]["ours"][cell]
    except KeyError:
        raise Unmeasured(f"no {cell} at {corner} in reports/comparison.json") from None


def _spec(root: Path, cell: str):
    from .. import spec
    path = root / "cells" / f"{cell}.yaml"
    if not path.is_file():
        raise Unmeasured(f"no cells/{cell}.yaml")
    try:
        return spec.load(path)
    except spec.SpecError as e:
        raise Unmeasured(str(e)) from None


def _neighbour(root: Path, cell: str, corner: str) -> dict:
    from ..sim import figures
    s = _spec(root, cell)
    key = f"{s.neighbour}@{figures.load_pf(s):.6g}"
    try:
        return _comparison(root)[corner]["kit"][key]
    except KeyError:
        raise Unmeasured(f"no kit neighbour {key} at {corner} in reports/comparison.json") from None


def _latest_ps(f: dict) -> tuple[float, str]:
    """The slower of CLK->Z and the latest data->Z, with its name."""
    data = max(f["d_data_ps"].values())
    return (f["d_clk_ps"], "CLK->Z") if f["d_clk_ps"] >= data else (data, "data->Z")


def m_delay_vs_neighbour(root: Path, cell: str, corner: str) -> tuple[float, str]:
    """Our slower of CLK->Z and data->Z over the kit neighbour's slowest arc (the comparison table)."""
    f, k = _ours(root, cell, corner), _neighbour(root, cell, corner)
    d, what = _latest_ps(f)
    return d / k["delay_ps"], f"{what} {d:.1f} ps / {k['cell']} {k['delay_ps']:.1f} ps"


def m_cap_vs_neighbour(root: Path, cell: str, corner: str) -> tuple[float, str]:
    f, k = _ours(root, cell, corner), _neighbour(root, cell, corner)
    c = max(v for p, v in f["cap_ff"].items() if p != "CLK")
    return c / k["cap_ff"], f"largest data input {c:.2f} fF / {k['cell']} {k['cap_ff']:.2f} fF"


def m_precharge_ps(root: Path, cell: str, corner: str) -> tuple[float, str]:
    f = _ours(root, cell, corner)
    return f["d_pre_ps"], f"CLK falling -> Z falling {f['d_pre_ps']:.1f} ps"


def m_delay_vs_target(root: Path, cell: str) -> tuple[float, str]:
    """The worst of our delays over the spec's own targets, at every corner of the table."""
    from ..size import targets
    try:
        tg = targets.for_spec(_spec(root, cell))
    except ValueError as e:        # the spec states no targets (or names no neighbour to take them from)
        raise Unmeasured(str(e)) from None
    worst = (0.0, "")
    for corner in sorted(tg.d_clk_ps):
        f = _ours(root, cell, corner)
        for what, got, want in (("CLK->Z", f["d_clk_ps"], tg.d_clk_ps[corner]),
                                ("data->Z", max(f["d_data_ps"].values()), tg.d_data_ps[corner])):
            worst = max(worst, (got / want, f"{what} {corner} {got:.1f} ps vs target {want} ps"))
    return worst


def m_transition_vs_target(root: Path, cell: str) -> tuple[float, str]:
    """The clock buffer: its slower Z transition over its stated target (the bench slew), every corner."""
    s = _spec(root, cell)
    want = 1e3 * float(s.bench["slew_ns"])
    worst = (0.0, "")
    for corner in LIBRARY_CORNERS:
        f = _ours(root, cell, corner)
        got = max(f["tr_z_ps"], f["tf_z_ps"])
        worst = max(worst, (got / want, f"Z transition {corner} {got:.1f} ps vs target {want:.1f} ps"))
    return worst


def m_droop_margin(root: Path, cell: str) -> tuple[float, str]:
    """How far the cell's droop is past its nearest limit, in % of VDD (<= 0: inside every limit), every corner
    of the table (bench.DroopLimit: X min, X back at the end of evaluate, Z glitch)."""
    from ..sim import figures
    _spec(root, cell)           # a cell without its spec is not in the library, whatever an old table says
    worst = (-1e9, "")
    for corner in LIBRARY_CORNERS:
        d = _ours(root, cell, corner)
        f = figures.DominoFigures(**d)
        for excess, msg in figures.droop_checks(f):
            worst = max(worst, (100 * excess / f.vdd, f"{corner}: {msg.split(',')[0] if excess > 0 else msg}"))
    pct, msg = worst
    return pct, (msg if pct > 0 else f"inside every limit, nearest {-pct:.1f} % of VDD away")


def m_drive2_vs_drive1(root: Path, cell: str) -> tuple[float, str]:
    """A drive-2 cell's delays over its drive-1 cell's at every point of every delay table (CLK->Z rise and fall,
    every data input's rise) of both Liberty files: the largest ratio, and where it is (> 1: slower there)."""
    from ..views import libgen
    one, two = f"{cell}_1", f"{cell}_2"
    s = _spec(root, one)
    _spec(root, two)
    worst = None
    for corner in LIBRARY_CORNERS:
        path = libgen.lib_path(corner, root / "lib")
        if not path.is_file():
            raise Unmeasured(f"no {path.relative_to(root)}")
        text = path.read_text()
        for rel in [s.clock] + list(s.inputs):
            for key in ("cell_rise", "cell_fall"):
                try:
                    i1, i2, a = libgen.table(text, one, rel, key)
                    b = libgen.table(text, two, rel, key)[2]
                except KeyError:
                    if key == "cell_rise" or rel == s.clock:      # every arc has a rise, the clock a fall too
                        raise Unmeasured(f"no {rel} {key} of {one} or {two} in {path.name}") from None
                    continue
                r = b / a
                i, j = divmod(int(r.argmax()), r.shape[1])
                here = (float(r[i, j]), f"{two} {rel}->Z {key} at ({i1[i]} ns, {i2[j]} pF), {corner}: {b[i, j]:.4f} "
                                        f"against {one}'s {a[i, j]:.4f} ns")
                worst = max(worst, here) if worst else here
    return worst


def m_acs_period_ratio(root: Path, report: str, domino: str, static: str, corner: str) -> tuple[float, str]:
    """Domino over static clock period from a block report's table (columns 'period typ / slow ns')."""
    path = root / report
    if not path.is_file():
        raise Unmeasured(f"no {report}")
    lines = path.read_text().splitlines()
    head = next((l for l in lines if l.startswith("|") and "period" in l), None)
    if head is None:
        raise Unmeasured(f"{report} has no period column")
    col = next(i for i, c in enumerate(head.strip("|").split("|")) if "period" in c)
    per = {}
    for l in lines:
        cells = [c.strip() for c in l.strip("|").split("|")]
        if l.startswith("|") and cells[0] in (domino, static):
            per[cells[0]] = dict(zip(("typ", "slow"), (float(x) for x in cells[col].split("/"))))
    if set(per) != {domino, static}:
        raise Unmeasured(f"{report} lacks a period row for {domino} or {static}")
    d, s = per[domino][corner], per[static][corner]
    return d / s, f"{domino} {d} ns / {static} {s} ns"


def m_ci_minutes(root: Path) -> tuple[float, str, int]:
    """The last `.ci/run` of this checkout: its wall time in minutes and the cores it ran on."""
    path = root / CI_RECORD
    try:
        rec = json.loads(path.read_text())
    except (OSError, ValueError):
        raise Unmeasured(f"no CI run recorded in this checkout ({CI_RECORD})") from None
    if rec.get("exit") != 0:
        raise Unmeasured(f"the last CI run failed (exit {rec.get('exit')})")
    return rec["seconds"] / 60, f"{rec['seconds'] / 60:.1f} min on {rec['cores']} cores", int(rec["cores"])


MEASURES = {"delay_vs_neighbour": m_delay_vs_neighbour, "cap_vs_neighbour": m_cap_vs_neighbour,
            "precharge_ps": m_precharge_ps, "delay_vs_target": m_delay_vs_target,
            "transition_vs_target": m_transition_vs_target, "droop_margin": m_droop_margin,
            "acs_period_ratio": m_acs_period_ratio, "ci_minutes": m_ci_minutes,
            "drive2_vs_drive1": m_drive2_vs_drive1}


def _target(target: dict, cores: int | None) -> tuple[str, float]:
    if "by_cores" in target:      # e.g. {8: 60, 1: 100}: the entry of the most cores not above the run's
        fit = [int(k) for k in target["by_cores"] if int(k) <= (cores or 1)]
        return "max", float(target["by_cores"][max(fit)])
    (op, value), = target.items()
    if op not in ("max", "min"):
        raise BriefError(f"unknown target {target}")
    return op, float(value)


def _figure(root: Path, fig: dict) -> tuple[bool, str]:
    args = {k: v for k, v in fig.items() if k not in ("measure", "target", "unit", "source")}
    fn = MEASURES.get(fig["measure"])
    if fn is None:
        raise BriefError(f"unknown measure {fig['measure']!r}")
    got = fn(root, **args)
    value, how = got[0], got[1]
    op, want = _target(fig["target"], got[2] if len(got) > 2 else None)
    ok = value <= want if op == "max" else value >= want
    sign = "<=" if op == "max" else ">="
    return ok, f"measured {value:.3g}, target {sign} {want:g} ({fig['unit']}): {how}; from {fig['source']}"


# ---------------------------------------------------------------- the list
def rows(root: Path = ROOT, brief: Path | None = None, ids: set | None = None) -> list[Row]:
    """Every row's answer (ids: only the rows of these ids)."""
    root = Path(root)
    out = []
    for r in load_brief(Path(brief) if brief else root / "brief.yaml"):
        if ids is not None and r["id"] not in ids:
            continue
        if "built" in r:
            why = _built(root, r["built"])
            out.append(Row(r["id"], r["what"], r["asked"], "not built" if why else "met", why or ""))
            continue
        try:
            ok, detail = _figure(root, r["figure"])
            out.append(Row(r["id"], r["what"], r["asked"], "met" if ok else "not met", detail))
        except Unmeasured as e:
            out.append(Row(r["id"], r["what"], r["asked"], "not built", f"not measured: {e}"))
    return out


def render(all_rows: list[Row]) -> str:
    bad = [r for r in all_rows if not r.met]
    if not bad:
        return f"Unmet list: empty -- every one of the {len(all_rows)} rows of brief.yaml is built and met.\n"
    lines = [f"Unmet list: {len(bad)} of the {len(all_rows)} rows of brief.yaml are not yet built or met"]
    for r in bad:
        lines.append(f"- [{r.status}] {r.id}: {r.what} ({r.asked})")
        lines.append(f"    {r.detail}")
    return "\n".join(lines) + "\n"

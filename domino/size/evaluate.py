"""One candidate point of the sizing loop, judged for real: the macro run (sites, or a refusal), a cheap
schematic screen, then kit DRC, kit LVS, Magic extraction and the extracted netlist's delay and droop at every corner.

Each verdict says which check rejected the point. Verdicts are cached under build/cache/ by a digest of
every input that decides them (`point_key`: the cell, the point, the targets, the corners, and `inputs()`: the
tools' versions, our deciding sources, the macro and the kit's files), so a rerun with nothing changed
simulates, draws and checks nothing.
"""
from __future__ import annotations

import ast
import hashlib
import json
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout

from .. import BUILD, ROOT, kit, preflight, write_atomic
from ..corners import LIBRARY_CORNERS
from ..spec import CellSpec, DEFAULT_SIZES
from ..check import verify
from ..cell import layout, netlist
from ..sim import bench, extract, figures
from .targets import Targets

CACHE = BUILD / "cache"


@dataclass
class Verdict:
    cell: str
    point: dict
    key: str
    accepted: bool = False
    rejected_by: str | None = None     # layout | schematic | drc | lvs | extraction | pex
    reasons: list[str] = field(default_factory=list)
    sites: int | None = None
    figures: dict = field(default_factory=dict)   # view -> corner -> {d_clk_ps, d_data_ps, e_eval_fj, x_min}
    seconds: dict = field(default_factory=dict)   # stage -> wall seconds
    cached: bool = False


# Our sources that decide a verdict: every module this one imports, at any depth (tests/size/test_replay.py
# holds this list against the imports), and the macro's Ruby files.
DECIDING_MODULES = ("__init__.py", "preflight.py", "kit.py", "liberty.py", "corners.py", "spec.py",
                    "check/verify.py", "cell/layout.py", "cell/netlist.py", "sim/bench.py", "sim/extract.py",
                    "sim/figures.py", "size/targets.py", "size/evaluate.py")
# The kit's files a verdict reads: the models and ngspice's set-up, the DRC and LVS decks, the layer table, Magic's
# technology, and the standard cells' LEF and GDS that the row facts are measured from.
KIT_INPUTS = ("libs.tech/ngspice", "libs.tech/klayout/tech/drc", "libs.tech/klayout/tech/lvs",
              "libs.tech/klayout/tech/sg13g2.lyp", "libs.tech/magic", "libs.ref/sg13g2_stdcell/lef",
              "libs.ref/sg13g2_stdcell/gds")


def python_digest(path: Path) -> str:
    """A module's syntax tree without its docstrings: a comment, a docstring or a line break decides no verdict."""
    tree = ast.parse(path.read_text(), str(path))
    for node in ast.walk(tree):
        body = getattr(node, "body", None)
        if (isinstance(node, (ast.Module, ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)) and body
                and isinstance(body[0], ast.Expr) and isinstance(body[0].value, ast.Constant)
                and isinstance(body[0].value.value, str)):
            node.body = body[1:]
    return hashlib.sha256(ast.dump(tree).encode()).hexdigest()


def tree_digest(path: Path) -> str:
    """Every file under a folder (or the one file): its path relative to the folder and its bytes."""
    h = hashlib.sha256()
    for f in sorted(q for q in ([path] if path.is_file() else path.rglob("*")) if q.is_file()):
        h.update(f.relative_to(path.parent if path.is_file() else path).as_posix().encode() + b"\0")
        h.update(hashlib.sha256(f.read_bytes()).digest())
    return h.hexdigest()


@lru_cache(maxsize=None)
def inputs() -> dict:
    """Everything besides the cell, the point and the targets that decides a verdict, name -> version or
    digest: the tools' versions (and the klayout module's, which reads the LVS databases and the kit's LEF and
    GDS), our deciding sources, the macro, and the kit's files. A missing kit folder is an error, never a
    digest of nothing."""
    out = {}
    for cmd in (["klayout", "-v"], ["ngspice", "-v"], ["magic", "--version"]):
        try:
            out[cmd[0]] = preflight.run(cmd, guard=60).stdout.strip()[:200]   # hang guard; 0.2 s measured
        except (OSError, preflight.MissingTool) as e:
            out[cmd[0]] = f"{cmd[0]}: {e}"
    out["klayout module"] = klayout.__version__
    for rel in DECIDING_MODULES:
        out[f"domino/{rel}"] = python_digest(ROOT / "domino" / rel)
    for f in sorted((ROOT / "macros").glob("**/*.rb")):
        out[f.relative_to(ROOT).as_posix()] = hashlib.sha256(f.read_bytes()).hexdigest()
    for rel in KIT_INPUTS:
        path = kit.pdk_root() / rel
        if not path.exists():
            raise FileNotFoundError(f"the kit's {rel} is missing ({path}): a verdict cannot be keyed without it")
        out[f"kit {rel}"] = tree_digest(path)
    return out


def point_key(spec: CellSpec, point: dict, targets: Targets, corners: tuple) -> str:
    blob = json.dumps({"cell": spec.name, "network": spec.network, "ports": [asdict(p) for p in spec.ports],
                       "drive": spec.drive, "exclusive": spec.exclusive, "point": point, "targets": asdict(targets), "corners": list(corners),
                       "inputs": inputs()}, sort_keys=True)
    return hashlib.sha256(blob.encode()).hexdigest()[:24]


def droop_excess(f: figures.DominoFigures) -> float:
    """How far past the droop limit, as a fraction of VDD (0 within it): the loop's measure of a droop miss."""
    return max(0.0, *(excess for excess, _ in figures.droop_checks(f))) / f.vdd


def _fig_summary(f: figures.DominoFigures) -> dict:
    return {"d_clk_ps": round(f.d_clk_ps, 2), "d_data_ps": round(max(f.d_data_ps.values()), 2),
            "d_pre_ps": round(f.d_pre_ps, 2), "c_in_ff": round(max(v for k, v in f.cap_ff.items() if k != "CLK"), 3),
            "e_eval_fj": round(f.e_eval_fj, 3), "x_min": round(min(f.cs_x_min, f.hold_x_min), 4),
            "droop": f.droop_problems, "droop_excess": round(droop_excess(f), 5)}


def _judge(v: Verdict, ses_by_corner: dict, view: str, targets: Targets) -> bool:
    v.figures[view] = {}
    for corner, (ses, subckt) in ses_by_corner.items():
        f = figures.domino_figures(ses, subckt)
        v.figures[view][corner] = _fig_summary(f)
        v.reasons += targets.problems(f) + [f"{corner}: {p}" for p in f.droop_problems]
    return not v.reasons


def _per_corner(duts, corners, work: Path, tag: str) -> dict:
    """One ngspice session per corner, the corners side by side."""
    with ThreadPoolExecutor(len(corners)) as pool:
        runs = {c: pool.submit(bench.run_session, duts, c, work / f"{tag}_{c}") for c in corners}
        return {c: r.result() for c, r in runs.items()}


def screen(spec: CellSpec, point: dict, targets: Targets, corners=LIBRARY_CORNERS,
           work: Path | None = None, cache: Path = CACHE, drawn=None) -> Verdict:
    """The cheap part only: the macro run for the site count, schematic delay and droop (no DRC, LVS,
    extraction). A point that passes is not accepted; `evaluate` decides that."""
    return evaluate(spec, point, targets, corners, work, cache, full=False, drawn=drawn)


def normal_point(point: dict) -> dict:
    """The point with every size the macro takes (the spec defaults for those it leaves out), as keyed."""
    return {k: point.get(k, DEFAULT_SIZES.get(k)) for k in sorted({**DEFAULT_SIZES, **point})}


def _cache_file(spec: CellSpec, point: dict, targets: Targets, corners, cache: Path, full: bool) -> Path:
    key = point_key(spec, normal_point(point), targets, corners)
    return Path(cache) / spec.name / ("full" if full else "screen") / f"{key}.json"


def is_cached(spec: CellSpec, point: dict, targets: Targets, corners=LIBRARY_CORNERS, cache: Path = CACHE,
              full: bool = False) -> bool:
    return _cache_file(spec, point, targets, corners, cache, full).exists()


def work_dir(spec: CellSpec, point: dict, targets: Targets, corners=LIBRARY_CORNERS, full: bool = False,
             cache: Path = CACHE) -> Path:
    """Where a point is drawn and simulated (the macro may have drawn it there already, see `drawn`): beside the
    run's own verdict cache, so two runs with their own caches never share a work folder."""
    key = point_key(spec, normal_point(point), targets, corners)
    return Path(cache) / spec.name / "work" / f"{key}{'' if full else '_s'}"


def evaluate(spec: CellSpec, point: dict, targets: Targets, corners=LIBRARY_CORNERS,
             work: Path | None = None, cache: Path = CACHE, full: bool = True, drawn=None, checked=None) -> Verdict:
    """drawn: the point's layout already drawn into work_dir() by a batch macro run (a DrawResult, or the
    LayoutError the macro gave), so this does not start KLayout again.
    checked: the point already drawn and through the kit's DRC and LVS (a cell.build.CellBuild, e.g. the test
    session's build of a committed cell): its GDS and both verdicts are taken, not drawn or run again. A build of
    other macro parameters or another schematic, or one not checked, is refused (ValueError)."""
    point = normal_point(point)
    key = point_key(spec, point, targets, corners)
    cfile = _cache_file(spec, point, targets, corners, cache, full)
    if cfile.exists():
        v = Verdict(**json.loads(cfile.read_text()))
        v.cached = True
        return v
    v = Verdict(spec.name, point, key)
    cand = CellSpec(spec.name, spec.network, ports=list(spec.ports), sizes=dict(point), drive=spec.drive,
                    exclusive=spec.exclusive)
    if checked is not None and (checked.params != cand.macro_params() or not (checked.drc and checked.lvs)
                                or Path(checked.cdl).read_text() != netlist.cdl(cand)):
        raise ValueError(f"{spec.name}: the build given as checked is not this point's drawing and schematic, "
                         f"or was not checked")
    work = Path(work or work_dir(spec, point, targets, corners, full, cache))
    if drawn is None:
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)

    def stage(name, fn):
        t0 = time.monotonic()
        try:
            return fn()
        finally:
            v.seconds[name] = round(time.monotonic() - t0, 2)

    def done() -> Verdict:
        data = asdict(v)
        data.pop("cached")
        write_atomic(cfile, json.dumps(data, indent=1, sort_keys=True))     # a reader never sees half a verdict
        return v

    # 1. layout: the macro refuses what the row cannot hold (a point it cannot draw needs no simulation)
    try:
        if isinstance(drawn, layout.LayoutError):
            raise drawn
        res = drawn or (layout.DrawResult(checked.gds, {"sites": checked.sites}, "") if checked else
                        stage("layout", lambda: layout.draw(spec.name, cand.macro_params(), work)))
    except layout.LayoutError as e:
        v.rejected_by, v.reasons = "layout", [str(e)]
        return done()
    v.sites = res.place["sites"]
    # 2. cheap screen on the schematic: a point that fails here would fail after extraction too
    sch = figures.domino_duts(cand, None, work)
    try:
        sessions = stage("schematic", lambda: _per_corner(sch, corners, work, "sch"))
    except bench.BenchError as e:      # e.g. a keeper so strong that Z never switches: a rejection, no figures
        v.rejected_by, v.reasons = "schematic", [f"the bench failed: {e}"]
        return done()
    if not _judge(v, {c: (s, sch[0].subckt) for c, s in sessions.items()}, "sch", targets):
        v.rejected_by = "schematic"
        return done()
    if not full:
        return done()
    lvs_cdl = netlist.write_cdl(cand, work)[1]
    # 3. kit DRC, 4. kit LVS (or the verdicts of the build given as checked)
    drc = checked.drc if checked else stage("drc", lambda: verify.run_drc(res.gds, spec.name, work / "drc"))
    if not drc.clean:
        v.rejected_by, v.reasons = "drc", [f"{drc.errors} DRC errors {drc.by_rule}"]
        return done()
    lvs = checked.lvs if checked else stage("lvs", lambda: verify.run_lvs(res.gds, lvs_cdl, spec.name, work / "lvs"))
    if not lvs.match:
        v.rejected_by, v.reasons = "lvs", lvs.problems[:8]
        return done()
    # 5. extraction and the extracted netlist at every corner
    try:
        pex = stage("extraction", lambda: figures.domino_duts(cand, res.gds, work))[1]
    except extract.ExtractError as e:
        v.rejected_by, v.reasons = "extraction", [str(e)]
        return done()
    try:
        sessions = stage("pex", lambda: _per_corner([pex], corners, work, "pex"))
    except bench.BenchError as e:
        v.rejected_by, v.reasons = "pex", [f"the bench failed: {e}"]
        return done()
    if not _judge(v, {c: (s, pex.subckt) for c, s in sessions.items()}, "pex", targets):
        v.rejected_by = "pex"
        return done()
    v.accepted = True
    return done()

"""Runs the KLayout Ruby macro that draws a domino cell; returns the GDS path."""
from __future__ import annotations

import json
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
MACRO = ROOT / "macros" / "domino.rb"
BUILD = ROOT / "build"


class LayoutError(RuntimeError):
    pass


def write_tech_inputs(build: Path = BUILD) -> tuple[Path, Path]:
    """Row facts (measured from the kit) and the kit's layer table, as JSON for the macro."""
    build.mkdir(parents=True, exist_ok=True)
    facts = kit.row_facts().as_dict()
    m2_pitch, m2_off, _ = kit.routing_pitch("Metal2")
    facts.update(m2_pitch=m2_pitch, m2_offset=m2_off, via1_m1=list(kit.via1_m1_enclosure()))
    fpath, lpath = build / "rowfacts.json", build / "layers.json"
    for path, data in ((fpath, facts), (lpath, kit.layers())):
        text = json.dumps(data, indent=1, sort_keys=True)
        if not path.exists() or path.read_text() != text:
            path.write_text(text)
    return fpath, lpath


@dataclass
class DrawResult:
    gds: Path
    place: dict
    log: str


def _base_args() -> list[str]:
    facts, layers = write_tech_inputs()
    return ["klayout", "-b", "-r", str(MACRO),
            "-rd", f"facts={facts}", "-rd", f"layers={layers}", "-rd", f"rules={kit.rules_json()}"]


def draw_batch(cell: str, params: list[dict], out_dirs: list[Path]) -> list[DrawResult | LayoutError]:
    """Many parameter sets of one cell drawn by one KLayout run (its start-up, about 2 s, paid once). Each
    result is what `draw` would give: a DrawResult, or the LayoutError with the macro's own message."""
    items = []
    for p, d in zip(params, out_dirs):
        d = Path(d)
        d.mkdir(parents=True, exist_ok=True)
        gds = d / f"{cell}.gds"
        if gds.exists():
            gds.unlink()
        items.append({**{k: v for k, v in p.items()}, "cell": cell, "out": str(gds)})
    batch = Path(out_dirs[0]) / f"{cell}.batch.json"
    batch.write_text(json.dumps(items))
    proc = subprocess.run(_base_args() + ["-rd", f"batch={batch}"], capture_output=True, text=True)
    verdicts_file = batch.with_name(f"{cell}.batch.verdicts.json")
    if proc.returncode != 0 or not verdicts_file.exists():
        raise LayoutError(f"{cell}: batch macro run failed (exit {proc.returncode}): {(proc.stdout + proc.stderr).strip()}")
    out = []
    for it, v in zip(items, json.loads(verdicts_file.read_text())):
        gds = Path(it["out"])
        if v["ok"]:
            out.append(DrawResult(gds, json.loads(gds.with_name(f"{cell}.place.json").read_text()), ""))
        else:
            out.append(LayoutError(f"{cell}: macro failed (exit 2): {v['error']}"))
    return out


def built_or_drawn(spec) -> Path:
    """The cell's GDS from the build stage, drawn now if the build has not run."""
    p = BUILD / spec.name / f"{spec.name}.gds"
    return p if p.exists() else draw(spec.name, spec.macro_params()).gds


def draw(cell: str, params: dict, out_dir: Path | None = None) -> DrawResult:
    """Draw `cell` with macro parameters `params` (network, widths, fingers) into out_dir/cell.gds."""
    out_dir = Path(out_dir or BUILD / cell)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{cell}.gds"
    args = _base_args() + ["-rd", f"cell={cell}", "-rd", f"out={gds}"]
    for k, v in params.items():
        args += ["-rd", f"{k}={v}"]
    if gds.exists():
        gds.unlink()
    proc = subprocess.run(args, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise LayoutError(f"{cell}: macro failed (exit {proc.returncode}): {log.strip()}")
    return DrawResult(gds, json.loads((out_dir / f"{cell}.place.json").read_text()), log)

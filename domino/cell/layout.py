"""Runs the KLayout Ruby macro that draws a domino cell; returns the GDS path."""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from .. import BUILD, ROOT, kit, preflight

MACRO = ROOT / "macros" / "domino.rb"


class LayoutError(RuntimeError):
    pass


class MacroRefusal(LayoutError):
    """The macro refused a parameter set (exit 2) with its own message: bad input, nothing drawn."""


# Hang guards (s) of one KLayout run, far above the measured time: one cell draws in about 2 s (most of it
# KLayout's start-up); a batch adds a fraction of a second per parameter set.
DRAW_GUARD_S = 600
BATCH_GUARD_S = 3600


def _macro_message(log: str) -> str:
    """The macro's own ERROR line(s) when it printed any, else its whole output."""
    errors = [line.strip() for line in log.splitlines() if "domino.rb: ERROR:" in line]
    return " ".join(errors) if errors else log.strip()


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
    proc = preflight.run(_base_args() + ["-rd", f"batch={batch}"], guard=BATCH_GUARD_S)
    verdicts_file = batch.with_name(f"{cell}.batch.verdicts.json")
    if proc.returncode != 0 or not verdicts_file.exists():
        raise LayoutError(f"{cell}: batch macro run failed (exit {proc.returncode}): {(proc.stdout + proc.stderr).strip()}")
    out = []
    for it, v in zip(items, json.loads(verdicts_file.read_text())):
        gds = Path(it["out"])
        if v["ok"]:
            out.append(DrawResult(gds, json.loads(gds.with_name(f"{cell}.place.json").read_text()), ""))
        else:
            out.append(MacroRefusal(f"{cell}: macro failed (exit 2): {v['error']}"))
    return out


def built_or_drawn(spec) -> Path:
    """The cell's GDS from the build stage, drawn now if the build has not run."""
    p = BUILD / spec.name / f"{spec.name}.gds"
    return p if p.exists() else draw(spec.name, spec.macro_params()).gds


def draw(cell: str, params: dict, out_dir: Path | None = None) -> DrawResult:
    """Draw `cell` with macro parameters `params` (network, widths, fingers) into out_dir/cell.gds."""
    out_dir = Path(out_dir or BUILD / cell)
    args = _base_args() + ["-rd", f"cell={cell}", "-rd", f"out={out_dir / f'{cell}.gds'}"]
    for k, v in params.items():
        args += ["-rd", f"{k}={v}"]
    new_dir = not out_dir.exists()
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{cell}.gds"
    if gds.exists():
        gds.unlink()
    try:
        proc = preflight.run(args, guard=DRAW_GUARD_S)
    finally:
        if new_dir and not any(out_dir.iterdir()):     # a refused or failed cell leaves no empty folder behind
            out_dir.rmdir()
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        cls = MacroRefusal if proc.returncode == 2 else LayoutError
        raise cls(f"{cell}: macro failed (exit {proc.returncode}): {_macro_message(log)}")
    return DrawResult(gds, json.loads((out_dir / f"{cell}.place.json").read_text()), log)

"""Build stage: draw every cell from its spec, write its schematic CDL, run kit DRC and LVS (against the CDL
wrapped in the views' port order: netlist.lvs_schematic).

One line of progress per cell and stage. Cells run in parallel (each check is its own process).
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import BUILD, log
from ..spec import CellSpec, all_specs
from ..check import verify
from . import layout, netlist


@dataclass
class CellBuild:
    name: str
    sites: int
    transistors: int
    gds: Path
    cdl: Path
    drc: verify.DrcResult | None
    lvs: verify.LvsResult | None
    draw_s: float
    params: dict            # the macro parameters it was drawn with
    lvs_cdl: Path | None = None     # the schematic its LVS compared against (netlist.lvs_schematic)

    @property
    def ok(self) -> bool:
        return bool(self.drc and self.drc.clean and self.lvs and self.lvs.match)


def build_cell(spec: CellSpec, check: bool = True, out_dir: Path | None = None) -> CellBuild:
    out_dir = Path(out_dir or BUILD / spec.name)
    t0 = time.monotonic()
    params = spec.macro_params()
    res = layout.draw(spec.name, params, out_dir)
    draw_s = time.monotonic() - t0
    devs = netlist.devices(spec)
    cdl, lvs_cdl = netlist.write_cdl(spec, out_dir)
    log(f"{spec.name:14s} layout  {res.place['sites']:3d} sites  {len(devs)} transistors  {draw_s:5.1f} s")
    drc = lvs = None
    if check:
        drc = verify.run_drc(res.gds, spec.name, out_dir / "drc")
        log(f"{spec.name:14s} DRC     {drc.errors} errors {drc.by_rule or ''}  {drc.seconds:5.1f} s")
        lvs = verify.run_lvs(res.gds, lvs_cdl, spec.name, out_dir / "lvs")
        log(f"{spec.name:14s} LVS     {'match' if lvs.match else 'MISMATCH ' + '; '.join(lvs.problems[:4])}  {lvs.seconds:5.1f} s")
    return CellBuild(spec.name, res.place["sites"], len(devs), res.gds, cdl, drc, lvs, draw_s, params, lvs_cdl)


def build_all(specs: list[CellSpec] | None = None, jobs: int = 4, check: bool = True) -> list[CellBuild]:
    specs = specs if specs is not None else all_specs()
    layout.write_tech_inputs()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda s: build_cell(s, check), specs))
    summary = [{"cell": r.name, "sites": r.sites, "transistors": r.transistors,
                "drc_errors": r.drc.errors if r.drc else None, "drc_s": round(r.drc.seconds, 1) if r.drc else None,
                "lvs": (r.lvs.match if r.lvs else None), "lvs_s": round(r.lvs.seconds, 1) if r.lvs else None}
               for r in results]
    (BUILD / "build_summary.json").write_text(json.dumps(summary, indent=1))
    return results

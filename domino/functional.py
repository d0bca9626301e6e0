"""The every-combination check: each cell's extracted netlist (Magic) evaluates the cell's function at every
input combination, at the typical and the slow corner. The expected values come from the spec's truth table
(its network expression), never from the layout. One ngspice session per corner holds every cell."""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, figures, layout
from .spec import CellSpec

CORNERS = ("typ", "slow")


def log(msg: str):
    print(f"[{time.strftime('%H:%M:%S')}] {msg}", flush=True)


def truth_duts(specs: list[CellSpec], gds_by_cell: dict, work: Path) -> list[bench.Dut]:
    duts = []
    for s in specs:
        duts += figures.domino_duts(s, Path(gds_by_cell[s.name]), Path(work) / "pex", mode="truth",
                                    views_wanted=("pex",))
    return duts


def check(duts: list[bench.Dut], work: Path, corners=CORNERS) -> dict[str, list[str]]:
    """{corner: mismatches} -- an empty list at every corner means every cell is right."""
    def one(c):
        ses = bench.run_session(duts, c, Path(work) / c)
        bad = [m for d in duts for m in figures.truth_mismatches(ses, d.subckt)]
        n = sum(1 for p in ses.probes if p.scenario.startswith("truth_"))
        log(f"truth {c}: {len(duts)} cells, {n} input combinations, {len(bad)} mismatches, {ses.seconds:.1f} s")
        return bad
    with ThreadPoolExecutor(len(corners)) as pool:
        return dict(zip(corners, pool.map(one, corners)))


def check_cells(specs: list[CellSpec], work: Path | None = None, gds_by_cell: dict | None = None,
                corners=CORNERS) -> dict[str, list[str]]:
    work = Path(work or layout.BUILD / "truth")
    gds_by_cell = gds_by_cell or {s.name: layout.BUILD / s.name / f"{s.name}.gds" for s in specs}
    return check(truth_duts(specs, gds_by_cell, work), work, corners)

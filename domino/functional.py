"""The every-combination check: each cell's extracted netlist (Magic) against its Verilog model at every input
combination, at the typical and the slow corner. Both run the same schedule (bench.TRUTH_*): two
precharge-evaluate cycles, the inputs falling in precharge after the first and during evaluate in the second;
Z is compared at the end of every phase. The expected values are the model's in Icarus (with that corner's
specify delays), never the layout's. One ngspice session per corner holds every cell."""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, figures, layout, verilog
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


def check(duts: list[bench.Dut], specs: list[CellSpec], model: Path, work: Path,
          corners=CORNERS) -> dict[str, list[str]]:
    """{corner: mismatches} -- an empty list at every corner means every cell agrees with its model."""
    def one(c):
        want = verilog.model_samples(specs, model, c, Path(work) / f"model_{c}")
        ses = bench.run_session(duts, c, Path(work) / c)
        bad = [m for d in duts for m in figures.truth_mismatches(ses, d.subckt, want)]
        n = sum(1 for p in ses.probes if p.scenario.startswith("truth_"))
        log(f"truth {c}: {len(duts)} cells, {n} input combinations, {len(bad)} mismatches, {ses.seconds:.1f} s")
        return bad
    with ThreadPoolExecutor(len(corners)) as pool:
        return dict(zip(corners, pool.map(one, corners)))


def check_cells(specs: list[CellSpec], work: Path | None = None, gds_by_cell: dict | None = None,
                corners=CORNERS, model: Path = verilog.VERILOG) -> dict[str, list[str]]:
    """The check on the cells' GDS (the built ones by default) against the committed Verilog models (or
    `model`, a library of them)."""
    work = Path(work or layout.BUILD / "truth")
    gds_by_cell = gds_by_cell or {s.name: layout.BUILD / s.name / f"{s.name}.gds" for s in specs}
    return check(truth_duts(specs, gds_by_cell, work), specs, model, work, corners)

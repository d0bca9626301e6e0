"""The bench stage: every domino cell (schematic and Magic extraction) and the kit controls, one ngspice
session per corner, corners in parallel; writes the committed text report reports/bench.md."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import corners
from .. import BUILD, REPORTS, kit, log, write_atomic
from ..corners import LIBRARY_CORNERS
from ..spec import all_specs
from ..cell import layout
from . import bench, figures, table

REPORT = REPORTS / "bench.md"
CONTROL_CELLS = ["sg13g2_and2_1", "sg13g2_or4_1", "sg13g2_a21o_1", "sg13g2_fa_1", "sg13g2_mux2_1"]


def available_controls() -> tuple[list[str], list[str]]:
    """(controls the kit has, controls it does not have)."""
    have = {n for n in kit.kit_macros()}
    return [c for c in CONTROL_CELLS if c in have], [c for c in CONTROL_CELLS if c not in have]


@dataclass
class CornerResult:
    corner: str
    seconds: float
    domino: list[figures.DominoFigures]
    controls: list[figures.ControlPoint]
    buffers: list[figures.BufferFigures]


def run_corner(corner: str, duts: list, work: Path) -> CornerResult:
    cells = sorted({d.cell for d in duts if d.clock})
    controls = sorted({d.cell for d in duts if not d.clock and not d.buffer})
    log(f"bench {corner}: {len(cells)} cells, {len(controls)} kit controls, one ngspice session")
    ses = bench.run_session(duts, corner, work / corner)
    dom = [figures.domino_figures(ses, d.subckt) for d in duts if d.clock]
    for f in dom:
        log(f"bench {corner}: {f.cell:12s} {f.view:3s} CLK->Z {f.d_clk_ps:6.1f} ps  droop {f.cs_droop_pct:4.1f} %  "
            f"{'ok' if f.droop_ok else 'FAIL ' + '; '.join(f.droop_problems)}")
    ctl = [p for c in controls for p in figures.control_points(ses, c)]
    buf = [figures.buffer_figures(ses, d.subckt) for d in duts if d.buffer]
    for b in buf:
        log(f"bench {corner}: {b.cell:12s} {b.view:3s} A->Z {table.buffer_delay_ps(b):6.1f} ps  "
            f"{'ok' if not b.dc_problems() else 'DC FAIL ' + '; '.join(b.dc_problems())}")
    log(f"bench {corner}: done in {ses.seconds:.1f} s")
    return CornerResult(corner, ses.seconds, dom, ctl, buf)


def run_all(corners=LIBRARY_CORNERS, specs=None, work: Path | None = None,
            gds_by_cell: dict | None = None) -> list[CornerResult]:
    """Extract once (extraction does not depend on the corner), then one ngspice session per corner.
    gds_by_cell: the cells' GDS (a test session's own build); default the build stage's, drawn if missing."""
    specs = specs if specs is not None else all_specs()
    work = Path(work or BUILD / "bench")
    domino = []
    for s in specs:
        gds = Path(gds_by_cell[s.name]) if gds_by_cell else layout.built_or_drawn(s)
        domino += figures.domino_duts(s, gds, work / "pex")
        log(f"bench: {s.name} extracted")
    controls, _ = available_controls()
    per_corner = {c: domino + [d for k in controls for d in figures.kit_control_duts(k, c, work / "pex" / c)]
                  for c in corners}
    with ThreadPoolExecutor(len(corners)) as pool:
        return list(pool.map(lambda c: run_corner(c, per_corner[c], work), corners))


def highest_z(f: figures.DominoFigures) -> float:
    """Z's highest level while it should stay low: the higher of the charge-sharing and the hold glitch (V)."""
    return max(f.cs_z_max, f.hold_z_max)


def write_report(results: list[CornerResult], path: Path = REPORT) -> Path:
    L = bench.DROOP_LIMIT
    _, missing = available_controls()
    out = ["# Bench report", "",
           f"Written by `make bench`. Conditions: input slew {bench.BENCH_SLEW_NS} ns (20-80 %), load on Z "
           f"{bench.BENCH_LOAD_PF} pF (drive 1; drive 2 cells twice that); a kit Liberty table point. Corners: "
           + ", ".join(f"{c.name} = {c.section} {c.vdd} V {c.temp:g} C" for c in corners.CORNERS.values()
                       if c.name in {r.corner for r in results}) + ".",
           "sch = schematic written from the spec; pex = Magic extraction of the generated layout.",
           "Every figure is its own worst: the clock's over every evaluating pattern that can occur (the pattern "
           "of the slowest evaluate and of the slowest precharge in brackets), each data input's over every "
           "pattern of the other inputs under which it alone switches Z.", "",
           f"Droop limit (every corner): X never below {100 * (1 - L.x_peak):.0f} % of VDD; Z never above "
           f"{100 * L.z_glitch:.0f} % of VDD while it should be low; X back within {100 * L.x_hold:.0f} % of VDD "
           "at the end of every evaluate phase. Reasons in `domino/sim/bench.py` (DroopLimit).", ""]
    for r in results:
        out += [f"## Corner {r.corner} (one ngspice session)", "",
                "| cell | view | CLK->Z ps (pattern) | data->Z ps | precharge ps (pattern) | Z rise/fall ps | E eval / non-eval fJ "
                "| C in fF | leakage pre / eval nW | charge-sharing X min V (pattern) | X end V | hold X min / end V | Z max V | droop |",
                "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for f in r.domino:
            data = " ".join(f"{k}:{v:.1f}" for k, v in f.d_data_ps.items())
            caps = " ".join(f"{k}:{v:.2f}" for k, v in f.cap_ff.items())
            out.append(
                f"| {f.cell} | {f.view} | {f.d_clk_ps:.1f} ({f.clk_pattern}) | {data} "
                f"| {f.d_pre_ps:.1f} ({f.pre_pattern}) | {f.tr_z_ps:.1f} / {f.tf_z_ps:.1f} | {f.e_eval_fj:.2f} / {f.e_noneval_fj:.2f} "
                f"| {caps} | {f.leak_pre_nw:.3f} / {f.leak_eval_nw:.3f} "
                f"| {f.cs_x_min:.3f} ({f.cs_pattern}) | {f.cs_x_end:.3f} | {f.hold_x_min:.3f} / {f.hold_x_end:.3f} "
                f"| {highest_z(f):.4f} | {'pass' if f.droop_ok else 'FAIL'} |")
        if r.buffers:
            out += ["", f"Clock buffer at {r.corner} (its stated load; DC test: threshold within 15 % of VDD of "
                    "VDD/2, output levels within 1 % of the rails):", "",
                    "| cell | view | load pF | A->Z rise / fall ps | Z rise / fall ps | E cycle fJ | C in fF "
                    "| threshold V | Z low / high V | leakage nW | DC test |", "|---|---|---|---|---|---|---|---|---|---|---|"]
            for b in r.buffers:
                out.append(f"| {b.cell} | {b.view} | {b.load_pf:.4g} | {b.d_rise_ps:.1f} / {b.d_fall_ps:.1f} "
                           f"| {b.tr_z_ps:.1f} / {b.tf_z_ps:.1f} | {b.e_cycle_fj:.2f} | {b.cap_ff:.2f} | {b.vth:.3f} "
                           f"| {b.vol:.4f} / {b.voh:.4f} | {b.leak_nw:.3f} | {'pass' if not b.dc_problems() else 'FAIL'} |")
        out += ["", f"Kit controls at {r.corner}: delay measured by the same bench vs the kit's Liberty "
                "(input transition index, load index).", "",
                "| kit cell | view | point (slew ns, load pF) | edge | bench ps | Liberty ps | error |", "|---|---|---|---|---|---|---|"]
        for p in r.controls:
            out.append(f"| {p.cell} | {p.view} | {p.point} ({p.slew_ns}, {p.load_pf}) | {p.edge} | {p.measured_ps:.1f} "
                       f"| {p.liberty_ps:.1f} | {100 * p.error:+.1f} % |")
        out.append("")
    if missing:
        out += [f"Not in this kit (no control run): {', '.join(missing)}.", ""]
    return write_atomic(path, "\n".join(out))

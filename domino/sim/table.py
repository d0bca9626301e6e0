"""The comparison table: every cell of ours beside its nearest kit cell, both measured by the same benches on
extracted layouts (ours: Magic on the generated GDS; the kit's: Magic on the kit's own GDS, read in place), at
the same input slew, the same load and the same corner. Figures are reported, not pass marks.

For a kit cell: its slowest arc (every input, both edges, sensitized by the fewest other inputs high), the
energy of one input cycle (rise and fall) of that slowest input, and its largest input capacitance.
"""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

from .. import BUILD, REPORTS, corners, kit, liberty, log, write_atomic
from ..spec import CellSpec, all_specs
from ..cell import layout
from . import bench, extract, figures
from .bench import Dut

REPORT = REPORTS / "comparison.md"
FIGURES = REPORTS / "comparison.json"     # the same figures for the datasheets
# The precision (decimal places) of every figure in reports/comparison.json and reports/comparison.md: about
# the resolution ngspice's `meas` gives them (7 significant digits: 1.681322e-10 s is 168.1322 ps, 1.194712 V),
# so rounding removes the float noise of the unit conversions (168.13219999999998) and keeps what the
# measurement resolves. Coarser is not safe: this table and the datasheets print ps, fJ to 0.1, fF, nW to 0.01,
# V to 1 mV (the buffer's levels 0.1 mV) and derive droop % and ours/kit from the figures; rounded first to ps
# 0.01, fJ 0.001, fF 0.001, V 1e-4, nW 1e-3, 8 printed figures of the committed table and 13 of the datasheets
# moved by one in their last digit (a value rounded twice), with these none did. Both files are written from
# the same rounded figures; a figure not named here is refused (`rounded`).
PRECISION = {
    # ps
    "d_clk_ps": 4, "d_data_ps": 4, "d_pre_ps": 4, "tr_z_ps": 4, "tf_z_ps": 4, "d_rise_ps": 4, "d_fall_ps": 4,
    "delay_ps": 4,
    # fJ
    "e_eval_fj": 4, "e_noneval_fj": 4, "e_cycle_fj": 4,
    # fF
    "cap_ff": 5,
    # nW
    "leak_pre_nw": 6, "leak_eval_nw": 6, "leak_nw": 6,
    # V
    "vdd": 6, "cs_x_min": 6, "cs_x_end": 6, "cs_z_max": 6, "hold_x_min": 6, "hold_x_end": 6, "hold_z_max": 6,
    "vth": 6, "vol": 6, "voh": 6,
    # pF (a stated load, as the specs give it)
    "load_pf": 6,
}


def neighbour_dut(cell: str, load_pf: float, corner: str, work: Path) -> Dut:
    """The kit cell's Magic extraction with every input's arc at the bench slew and `load_pf`."""
    lib = liberty.kit_lib(corner)
    out, func = liberty.output_pin(lib, cell)
    f = liberty.function_to_python(func)
    ex = extract.extract(kit.stdcell_gds(), cell, Path(work) / f"{cell}_pex")
    sub = f"{cell}_pex_{round(load_pf * 1e4)}"
    text = bench.rename_subckt(ex.spice.read_text(), cell, sub)
    return Dut(cell=cell, subckt=sub, netlist=text, ports=bench.subckt_ports(text, sub), inputs=f.inputs,
               output=out, function=f, view="pex", arcs=[(p, [(0, 0)]) for p in f.inputs],
               slews=[bench.BENCH_SLEW_NS], loads=[load_pf])


@dataclass
class KitFigures:
    cell: str
    corner: str
    load_pf: float
    delay_ps: float          # slowest arc
    arc: str
    e_cycle_fj: float        # one rise-fall cycle of the slowest input
    cap_ff: float            # largest input capacitance
    sites: int


def kit_figures(s: bench.Session, d: Dut) -> KitFigures:
    vdd = s.corner.vdd
    probes = [p for p in s.probes if p.dut.subckt == d.subckt]
    worst, arc, wp = 0.0, "", probes[0]
    for p in probes:
        for k in ("cell_rise", "cell_fall"):
            v = s.get(p, k) * 1e12
            if v > worst:
                worst, arc, wp = v, f"{p.scenario.split('@')[0]} {k}", p
    cap = max(-s.get(p, "q_pin") / vdd * 1e15 for p in probes)
    macro = kit.kit_macros()[d.cell]
    return KitFigures(d.cell, s.corner.name, d.loads[0], worst, arc, -s.get(wp, "q_vdd") * vdd * 1e15, cap,
                      round(macro.size[0] / kit.row_facts().site_w))


def _sites(gds: Path, cell: str) -> int:
    """The site count the macro recorded beside the GDS it drew."""
    return json.loads((Path(gds).parent / f"{cell}.place.json").read_text())["sites"]


def run(specs: list[CellSpec] | None = None, work: Path | None = None, built: dict | None = None) -> dict:
    """{corner: {'ours': {cell: figures}, 'kit': {(kit cell, load): KitFigures}, 'sites': {cell: sites}}}, one
    session per corner. built: the cells already drawn (name -> build.CellBuild, e.g. a test session's own);
    default the build stage's cells (drawn if missing). Sites come from the same cells as the figures."""
    specs = specs if specs is not None else all_specs()
    work = Path(work or BUILD / "table")
    ours, sites = [], {}
    for s in specs:
        gds = built[s.name].gds if built else layout.built_or_drawn(s)
        sites[s.name] = built[s.name].sites if built else _sites(gds, s.name)
        ours += figures.domino_duts(s, gds, work / "pex", views_wanted=("pex",))
    pairs = sorted({(s.neighbour, figures.load_pf(s)) for s in specs if s.neighbour})

    def corner_run(c):
        kit_duts = [neighbour_dut(n, load, c, work / "kit" / c) for n, load in pairs]
        log(f"table {c}: {len(ours)} cells, {len(kit_duts)} kit neighbours, one ngspice session")
        ses = bench.run_session(ours + kit_duts, c, work / c)
        log(f"table {c}: done in {ses.seconds:.1f} s")
        mine = {d.cell: (figures.buffer_figures(ses, d.subckt) if d.buffer else figures.domino_figures(ses, d.subckt))
                for d in ours}
        return {"ours": mine, "kit": {(d.cell, d.loads[0]): kit_figures(ses, d) for d in kit_duts},
                "sites": dict(sites), "seconds": ses.seconds}

    with ThreadPoolExecutor(len(corners.LIBRARY_CORNERS)) as pool:
        return dict(zip(corners.LIBRARY_CORNERS, pool.map(corner_run, corners.LIBRARY_CORNERS)))


def rounded(fig):
    """A copy of a figures dataclass with every float (and every float of a per-pin dict) rounded to its
    field's PRECISION; a float field PRECISION does not name is an error, so no new figure goes out unrounded."""
    changes = {}
    for f in fields(fig):
        v = getattr(fig, f.name)
        floats = isinstance(v, float) or (isinstance(v, dict) and any(isinstance(x, float) for x in v.values()))
        if not floats:
            continue
        if f.name not in PRECISION:
            raise KeyError(f"{type(fig).__name__}.{f.name}: no precision stated in table.PRECISION")
        n = PRECISION[f.name]
        changes[f.name] = round(v, n) if isinstance(v, float) else {k: round(x, n) for k, x in v.items()}
    return replace(fig, **changes)


def write(results: dict, specs: list[CellSpec] | None = None, path: Path = REPORT) -> Path:
    """reports/comparison.md and .json, both from the figures rounded to PRECISION (the same bytes from a
    rebuild of the same cells)."""
    specs = specs if specs is not None else all_specs()
    results = {c: {**results[c], "ours": {n: rounded(f) for n, f in results[c]["ours"].items()},
                   "kit": {k: rounded(v) for k, v in results[c]["kit"].items()}} for c in corners.LIBRARY_CORNERS}
    L = bench.DROOP_LIMIT
    out = ["# Domino cells beside their kit neighbours", "",
           "Written by `make table` (`python -m domino.cli table`). Both sides measured by the same ngspice benches "
           "on Magic extractions (ours from the generated GDS, the kit's from its own GDS), at input slew "
           f"{bench.BENCH_SLEW_NS} ns (20-80 %) and the load stated per row (drive 1: {bench.BENCH_LOAD_PF} pF, "
           "drive 2: twice that; the clock buffer: its stated CLK load). Reported figures, not pass marks.", "",
           "Ours: CLK->Z = evaluate delay (slowest minimal evaluating pattern), data->Z = the latest input arriving in "
           "evaluate, precharge = CLK falling -> Z falling, E = energy of an evaluating precharge-evaluate cycle "
           "(supply plus clock charge), C in = largest data-input capacitance (CLK in brackets), droop = worst "
           f"charge-sharing dip of X (limit {100 * L.x_peak:.0f} % of VDD). Kit: its slowest arc (every input, both "
           "edges), the energy of one rise-fall cycle of that input, its largest input capacitance.", ""]
    for c in corners.LIBRARY_CORNERS:
        r = results[c]
        corner = corners.CORNERS[c]
        out += [f"## {c}: {corner.section}, {corner.vdd} V, {corner.temp:g} C", "",
                "| cell | load pF | sites | CLK->Z ps | data->Z ps | precharge ps | E fJ | C in fF | droop % "
                "| kit cell | kit sites | kit delay ps (arc) | kit E fJ | kit C in fF | delay ours/kit |",
                "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for s in specs:
            f = r["ours"][s.name]
            load = figures.load_pf(s)
            k = r["kit"].get((s.neighbour, load))
            kit_cols = (f"| {k.cell} | {k.sites} | {k.delay_ps:.1f} ({k.arc}) | {k.e_cycle_fj:.1f} | {k.cap_ff:.2f} "
                        if k else "| - | - | - | - | - ")
            if s.is_buffer:
                d = max(f.d_rise_ps, f.d_fall_ps)
                ratio = f"{d / k.delay_ps:.2f}" if k else "-"
                out.append(f"| {s.name} | {load:.4g} | {r['sites'][s.name]} | - | A->Z {d:.1f} (Z rise/fall "
                           f"{f.tr_z_ps:.0f}/{f.tf_z_ps:.0f}) | - | {f.e_cycle_fj:.1f} | {f.cap_ff:.2f} | - "
                           f"{kit_cols}| {ratio} |")
                continue
            ratio = f"{f.d_clk_ps / k.delay_ps:.2f}" if k else "-"
            cin = max(v for p, v in f.cap_ff.items() if p != "CLK")
            out.append(f"| {s.name} | {load:.4g} | {r['sites'][s.name]} | {f.d_clk_ps:.1f} | {max(f.d_data_ps.values()):.1f} "
                       f"| {f.d_pre_ps:.1f} | {f.e_eval_fj:.1f} | {cin:.2f} ({f.cap_ff['CLK']:.2f}) "
                       f"| {f.cs_droop_pct:.1f} {kit_cols}| {ratio} |")
        out.append("")
    out += ["No sg13g2_fa_1 exists in this kit: the carry (dom_maj3_1) and the comparator bit (dom_cmp_1) are set "
            "beside sg13g2_a21o_1, the kit's nearest AND-OR cell; dom_ao22 beside sg13g2_a22oi_1 (the kit has no "
            "a22o); dom_clkbuf_1 beside sg13g2_buf_2.", ""]
    write_atomic(path, "\n".join(out))
    data = {c: {"ours": {n: asdict(f) for n, f in sorted(results[c]["ours"].items())},
                "kit": {f"{k[0]}@{k[1]:.6g}": asdict(v) for k, v in sorted(results[c]["kit"].items())}}
            for c in corners.LIBRARY_CORNERS}
    write_atomic(path.with_suffix(".json"), json.dumps(data, indent=1, sort_keys=True) + "\n")
    return path


def read_figures(path: Path = FIGURES) -> dict:
    if not Path(path).exists():
        raise FileNotFoundError(f"{path}: run `make table` first (the datasheets quote its figures)")
    return json.loads(Path(path).read_text())

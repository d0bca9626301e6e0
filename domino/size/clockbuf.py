"""Sizing the precharge clock buffer (dom_clkbuf_1): the fewest sites whose Z transition, at its stated load,
is no slower than its stated slew at typ and slow, with its DC test passed.

The load is measured, not typed in: `fanout` CLK pins of the domino cell with the largest clock devices
(its CLK pin capacitance from the schematic bench at typ) plus the spec's wire capacitance.
Candidates (a small grid of first-stage and output-stage sizes and output fingers) are drawn by the macro for
their site count and screened on the schematic (one ngspice session per corner for all of them); then, in
order of (sites, energy per cycle at typ, the point), each is judged for real -- kit DRC, kit LVS, Magic
extraction, the extracted netlist's transitions and DC test at both corners -- and the first that passes wins.
"""
from __future__ import annotations

import itertools
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import BUILD, log, write_atomic
from ..corners import LIBRARY_CORNERS
from ..spec import CELLS, CellSpec, all_specs, by_name, sized_path
from ..check import verify
from ..cell import layout, netlist
from ..sim import bench, figures

GRID = {"inv_nf": (1, 2, 3, 4, 5, 6, 7, 8),      # the macro draws 1..8 output fingers
        "out": ((0.42, 0.56), (0.5, 0.8), (0.6, 1.0), (0.7, 1.2)),     # (invn_w, invp_w) per finger
        "first": ((0.42, 0.56), (0.6, 0.9), (0.7, 1.1))}               # (bufn_w, bufp_w)

def clock_width_um(d: CellSpec) -> float:
    """The clock devices' total width: every footer and precharge finger (dom_or4_1 has three footer fingers)."""
    return d.size("clk_nf") * d.size("foot_w") + d.size("pre_nf") * d.size("pre_w")


def widest_clock(specs: list[CellSpec]) -> CellSpec:
    """The domino cell with the widest clock devices (the name breaks a tie)."""
    return max((d for d in specs if not d.is_buffer), key=lambda d: (clock_width_um(d), d.name))


def measured_load(s: CellSpec, work: Path) -> tuple[float, str, float]:
    """(load pF, the domino cell whose CLK pin was measured, its CLK capacitance fF)."""
    big = widest_clock(all_specs())
    duts = figures.domino_duts(big, None, work)
    ses = bench.run_session(duts, "typ", work / "clkcap")
    cap = figures.domino_figures(ses, duts[0].subckt).cap_ff["CLK"]
    load = round(1e-3 * (s.bench["fanout"] * cap + s.bench["wire_ff"]), 6)
    return load, big.name, round(cap, 3)


def candidates() -> list[dict]:
    return [{"inv_nf": nf, "invn_w": o[0], "invp_w": o[1], "bufn_w": f[0], "bufp_w": f[1], "l": 0.13}
            for nf, o, f in itertools.product(GRID["inv_nf"], GRID["out"], GRID["first"])]


def _problems(f: figures.BufferFigures, slew_ps: float) -> list[str]:
    out = f.dc_problems()
    for what, v in (("Z rise", f.tr_z_ps), ("Z fall", f.tf_z_ps)):
        if v > slew_ps:
            out.append(f"{what} transition {v:.1f} ps > {slew_ps:.1f} ps at {f.corner} ({f.view})")
    return out


def size(name: str = "dom_clkbuf_1", jobs: int = 8, work: Path | None = None) -> dict:
    s = by_name(name)
    work = Path(work or BUILD / "clockbuf")
    load, ref, cap = measured_load(s, work)
    s.bench["load_pf"] = load
    slew_ps = 1e3 * s.bench["slew_ns"]
    log(f"{name}: load {load * 1e3:.2f} fF = {s.bench['fanout']} x {cap} fF (CLK of {ref}) + "
        f"{s.bench['wire_ff']} fF wire; Z transition target {slew_ps:.1f} ps")
    pts = candidates()
    specs = [CellSpec(name, s.network, ports=list(s.ports), sizes=dict(p), kind="buffer", bench=dict(s.bench))
             for p in pts]
    def draw(k):
        try:
            return layout.draw(name, specs[k].macro_params(), work / f"p{k}")
        except layout.LayoutError as e:     # the row cannot hold it: never a candidate
            log(f"  {name} p{k} {json.dumps(pts[k], sort_keys=True)}: {str(e).split('ERROR: ')[-1][:100]}")
            return None
    with ThreadPoolExecutor(jobs) as pool:
        drawn = list(pool.map(draw, range(len(pts))))
    duts = []
    for k, c in enumerate(specs):
        if drawn[k] is None:
            continue
        d = figures.domino_duts(c, None, work)[0]
        d.subckt = f"{name}_p{k}"
        d.netlist = bench.rename_subckt(d.netlist, f"{name}_sch", d.subckt)
        d.ports = bench.subckt_ports(d.netlist, d.subckt)
        duts.append(d)
    with ThreadPoolExecutor(len(LIBRARY_CORNERS)) as pool:
        ses = dict(zip(LIBRARY_CORNERS,
                       pool.map(lambda c: bench.run_session(duts, c, work / f"screen_{c}"), LIBRARY_CORNERS)))
    ranked = []
    for d in duts:
        k = int(d.subckt.rsplit("_p", 1)[1])
        figs = [figures.buffer_figures(ses[c], d.subckt) for c in LIBRARY_CORNERS]
        probs = [p for f in figs for p in _problems(f, slew_ps)]
        sites = drawn[k].place["sites"]
        log(f"  {name} p{k} {json.dumps(pts[k], sort_keys=True)}: {sites} sites, "
            f"{'ok' if not probs else '; '.join(probs)[:120]}")
        if not probs:
            ranked.append((sites, round(figs[0].e_cycle_fj, 3), json.dumps(pts[k], sort_keys=True), k))
    for sites, _, _, k in sorted(ranked):
        c, gds = specs[k], drawn[k].gds
        lvs_cdl = netlist.write_cdl(c, work / f"p{k}")[1]
        drc = verify.run_drc(gds, name, work / f"p{k}" / "drc")
        lvs = verify.run_lvs(gds, lvs_cdl, name, work / f"p{k}" / "lvs")
        if not (drc.clean and lvs.match):
            log(f"  {name} p{k}: DRC {drc.errors} errors, LVS {'match' if lvs.match else 'mismatch'}")
            continue
        pex = figures.domino_duts(c, gds, work / f"p{k}")[1]
        figs = {cn: figures.buffer_figures(bench.run_session([pex], cn, work / f"p{k}" / cn), pex.subckt)
                for cn in LIBRARY_CORNERS}
        probs = [p for f in figs.values() for p in _problems(f, slew_ps)]
        if probs:
            log(f"  {name} p{k}: extraction misses: {'; '.join(probs)}")
            continue
        log(f"{name}: accepted p{k}, {sites} sites")
        result = {"cell": name, "sizes": pts[k], "sites": sites, "load_pf": load,
                  "load_from": {"cell": ref, "clk_cap_ff": cap, "fanout": s.bench["fanout"],
                                "wire_ff": s.bench["wire_ff"]},
                  "target_transition_ps": slew_ps,
                  "figures": {cn: {"d_rise_ps": round(f.d_rise_ps, 2), "d_fall_ps": round(f.d_fall_ps, 2),
                                   "tr_z_ps": round(f.tr_z_ps, 2), "tf_z_ps": round(f.tf_z_ps, 2),
                                   "vth": round(f.vth, 4), "e_cycle_fj": round(f.e_cycle_fj, 3)}
                              for cn, f in figs.items()},
                  "candidates": len(pts), "screen_passed": len(ranked)}
        write_atomic(sized_path(name, CELLS), json.dumps(result, indent=1, sort_keys=True) + "\n")
        return result
    raise RuntimeError(f"{name}: infeasible: no candidate meets a {slew_ps:.1f} ps transition at "
                       f"{load * 1e3:.2f} fF with its DC test at {', '.join(LIBRARY_CORNERS)}")

"""The ACS slice through OpenROAD-flow-scripts (flow/acs4/config.mk), then checked with the kit's own decks:
the merged GDS with run_drc.py --no_density and run_lvs.py (deep) against the routed netlist's CDL plus the
kit's and our CDL; OpenSTA with our and the kit's Liberty and the routed parasitics at typ and slow; the routed
gate-level netlist in Icarus against the exhaustive cases. Everything is written under the run's own folder
(build/acs4/ for `make acs-flow`); no tracked file is written: the flow routes the committed netlist
flow/acs4/acs4_domino.v and refuses to run when it is not the one `make acs` writes."""
from __future__ import annotations

import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import BUILD, LIB, REPORTS, ROOT, cores, kit, liberty, log, preflight
from ..corners import LIBRARY_CORNERS
from ..spec import all_specs
from ..check import verify
from ..cell import build, layout, netlist
from ..views import lef, libgen, verilog
from . import acs

WORK = BUILD / "acs4"
DESIGN = "acs4_domino"
# Hang guards (s), far above the measured time: ORFS on the slice about 70 s (the whole flow fixture, both
# designs, 202 s on 8 cores and 389 s on 2); one STA run (not timed alone) is a small part of that.
ORFS_GUARD_S = 7200
STA_GUARD_S = 600
NETLIST = acs.FLOW / f"{DESIGN}.v"          # committed; config.mk routes this file


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def check_netlist(path: Path = NETLIST) -> Path:
    """The flow routes the committed netlist and never rewrites it (it is tracked): refuse when it is missing
    or is not the one `acs.structural_verilog` writes today."""
    path = Path(path)
    if not path.exists() or path.read_text() != acs.structural_verilog():
        raise RuntimeError(f"{path} is {'missing' if not path.exists() else 'not the netlist the code writes'}: "
                           "run `make acs` (it writes the netlist and checks it in Icarus), then the flow")
    return path


def library_files(cells: dict | None = None, folder: Path = WORK / "lib") -> tuple[Path, Path]:
    """Our cells as one GDS library (every cell drawn by the build) and the CDL the routed netlist is written
    against (the kit's stdcell CDL plus ours, written from the specs, each in a subcircuit of the views' port
    order), in `folder` (the run's own)."""
    specs = all_specs()
    cells = cells or {r.name: r for r in build.build_all(specs, jobs=cores(), check=False)}
    folder = Path(folder)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    lib = kdb.Layout()
    lib.dbu = 0.001
    for s in specs:
        one = kdb.Layout()
        one.read(str(cells[s.name].gds))
        one.write(str(folder / "cells" / f"{s.name}.gds"))
        target = lib.create_cell(s.name)
        target.copy_tree(one.cell(s.name))
    gds = folder / "retune_domino.gds"
    lib.write(str(gds))
    ours = "".join(netlist.cdl(s) for s in specs)
    (folder / "retune_domino.cdl").write_text(ours)
    kit_cdl = (kit.stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl").read_text()
    cdl = folder / "kit_and_retune_domino.cdl"
    # our cells wrapped in the views' port order: the routed netlist's instances are written against the wrappers'
    # headers, and a library header in another order wires the devices to other pins (netlist.lvs_schematic)
    cdl.write_text(kit_cdl + "\n" + netlist.lvs_schematic(ours, {s.name: netlist.ports(s) for s in specs}))
    return gds, cdl


@dataclass
class FlowResult:
    seconds: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)
    area_um2: float = 0.0
    drc_errors: int | None = None
    drc_by_rule: dict = field(default_factory=dict)
    lvs_match: bool | None = None
    lvs_problems: list = field(default_factory=list)
    period_ns: dict = field(default_factory=dict)       # corner -> the shortest clock period that meets setup
    power_mw: dict = field(default_factory=dict)
    gate_sim: tuple | None = None                       # (cases, errors)


def results_dir(work: Path = WORK, design: str = DESIGN) -> Path:
    return Path(work) / "flow" / "results" / "ihp-sg13g2" / design / "base"


def run_orfs(config: Path, work: Path = WORK, jobs: int | None = None, lib: Path = LIB,
             design: str = DESIGN, cells: Path = WORK / "lib") -> Path:
    """cells: the folder library_files wrote (our merged GDS and the CDL), given to config.mk as RETUNE_CELLS."""
    env = {**os.environ, "RETUNE_ROOT": str(ROOT), "RETUNE_LIB": str(lib), "RETUNE_CELLS": str(cells),
           "PDK": "ihp-sg13g2"}
    work = Path(work) / "flow"
    work.mkdir(parents=True, exist_ok=True)
    cmd = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
           f"NUM_CORES={jobs or cores()}", f"FLOW_HOME={flow_home()}"]
    targets = ["finish"] + ([str(results_dir(work.parent, design) / "6_final.cdl")] if design == DESIGN else [])
    for target in targets:
        proc = preflight.run(cmd + [target], guard=ORFS_GUARD_S, cwd=work, env=env)
        (work / f"make_{Path(target).name}.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode:
            raise RuntimeError(f"ORFS {target} failed (exit {proc.returncode}); see {work}/make_{Path(target).name}.log:"
                               f"\n{(proc.stdout + proc.stderr)[-3000:]}")
    return results_dir(work.parent, design)


def _sta_script(results: Path, corner: str, design: str, lib: Path, ours: bool, period: float | None,
                vcd: Path | None = None) -> str:
    libs = [liberty.kit_lib(corner)] + ([libgen.lib_path(corner, lib)] if ours else [])
    sdc = (results / "6_final.sdc").read_text()
    if period is not None:       # the same constraints at another period (delays scale as the SDC wrote them)
        old = _sdc_period(results / "6_final.sdc")
        sdc = re.sub(r"-period\s+[\d.]+", f"-period {period:.4f}", sdc)
        sdc = re.sub(r"(set_(?:input|output)_delay )([\d.]+)",
                     lambda m: f"{m.group(1)}{float(m.group(2)) * period / old:.4f}", sdc)
    lines = [*(f"read_liberty {p}" for p in libs), f"read_verilog {results / '6_final.v'}", f"link_design {design}",
             sdc, f"read_spef {results / '6_final.spef'}", 'puts "WNS [sta::worst_slack -max]"']
    if vcd is not None:
        lines += [f"read_vcd -scope tb_acs4/dut {vcd}", "report_power -digits 6"]
    return "\n".join(lines + ["exit", ""])


def _run_sta(text: str, log_path: Path) -> str:
    script = log_path.with_suffix(".tcl")
    script.write_text(text)
    proc = preflight.run(["sta", "-no_init", "-exit", str(script)], guard=STA_GUARD_S)
    out = proc.stdout + proc.stderr
    log_path.write_text(out)
    return out


def min_period(results: Path, corner: str, work: Path, lib: Path = LIB, design: str = DESIGN,
               ours: bool = True) -> float:
    """The shortest clock period (ns, 5 ps resolution) at which every setup check passes, with the routed
    parasitics: the SDC's constraints re-scaled to each trial period, bisected."""
    lo, hi = 0.2, 40.0
    while hi - lo > 0.005:
        mid = round((lo + hi) / 2, 4)
        out = _run_sta(_sta_script(results, corner, design, lib, ours, mid), Path(work) / f"sta_{design}_{corner}.log")
        m = re.search(r"^WNS\s+(\S+)", out, re.M)
        if not m:
            raise RuntimeError(f"STA at {corner} gave no slack; see {work}/sta_{design}_{corner}.log")
        lo, hi = (lo, mid) if float(m.group(1)) >= 0 else (mid, hi)
    return round(hi, 3)


def power_mw(results: Path, corner: str, work: Path, vcd: Path, lib: Path = LIB,
             design: str = DESIGN, ours: bool = True) -> float:
    """Total power (mW) with the activity of the exhaustive gate-level simulation (its VCD) at its clock."""
    out = _run_sta(_sta_script(results, corner, design, lib, ours, None, vcd),
                   Path(work) / f"power_{design}_{corner}.log")
    m = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", out, re.M)
    if not m:
        raise RuntimeError(f"no power report; see {work}/power_{design}_{corner}.log")
    return float(m.group(1)) * 1e3


STATIC = "acs4_static"
SIM_PERIOD_NS = 10.0          # the exhaustive gate-level run's clock: the power figures are at this clock


def cell_area_um2(netlist_text: str, lef_texts: list[str]) -> float:
    """Sum of the placed instances' LEF sizes, fill and decap cells left out."""
    sizes = {}
    for text in lef_texts:
        for name, body in lef.macros(text):
            sz = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
            if sz:
                sizes[name] = float(sz.group(1)) * float(sz.group(2))
    counts = acs.instance_counts(netlist_text)
    return round(sum(sizes[c] * n for c, n in counts.items() if not re.search(r"fill|decap", c)), 2)


def run_design(design: str, config: Path, work: Path, jobs: int, check_layout: bool, cdl: Path | None,
               lib: Path = LIB, cells: Path = WORK / "lib") -> FlowResult:
    res = FlowResult()
    t = time.monotonic()
    results = run_orfs(config, work, jobs, lib, design, cells)
    res.seconds["flow"] = round(time.monotonic() - t, 1)
    log(f"{design}: flow done in {res.seconds['flow']} s")
    ours = design == DESIGN
    if check_layout:
        final_gds = results / "6_final.gds"
        t = time.monotonic()
        drc = verify.run_drc(final_gds, design, work / "drc", mode="deep", mp=jobs)
        res.drc_errors, res.drc_by_rule = drc.errors, dict(drc.by_rule)
        res.seconds["drc"] = round(time.monotonic() - t, 1)
        log(f"{design}: DRC {drc.errors} errors {drc.by_rule or ''}")
        t = time.monotonic()
        concat = work / f"{design}_lvs.cdl"          # outside the LVS run folder, which run_lvs.py clears
        concat.write_text((results / "6_final.cdl").read_text() + "\n" + cdl.read_text())
        lvs = verify.run_lvs(final_gds, concat, design, work / "lvs")
        res.lvs_match, res.lvs_problems = lvs.match, lvs.problems[:10]
        res.seconds["lvs"] = round(time.monotonic() - t, 1)
        log(f"{design}: LVS {'match' if lvs.match else 'MISMATCH ' + '; '.join(lvs.problems[:3])}")
    t = time.monotonic()
    vcd = work / "gate_sim" / f"{design}.vcd"
    vcd.parent.mkdir(parents=True, exist_ok=True)
    n, errors, _ = acs.run_icarus(results / "6_final.v", Path(lib) / verilog.VERILOG.name if ours else None,
                                  kit.stdcell_verilog(),
                                  acs.CASES, work / "gate_sim", SIM_PERIOD_NS, design, vcd)
    res.gate_sim = (n, errors)
    res.seconds["gate-level simulation"] = round(time.monotonic() - t, 1)
    log(f"{design}: routed netlist in Icarus: {n} cases, {errors} mismatches")
    t = time.monotonic()
    for corner in LIBRARY_CORNERS:
        res.period_ns[corner] = min_period(results, corner, work, lib, design, ours)
        res.power_mw[corner] = round(power_mw(results, corner, work, vcd, lib, design, ours), 4)
    res.seconds["sta"] = round(time.monotonic() - t, 1)
    text = (results / "6_final.v").read_text()
    res.instances = acs.instance_counts(text)
    lefs = [kit.stdcell_lef().read_text()] + ([(Path(lib) / "retune_domino.lef").read_text()] if ours else [])
    res.area_um2 = cell_area_um2(text, lefs)
    log(f"{design}: period {res.period_ns} ns, power {res.power_mw} mW at {SIM_PERIOD_NS} ns, "
        f"cell area {res.area_um2} um2")
    log(f"{design}: wall times (s): " + ", ".join(f"{k} {v}" for k, v in res.seconds.items()))
    return res


def run(work: Path = WORK, jobs: int | None = None, lib: Path = LIB,
        cells: dict | None = None) -> dict[str, FlowResult]:
    """The domino slice (flow, DRC, LVS, STA, gate-level simulation) and the static baseline (flow, STA,
    gate-level simulation), side by side. cells: the cells already drawn (name -> build.CellBuild)."""
    from concurrent.futures import ThreadPoolExecutor
    work = Path(work)
    jobs = jobs or cores()
    check_netlist()
    gds, cdl = library_files(cells, work / "lib")
    # the router sees the LEF, the merged layout gets the GDS: they must be the same cells
    text = (Path(lib) / lef.LEF.name).read_text()
    stale = [p for s in all_specs() for p in lef.check_against_gds(text, s.name, work / "lib" / "cells" / f"{s.name}.gds")]
    if stale:
        raise RuntimeError(f"{Path(lib) / lef.LEF.name} does not match the cells drawn now (run `make views`): "
                           f"{stale[:4]}")
    with ThreadPoolExecutor(2) as pool:
        dom = pool.submit(run_design, DESIGN, ROOT / "flow" / "acs4" / "config.mk", work / "domino", jobs, True,
                          cdl, lib, work / "lib")
        sta_ = pool.submit(run_design, STATIC, ROOT / "flow" / "acs4_static" / "config.mk", work / "static",
                           max(1, jobs // 2), False, None, lib)
        return {DESIGN: dom.result(), STATIC: sta_.result()}


REPORT = REPORTS / "acs4.md"


def write_report(results: dict[str, FlowResult], path: Path = REPORT) -> Path:
    d, s = results[DESIGN], results[STATIC]
    lines = ["# acs4: the add-compare-select slice, domino and static", "",
             "Written by `make acs-flow` (`python -m domino.cli acs-flow`). Both designs: the same ACS step, the "
             "same ports and registers, through the same ORFS flow (platform ihp-sg13g2). Clock period: the shortest "
             "at which every setup check passes in OpenSTA with the routed parasitics (SPEF), bisected to 5 ps. Power: "
             f"OpenSTA with the activity of the exhaustive gate-level simulation (VCD) at a {SIM_PERIOD_NS} ns clock. "
             "Area: the placed cells (fill and decap left out).", "",
             "| design | cells | cell area um2 | period typ / slow ns | power typ / slow mW | gate-level cases (errors) |",
             "|---|---|---|---|---|---|"]
    for name, r in ((DESIGN, d), (STATIC, s)):
        cells = sum(n for c, n in r.instances.items() if not re.search(r"fill|decap", c))
        lines.append(f"| {name} | {cells} | {r.area_um2} | {r.period_ns['typ']} / {r.period_ns['slow']} "
                     f"| {r.power_mw['typ']} / {r.power_mw['slow']} | {r.gate_sim[0]} ({r.gate_sim[1]}) |")
    lines += ["", f"Domino block, merged GDS: kit run_drc.py --no_density (deep): {d.drc_errors} errors "
              f"{d.drc_by_rule or ''}; kit run_lvs.py (deep) against the routed netlist's CDL plus the kit's and our "
              f"CDL: {'match' if d.lvs_match else 'MISMATCH ' + '; '.join(d.lvs_problems)}.", "",
              "Instances: " + "; ".join(f"{name}: " + ", ".join(f"{c} {n}" for c, n in r.instances.items())
                                         for name, r in ((DESIGN, d), (STATIC, s))) + ".", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def _sdc_period(sdc: Path) -> float:
    m = re.search(r"-period\s+([\d.]+)", sdc.read_text())
    return float(m.group(1))

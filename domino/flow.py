"""The ACS slice through OpenROAD-flow-scripts (flow/acs4/config.mk), then checked with the kit's own decks:
the merged GDS with run_drc.py --no_density and run_lvs.py (deep) against the routed netlist's CDL plus the
kit's and our CDL; OpenSTA with our and the kit's Liberty and the routed parasitics at typ and slow; the routed
gate-level netlist in Icarus against the exhaustive cases. Everything is written under build/acs4/."""
from __future__ import annotations

import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import acs, build, kit, layout, liberty, libgen, netlist, verify, verilog
from .spec import ROOT, all_specs

WORK = layout.BUILD / "acs4"
LIB_BUILD = layout.BUILD / "lib"
DESIGN = "acs4_domino"


def log(msg: str):
    print(f"[{time.strftime('%H:%M:%S')}] {msg}", flush=True)


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def library_files(cells: dict | None = None) -> tuple[Path, Path]:
    """Our cells as one GDS library (every cell drawn by the build) and the CDL the routed netlist is written
    against (the kit's stdcell CDL plus ours, written from the specs)."""
    specs = all_specs()
    cells = cells or {r.name: r for r in build.build_all(specs, jobs=os.cpu_count() or 2, check=False)}
    LIB_BUILD.mkdir(parents=True, exist_ok=True)
    lib = kdb.Layout()
    lib.dbu = 0.001
    for s in specs:
        one = kdb.Layout()
        one.read(str(cells[s.name].gds))
        target = lib.create_cell(s.name)
        target.copy_tree(one.cell(s.name))
    gds = LIB_BUILD / "retune_domino.gds"
    lib.write(str(gds))
    ours = "".join(netlist.cdl(s) for s in specs)
    (LIB_BUILD / "retune_domino.cdl").write_text(ours)
    kit_cdl = (kit.stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl").read_text()
    cdl = LIB_BUILD / "kit_and_retune_domino.cdl"
    cdl.write_text(kit_cdl + "\n" + ours)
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


def run_orfs(config: Path, work: Path = WORK, jobs: int | None = None, lib: Path = libgen.LIB_DIR) -> Path:
    env = {**os.environ, "RETUNE_ROOT": str(ROOT), "RETUNE_LIB": str(lib), "RETUNE_BUILD": str(layout.BUILD),
           "PDK": "ihp-sg13g2"}
    work = Path(work) / "flow"
    work.mkdir(parents=True, exist_ok=True)
    cmd = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
           f"NUM_CORES={jobs or os.cpu_count() or 2}", f"FLOW_HOME={flow_home()}"]
    for target in ("finish", str(results_dir(work.parent) / "6_final.cdl")):
        proc = subprocess.run(cmd + [target], cwd=work, env=env, capture_output=True, text=True)
        (work / f"make_{Path(target).name}.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode:
            raise RuntimeError(f"ORFS {target} failed (exit {proc.returncode}); see {work}/make_{Path(target).name}.log:"
                               f"\n{(proc.stdout + proc.stderr)[-3000:]}")
    return results_dir(work.parent)


def sta(results: Path, corner: str, work: Path, lib: Path = libgen.LIB_DIR, design: str = DESIGN,
        ours: bool = True) -> tuple[float, float]:
    """(worst setup slack ns at the SDC period, total power mW) with the routed parasitics."""
    libs = [liberty.kit_lib(corner)] + ([libgen.lib_path(corner, lib)] if ours else [])
    script = Path(work) / f"sta_{corner}.tcl"
    script.write_text("\n".join([*(f"read_liberty {p}" for p in libs),
                                 f"read_verilog {results / '6_final.v'}", f"link_design {design}",
                                 f"read_sdc {results / '6_final.sdc'}", f"read_spef {results / '6_final.spef'}",
                                 "puts \"WNS [sta::worst_slack -max]\"",
                                 "report_checks -path_delay max -digits 3",
                                 "puts \"POWER [lindex [sta::design_power [sta::cmd_corner]] 3]\"",
                                 "exit", ""]))
    proc = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=600)
    out = proc.stdout + proc.stderr
    (Path(work) / f"sta_{corner}.log").write_text(out)
    wns = re.search(r"^WNS\s+(\S+)", out, re.M)
    pwr = re.search(r"^POWER\s+(\S+)", out, re.M)
    if not wns:
        raise RuntimeError(f"STA at {corner} gave no slack; see {work}/sta_{corner}.log")
    return float(wns.group(1)), float(pwr.group(1)) * 1e3 if pwr else float("nan")


def run(work: Path = WORK, jobs: int | None = None) -> FlowResult:
    work = Path(work)
    res = FlowResult()
    t0 = time.monotonic()
    gds, cdl = library_files()
    res.seconds["library files"] = round(time.monotonic() - t0, 1)
    t = time.monotonic()
    acs.write_netlist()
    results = run_orfs(ROOT / "flow" / "acs4" / "config.mk", work, jobs)
    res.seconds["flow"] = round(time.monotonic() - t, 1)
    log(f"acs4: flow done in {res.seconds['flow']} s")
    final_gds = results / "6_final.gds"
    t = time.monotonic()
    drc = verify.run_drc(final_gds, DESIGN, work / "drc", mode="deep", mp=jobs or os.cpu_count() or 2)
    res.drc_errors, res.drc_by_rule = drc.errors, dict(drc.by_rule)
    res.seconds["drc"] = round(time.monotonic() - t, 1)
    log(f"acs4: DRC {drc.errors} errors {drc.by_rule or ''}")
    t = time.monotonic()
    concat = work / f"{DESIGN}_lvs.cdl"          # outside the LVS run folder, which run_lvs.py clears
    concat.write_text((results / "6_final.cdl").read_text() + "\n" + cdl.read_text())
    lvs = verify.run_lvs(final_gds, concat, DESIGN, work / "lvs")
    res.lvs_match, res.lvs_problems = lvs.match, lvs.problems[:10]
    res.seconds["lvs"] = round(time.monotonic() - t, 1)
    log(f"acs4: LVS {'match' if lvs.match else 'MISMATCH'}")
    for corner in ("typ", "slow"):
        wns, pwr = sta(results, corner, work)
        res.period_ns[corner] = round(_sdc_period(results / "6_final.sdc") - wns, 3)
        res.power_mw[corner] = round(pwr, 4)
    n, errors, _ = acs.run_icarus(results / "6_final.v", verilog.VERILOG, kit.stdcell_verilog(), acs.CASES,
                                  work / "gate_sim")
    res.gate_sim = (n, errors)
    res.instances = acs.instance_counts((results / "6_final.v").read_text())
    return res


def _sdc_period(sdc: Path) -> float:
    m = re.search(r"-period\s+([\d.]+)", sdc.read_text())
    return float(m.group(1))

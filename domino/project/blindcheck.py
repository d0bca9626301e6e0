"""Blind checks: prove the planted-damage tests can fail. On a scratch copy of the committed sources, one
checker at a time has its detection removed (one line of its source replaced), and that checker's damage tests
are run there: each must now fail (the damage slips through). A control copy with no change runs the same
tests and must pass, so a failure is the removed detection and nothing else.

The scratch copies keep only the cells the damage tests use (KEEP), so the `built` and `benched` fixtures
stay small; everything else is the committed tree. Writes reports/blind_checks.md."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD, REPORTS, ROOT, cores

WORK = BUILD / "blind"
# Hang guard (s) of one copy's tests, far above any copy's run (minutes): a copy that hangs has no outcome, which
# the verdicts count as a test that did not run, never as a pass.
TESTS_GUARD_S = 3600
REPORT = REPORTS / "blind_checks.md"
KEEP = ("dom_and2_1", "dom_or4_1", "dom_maj3_1", "dom_ao21_1", "dom_ao22_1", "dom_clkbuf_1")  # the damage tests' cells


@dataclass
class Blinding:
    check: str                  # the detection removed
    path: str                   # source file, relative to the repository
    old: str                    # its line(s) that detect
    new: str                    # the same place, detecting nothing
    tests: list[str]            # the damage tests that must now fail
    controls: list[str] = field(default_factory=list)   # tests of the same checker that must still pass


BLINDINGS = [
    Blinding("DRC: the rdb's error count", "domino/check/verify.py",
             "        return self.errors == 0", "        return True",
             ["tests/check/test_checkers.py::test_spacing_cut_fails_drc"]),
    Blinding("LVS: the verdict", "domino/check/verify.py",
             "    return not problems, problems, dbs[0]", "    return True, [], dbs[0]",
             ["tests/check/test_checkers.py::test_footer_removed_fails_lvs",
              "tests/check/test_checkers.py::test_only_contact_removed_fails_lvs",
              "tests/check/test_checkers.py::test_inner_node_cut_fails_lvs",
              "tests/check/test_checkers.py::test_lvs_on_the_wrong_netlist_fails",
              "tests/check/test_checkers.py::test_swapped_input_labels_fail_lvs",
              "tests/check/test_lvs.py::test_one_device_w_or_l_just_past_the_tolerance_fails_lvs"],
             ["tests/check/test_checkers.py::test_kit_cell_control_passes"]),
    # the verdict's three terms, one at a time: each term's own test fails when that term is not read
    Blinding("LVS: the lvsdb's pair statuses", "domino/check/verify.py",
             "    for cp in xref.each_circuit_pair():\n        name =", "    for cp in []:\n        name =",
             ["tests/check/test_lvs.py::test_a_pair_status_alone_fails_the_verdict"],
             ["tests/check/test_lvs.py::test_the_original_run_reads_as_a_match"]),
    Blinding("LVS: the lvsdb's log", "domino/check/verify.py",
             '    problems += [f"lvsdb log {level}: {msg}" for level, msg in dict.fromkeys(entries) if level != "info"]',
             "    problems += []",
             ["tests/check/test_lvs.py::test_an_lvsdb_log_entry_alone_fails_the_verdict"],
             ["tests/check/test_lvs.py::test_the_original_run_reads_as_a_match"]),
    Blinding("LVS: the kit's summary", "domino/check/verify.py",
             "    problems += summary_verdict(logs[0])", "    problems += []",
             ["tests/check/test_lvs.py::test_the_kit_summary_alone_fails_the_verdict"],
             ["tests/check/test_lvs.py::test_the_original_run_reads_as_a_match"]),
    Blinding("LVS: the schematic in the views' port order", "domino/cell/netlist.py",
             '    return "\\n".join(wrappers) + "\\n" + body', "    return library",
             ["tests/check/test_lvs.py::test_two_ports_swapped_in_the_subcircuit_line_fail_lvs"],
             ["tests/check/test_lvs.py::test_the_header_read_alone_cannot_see_the_swap"]),
    Blinding("the extraction against the Verilog model", "domino/sim/truth.py",
             "            if not ok:\n                out.append(f\"{d.cell}/{d.view} at",
             "            if False:\n                out.append(f\"{d.cell}/{d.view} at",
             ["tests/sim/test_truth.py::test_swapped_inputs_of_an_asymmetric_cell_are_caught",
              "tests/sim/test_truth.py::test_a_wrong_verilog_model_is_caught_by_the_extraction"]),
    Blinding("LEF pins against the GDS pins", "domino/views/lef.py",
             "            if not (box - reg).is_empty():", "            if False:",
             ["tests/views/test_lef.py::test_a_pin_moved_off_its_shape_is_caught"]),
    Blinding("Liberty arc re-simulation", "domino/views/libgen.py",
             "round(lib_ps / got - 1, 4)", "0.0",
             ["tests/views/test_views.py::test_a_halved_liberty_delay_is_caught"]),
    Blinding("dynamic-node droop limit", "domino/sim/figures.py",
             "        return not self.droop_problems", "        return True",
             ["tests/sim/test_bench.py::test_keeper_shorted_off_fails_the_droop_check"]),
    Blinding("Verilog models against the truth tables", "domino/sim/truth.py",
             "for k, w in spec_samples(s, v).items() if got[(s.name, b)][k] != w]",
             "for k, w in spec_samples(s, v).items() if False]",
             ["tests/sim/test_truth.py::test_a_wrong_verilog_model_is_caught"]),
    Blinding("ACS netlist against the model's cases", "domino/blocks/acs.py",
             "    return int(m.group(1)), int(m.group(2)), [l for l",
             "    return int(m.group(1)), 0, [l for l",
             ["tests/blocks/test_acs.py::test_a_damaged_netlist_is_caught_and_named"]),
    Blinding("XOR against the kit's cells", "domino/check/kitxor.py",
             "        if all((a ^ b).is_empty() for a, b in zip(mine, theirs)):", "        if False:",
             ["tests/check/test_kitxor.py::test_a_renamed_kit_cell_is_caught"]),
    Blinding("imports running up a layer", "domino/project/layering.py",
             "            if lm is not None and lt is not None and lt > lm:", "            if False:",
             ["tests/project/test_layering.py::test_a_planted_upward_import_is_caught"],
             ["tests/project/test_layering.py::test_a_planted_circle_inside_a_stage_is_caught"]),
    Blinding("a quick test using a long fixture", "domino/project/quick.py",
             "    if bad:", "    if False:",
             ["tests/project/test_quick.py::test_a_quick_test_using_a_long_fixture_is_an_error"]),
]


@dataclass
class Outcome:
    name: str                   # "control" or the check
    results: dict[str, str]     # test id (parametrised ids included) -> passed / failed / error / skipped
    seconds: float
    rc: int
    messages: dict[str, str] = field(default_factory=dict)  # test id -> the first line of its failure


def copy_tracked(main: Path, untracked: bool = False) -> Path:
    """The tracked files (git ls-files, as they are in the work tree: run it on a clean tree) copied to main;
    untracked=True adds the new files git does not ignore (a change not yet committed)."""
    files = subprocess.run(["git", "ls-files", "-z"] + (["--cached", "--others", "--exclude-standard"] if untracked
                                                         else []),
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.split("\0")
    for f in filter(None, files):
        src = ROOT / f
        if not src.is_file():
            continue
        (main / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, main / f)
    return main


def scratch_copy(dest: Path, keep: tuple | None = KEEP) -> Path:
    """The tracked files copied to dest/main, ../shared beside it, only `keep`'s cells (every cell: None)."""
    shutil.rmtree(dest, ignore_errors=True)
    main = copy_tracked(dest / "main")
    for y in (main / "cells").glob("dom_*"):
        if keep is not None and not y.name.startswith(tuple(k + "." for k in keep)):
            y.unlink()
    (dest / "shared").symlink_to((ROOT.parent / "shared").resolve())
    return main


def blind(main: Path, b: Blinding) -> None:
    """Replace the detecting line; refuse if it is not there exactly once (the source moved on)."""
    p = main / b.path
    text = p.read_text()
    if text.count(b.old) != 1:
        raise RuntimeError(f"{b.check}: the detecting text occurs {text.count(b.old)} times in {b.path}, not once")
    p.write_text(text.replace(b.old, b.new))


def junit_results(xml: Path) -> tuple[dict[str, str], dict[str, str]]:
    """(test id -> outcome, test id -> first line of its failure or error message)."""
    out, why = {}, {}
    for case in ET.parse(xml).getroot().iter("testcase"):
        mod = case.get("classname", "").replace(".", "/")
        tid = f"{mod}.py::{case.get('name')}"
        kinds = {c.tag: c for c in case}
        out[tid] = ("failed" if "failure" in kinds else "error" if "error" in kinds
                    else "skipped" if "skipped" in kinds else "passed")
        bad = kinds.get("failure", kinds.get("error"))
        if bad is not None:
            why[tid] = (bad.get("message") or "").split("\n")[0][:90]
    return out, why


def run_tests(main: Path, tests: list[str], jobs: int) -> tuple[tuple[dict, dict], int, float]:
    env = dict(os.environ, PYTHONPATH=str(main))
    env["DOMINO_JOBS"] = str(jobs)
    xml = main / "build" / "junit.xml"
    xml.parent.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    try:
        proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"--junitxml={xml}",
                               *tests], cwd=main, env=env, capture_output=True, text=True, timeout=TESTS_GUARD_S)
    except subprocess.TimeoutExpired as e:      # a hang: its tests did not run to an outcome, never a pass
        (main / "build" / "pytest.log").write_text(f"hang guard: no outcome after {TESTS_GUARD_S} s\n{e.stdout or ''}")
        return ({}, {}), -1, time.monotonic() - t0
    (main / "build" / "pytest.log").write_text(proc.stdout + proc.stderr)
    return (junit_results(xml) if xml.exists() else ({}, {})), proc.returncode, time.monotonic() - t0


def _one(name: str, b: Blinding | None, tests: list[str], jobs: int, work: Path = WORK,
         keep: tuple | None = KEEP) -> Outcome:
    main = scratch_copy(work / re.sub(r"[^A-Za-z0-9_.-]+", "_", name), keep)
    if b is not None:
        blind(main, b)
    (results, why), rc, seconds = run_tests(main, tests, jobs)
    print(f"{work.name}: {name}: rc {rc}, {seconds:.0f} s, "
          f"{sum(v == 'failed' for v in results.values())} of {len(results)} failed", flush=True)
    return Outcome(name, results, seconds, rc, why)


def base(tid: str) -> str:
    return tid.split("[")[0]


def verdicts(control: Outcome, blinded: list[tuple[Blinding, Outcome]]) -> list[str]:
    """Problems with the exercise: a control test that fails, a damage that is still caught with its detection
    removed, a test that did not run."""
    problems = [f"control: {t} {v}" for t, v in control.results.items() if v != "passed"]
    for b, o in blinded:
        for t in b.tests + b.controls:
            ran = {k: v for k, v in o.results.items() if base(k) == t}
            if not ran:
                problems.append(f"{b.check}: {t} did not run")
            want = "passed" if t in b.controls else "failed"
            problems += [f"{b.check}: {k} {v}, expected {want}" for k, v in ran.items() if v != want]
    return problems


def write_report(control: Outcome, blinded: list[tuple[Blinding, Outcome]], problems: list[str], path=REPORT):
    """The committed report holds no wall times (they differ from run to run); each copy's time is printed
    as it finishes (`_one`)."""
    lines = ["# Blind checks: each damage test fails once its checker's detection is removed", "",
             "Written by `make blind` (domino/project/blindcheck.py). Each row: a scratch copy of the committed tree "
             f"(cells kept: {', '.join(KEEP)}), one detecting line replaced, that checker's damage tests run "
             "there. `slipped` = the damage test failed, i.e. the planted damage went through undetected. "
             "The control row is the same copy with no change.", "",
             "| detection removed | where | damage test (parametrised ids) | result | its failure |",
             "|---|---|---|---|---|"]
    lines.append(f"| none (control) | - | {len(control.results)} tests | "
                 f"{'all passed' if all(v == 'passed' for v in control.results.values()) else 'FAILURES'} | |")
    for b, o in blinded:
        for t, v in sorted(o.results.items()):
            word = ("control passed" if base(t) in b.controls and v == "passed" else
                    "slipped" if v == "failed" else f"CAUGHT ({v})" if v == "passed" else v)
            msg = o.messages.get(t, "").replace("|", "\\|").replace("`", "'")
            lines.append(f"| {b.check} | `{b.path}`: `{b.new.strip().splitlines()[0]}` | `{t}` | {word} | "
                         f"{'`' + msg + '`' if msg else ''} |")
    lines += ["", f"Verdict: {'every damage slipped with its detection removed' if not problems else 'PROBLEMS'}"]
    lines += [f"- {p}" for p in problems]
    Path(path).write_text("\n".join(lines) + "\n")


def run_all(parallel: int = 3, jobs: int | None = None) -> list[str]:
    jobs = jobs or max(2, cores() // parallel)
    every = sorted({t for b in BLINDINGS for t in b.tests + b.controls})
    with ThreadPoolExecutor(parallel) as pool:
        control = pool.submit(_one, "control", None, every, jobs)
        futs = [(b, pool.submit(_one, b.check, b, b.tests + b.controls, jobs)) for b in BLINDINGS]
        control = control.result()
        blinded = [(b, f.result()) for b, f in futs]
    problems = verdicts(control, blinded)
    write_report(control, blinded, problems)
    return problems

"""DRC and LVS through the kit's own decks; verdicts read from their result databases, never assumed."""
from __future__ import annotations

import re
import shutil
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb

from .. import kit, preflight

# Hang guard (s) of one kit deck run, far above the measured time: DRC about 12 s a cell, 40 s the abutment array
# (deep), 50 s the routed ACS block on 8 cores; LVS 3-5 s a cell, 10 s the block.
DECK_GUARD_S = 3600


@dataclass
class DrcResult:
    cell: str
    errors: int
    by_rule: dict[str, int]
    seconds: float
    report: Path

    @property
    def clean(self) -> bool:
        return self.errors == 0


@dataclass
class LvsResult:
    cell: str
    match: bool
    problems: list[str] = field(default_factory=list)
    seconds: float = 0.0
    report: Path | None = None


class CheckError(RuntimeError):
    pass


def _run_deck(script: Path, args: list[str], run_dir: Path):
    """Run one of the kit's deck scripts in a fresh run_dir; its output goes to run_dir/<script>.log."""
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    t0 = time.monotonic()
    proc = preflight.run([kit.kit_python(), str(script), *args, f"--run_dir={run_dir}"], guard=DECK_GUARD_S,
                         env=kit.kit_env())
    seconds = time.monotonic() - t0
    (run_dir / f"{script.stem}.log").write_text(proc.stdout + proc.stderr)
    return proc, seconds


def count_rdb(path: Path) -> Counter:
    """Items per category in a KLayout report database."""
    db = krdb.ReportDatabase("drc")
    db.load(str(path))
    counts: Counter = Counter()
    for item in db.each_item():
        counts[db.category_by_id(item.category_id()).name()] += 1
    return counts


def run_drc(gds: Path, topcell: str, run_dir: Path, mode: str = "flat", mp: int = 1) -> DrcResult:
    """Kit run_drc.py with --no_density and its extra (maximal) rules left on."""
    run_dir = Path(run_dir)
    proc, seconds = _run_deck(kit.drc_script(), [f"--path={gds}", f"--topcell={topcell}", "--no_density",
                                                 f"--run_mode={mode}", f"--mp={mp}"], run_dir)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not reports:
        raise CheckError(f"{topcell}: run_drc.py wrote no *_full.lyrdb (exit {proc.returncode}); see {run_dir}/run_drc.log")
    counts = count_rdb(reports[0])
    # A clean report with a failing exit, or errors with a passing exit, means we misread something.
    if (sum(counts.values()) == 0) != (proc.returncode == 0):
        raise CheckError(f"{topcell}: run_drc.py exit {proc.returncode} disagrees with {sum(counts.values())} items in {reports[0]}")
    return DrcResult(topcell, sum(counts.values()), dict(counts), seconds, reports[0])


# A log entry of the LVS database (KLayout's lvsdb format: `log(entry(<level> description(...)))`, short keys
# `L(M(<E|W|I> B(...)))`): the cross-reference's own messages (port mismatches, missing ports) and the extraction's.
LOG_ENTRY = re.compile(r"\b(?:M|entry)\(\s*(E|W|I|error|warning|info)\b\s*"
                       r"(?:(?:B|description)\(\s*(?:'((?:[^'\\]|\\.)*)'|\"((?:[^\"\\]|\\.)*)\"|([^)\s]*)))?")
LEVEL = {"E": "error", "W": "warning", "I": "info", "error": "error", "warning": "warning", "info": "info"}


def lvsdb_log(text: str) -> list[tuple[str, str]]:
    """(level, message) of every log entry written in an lvsdb's text."""
    return [(LEVEL[m.group(1)], re.sub(r"\\(.)", r"\1", m.group(2) or m.group(3) or m.group(4) or ""))
            for m in LOG_ENTRY.finditer(text)]


def lvsdb_verdict(path: Path) -> tuple[bool, list[str]]:
    """Read an lvsdb: every circuit, net, device and pin pair must be a clean Match, and its log (the compare's
    port checks, the extraction's messages) must hold no error or warning."""
    path = Path(path)
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as e:
        raise CheckError(f"{path}: not a readable LVS database ({str(e).splitlines()[0]})") from None
    xref = lvs.xref()
    if xref is None:
        return False, ["no cross-reference in the LVS database"]
    problems = []
    ok_status = kdb.NetlistCrossReference.Match
    for cp in xref.each_circuit_pair():
        name = (cp.first().name if cp.first() else "-") + "/" + (cp.second().name if cp.second() else "-")
        if cp.status() != ok_status:
            problems.append(f"circuit {name}: {cp.status()}")
        for dp in xref.each_device_pair(cp):
            if dp.status() != ok_status:
                d = dp.first() or dp.second()
                problems.append(f"device {name}:{d.expanded_name() if d else '?'}: {dp.status()}")
        for np_ in xref.each_net_pair(cp):
            if np_.status() != ok_status:
                n = np_.first() or np_.second()
                problems.append(f"net {name}:{n.expanded_name() if n else '?'}: {np_.status()}")
        for pp in xref.each_pin_pair(cp):
            if pp.status() != ok_status:
                pn = pp.first() or pp.second()
                problems.append(f"pin {name}:{pn.expanded_name() if pn else '?'}: {pp.status()}")
    if not list(xref.each_circuit_pair()):
        problems.append("no circuits compared")
    entries = lvsdb_log(path.read_text(errors="replace"))
    entries += [(LEVEL.get(str(e.severity).split(".")[-1].lower(), "error"), e.message) for e in lvs.each_log_entry()]
    problems += [f"lvsdb log {level}: {msg}" for level, msg in dict.fromkeys(entries) if level != "info"]
    return not problems, problems


# The kit's run_lvs.py ends its own log with a summary table; the rows the verdict reads.
SUMMARY_ROW = re.compile(r"^.*\|\s*(Status|Mode|Warnings|Errors)\s*\|\s*(.*?)\s*\|\s*$", re.M)
KEY_MESSAGE = re.compile(r"\|\s*(?:ERROR|WARNING)\s*\|\s+- (.*)$", re.M)


def summary_verdict(log: Path) -> list[str]:
    """The problems the kit's own summary states: its status FAIL, any error or warning it counts (with the
    messages it lists). A summary that is missing, incomplete or undecided (neither PASS nor FAIL) is an error,
    never a pass."""
    text = Path(log).read_text(errors="replace")
    rows = dict(SUMMARY_ROW.findall(text))
    missing = [k for k in ("Status", "Mode", "Warnings", "Errors") if k not in rows]
    if missing:
        raise CheckError(f"{log}: the kit's LVS summary has no {', '.join(missing)} row")
    if rows["Mode"] != "COMPARE":
        raise CheckError(f"{log}: the kit's LVS ran in mode {rows['Mode']!r}, not COMPARE")
    if rows["Status"] not in ("PASS", "FAIL"):
        raise CheckError(f"{log}: the kit's LVS summary is undecided (Status {rows['Status']!r})")
    try:
        counts = {k: int(rows[k]) for k in ("Errors", "Warnings")}
    except ValueError:
        raise CheckError(f"{log}: unreadable error or warning count in the kit's LVS summary: "
                         f"{rows['Errors']!r}, {rows['Warnings']!r}") from None
    problems = [f"kit summary: Status {rows['Status']}"] if rows["Status"] != "PASS" else []
    problems += [f"kit summary: {n} {k.lower()}" for k, n in counts.items() if n]
    problems += [f"kit summary: {m}" for m in dict.fromkeys(KEY_MESSAGE.findall(text))]
    return problems


def read_lvs_run(run_dir: Path, topcell: str, exit_code: int | None = None) -> tuple[bool, list[str], Path]:
    """The verdict of a finished run_lvs.py folder: (match, problems, lvsdb). A folder without exactly one lvsdb
    and one summary log is an error."""
    run_dir = Path(run_dir)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    logs = sorted(run_dir.glob("lvs_run_*.log"))
    if len(dbs) != 1 or len(logs) != 1:
        raise CheckError(f"{topcell}: run_lvs.py wrote {len(dbs)} .lvsdb and {len(logs)} lvs_run_*.log, one each "
                         f"expected (exit {exit_code}); see {run_dir}/run_lvs.log")
    match, problems = lvsdb_verdict(dbs[0])
    problems += summary_verdict(logs[0])
    return not problems, problems, dbs[0]


def run_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path) -> LvsResult:
    """Kit run_lvs.py (deep mode). It exits 0 on a mismatch, so the verdict is read from what it writes: the
    lvsdb (pair statuses and log) and its own summary; a problem in either is a mismatch."""
    run_dir = Path(run_dir)
    proc, seconds = _run_deck(kit.lvs_script(), [f"--layout={gds}", f"--netlist={cdl}", f"--topcell={topcell}",
                                                 "--run_mode=deep"], run_dir)
    match, problems, db = read_lvs_run(run_dir, topcell, proc.returncode)
    return LvsResult(topcell, match, problems, seconds, db)

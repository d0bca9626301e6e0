"""The tests must not write the committed tree. A test session records a hash and the modification time of every
git-tracked file when it starts and again when it ends; any difference fails the run (exit status 1, the files
named at the end). The time catches a file rewritten with the same bytes too (the flow used to rewrite
flow/acs4/acs4_domino.v that way). tests/conftest.py wires the hooks in; a test runs them on a scratch
repository."""
from __future__ import annotations

import hashlib
import subprocess
from pathlib import Path

import pytest

# Left out where the root is not a git work tree (make blind's scratch copies of the tracked files): what a run
# writes on purpose (build/) and Python's caches.
NOT_TRACKED = {"build", "__pycache__", ".pytest_cache", ".venv", ".venv-kpex", ".git"}


def _is_git_top(root: Path) -> bool:
    try:
        top = subprocess.run(["git", "rev-parse", "--show-toplevel"], cwd=root, capture_output=True, text=True)
    except OSError:
        return False
    return top.returncode == 0 and Path(top.stdout.strip()).resolve() == root


def tracked_files(root: Path) -> dict[str, str]:
    """sha256 and modification time (ns) of every git-tracked file as it is in the work tree ('missing' for one
    deleted). Where root is not the top of a git work tree, every file under it but build/ and the caches
    (NOT_TRACKED)."""
    root = Path(root).resolve()
    if _is_git_top(root):
        names = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, text=True,
                               check=True).stdout.split("\0")
    else:
        names = [p.relative_to(root).as_posix() for p in root.rglob("*")
                 if p.is_file() and not NOT_TRACKED & set(p.relative_to(root).parts)]
    out = {}
    for n in sorted(filter(None, names)):
        p = root / n
        out[n] = (f"{hashlib.sha256(p.read_bytes()).hexdigest()} {p.stat().st_mtime_ns}" if p.is_file()
                  else "missing")
    return out


def changed_files(before: dict[str, str], after: dict[str, str]) -> list[str]:
    return sorted(n for n in before.keys() | after.keys() if before.get(n) != after.get(n))


_AT_START: dict[str, dict[str, str]] = {}
CHANGED: list[str] = []


def pytest_sessionstart(session):
    _AT_START[str(session.config.rootpath)] = tracked_files(session.config.rootpath)


def pytest_sessionfinish(session, exitstatus):
    before = _AT_START.get(str(session.config.rootpath))
    if before is None:
        return
    CHANGED[:] = changed_files(before, tracked_files(session.config.rootpath))
    if CHANGED and session.exitstatus == 0:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def summary(terminalreporter) -> None:
    """The failure's message, for pytest_terminal_summary."""
    if CHANGED:
        terminalreporter.write_line(
            f"FAILED: {len(CHANGED)} tracked file(s) changed or rewritten during the tests (a test must not write the "
            f"committed tree; its output belongs in its tmp folder): {', '.join(CHANGED[:20])}", red=True, bold=True)


def pytest_terminal_summary(terminalreporter):
    summary(terminalreporter)

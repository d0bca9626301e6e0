"""The extremes' list (domino/project/extremes.py): every min( and max( of domino/ is a flip with its tests or a
named non-figure; every flip's text is in its source once and its tests exist; the committed report
(reports/extremes.md, `make extremes`) has a row for every flip, each seen, and a passing control."""
import re
import subprocess

import pytest

from domino.project import extremes
from domino.spec import ROOT

pytestmark = pytest.mark.quick

CALL = re.compile(r"\b(min|max)\(")


def _sites() -> list[tuple[str, str]]:
    out = subprocess.run(["git", "grep", "-n", "-E", r"\b(min|max)\(", "--", "domino/",
                          ":(exclude)domino/project/extremes.py"], cwd=ROOT,
                         capture_output=True, text=True, check=True).stdout
    sites = []
    for line in out.splitlines():
        path, _, text = line.split(":", 2)
        code = text.split("#")[0]
        if path.endswith(".py") and CALL.search(code) and not code.strip().startswith(('"', "'")):
            sites.append((path, text.strip()))
    return sites


@pytest.mark.parametrize("f", extremes.FLIPS, ids=lambda f: f.check)
def test_every_flip_is_in_its_source_once_and_its_tests_exist(f):
    source = (ROOT / f.path).read_text()
    assert source.count(f.old) == 1 and f.old != f.new
    for t in f.tests:
        file, name = t.split("::")
        assert re.search(rf"^def {re.escape(name)}\(", (ROOT / file).read_text(), re.M), t


def test_the_committed_report_saw_every_flip():
    text = extremes.REPORT.read_text()
    assert "| none (control) |" in text and "all passed" in text.split("| none (control) |")[1].split("\n")[0]
    for f in extremes.FLIPS:
        for t in f.tests:
            rows = [l for l in text.splitlines() if l.startswith(f"| {f.check} |") and f"`{t}`" in l]
            assert len(rows) == 1 and "| seen |" in rows[0], (f.check, t)
    assert text.rstrip().endswith("Verdict: every flip was seen")


def test_the_verdict_flags_a_flip_not_seen_and_a_failing_control():
    from domino.project.blindcheck import Outcome
    f = extremes.flip("x", "m.py", "a", "b", "tests/t.py::test_x")
    control = Outcome("control", {"tests/t.py::test_x[1]": "passed", "tests/t.py::test_x[2]": "passed"}, 1, 0)
    seen = Outcome("x", {"tests/t.py::test_x[1]": "failed", "tests/t.py::test_x[2]": "passed"}, 1, 1)
    assert extremes.verdicts(control, [(f, seen)]) == []
    unseen = Outcome("x", {"tests/t.py::test_x[1]": "passed", "tests/t.py::test_x[2]": "passed"}, 1, 0)
    assert "did not fail" in extremes.verdicts(control, [(f, unseen)])[0]
    assert "did not run" in extremes.verdicts(control, [(f, Outcome("x", {}, 1, 4))])[0]
    broken = Outcome("control", {"tests/t.py::test_x[1]": "error"}, 1, 1)
    assert extremes.verdicts(broken, [(f, seen)])[0].startswith("control:")


def test_every_min_and_max_of_the_package_is_a_flip_or_a_named_non_figure():
    """`git grep` of min( and max( in domino/ (extremes.py's own flip texts aside): every call is the text of a
    flip (FLIPS) or of a named non-figure (NOT_FIGURES, a worker count or a progress line), and every entry of
    both lists still stands on a line of its file."""
    sites = _sites()
    assert len(sites) > 40
    flips = [(f.path, f.old.strip()) for f in extremes.FLIPS]
    named = [(p, text) for p, text, _ in extremes.NOT_FIGURES]
    loose = [f"{path}: {text}" for path, text in sites
             if not any(p == path and (old in text or text in old) for p, old in flips + named)]
    assert not loose, "min( or max( with no flip and not named a non-figure:\n" + "\n".join(loose)
    gone = [f"{p}: {t}" for p, t in named if not any(path == p and t in text for path, text in sites)]
    assert not gone, gone

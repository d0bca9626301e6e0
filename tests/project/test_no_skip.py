"""Nothing is skipped: no skip, skipif, xfail or import-or-skip in the tests' sources, and a test that skips at
run time is reported as a failure (domino/project/noskip.py, taken in by tests/conftest.py)."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from domino.spec import ROOT

pytestmark = pytest.mark.quick

# built from parts, so that this file does not hold the markers it looks for
MARKERS = re.compile(r"\b(pytest\s*\.\s*(mark\s*\.\s*(skip|skipif|xfail)\b|skip\s*\(|xfail\s*\(|import" r"orskip\b)"
                     r"|unittest\s*\.\s*skip\w*|@\s*skip\w*\b)")


def skip_markers(paths) -> list[str]:
    """Every line of the given Python files that skips a test or marks it xfail, as 'file:line: text'."""
    hits = []
    for p in paths:
        for n, line in enumerate(Path(p).read_text().splitlines(), 1):
            if MARKERS.search(line.split("#")[0]):
                hits.append(f"{p}:{n}: {line.strip()}")
    return hits


def test_no_test_source_skips():
    sources = sorted((ROOT / "tests").rglob("*.py"))
    assert len(sources) > 10
    assert skip_markers(sources) == []


def test_the_scan_finds_every_kind_of_skip(tmp_path):
    kinds = [k.replace("P.", "pytest.").replace("U.", "unittest.") for k in (   # the markers are built here
        "@P.mark.skip(reason='x')", "@P.mark.skipif(True, reason='x')", "@P.mark.xfail", "    P.skip('x')",
        "    P.import" "orskip('numpy')", "    P.xfail('x')", "@U.skip('x')", "@U.skipIf(True, 'x')")]
    for k in kinds:
        f = tmp_path / "test_x.py"
        f.write_text(f"import pytest\n{k}\ndef test_a():\n    pass\n")
        assert len(skip_markers([f])) == 1, k
    f.write_text("def test_skipping_is_named_here():\n    assert 'skip' in 'skipped'\n")
    assert skip_markers([f]) == []


def test_a_skip_at_run_time_is_a_failure(tmp_path):
    """The same hook the suite uses, in a scratch test session: every way to skip becomes a failure."""
    (tmp_path / "conftest.py").write_text("from domino.project.noskip import pytest_runtest_makereport  # noqa\n")
    ways = {"a": "    pytest.sk" "ip('not today')", "b": "    pytest.importor" "skip('no_such_module_anywhere')",
            "c": "    pytest.xf" "ail('known')"}
    body = "import pytest\n" + "".join(f"def test_{k}():\n{v}\n" for k, v in ways.items())
    body += "@pytest.mark." + "skipif(True, reason='few cores')\ndef test_d():\n    pass\n"
    body += "@pytest.mark." + "xfail(reason='known')\ndef test_e():\n    pass\n"
    body += "def test_fine():\n    pass\n"
    (tmp_path / "test_ways.py").write_text(body)
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                         capture_output=True, text=True, cwd=tmp_path, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    out = run.stdout + run.stderr
    assert run.returncode == 1, out
    assert re.search(r"\b4 failed, 1 passed, 1 error\b", out), out
    assert "skipped" not in out.splitlines()[-1] and "xfail" not in out.splitlines()[-1], out
    assert "nothing may be skipped" in out

"""The quick marker: `pytest -m quick` runs only the tests marked quick, and a quick test that asks for a long
session fixture is an error at collection (domino/project/quick.py), in a scratch test session."""
import subprocess
import sys

import pytest

from domino import ROOT

pytestmark = pytest.mark.quick

CONFTEST = """import pytest
from domino.project.quick import pytest_collection_modifyitems, pytest_configure  # noqa


@pytest.fixture(scope="session")
def built():
    return "stand-in for the long fixture"
"""


def _session(tmp_path, body, *args):
    (tmp_path / "conftest.py").write_text(CONFTEST)
    (tmp_path / "test_it.py").write_text("import pytest\n\n" + body)
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *args, str(tmp_path)],
                         capture_output=True, text=True, cwd=tmp_path,
                         env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    return run.returncode, run.stdout + run.stderr


def test_a_quick_test_using_a_long_fixture_is_an_error(tmp_path):
    rc, out = _session(tmp_path, "@pytest.mark.quick\ndef test_slow_in_disguise(built):\n    assert built\n")
    assert rc == pytest.ExitCode.USAGE_ERROR, out
    assert "test_slow_in_disguise uses built" in out, out


def test_quick_selects_only_the_quick_tests(tmp_path):
    body = ("@pytest.mark.quick\ndef test_fast():\n    assert 1\n\n\n"
            "def test_long(built):\n    assert built\n")
    rc, out = _session(tmp_path, body, "-m", "quick")
    assert rc == 0 and "1 passed, 1 deselected" in out, out
    rc, out = _session(tmp_path, body)
    assert rc == 0 and "2 passed" in out, out

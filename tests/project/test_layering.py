"""The package imports one way (a stage only from the stages below it and the foundation) and never in a
circle; the checker catches a planted upward import, a planted circle and a module with no layer."""
import os
import shutil
import subprocess
import sys

import pytest

from domino import ROOT
from domino.project import layering

pytestmark = pytest.mark.quick

PACKAGE = ROOT / "domino"


def test_the_package_imports_one_way_and_in_no_circle():
    assert layering.problems(PACKAGE) == []


def test_every_stage_and_foundation_module_exists():
    """The layer table names what is there (a renamed stage would leave the table stale)."""
    assert {p.name for p in PACKAGE.iterdir() if (p / "__init__.py").is_file()} == set(layering.STAGES)
    assert {p.stem for p in PACKAGE.glob("*.py")} == set(layering.FOUNDATION) | {"cli"}


def _copy(tmp_path):
    dest = tmp_path / "domino"
    shutil.copytree(PACKAGE, dest, ignore=shutil.ignore_patterns("__pycache__"))
    return dest


def _plant(path, line):
    """`line` added at the end of a function body near the top of the file (an import inside a function counts
    as much as one at the top)."""
    path.write_text(path.read_text() + f"\n\ndef _planted():\n    {line}\n")


@pytest.mark.parametrize("where,line,words", [
    ("check/verify.py", "from ..views import lef", "domino.check.verify imports domino.views.lef"),
    ("sim/bench.py", "from ..views.libchar import add_char", "domino.sim.bench imports domino.views.libchar"),
    ("kit.py", "from .cell import layout", "domino.kit imports domino.cell.layout"),
    ("size/evaluate.py", "from ..blocks import flow", "domino.size.evaluate imports domino.blocks.flow"),
], ids=["check->views", "sim->views (the old bench/libchar circle)", "foundation->cell", "size->blocks"])
def test_a_planted_upward_import_is_caught(tmp_path, where, line, words):
    pkg = _copy(tmp_path)
    _plant(pkg / where, line)
    found = layering.problems(pkg)
    assert any(words in p and "a layer above it" in p for p in found), found


def test_a_planted_circle_inside_a_stage_is_caught(tmp_path):
    pkg = _copy(tmp_path)
    _plant(pkg / "cell" / "netlist.py", "from . import build")       # build imports netlist
    found = layering.problems(pkg)
    assert any(p.startswith("imports in a circle:") and "domino.cell.build" in p and "domino.cell.netlist" in p
               for p in found), found


def test_a_module_with_no_layer_is_caught(tmp_path):
    pkg = _copy(tmp_path)
    (pkg / "helpers.py").write_text("X = 1\n")
    (pkg / "extras").mkdir()
    (pkg / "extras" / "__init__.py").write_text("")
    found = layering.problems(pkg)
    assert any(p.startswith("domino.helpers: not placed") for p in found), found
    assert any(p.startswith("domino.extras: not placed") for p in found), found



def test_every_import_of_the_package_resolves():
    assert layering.unresolved(PACKAGE) == []


def test_an_import_that_names_nothing_is_found(tmp_path):
    """A verb importing a module under a name it does not have (as the views verb once did) is found; the copy is
    checked in its own process, so this session's modules stay as they are."""
    pkg = _copy(tmp_path)
    cli = pkg / "cli.py"
    cli.write_text(cli.read_text().replace("        from .views import stage as views\n",
                                           "        from .views.stage import stage as views\n", 1))
    run = subprocess.run([sys.executable, "-c", "import sys; from domino.project import layering; "
                          "print(layering.unresolved(sys.argv[1]))", str(pkg)],
                         capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    assert "domino.views.stage has no stage" in run.stdout, run.stdout

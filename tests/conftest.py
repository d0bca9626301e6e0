import os
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from domino import cores, spec
from domino.corners import LIBRARY_CORNERS
from domino.cell import build
from domino.project import quick, treeguard
from domino.sim import benchrun, table, truth
from domino.views import stage as views

# DOMINO_JOBS: fewer workers when several test sessions share the machine (make blind)
JOBS = int(os.environ.get("DOMINO_JOBS") or max(2, cores()))
STAGE_SECONDS: dict[str, float] = {}      # printed at the end of the run (pytest_terminal_summary)


def _timed(name, fn, *args):
    t0 = time.monotonic()
    try:
        return fn(*args)
    finally:
        STAGE_SECONDS[name] = time.monotonic() - t0


# Every git-tracked file hashed when the session starts and when it ends: a difference fails the run (the
# tests must not write the committed tree; domino/project/treeguard.py).
from domino.project.treeguard import pytest_sessionfinish, pytest_sessionstart  # noqa: E402,F401


def pytest_terminal_summary(terminalreporter):
    if STAGE_SECONDS:
        terminalreporter.write_line("stage wall times: " + ", ".join(
            f"{k} {v:.0f} s" for k, v in STAGE_SECONDS.items()))
    treeguard.summary(terminalreporter)


# The session fixtures each test waits on, and how late their stage ends: the benches and the truth check first,
# then the comparison table, the views' characterisation last.
STAGE_RANK = {"benched": 1, "truth_results": 1, "tabled": 2, "regenerated": 3, "stages": 3}
_STAGES: dict = {}          # the background stages of this session, once started (_start_stages)


def _stage_rank(item) -> int:
    return max((STAGE_RANK.get(f, 0) for f in item.fixturenames), default=0)


@pytest.hookimpl(trylast=True)
def pytest_collection_modifyitems(session, config, items):
    """Refuse a quick test that uses a long fixture (domino/project/quick.py); then run the tests that wait for
    no background stage first and those that do last, in the order their stages end (a stable sort: the
    folders' order otherwise). With the stages started as soon as the cells are built (`built`), the foreground
    tests run while the stages compute, whatever the folders' names. Last of the collection hooks, so it sees
    the tests left after -k and -m: a run that deselects every waiting test starts no stage."""
    quick.refuse_long_fixtures(items)
    items.sort(key=_stage_rank)
    _STAGES["wanted"] = any(_stage_rank(i) for i in items)


def _start_stages(built: dict, tmp_path_factory) -> dict:
    """The independent long stages, started side by side once: the benches (one ngspice session per corner), the
    every-combination check (one per corner), the views regenerated from source (characterisation, `JOBS`
    sessions at a time) and the comparison table (one session per corner). Every stage reads this session's
    own cells (`built`)."""
    if "futures" not in _STAGES:
        specs = spec.all_specs()
        gds = {n: r.gds for n, r in built.items()}
        pool = _STAGES["pool"] = ThreadPoolExecutor(4)
        _STAGES["futures"] = {
            "bench": pool.submit(_timed, "benches", benchrun.run_all, LIBRARY_CORNERS, specs,
                                 tmp_path_factory.mktemp("bench"), gds),
            "truth": pool.submit(_timed, "truth check", truth.check_cells, specs, tmp_path_factory.mktemp("truth"),
                                 gds),
            "views": pool.submit(_timed, "views (characterisation)", views.write_all, specs, JOBS,
                                 tmp_path_factory.mktemp("lib"), tmp_path_factory.mktemp("views"), False, built),
            "table": pool.submit(_timed, "comparison table", table.run, specs, tmp_path_factory.mktemp("table"),
                                 built),
        }
    return _STAGES["futures"]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell rebuilt from source (drawn, kit DRC, kit LVS), once per test session, in parallel. When any test
    of the session waits for a background stage, the stages start here, as soon as the cells are built."""
    results = _timed("cells (draw, DRC, LVS)", build.build_all, spec.all_specs(), JOBS, True)
    cells = {r.name: r for r in results}
    if _STAGES.get("wanted"):
        _start_stages(cells, tmp_path_factory)
    return cells


@pytest.fixture(scope="session")
def stages(built, tmp_path_factory):
    """The background stages' futures (started by `built`); tests wait only for the stage they need."""
    yield _start_stages(built, tmp_path_factory)
    _STAGES["pool"].shutdown(wait=True)


@pytest.fixture(scope="session")
def benched(stages):
    """Every cell (schematic and Magic extraction) and the kit controls at typ and slow, one session each."""
    return {r.corner: r for r in stages["bench"].result()}


@pytest.fixture(scope="session")
def truth_results(stages):
    return stages["truth"].result()


@pytest.fixture(scope="session")
def tabled(stages):
    """Every cell beside its kit neighbour at typ and slow (as `make table`), from this session's cells."""
    return stages["table"].result()


@pytest.fixture(scope="session")
def regenerated(stages):
    """Every view written again from source into a scratch lib/ (characterisation included)."""
    return stages["views"].result()


@pytest.fixture
def and2_b_first(tmp_path):
    """dom_and2_1 read from a scratch copy of its spec whose data inputs are listed B first (its own sizes): every
    writer must give its pins in that order."""
    text = (spec.CELLS / "dom_and2_1.yaml").read_text()
    a, b = "  - {name: A, direction: input, use: data}\n", "  - {name: B, direction: input, use: data}\n"
    assert a + b in text
    (tmp_path / "dom_and2_1.yaml").write_text(text.replace(a + b, b + a))
    s = spec.load(tmp_path / "dom_and2_1.yaml")
    assert s.port_names == ["B", "A", "CLK", "Z", "VDD", "VSS"] and s.inputs == ["B", "A"]
    return s


# No test may be skipped or marked xfail: either is reported as a failure (domino/project/noskip.py).
from domino.project.noskip import pytest_runtest_makereport  # noqa: E402,F401

# `pytest -m quick`: the tests that need none of the long fixtures above (the marker; a quick test asking for one
# is refused in pytest_collection_modifyitems above, domino/project/quick.py).
from domino.project.quick import pytest_configure  # noqa: E402,F401

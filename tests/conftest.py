import os
import pytest

from domino import build, spec

JOBS = max(2, os.cpu_count() or 2)


@pytest.fixture(scope="session")
def built():
    """Every cell rebuilt from source (drawn, kit DRC, kit LVS), once per test session, in parallel."""
    results = build.build_all(spec.all_specs(), jobs=JOBS, check=True)
    return {r.name: r for r in results}

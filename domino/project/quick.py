"""The quick tests: `pytest -m quick` (`make test-quick`) runs the tests that need none of the test session's long
fixtures (the cells built, the benches, the truth check, the views and the comparison table): 203 tests in 5:08
min measured. A test marked quick that asks for one of them is an error at collection, so the marker cannot
drift into a long run. tests/conftest.py takes the marker in and calls `refuse_long_fixtures` from its own
collection hook; tests/project/test_quick.py shows the error in a scratch session that takes these hooks in
whole."""
from __future__ import annotations

import pytest

MARKER = "quick"
# the session fixtures of tests/conftest.py that build or simulate the whole library
LONG_FIXTURES = ("built", "stages", "benched", "truth_results", "tabled", "regenerated")


def pytest_configure(config):
    config.addinivalue_line("markers", f"{MARKER}: runs alone in seconds, without the session's long fixtures "
                                       f"({', '.join(LONG_FIXTURES)})")


def refuse_long_fixtures(items) -> None:
    """A pytest.UsageError naming every test marked quick that asks for a long fixture."""
    bad = [f"{item.nodeid} uses {', '.join(sorted(set(item.fixturenames) & set(LONG_FIXTURES)))}"
           for item in items if item.get_closest_marker(MARKER) and set(item.fixturenames) & set(LONG_FIXTURES)]
    if bad:
        raise pytest.UsageError(f"a test marked {MARKER} uses a long session fixture: {'; '.join(bad)}")


def pytest_collection_modifyitems(session, config, items):
    refuse_long_fixtures(items)

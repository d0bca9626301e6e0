import pytest


@pytest.fixture(scope="session")
def real_cache(tmp_path_factory):
    """One verdict cache for the session's real confirmations: the committed sizes rebuilt and a replayed run's
    accepted point are the same confirmation (same cell, point and targets), judged for real once and read back
    by the next test that asks for it. Screens are judged in each test's own folder."""
    return tmp_path_factory.mktemp("real_verdicts")

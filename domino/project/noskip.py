"""No test may be skipped: a test that skips (a marker, pytest.skip, importorskip) or is marked to fail (xfail)
is reported as a failure that says why. What is not yet built or met belongs in the unmet list (brief.yaml),
not in a skipped test. tests/conftest.py takes this hook in; tests/project/test_unmet.py shows it turning a skip into
a failure."""
from __future__ import annotations

import pytest

MESSAGE = ("a test was {what} ({reason}); nothing may be skipped in this project -- put what is not yet built "
           "or met in brief.yaml (the unmet list) instead")


@pytest.hookimpl(wrapper=True)
def pytest_runtest_makereport(item, call):
    rep = yield
    xfail = getattr(rep, "wasxfail", None)
    if rep.skipped or xfail is not None:
        if xfail is not None:
            what, reason = "marked xfail", xfail or "no reason given"
        else:
            what = "skipped"
            reason = rep.longrepr[2] if isinstance(rep.longrepr, tuple) else str(rep.longrepr)
        rep.outcome = "failed"
        rep.longrepr = MESSAGE.format(what=what, reason=reason)
        if hasattr(rep, "wasxfail"):
            del rep.wasxfail
    return rep

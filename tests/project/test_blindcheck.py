"""The blind-check harness (make blind): its detecting lines are still in the sources, it refuses a line that
moved, and its verdict flags a damage still caught with the detection removed, or a failing control."""
import pytest

from domino.project import blindcheck
from domino.project.blindcheck import Blinding, Outcome

pytestmark = pytest.mark.quick

ROOT = blindcheck.ROOT


@pytest.mark.parametrize("b", blindcheck.BLINDINGS, ids=lambda b: b.check)
def test_every_detecting_line_is_in_the_source_once(b):
    assert (ROOT / b.path).read_text().count(b.old) == 1
    assert b.tests and all((ROOT / t.split("::")[0]).exists() for t in b.tests + b.controls)


def test_a_line_that_moved_is_refused(tmp_path):
    (tmp_path / "m.py").write_text("x = 1\n")
    with pytest.raises(RuntimeError, match="0 times"):
        blindcheck.blind(tmp_path, Blinding("c", "m.py", "x = 2", "x = 0", ["t"]))
    blindcheck.blind(tmp_path, Blinding("c", "m.py", "x = 1", "x = 0", ["t"]))
    assert (tmp_path / "m.py").read_text() == "x = 0\n"


def test_the_verdict_flags_a_damage_still_caught_and_a_failing_control():
    b = Blinding("c", "m.py", "a", "b", ["tests/t.py::test_damage"], ["tests/t.py::test_ok"])
    control = Outcome("control", {"tests/t.py::test_damage[x]": "passed", "tests/t.py::test_ok": "passed"}, 1, 0)
    slipped = Outcome("c", {"tests/t.py::test_damage[x]": "failed", "tests/t.py::test_ok": "passed"}, 1, 1)
    assert blindcheck.verdicts(control, [(b, slipped)]) == []
    caught = Outcome("c", {"tests/t.py::test_damage[x]": "passed", "tests/t.py::test_ok": "passed"}, 1, 0)
    assert any("expected failed" in p for p in blindcheck.verdicts(control, [(b, caught)]))
    broken = Outcome("control", {"tests/t.py::test_damage[x]": "failed"}, 1, 1)
    assert any(p.startswith("control:") for p in blindcheck.verdicts(broken, [(b, slipped)]))
    missing = Outcome("c", {}, 1, 4)
    assert any("did not run" in p for p in blindcheck.verdicts(control, [(b, missing)]))


def test_the_report_holds_no_wall_times(tmp_path):
    """The committed report is the same whatever the copies took (their times are printed, not written)."""
    b = Blinding("c", "m.py", "a", "b", ["tests/t.py::test_damage"])
    texts = []
    for k, seconds in enumerate((3.0, 1078.4)):
        control = Outcome("control", {"tests/t.py::test_damage[x]": "passed"}, seconds, 0)
        slipped = Outcome("c", {"tests/t.py::test_damage[x]": "failed"}, seconds * 2, 1,
                          {"tests/t.py::test_damage[x]": "AssertionError: assert not True"})
        path = tmp_path / f"r{k}.md"
        blindcheck.write_report(control, [(b, slipped)], [], path)
        texts.append(path.read_text())
    assert texts[0] == texts[1]
    assert "| 3 |" not in texts[0] and "1078" not in texts[0] and "| s |" not in texts[0]

""".ci/run sets itself up and reports: it runs `make test` with a fresh empty HOME, installs the Debian
packages it uses when they are missing, stops with one line when the kit or a tool is missing, and prints the
unmet list as its last block whether the tests passed or failed, exiting with the tests' status.

The script runs for real on a scratch copy of the tracked files; `make`, `dpkg-query` and `apt-get` are stubs
on PATH that record how they were called (the real `make test` is the suite that runs this test)."""
import json
import os
import subprocess

import pytest

from domino.project import blindcheck

pytestmark = pytest.mark.quick

STUBS = {
    "make": """#!/bin/sh
echo "make $* HOME=$HOME empty=$(ls -A "$HOME" | wc -l) PDK=$PDK" >> "$STUB_LOG"
case "$*" in *unmet*) echo "UNMET LIST (stub)";; *test*) exit "${STUB_TEST_RC:-0}";; esac
""",
    "dpkg-query": """#!/bin/sh
for p in $STUB_MISSING; do [ "$p" = "$3" ] && { echo not-installed; exit 0; }; done
echo installed
""",
    "apt-get": """#!/bin/sh
echo "apt-get $*" >> "$STUB_LOG"
exit "${STUB_APT_RC:-0}"
""",
}


@pytest.fixture(scope="module")
def scratch(tmp_path_factory):
    return blindcheck.copy_tracked(tmp_path_factory.mktemp("ci") / "main")


def ci_run(scratch, tmp_path, path_dirs=None, **env):
    bin_ = tmp_path / "bin"
    bin_.mkdir(exist_ok=True)
    for name, text in STUBS.items():
        (bin_ / name).write_text(text)
        (bin_ / name).chmod(0o755)
    log = tmp_path / "stub.log"
    log.write_text("")
    path = ":".join([str(bin_)] + (path_dirs or [os.environ["PATH"]]))
    full = {**os.environ, "PATH": path, "STUB_LOG": str(log), "HOME": str(tmp_path), "PDK": "nokit", **env}
    (scratch / "build" / "ci" / "last_run.json").unlink(missing_ok=True)
    run = subprocess.run(["bash", str(scratch / ".ci" / "run")], capture_output=True, text=True, env=full)
    return run, log.read_text().splitlines()


@pytest.mark.parametrize("test_rc", [0, 3])
def test_the_tests_run_with_a_fresh_home_and_the_unmet_list_comes_last(scratch, tmp_path, test_rc):
    run, calls = ci_run(scratch, tmp_path, STUB_TEST_RC=str(test_rc))
    assert run.returncode == test_rc, run.stdout + run.stderr
    test_call = next(c for c in calls if c.startswith("make test"))
    home = test_call.split("HOME=")[1].split()[0]
    assert home != str(tmp_path) and "empty=0" in test_call and "PDK=ihp-sg13g2" in test_call
    assert calls[-1].startswith("make --no-print-directory unmet")
    assert run.stdout.rstrip().splitlines()[-1] == "UNMET LIST (stub)"
    rec = json.loads((scratch / "build" / "ci" / "last_run.json").read_text())
    assert rec["exit"] == test_rc and rec["cores"] >= 1
    assert not any(c.startswith("apt-get") for c in calls)      # nothing missing, nothing installed


def test_a_missing_debian_package_is_installed(scratch, tmp_path):
    run, calls = ci_run(scratch, tmp_path, STUB_MISSING="time")
    assert run.returncode == 0, run.stdout + run.stderr
    apt = [c for c in calls if c.startswith("apt-get")]
    assert apt[0] == "apt-get update -qq" and apt[1].startswith("apt-get install") and apt[1].endswith(" time")


def test_a_package_that_cannot_be_installed_stops_the_run_in_one_line(scratch, tmp_path):
    run, calls = ci_run(scratch, tmp_path, STUB_MISSING="git time", STUB_APT_RC="100")
    assert run.returncode == 1
    assert run.stderr.strip().splitlines() == ["ci: cannot install the Debian packages git time (apt-get failed)"]
    assert not any(c.startswith("make") for c in calls)


def test_missing_tools_stop_the_run_in_one_line_naming_them(scratch, tmp_path):
    """PATH without /usr/local/bin, where this machine keeps klayout, magic, ngspice and the rest."""
    run, calls = ci_run(scratch, tmp_path, path_dirs=["/usr/bin", "/bin"])
    assert run.returncode == 1
    lines = run.stdout.strip().splitlines() + run.stderr.strip().splitlines()
    assert len(lines) == 1 and "magic" in lines[0] and "ngspice" in lines[0] and "Traceback" not in lines[0], lines
    assert not any(c.startswith("make") for c in calls)

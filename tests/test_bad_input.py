"""Bad input as a new user meets it: the CLI run in a subprocess (on a scratch copy of the checkout where a bad
spec is planted) ends with exactly one line `domino: error: ...` naming the problem, a non-zero exit, no
traceback, and nothing written. A missing kit or tool is one line too; another PDK in the environment is
overridden (said once) and the command still works; the set-up check names what is missing; a tool run past its
hang guard is an error naming the command and the guard."""
import hashlib
import os
import shutil
import sys
from pathlib import Path

import pytest

from domino.project import blindcheck
from domino import kit, preflight

pytestmark = pytest.mark.quick

ROOT = Path(__file__).resolve().parent.parent
CLI_GUARD_S = 600       # hang guard of one CLI run here: each takes 1-6 s (measured)
# The tech inputs every drawing verb writes under build/ before it starts the macro (not outputs of a cell).
TECH_INPUTS = {"build/rowfacts.json", "build/layers.json"}

GOOD_SPEC = """name: dom_bad_1
description: a planted spec
network: "{network}"
inputs: [A, B]
neighbour: sg13g2_and2_1
sizes: {{{sizes}}}
"""


@pytest.fixture
def repo(tmp_path):
    """The checkout's files (tracked, and new ones not ignored) copied to a scratch folder."""
    dest = blindcheck.copy_tracked(tmp_path / "repo", untracked=True)
    assert (dest / "cells" / "dom_and2_1.yaml").is_file() and (dest / "domino" / "preflight.py").is_file()
    return dest


def snapshot(root: Path) -> dict[str, str]:
    return {str(p.relative_to(root)): hashlib.sha256(p.read_bytes()).hexdigest()
            for p in sorted(root.rglob("*")) if p.is_file()}


def run(repo: Path, *args, env: dict | None = None, module: str = "domino.cli", python=(sys.executable,)):
    """(exit status, stdout, stderr) of `python -m module args` in `repo` (PDK=ihp-sg13g2 unless env says)."""
    full = {**os.environ, "PYTHONPATH": str(repo), "PYTHONDONTWRITEBYTECODE": "1", "PDK": "ihp-sg13g2",
            **(env or {})}
    proc = preflight.run([*python, *(["-m", module] if module else []), *args], guard=CLI_GUARD_S, project_pdk=False,
                         cwd=repo, env=full)
    return proc.returncode, proc.stdout, proc.stderr


def assert_one_error(rc, out, err, *words, status=2):
    assert "Traceback" not in out + err, out + err
    assert rc == status, (rc, out, err)
    lines = err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("domino: error: "), err
    for w in words:
        assert w in lines[0], (w, lines[0])


def refused(repo, *args, words=(), env=None, status=2, allowed=frozenset()):
    """Run a command that must fail with one error line and write nothing (but `allowed` paths)."""
    before = snapshot(repo)
    rc, out, err = run(repo, *args, env=env)
    assert_one_error(rc, out, err, *words, status=status)
    after = snapshot(repo)
    changed = {p for p in set(before) | set(after) if before.get(p) != after.get(p)}
    assert changed <= set(allowed), f"written by a refused command: {sorted(changed - set(allowed))}"
    return err.strip()


@pytest.mark.parametrize("verb", ["build", "size"])
def test_unknown_cell_names_it_where_specs_live_and_the_known_cells(repo, verb):
    line = refused(repo, verb, "dom_nosuch_1", words=("unknown cell 'dom_nosuch_1'", "cells", "dom_and2_1"))
    assert str(repo / "cells") in line


def test_an_unknown_cell_among_good_ones_builds_none_of_them(repo):
    refused(repo, "build", "dom_and2_1", "dom_nosuch_1", "--no-check", words=("unknown cell 'dom_nosuch_1'",))
    assert not (repo / "build").exists()


BAD_SPECS = [
    ("A*(B+", "stack_w: 0.74", ("network 'A*(B+'", "ends early", "expected an input name or '('")),
    ("A*B)", "stack_w: 0.74", ("unexpected ')' at column 4",)),
    ("A*B", "stack_x: 0.74", ("unknown size key(s) stack_x", "stack_w")),
    ("A*B", "stack_w: -0.74", ("stack_w=-0.74", "positive")),
    ("A*B", "stack_w: 0.742", ("stack_w=0.742", "off the 0.005 um grid")),
    ("A*B", "foot_w: wide", ("foot_w='wide'", "not a number")),
    ("A*B", "inv_nf: 1.5", ("inv_nf=1.5", "whole number >= 1")),
    ("A*B", "w_C: 0.74", ("unknown size key(s) w_C",)),
]


@pytest.mark.parametrize("network,sizes,words", BAD_SPECS, ids=[f"{n} {s}" for n, s, _ in BAD_SPECS])
def test_a_bad_spec_is_one_line_and_nothing_is_written(repo, network, sizes, words):
    (repo / "cells" / "dom_bad_1.yaml").write_text(GOOD_SPEC.format(network=network, sizes=sizes))
    refused(repo, "build", "dom_bad_1", words=("cells/dom_bad_1.yaml",) + words)
    assert not (repo / "build").exists()


def test_a_bad_spec_stops_a_verb_that_reads_every_spec(repo):
    (repo / "cells" / "dom_bad_1.yaml").write_text(GOOD_SPEC.format(network="A*(B+", sizes="stack_w: 0.74"))
    refused(repo, "truth", words=("cells/dom_bad_1.yaml", "ends early"))


@pytest.mark.parametrize("text,words", [
    ("name: dom_bad_1\nnetwork: \"A*B\"\n", ("missing key(s) inputs",)),
    ("name: dom_bad_1\nnetwork: \"A*B\"\ninputs: [A, B]\nsize: {stack_w: 0.74}\n", ("unknown key(s) size",)),
    ("name: dom_bad_1\nnetwork: \"A*B\"\ninputs: [A, CLK]\n", ("'CLK' is a reserved net name",)),
    ("name: dom_bad_1\nnetwork: \"A*B\"\ninputs: [A, B]\nkind: latch\n", ("kind 'latch'",)),
    ("name: dom_bad_1\nnetwork: \"A*B\"\ninputs: [A, B]\ndrive: 2\n", ("must end in its drive _2",)),
    ("name: dom_bad_2\nnetwork: \"A*B\"\ninputs: [A, B]\n", ("differs from its file name",)),
    ("name: dom_bad_1\nnetwork: [A\n", ("not valid YAML",)),
], ids=["missing inputs", "unknown key", "reserved name", "kind", "drive", "name", "yaml"])
def test_bad_keys_names_inputs_kind_and_drive(repo, text, words):
    (repo / "cells" / "dom_bad_1.yaml").write_text(text)
    refused(repo, "build", "dom_bad_1", "--no-check", words=("cells/dom_bad_1.yaml",) + words)


def test_a_size_the_macro_refuses_is_its_own_message_on_one_line(repo):
    (repo / "cells" / "dom_bad_1.yaml").write_text(GOOD_SPEC.format(network="A*B", sizes="stack_w: 1.2"))
    line = refused(repo, "build", "dom_bad_1", words=("dom_bad_1: macro failed (exit 2)", "domino.rb: ERROR:",
                                                      "NWell spacing limit"), allowed=TECH_INPUTS)
    assert line.count("domino.rb: ERROR:") == 1
    assert not (repo / "build" / "dom_bad_1").exists()


@pytest.mark.parametrize("text,words", [
    ('{"cell": "dom_and2_1", "sizes": {', ("not readable JSON",)),
    ('{"cell": "dom_and2_1"}', ("missing key(s) sizes",)),
    ('{"cell": "dom_and2_1", "sizes": {"stack_w": 0.8, "bogus": 1}}', ("unknown size key(s) bogus",)),
    ('{"cell": "dom_or2_1", "sizes": {}}', ("cell 'dom_or2_1' is not 'dom_and2_1'",)),
], ids=["unreadable", "no sizes", "unknown key", "other cell"])
def test_a_bad_sized_json_is_a_spec_error(repo, text, words):
    (repo / "cells" / "dom_and2_1.sized.json").write_text(text)
    refused(repo, "build", "dom_and2_1", "--no-check", words=("cells/dom_and2_1.sized.json",) + words)
    assert not (repo / "build").exists()


@pytest.mark.parametrize("args,words", [
    (("build", "--jobs", "0"), ("--jobs", "'0' is not a whole number >= 1")),
    (("bench", "--corners", "typ,hot"), ("unknown corner(s) hot",)),
    (("size", "dom_and2_1", "--start", "{x"), ("--start", "JSON object")),
    (("size", "dom_and2_1", "--start", '{"stack_w": 0.333}'), ("--start", "stack_w=0.333", "off the 0.005 um grid")),
    (("nosuch",), ("invalid choice: 'nosuch'",)),
], ids=["jobs", "corners", "start json", "start grid", "verb"])
def test_bad_options_are_one_line(repo, args, words):
    refused(repo, *args, words=words)


def test_a_missing_kit_is_one_line(repo, tmp_path):
    empty = tmp_path / "empty_pdk_root"
    empty.mkdir()
    refused(repo, "build", "dom_and2_1", env={"PDK_ROOT": str(empty)},
            words=("missing: the process kit ihp-sg13g2", str(empty / "ihp-sg13g2"), "PDK_ROOT"))
    assert not (repo / "build").exists()


def path_without(tmp_path, tool: str) -> str:
    """A PATH holding every tool the project starts but `tool`."""
    bin_dir = tmp_path / f"bin_without_{tool}"
    bin_dir.mkdir()
    for t in (*preflight.TOOLS, "make", "git"):
        if t != tool and shutil.which(t):
            (bin_dir / t).symlink_to(shutil.which(t))
    return str(bin_dir)


def test_a_missing_tool_is_one_line(repo, tmp_path):
    refused(repo, "build", "dom_and2_1", env={"PATH": path_without(tmp_path, "klayout")},
            words=("missing: klayout (not on PATH)",))
    assert not (repo / "build").exists()


def test_another_pdk_is_overridden_once_and_the_command_works(repo):
    before = snapshot(repo)
    rc, out, err = run(repo, "unmet", env={"PDK": "nokit"})
    assert rc == 0 and "Traceback" not in out + err, (rc, err)
    notes = [line for line in err.splitlines() if "PDK" in line]
    assert len(notes) == 1 and "PDK=nokit" in notes[0] and "overridden" in notes[0] and "ihp-sg13g2" in notes[0], err
    assert "Unmet list" in out
    assert snapshot(repo) == before
    rc, out, err = run(repo, "unmet")                 # PDK=ihp-sg13g2 already: nothing to say
    assert rc == 0 and "PDK" not in err, err


def test_tools_get_the_projects_pdk_whatever_the_environment_says(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    assert preflight.run(["sh", "-c", "echo $PDK"], guard=60).stdout.strip() == "ihp-sg13g2"
    assert kit.kit_env()["PDK"] == "ihp-sg13g2"


def test_a_missing_kit_in_the_library_is_a_setup_error(tmp_path):
    """In a child process: this one's PDK_ROOT stays as it is for the session's background stages."""
    probe = ("from domino import kit, preflight\ntry:\n    kit.pdk_root()\nexcept preflight.MissingKit as e:\n"
             "    print('MissingKit:', e)\n")
    rc, out, err = run(ROOT, "-c", probe, env={"PDK_ROOT": str(tmp_path)}, module=None)
    assert rc == 0 and out.startswith("MissingKit: missing: the process kit ihp-sg13g2"), (rc, out, err)


def test_preflight_names_what_is_missing(tmp_path):
    # -S: no site-packages, so the check runs on the standard library alone (as .ci/run runs it)
    rc, out, err = run(ROOT, env={"PATH": path_without(tmp_path, "klayout")}, module="domino.preflight",
                       python=(sys.executable, "-S"))
    assert rc == 1 and "Traceback" not in out + err, (rc, out, err)
    assert out == "" and err.strip().splitlines() == [f"domino preflight: missing: klayout (not on PATH)"], err


def test_preflight_names_a_missing_kit_and_flow(tmp_path):
    rc, out, err = run(ROOT, env={"PDK_ROOT": str(tmp_path), "FLOW_HOME": str(tmp_path / "noflow")},
                       module="domino.preflight", python=(sys.executable, "-S"))
    assert rc == 1 and "Traceback" not in out + err, (rc, out, err)
    lines = err.strip().splitlines()
    assert len(lines) == 1 and "the process kit ihp-sg13g2" in lines[0] and "$FLOW_HOME" in lines[0], err


def test_preflight_with_everything_present():
    rc, out, err = run(ROOT, module="domino.preflight", python=(sys.executable, "-S"))
    assert rc == 0 and err == "", (rc, err)
    lines = out.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("domino preflight: set-up ok: kit "), out
    for t in (*preflight.TOOLS, "$FLOW_HOME", "$PYTHON_EXE"):
        assert f"{t} " in lines[0], t


def test_a_hang_guard_firing_is_an_error_naming_the_command_and_the_guard():
    with pytest.raises(preflight.GuardFired, match=r"sleep ran past its 0\.2 s hang guard.*: sleep 5"):
        preflight.run(["sleep", "5"], guard=0.2)


def test_a_missing_program_is_a_missing_tool():
    with pytest.raises(preflight.MissingTool, match=r"missing: nosuch_tool_xyz \(not on PATH\)"):
        preflight.run(["nosuch_tool_xyz", "-v"], guard=60)

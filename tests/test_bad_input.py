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
from domino import kit, preflight, spec

pytestmark = pytest.mark.quick

ROOT = Path(__file__).resolve().parent.parent
CLI_GUARD_S = 600       # hang guard of one CLI run here: each takes 1-6 s (measured)
# The tech inputs every drawing verb writes under build/ before it starts the macro (not outputs of a cell).
TECH_INPUTS = {"build/rowfacts.json", "build/layers.json"}

# A domino cell's ports, one line each, in port order (as cells/dom_and2_1.yaml gives them).
PORTS = ["{name: A, direction: input, use: data}", "{name: B, direction: input, use: data}",
         "{name: CLK, direction: input, use: clock}", "{name: Z, direction: output, use: data}",
         "{name: VDD, direction: inout, use: power}", "{name: VSS, direction: inout, use: ground}"]


def ports_block(ports=PORTS) -> str:
    return "ports:\n" + "".join(f"  - {p}\n" for p in ports)


GOOD_SPEC = """name: dom_bad_1
description: a planted spec
network: "{network}"
""" + ports_block().replace("{", "{{").replace("}", "}}") + """neighbour: sg13g2_and2_1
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


HEAD = "name: dom_bad_1\nnetwork: \"A*B\"\n"


@pytest.mark.parametrize("text,words", [
    (HEAD, ("missing key(s) ports",)),
    (HEAD + "inputs: [A, B]\n", ("missing key(s) ports",)),                # a spec of the old format
    (HEAD + ports_block() + "inputs: [A, B]\n", ("unknown key(s) inputs",)),
    (HEAD + ports_block() + "size: {stack_w: 0.74}\n", ("unknown key(s) size",)),
    (HEAD + ports_block() + "kind: latch\n", ("kind 'latch'",)),
    (HEAD + ports_block() + "drive: 2\n", ("must end in its drive _2",)),
    ("name: dom_bad_2\nnetwork: \"A*B\"\n" + ports_block(), ("differs from its file name",)),
    ("name: dom_bad_1\nnetwork: [A\n", ("not valid YAML",)),
], ids=["missing ports", "inputs instead of ports", "inputs beside ports", "unknown key", "kind", "drive", "name",
        "yaml"])
def test_bad_keys_names_kind_and_drive(repo, text, words):
    (repo / "cells" / "dom_bad_1.yaml").write_text(text)
    refused(repo, "build", "dom_bad_1", "--no-check", words=("cells/dom_bad_1.yaml",) + words)


def one_off(k: int | None = None, line: str | None = None, network: str = "A*B", kind: str = "",
            ports=PORTS) -> str:
    """The good domino spec (or `ports`) with port line k replaced by `line` (None: removed; k None: `line` added
    last, if any)."""
    ports = list(ports)
    if k is None:
        ports += [line] if line else []
    elif line is None:
        del ports[k]
    else:
        ports[k] = line
    return f"name: dom_bad_1\nnetwork: \"{network}\"\n{kind}" + ports_block(ports)


BUFFER_PORTS = ["{name: A, direction: input, use: data}", "{name: Z, direction: output, use: data}",
                "{name: VDD, direction: inout, use: power}", "{name: VSS, direction: inout, use: ground}"]
# Each a spec one step off a good one, and the words its one error line must hold.
BAD_PORTS = [
    ("not a list", "name: dom_bad_1\nnetwork: \"A*B\"\nports: {A: input, B: input}\n",
     ("ports must be a list of pins, one mapping each",)),
    ("names only", "name: dom_bad_1\nnetwork: \"A*B\"\nports: [A, B, CLK, Z, VDD, VSS]\n",
     ("port 1 'A' must be a mapping of exactly name, direction, use",)),
    ("key missing", one_off(3, "{name: Z, direction: output}"),
     ("port 4", "must be a mapping of exactly name, direction, use")),
    ("key extra", one_off(0, "{name: A, direction: input, use: data, cap: 2}"),
     ("port 1", "must be a mapping of exactly name, direction, use")),
    ("pin name", one_off(1, "{name: b, direction: input, use: data}"), ("port 2 name 'b' is not a pin name",)),
    ("direction", one_off(3, "{name: Z, direction: out, use: data}"),
     ("port Z: direction 'out' must be one of input, output, inout",)),
    ("use", one_off(2, "{name: CLK, direction: input, use: clk}"),
     ("port CLK: use 'clk' must be one of data, clock, power, ground",)),
    ("use of the direction", one_off(4, "{name: VDD, direction: input, use: power}"),
     ("port VDD: an input is of use data or clock, not power",)),
    ("name twice", one_off(None, "{name: A, direction: input, use: data}"), ("port(s) A listed twice",)),
    ("reserved name", one_off(1, "{name: X, direction: input, use: data}", network="A*X"),
     ("data input 'X' is a reserved net name",)),
    ("input missing", one_off(1, None), ("data inputs ['A'] differ from the network's ['A', 'B']",)),
    ("input not in the network", one_off(1, "{name: C, direction: input, use: data}"),
     ("data inputs ['A', 'C'] differ from the network's ['A', 'B']",)),
    ("no clock", one_off(2, None), ("a domino cell has exactly one clock input, CLK", "not []")),
    ("clock renamed", one_off(2, "{name: CK, direction: input, use: clock}"), ("exactly one clock input, CLK",
                                                                              "not ['CK']")),
    ("two clocks", one_off(None, "{name: CLK2, direction: input, use: clock}"), ("not ['CLK', 'CLK2']",)),
    ("clock as data", one_off(2, "{name: CLK, direction: input, use: data}"),
     ("data input 'CLK' is a reserved net name",)),
    ("buffer with a clock", one_off(network="A", kind="kind: buffer\n", ports=BUFFER_PORTS[:1] + [PORTS[2]] +
                                    BUFFER_PORTS[1:]), ("a buffer has no clock, but ports give clock input(s) CLK",)),
    ("no output", one_off(3, None), ("exactly one output, Z", "not []")),
    ("output renamed", one_off(3, "{name: Y, direction: output, use: data}"), ("exactly one output, Z", "not ['Y']")),
    ("two outputs", one_off(None, "{name: ZN, direction: output, use: data}"), ("not ['Z', 'ZN']",)),
    ("output of use clock", one_off(3, "{name: Z, direction: output, use: clock}"),
     ("port Z: an output is of use data, not clock",)),
    ("no power", one_off(4, None), ("exactly one power pin, VDD (direction inout, use power), not []",)),
    ("ground renamed", one_off(5, "{name: GND, direction: inout, use: ground}"),
     ("exactly one ground pin, VSS", "not ['GND']")),
    ("rail as input", one_off(5, "{name: VSS, direction: input, use: ground}"),
     ("port VSS: an input is of use data or clock, not ground",)),
]


@pytest.mark.parametrize("text,words", [(t, w) for _, t, w in BAD_PORTS], ids=[i for i, _, _ in BAD_PORTS])
def test_bad_ports_are_one_line_naming_the_problem(repo, text, words):
    (repo / "cells" / "dom_bad_1.yaml").write_text(text)
    refused(repo, "build", "dom_bad_1", "--no-check", words=("cells/dom_bad_1.yaml",) + words)


@pytest.mark.parametrize("kind,text", [("domino", one_off()),
                                       ("buffer", one_off(network="A", kind="kind: buffer\n", ports=BUFFER_PORTS))])
def test_the_good_specs_the_bad_ports_are_one_step_off_are_good(tmp_path, kind, text):
    """The refusals above come from their one step: the spec they start from loads (its ports as given)."""
    (tmp_path / "dom_bad_1.yaml").write_text(text)
    s = spec.load(tmp_path / "dom_bad_1.yaml")
    assert s.kind == kind and s.port_names == (["A", "B", "CLK", "Z", "VDD", "VSS"] if kind == "domino"
                                                else ["A", "Z", "VDD", "VSS"])


def test_a_spec_built_in_code_carries_ports():
    """A CellSpec has no made-up ports: a list of input names (the old third argument) is refused; a candidate
    built from a spec passes that spec's ports on."""
    with pytest.raises(TypeError, match="ports must be Port objects"):
        spec.CellSpec("dom_and2_1", "A*B", ["A", "B"])
    s = spec.by_name("dom_and2_1")
    cand = spec.CellSpec(s.name, s.network, ports=list(s.ports), sizes={"stack_w": 0.8})
    assert cand.port_names == s.port_names and cand.macro_params()["inputs"] == "A,B"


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
    (("size", "dom_and2_1", "--paths", "spec,nokit"), ("--paths 'spec,nokit'", "given, spec, oversized")),
    (("size", "dom_and2_1", "--paths", ""), ("--paths ''", "given, spec, oversized")),
    (("size", "dom_and2_1", "--paths", "spec,spec"), ("--paths 'spec,spec'", "each once")),
    (("size", "dom_and2_1", "--paths", "oversized", "--no-oversized"), ("--paths names oversized",)),
    (("nosuch",), ("invalid choice: 'nosuch'",)),
], ids=["jobs", "corners", "start json", "start grid", "paths unknown", "paths empty", "paths twice",
        "paths against no-oversized", "verb"])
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

"""The network grammar: one table (tests/cases/network_expressions.yaml), two parsers -- domino.spec.parse_network
in Python and NetParser in macros/domino/network.rb, run in KLayout by tests/cell/parse_networks.rb."""
import copy
import json
import subprocess
from pathlib import Path

import pytest
import yaml

from domino.spec import SpecError, parse_network

pytestmark = pytest.mark.quick

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "tests" / "cases" / "network_expressions.yaml"
HARNESS = ROOT / "tests" / "cell" / "parse_networks.rb"
KLAYOUT_GUARD_S = 120        # one KLayout start for the whole table takes about a second


def load_table() -> list[dict]:
    return yaml.safe_load(TABLE.read_text())


def as_lists(tree):
    """parse_network's tuples as the table's nested lists."""
    if tree[0] == "in":
        return ["in", tree[1]]
    return [tree[0], [as_lists(c) for c in tree[1]]]


def python_results(table) -> list[dict]:
    """What parse_network makes of each entry, in the Ruby harness's form."""
    out = []
    for entry in table:
        expr = entry["expr"]
        try:
            out.append({"expr": expr, "tree": as_lists(parse_network(expr))})
        except SpecError as e:
            out.append({"expr": expr, "refused": str(e)})
        except Exception as e:                 # anything but SpecError is a crash, not a refusal
            out.append({"expr": expr, "crashed": f"{type(e).__name__}: {e}"})
    return out


def ruby_results(table, folder: Path) -> list[dict]:
    """What the macro's NetParser makes of each entry: one KLayout run for the whole table. The table goes in
    as JSON, so PyYAML alone decides what the YAML says."""
    table_json, out = folder / "table.json", folder / "parsed.json"
    table_json.write_text(json.dumps(table))
    run = subprocess.run(["klayout", "-b", "-r", str(HARNESS), "-rd", f"table={table_json}", "-rd", f"out={out}"],
                         capture_output=True, text=True, timeout=KLAYOUT_GUARD_S)
    assert run.returncode == 0 and out.exists(), f"parse_networks.rb failed (exit {run.returncode}): " \
                                                 f"{(run.stdout + run.stderr).strip()}"
    return json.loads(out.read_text())


def mismatches(table, results) -> list[str]:
    """Every entry whose parse differs from the table: a wrong tree, a refusal where a tree was expected, a tree
    where a refusal was expected, a crash, or an empty refusal message."""
    problems = []
    if len(results) != len(table):
        problems.append(f"{len(results)} results for {len(table)} entries")
    for entry, got in zip(table, results):
        expr = entry["expr"]
        if got.get("expr") != expr:
            problems.append(f"{expr!r}: the result is for {got.get('expr')!r}")
        elif "crashed" in got:
            problems.append(f"{expr!r}: crashed: {got['crashed']}")
        elif entry.get("refused"):
            if "refused" not in got:
                problems.append(f"{expr!r}: expected a refusal, parsed to {got.get('tree')}")
            elif not got["refused"].strip():
                problems.append(f"{expr!r}: refused without a message")
        elif "refused" in got:
            problems.append(f"{expr!r}: refused ({got['refused']}), expected {entry['tree']}")
        elif got.get("tree") != entry["tree"]:
            problems.append(f"{expr!r}: parsed to {got.get('tree')}, expected {entry['tree']}")
    return problems


def wrong_table() -> list[dict]:
    """Three entries with deliberately wrong expectations: a wrong tree, a good one marked refused, a refused one
    given a tree; and one right entry, which must not be reported."""
    table = {e["expr"]: e for e in load_table()}
    wrong = [copy.deepcopy(table[x]) for x in ("(A*B)+C", "A*B", "A**B", "A+B")]
    wrong[0]["tree"][1][0][0] = "par"                        # (A*B) drawn as parallel
    wrong[1] = {"expr": "A*B", "refused": True}
    wrong[2] = {"expr": "A**B", "tree": ["ser", [["in", "A"], ["in", "B"]]]}
    return wrong


def test_table_is_well_formed_and_covers_every_cell():
    table = load_table()
    for entry in table:
        assert isinstance(entry.get("expr"), str), entry
        assert set(entry) in ({"expr", "tree"}, {"expr", "refused"}), entry
        assert entry.get("refused", True) is True, entry

    def leaves_are_names(t):
        if t[0] == "in":
            return len(t) == 2 and isinstance(t[1], str)
        return t[0] in ("ser", "par") and len(t) == 2 and len(t[1]) >= 2 and all(leaves_are_names(c) for c in t[1])

    assert all(leaves_are_names(e["tree"]) for e in table if "tree" in e)
    exprs = [e["expr"] for e in table]
    assert len(exprs) == len(set(exprs)), "an expression is in the table twice"
    assert sum(1 for e in table if e.get("refused")) >= 15
    cell_networks = {yaml.safe_load(p.read_text())["network"] for p in (ROOT / "cells").glob("dom_*.yaml")}
    assert cell_networks and cell_networks <= {e["expr"] for e in table if "tree" in e}


def test_python_parser_matches_the_table():
    table = load_table()
    assert mismatches(table, python_results(table)) == []


def test_ruby_parser_matches_the_table(tmp_path):
    table = load_table()
    assert mismatches(table, ruby_results(table, tmp_path)) == []


def test_python_check_reports_wrong_expectations():
    problems = mismatches(wrong_table(), python_results(wrong_table()))
    assert len(problems) == 3, problems
    assert [p.split(":")[0] for p in problems] == ["'(A*B)+C'", "'A*B'", "'A**B'"]


def test_ruby_check_reports_wrong_expectations(tmp_path):
    problems = mismatches(wrong_table(), ruby_results(wrong_table(), tmp_path))
    assert len(problems) == 3, problems
    assert [p.split(":")[0] for p in problems] == ["'(A*B)+C'", "'A*B'", "'A**B'"]

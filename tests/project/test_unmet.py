"""The unmet list is computed from the checkout, not typed: on a scratch copy of the tracked files, removing a
cell spec, a test or a report makes its row appear, and a measured figure moved just past its target makes its
row appear (just inside, it stays away). `make release` refuses while the list holds a row. The CLI prints the
list and exits 0; an empty list is one line."""
import json
import os
import re
import subprocess
import sys

import pytest
import yaml

from domino.project import blindcheck, release, unmet
from domino.spec import ROOT

pytestmark = pytest.mark.quick


@pytest.fixture(scope="module")
def scratch(tmp_path_factory):
    """The tracked files copied once (tests copy this copy before they damage it)."""
    return blindcheck.copy_tracked(tmp_path_factory.mktemp("unmet") / "main")


@pytest.fixture
def copy(scratch, tmp_path):
    import shutil
    dest = tmp_path / "main"
    shutil.copytree(scratch, dest)
    return dest


def unmet_ids(root):
    return {r.id for r in unmet.rows(root) if not r.met}


def test_the_brief_has_a_row_for_every_item_of_the_statement_of_work():
    ids = {r["id"] for r in unmet.load_brief()}
    cells = ["and2_1", "and2_2", "and3_1", "and3_2", "and4_1", "and4_2", "or2_1", "or2_2", "or4_1", "or4_2",
             "ao21_1", "ao21_2", "ao22_1", "ao22_2", "maj3_1", "cmp_1", "mux2_1", "clkbuf_1"]
    assert {f"sow.build.4-cell.dom_{c}" for c in cells} <= ids
    assert {f"sow.build.{n}" for n in ("1-macro", "2-benches", "3-loop", "5-views", "6-acs4")} <= ids
    assert {f"sow.next.{n}" for n in ("xor2", "sum", "cla", "tree-carry", "min-select", "c2mos", "hot-corner",
                                      "slow-corner", "keeper-monte-carlo")} <= ids
    assert {f"sow.accept.{n}" for n in ("acs-icarus", "table", "oversized-start", "keeper-fault", "footer-fault")} <= ids
    assert {f"sow.fault.{n}" for n in ("spacing", "only-contact", "swapped-inputs", "inner-node", "lef-pin",
                                       "liberty-halved")} <= ids
    assert "sow.ci.time" in ids and {"issue16.dom_or4_1.typ", "issue22.period.slow"} <= ids
    figures = [r for r in unmet.load_brief() if "figure" in r]
    assert figures and all({"target", "unit", "source", "measure"} <= set(r["figure"]) for r in figures)


def test_todays_list_holds_what_is_known_to_be_missing():
    left = unmet_ids(ROOT)
    assert {"sow.build.4-cell.dom_cmp_1", "target.dom_cmp_1", "sow.next.xor2", "sow.next.hot-corner",
            "issue20.corner.fast", "issue16.dom_and2_1.typ", "target.dom_and2_1", "issue16.maj5"} <= left
    assert not {"sow.accept.oversized-start", "sow.build.4-cell.dom_and2_1", "issue16.dom_or4_1.typ", "issue16.dom_or4_1.slow", "target.dom_or4_1",
                "issue16.cap.dom_or4_1.typ", "issue16.precharge.dom_or4_1.typ", "issue16.precharge.dom_or4_1.slow",
                "issue16.fold-stacks", "patterns.every-arc-worst"} & left


def test_removing_a_cell_spec_a_test_or_a_report_makes_its_row_appear(copy):
    before = unmet_ids(copy)
    assert "sow.build.4-cell.dom_or2_2" not in before and "sow.fault.spacing" not in before
    (copy / "cells" / "dom_or2_2.yaml").unlink()
    (copy / "tests" / "check" / "test_checkers.py").unlink()
    (copy / "reports" / "acs4.md").unlink()
    (copy / "lib" / "datasheets" / "dom_ao21_1.md").unlink()
    after = unmet_ids(copy)
    assert after - before == {"sow.build.4-cell.dom_or2_2", "target.dom_or2_2", "droop.dom_or2_2",
                              "sow.fault.spacing", "sow.fault.only-contact", "sow.fault.inner-node",
                              "sow.accept.footer-fault", "sow.build.6-acs4", "sow.build.4-cell.dom_ao21_1",
                              "sow.build.2-droop-stated.dom_ao21_1", "issue16.fold-stacks"}


def _set(copy, cell, corner, key, value):
    path = copy / "reports" / "comparison.json"
    data = json.loads(path.read_text())
    data[corner]["ours"][cell][key] = value
    path.write_text(json.dumps(data))


def test_a_broken_spec_or_a_spec_without_targets_is_its_rows_reason(copy):
    (copy / "cells" / "dom_or2_2.yaml").write_text((copy / "cells" / "dom_or2_2.yaml").read_text()
                                                   .replace('network: "A+B"', 'network: "A+(B"'))
    spec_text = (copy / "cells" / "dom_and3_1.yaml").read_text()
    (copy / "cells" / "dom_and3_1.yaml").write_text(re.sub(r"(?m)^targets:.*$", "", spec_text))
    rows = {r.id: r for r in unmet.rows(copy)}
    assert not rows["target.dom_or2_2"].met and "ends early" in rows["target.dom_or2_2"].detail
    assert not rows["droop.dom_or2_2"].met and not rows["sow.build.4-cell.dom_or2_2"].met
    assert not rows["target.dom_and3_1"].met and "states no delay targets" in rows["target.dom_and3_1"].detail


@pytest.mark.parametrize("factor,listed", [(1.001, True), (0.999, False)])
def test_a_delay_just_past_its_target_makes_its_row_appear(copy, factor, listed):
    from domino import spec
    from domino.size import targets
    tg = targets.for_spec(spec.by_name("dom_or4_1"))      # a cell that meets its targets (issue 16's 0.45 x)
    _set(copy, "dom_or4_1", "slow", "d_clk_ps", tg.d_clk_ps["slow"] * factor)
    row = next(r for r in unmet.rows(copy) if r.id == "target.dom_or4_1")
    assert (not row.met) == listed, row
    if listed:
        assert f"target {tg.d_clk_ps['slow']} ps" in row.detail and "reports/comparison.json" in row.detail


@pytest.mark.parametrize("x_min,listed", [(0.849 * 1.2, True), (0.851 * 1.2, False)])
def test_droop_just_past_its_limit_makes_its_row_appear(copy, x_min, listed):
    _set(copy, "dom_or2_1", "typ", "cs_x_min", x_min)
    row = next(r for r in unmet.rows(copy) if r.id == "droop.dom_or2_1")
    assert (not row.met) == listed, row


@pytest.mark.parametrize("seconds,cores,rc,listed", [(3599, 8, 0, False), (3601, 8, 0, True), (5999, 2, 0, False),
                                                     (6001, 2, 0, True), (100, 8, 1, True)])
def test_the_ci_time_row_reads_the_last_run(copy, seconds, cores, rc, listed):
    assert "sow.ci.time" in unmet_ids(copy)         # no CI run recorded in a fresh copy
    rec = copy / unmet.CI_RECORD
    rec.parent.mkdir(parents=True, exist_ok=True)
    rec.write_text(json.dumps({"seconds": seconds, "cores": cores, "exit": rc}))
    assert ("sow.ci.time" in unmet_ids(copy)) == listed


def _all_met_brief(path):
    path.write_text(yaml.safe_dump({"rows": [
        {"id": "a", "what": "the README", "asked": "test", "built": [{"file": "README.md"}]},
        {"id": "b", "what": "this test", "asked": "test",
         "built": [{"test": "tests/project/test_unmet.py::test_make_release_refuses_while_a_row_is_left"}]}]}))
    return path


def _cli(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "domino.cli", *args], capture_output=True, text=True, cwd=cwd,
                          env={**os.environ, "PYTHONPATH": str(ROOT), "PDK": "ihp-sg13g2"})


def test_the_cli_prints_the_list_and_exits_0():
    run = _cli("unmet")
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("Unmet list: ") and "[not built] sow.next.xor2" in run.stdout
    assert "target.dom_cmp_1" in run.stdout and "measured 1.3" in run.stdout


def test_an_empty_list_is_one_line(tmp_path):
    run = _cli("unmet", "--brief", str(_all_met_brief(tmp_path / "brief.yaml")))
    assert run.returncode == 0 and run.stdout.splitlines() == [
        "Unmet list: empty -- every one of the 2 rows of brief.yaml is built and met."], run.stdout


def _make(*args):
    """The Makefile's own target, run with this interpreter (its venv is the one running the tests)."""
    return subprocess.run(["make", "-s", "-C", str(ROOT), "-o", ".venv/.stamp", f"VPY={sys.executable}", *args],
                          capture_output=True, text=True)


def test_make_release_refuses_while_a_row_is_left(tmp_path):
    out = tmp_path / "rel"
    run = _make("release", f"RELEASE_DIR={out}")
    assert run.returncode != 0
    assert "Unmet list: " in run.stdout and "release refused" in run.stderr
    assert not out.exists()                       # nothing written


def test_a_release_is_cut_when_every_row_is_met_and_is_byte_identical(tmp_path):
    brief = _all_met_brief(tmp_path / "brief.yaml")
    run = _make("release", f"BRIEF={brief}", f"RELEASE_DIR={tmp_path / 'a'}")
    assert run.returncode == 0, run.stdout + run.stderr
    path, rows = release.cut(ROOT, brief, tmp_path / "b")
    a = tmp_path / "a" / path.name
    assert a.read_bytes() == path.read_bytes()
    import tarfile
    names = tarfile.open(path).getnames()
    assert f"retune_domino-{release.version()}/lib/retune_domino_typ.lib" in names
    assert all(n.startswith("retune_domino-") for n in names)


def test_a_broken_brief_is_refused(tmp_path):
    bad = tmp_path / "brief.yaml"
    bad.write_text("rows:\n- id: x\n  what: y\n")
    with pytest.raises(unmet.BriefError, match="needs id, what and asked"):
        unmet.load_brief(bad)
    bad.write_text("rows:\n- {id: x, what: y, asked: z, built: [{file: a}], figure: {}}\n")
    with pytest.raises(unmet.BriefError, match="either 'built' or 'figure'"):
        unmet.load_brief(bad)
    bad.write_text("rows:\n- {id: 'x', what: y, asked: z, built: [{file: a}], for_each: {c: [1, 1]}}\n")
    with pytest.raises(unmet.BriefError, match="duplicate row ids"):
        unmet.load_brief(bad)


def test_a_kit_finding_stays_listed_while_the_kit_file_has_it(tmp_path, monkeypatch):
    """kit_lacks reads the kit's own files: the rectangular-contact finding is listed today; on a copy of the kit
    file without the pattern it is met; with the file gone it is listed (never met by a missing file)."""
    assert "kit.drc-rectangular-contact" in unmet_ids(ROOT)
    check = next(r for r in unmet.load_brief() if r["id"] == "kit.drc-rectangular-contact")["built"][0]["kit_lacks"]
    kit = tmp_path / "kit"
    deck = kit / check["file"]
    deck.parent.mkdir(parents=True)
    monkeypatch.setattr(unmet.preflight, "kit_dir", lambda: kit)
    assert unmet._built(ROOT, [{"kit_lacks": check}]) == f"no {check['file']}"
    deck.write_text("cnt_a_l = cont_sq.without_bbox_width(cnt_a_value.um)\n")
    assert unmet._built(ROOT, [{"kit_lacks": check}]) == f"{check['file']} has /{check['has']}/"
    deck.write_text("cnt_a_l = cont.without_bbox_width(cnt_a_value.um)\n")
    assert unmet._built(ROOT, [{"kit_lacks": check}]) is None

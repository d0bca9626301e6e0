"""LVS alone (the kit's run_lvs.py, read by verify.run_lvs) fails every damage below on a copy and passes the
original: labels swapped, a pin shape on its own island or on another net, one device's W or L just past the
tolerance, two ports swapped in a subcircuit line. The verdict's terms (the lvsdb's pair statuses, its log and the
kit's own summary) each fail alone, and a run folder missing a part is an error. The damages are in lvs_damages.py.
"""
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from domino import LIB, cores, spec
from domino.cell import netlist
from domino.check import faults, verify

from tests.check import lvs_damages as damage

POOL = max(2, cores())


def _lvs_all(jobs: list[tuple], tmp: Path) -> dict:
    """jobs: (tag, gds, lvs schematic, cell); every LVS in parallel, each in its own folder."""
    def one(job):
        tag, gds, cdl, cell = job
        return tag, verify.run_lvs(gds, cdl, cell, tmp / f"lvs_{tag}")
    with ThreadPoolExecutor(POOL) as pool:
        return dict(pool.map(one, jobs))


def _inputs_then_output(s) -> list[str]:
    return [p.name for p in s.pins("input")] + [p.name for p in s.pins("output")]


# ---- the verdict, term by term, on copies of a real run's files ---------------------------------------------------

@pytest.fixture(scope="module")
def good_run(built, tmp_path_factory):
    """A copy of dom_and2_1's LVS folder from the session's build (a match)."""
    src = built["dom_and2_1"].lvs.report.parent
    dst = tmp_path_factory.mktemp("good_run") / "lvs"
    shutil.copytree(src, dst)
    return dst


def _summary(run: Path) -> Path:
    return next(run.glob("lvs_run_*.log"))


def test_the_original_run_reads_as_a_match(good_run):
    match, problems, _ = verify.read_lvs_run(good_run, "dom_and2_1")
    assert match and problems == []


@pytest.mark.parametrize("row, value, expect", [
    ("Status", "FAIL", "Status FAIL"),
    ("Errors", "1", "1 errors"),
    ("Warnings", "1", "1 warnings"),
])
def test_the_kit_summary_alone_fails_the_verdict(good_run, tmp_path, row, value, expect):
    """The lvsdb untouched (every pair a match, no log entry); only the summary row says otherwise."""
    run = tmp_path / "lvs"
    shutil.copytree(good_run, run)
    log = _summary(run)
    text, n = re.subn(rf"(\|\s*{row}\s*\|\s*)\S+", rf"\g<1>{value}", log.read_text())
    assert n == 1
    log.write_text(text)
    match, problems, _ = verify.read_lvs_run(run, "dom_and2_1")
    assert not match and problems == [f"kit summary: {expect}"]


@pytest.mark.parametrize("edit, why", [
    (lambda t: re.sub(r"(\|\s*Status\s*\|\s*)PASS", r"\g<1>UNKNOWN", t), "undecided"),
    (lambda t: re.sub(r"(\|\s*Mode\s*\|\s*)COMPARE", r"\g<1>NET_ONLY", t), "NET_ONLY"),
    (lambda t: re.sub(r"(\|\s*Errors\s*\|\s*)0", r"\g<1>none", t), "unreadable"),
    (lambda t: re.sub(r".*\|\s*Status\s*\|.*\n", "", t), "no Status row"),
    (lambda t: "", "no Status, Mode, Warnings, Errors row"),
])
def test_an_undecided_or_garbled_summary_is_an_error(good_run, tmp_path, edit, why):
    run = tmp_path / "lvs"
    shutil.copytree(good_run, run)
    log = _summary(run)
    log.write_text(edit(log.read_text()))
    with pytest.raises(verify.CheckError, match=why):
        verify.read_lvs_run(run, "dom_and2_1")


def _with_log_entry(lvsdb: Path, entry: str) -> None:
    """Deliberate damage: one log entry written into the lvsdb's cross-reference of the top circuit."""
    text = lvsdb.read_text()
    head = re.search(r"^ X\(dom_and2_1 DOM_AND2_1 1\n", text, re.M)
    assert head, "the top circuit's cross-reference was not found"
    lvsdb.write_text(text[:head.end()] + f"  L(\n   {entry}\n  )\n" + text[head.end():])


@pytest.mark.parametrize("entry, level", [
    ("M(E B('Port mismatch \\'A\\' vs. \\'B\\''))", "error"),
    ("M(W B('Net A is not matched unambiguously'))", "warning"),
])
def test_an_lvsdb_log_entry_alone_fails_the_verdict(good_run, tmp_path, entry, level):
    """Every pair still a match and the summary PASS: the log entry alone fails it."""
    run = tmp_path / "lvs"
    shutil.copytree(good_run, run)
    _with_log_entry(next(run.glob("*.lvsdb")), entry)
    match, problems, _ = verify.read_lvs_run(run, "dom_and2_1")
    assert not match and len(problems) == 1 and problems[0].startswith(f"lvsdb log {level}: ")


def test_a_pair_status_alone_fails_the_verdict(good_run, tmp_path):
    """One device pair of the top circuit's cross-reference set from match (1) to mismatch (0); no log entry and
    the summary PASS: the pair status alone fails it."""
    run = tmp_path / "lvs"
    shutil.copytree(good_run, run)
    db = next(run.glob("*.lvsdb"))
    text = db.read_text()
    top = text.index(" X(dom_and2_1 DOM_AND2_1 1\n")
    m = re.compile(r"^(   D\(\d+ \d+ )1\)$", re.M).search(text, top)
    assert m, "no device pair in the top circuit's cross-reference"
    db.write_text(text[:m.start()] + m.group(1) + "0)" + text[m.end():])
    match, problems, _ = verify.read_lvs_run(run, "dom_and2_1")
    assert not match and len(problems) == 1 and problems[0].endswith(": Mismatch") and "device" in problems[0]


def test_an_info_entry_is_not_a_problem(good_run, tmp_path):
    run = tmp_path / "lvs"
    shutil.copytree(good_run, run)
    _with_log_entry(next(run.glob("*.lvsdb")), "M(I B('a note'))")
    assert verify.read_lvs_run(run, "dom_and2_1")[:2] == (True, [])


def test_the_log_reader_reads_both_key_forms():
    text = ("L(M(E B('Port mismatch \\'A\\' vs. \\'C\\'')) M(W B(\"w\")) M(I B(note)))\n"
            "log(entry(error description('long form')) entry(warning description(x)))")
    assert verify.lvsdb_log(text) == [("error", "Port mismatch 'A' vs. 'C'"), ("warning", "w"), ("info", "note"),
                                      ("error", "long form"), ("warning", "x")]


@pytest.mark.parametrize("what", ["lvsdb", "summary", "lvsdb garbled", "second lvsdb"])
def test_a_run_folder_missing_or_garbling_a_part_is_an_error(good_run, tmp_path, what):
    run = tmp_path / "lvs"
    shutil.copytree(good_run, run)
    db = next(run.glob("*.lvsdb"))
    if what == "lvsdb":
        db.unlink()
    elif what == "summary":
        _summary(run).unlink()
    elif what == "lvsdb garbled":
        db.write_text(db.read_text()[:len(db.read_text()) // 2])
    else:
        shutil.copy(db, run / "other.lvsdb")
    with pytest.raises(verify.CheckError):
        verify.read_lvs_run(run, "dom_and2_1")


# ---- labels swapped: every cell --------------------------------------------------------------------------------

def test_two_labels_swapped_fail_lvs_on_every_cell(built, tmp_path):
    """Every cell: the first two of its inputs (then its output) that are not interchangeable, their labels
    swapped. The pairs are named in the assertion message."""
    jobs, pairs = [], {}
    for s in spec.all_specs():
        pair = damage.first_distinct_pair(netlist.cdl(s), s.name, _inputs_then_output(s), tmp_path)
        assert pair, f"{s.name}: every pin interchangeable with every other"
        pairs[s.name] = pair
        b = built[s.name]
        bad = faults.swap_pins(b.gds, s.name, *pair, tmp_path / f"{s.name}_swapped.gds")
        jobs.append((s.name, bad, b.lvs_cdl, s.name))
    got = _lvs_all(jobs, tmp_path)
    passed = {n: pairs[n] for n, r in got.items() if r.match}
    assert passed == {}, f"labels swapped and LVS still matched: {passed}"
    assert all(r.problems for r in got.values())


@pytest.mark.parametrize("cell, a, b", [("dom_or2_1", "A", "B"), ("dom_or4_1", "B", "D")])
def test_interchangeable_labels_swapped_are_the_same_circuit(built, tmp_path, cell, a, b):
    """Two inputs of an OR (the same devices in parallel): the swap maps the schematic onto itself, and LVS
    matches, as it should."""
    assert damage.same_circuit(netlist.cdl(spec.by_name(cell)), cell, a, b, tmp_path)
    bad = faults.swap_pins(built[cell].gds, cell, a, b, tmp_path / "swapped.gds")
    lvs = verify.run_lvs(bad, built[cell].lvs_cdl, cell, tmp_path / "lvs")
    assert lvs.match, lvs.problems


def test_same_circuit_tells_interchangeable_pins_apart(tmp_path):
    cdl = lambda n: netlist.cdl(spec.by_name(n))
    assert damage.same_circuit(cdl("dom_or2_1"), "dom_or2_1", "A", "B", tmp_path)
    assert not damage.same_circuit(cdl("dom_and2_1"), "dom_and2_1", "A", "B", tmp_path)     # series order
    assert not damage.same_circuit(cdl("dom_ao21_1"), "dom_ao21_1", "A", "C", tmp_path)
    assert not damage.same_circuit(cdl("dom_or2_1"), "dom_or2_1", "A", "Z", tmp_path)


# ---- pin shapes moved ----------------------------------------------------------------------------------------------

ISLAND_CELLS = ["dom_and2_1", "dom_ao21_1", "dom_mux2_1", "dom_clkbuf_1"]


def test_a_pin_on_its_own_island_fails_lvs_alone(built, tmp_path):
    """The pin's shape and label on a new Metal1 island; kit DRC stays clean (shown on dom_and2_1), LVS fails."""
    jobs = []
    for cell in ISLAND_CELLS:
        bad = damage.pin_on_island(built[cell].gds, cell, "A", tmp_path / f"{cell}_island.gds")
        jobs.append((cell, bad, built[cell].lvs_cdl, cell))
    got = _lvs_all(jobs, tmp_path)
    assert {c: r.match for c, r in got.items()} == {c: False for c in ISLAND_CELLS}
    drc = verify.run_drc(jobs[0][1], "dom_and2_1", tmp_path / "drc")
    assert drc.clean, drc.by_rule


@pytest.mark.parametrize("cell", ["dom_and2_1", "dom_ao21_1"])
def test_a_pin_on_another_net_fails_lvs(built, tmp_path, cell):
    jobs = [(f"A_on_{other}", damage.pin_on_other_net(built[cell].gds, cell, "A", other, tmp_path / f"{other}.gds"),
             built[cell].lvs_cdl, cell) for other in ("Z", "CLK")]
    got = _lvs_all(jobs, tmp_path)
    assert {t: r.match for t, r in got.items()} == {"A_on_Z": False, "A_on_CLK": False}


# ---- one device's W or L: the tolerance --------------------------------------------------------------------------

# KLayout compares a device class without a compare delegate with a relative tolerance of 1e-6 of the two values'
# mean; the kit deck gives its MOS classes none. Just past it (2e-6) on each side fails, just inside (5e-7) passes.
TOLERANCE_CASES = [(f, f"{f:.7f}", fails) for f, fails in
                   ((1 + 2e-6, True), (1 - 2e-6, True), (1 + 5e-7, False), (1 - 5e-7, False))]
TOLERANCE_DEVICES = [("dom_and2_1", "MPkeep"), ("dom_and2_1", "MNA"), ("dom_ao21_1", "MPkeep"), ("dom_ao21_1", "MNC")]


def test_one_device_w_or_l_just_past_the_tolerance_fails_lvs(built, tmp_path):
    """The keeper and a network device of two cells; W and L each; each factor on its own copy."""
    jobs, want = [], {}
    for cell, device in TOLERANCE_DEVICES:
        lib = netlist.cdl(spec.by_name(cell))
        for param in ("w", "l"):
            for factor, name, fails in TOLERANCE_CASES:
                tag = f"{cell}_{device}_{param}_{name}"
                path = tmp_path / f"{tag}.cdl"
                path.write_text(damage.lvs_schematic(damage.scale_device(lib, device, param, factor), cell))
                jobs.append((tag, built[cell].gds, path, cell))
                want[tag] = not fails
    got = _lvs_all(jobs, tmp_path)
    assert {t: r.match for t, r in got.items()} == want


def test_scale_device_writes_every_digit():
    lib = netlist.cdl(spec.by_name("dom_and2_1"))
    assert "MPkeep X Z VDD VDD sg13_lv_pmos w=0.1500003u " in damage.scale_device(lib, "MPkeep", "w", 1 + 2e-6)


# ---- two ports swapped in a subcircuit line ------------------------------------------------------------------------

# cells of the blind checks' copy (domino/project/blindcheck.py KEEP)
HEADER_SWAPS = [("dom_and2_1", "A", "Z"), ("dom_and2_1", "A", "B"), ("dom_ao21_1", "A", "C"),
                ("dom_ao21_1", "C", "Z"), ("dom_maj3_1", "A", "B"), ("dom_or4_1", "A", "C")]


def test_two_ports_swapped_in_the_subcircuit_line_fail_lvs(built, tmp_path):
    """An input and the output, and two inputs that are not interchangeable, swapped in the library's .SUBCKT
    line (body unchanged): LVS fails. Two inputs of an OR are interchangeable: the same circuit, and a match."""
    jobs, want = [], {}
    for cell, a, b in HEADER_SWAPS:
        lib = netlist.cdl(spec.by_name(cell))
        tag = f"{cell}_{a}{b}"
        path = tmp_path / f"{tag}.cdl"
        path.write_text(damage.lvs_schematic(damage.swap_header_ports(lib, cell, a, b), cell))
        jobs.append((tag, built[cell].gds, path, cell))
        want[tag] = damage.same_circuit(lib, cell, a, b, tmp_path)
    assert want == {"dom_and2_1_AZ": False, "dom_and2_1_AB": False, "dom_ao21_1_AC": False, "dom_ao21_1_CZ": False,
                    "dom_maj3_1_AB": False, "dom_or4_1_AC": True}
    got = _lvs_all(jobs, tmp_path)
    assert {t: r.match for t, r in got.items()} == want


def test_the_header_read_alone_cannot_see_the_swap(built, tmp_path):
    """Why the LVS schematic wraps the library's subcircuit: given the swapped header directly, LVS matches (the
    port names, not their order, tie the header to the body)."""
    cell = "dom_ao21_1"
    bad = tmp_path / "bare.cdl"
    bad.write_text(damage.swap_header_ports(netlist.cdl(spec.by_name(cell)), cell, "A", "C"))
    assert verify.run_lvs(built[cell].gds, bad, cell, tmp_path / "lvs").match


@pytest.mark.quick
def test_the_lvs_schematic_states_the_committed_views_port_order():
    """Each wrapper's ports: the committed Verilog module's, in order, plus the rails; the same set as the
    committed LEF's and Liberty's pins."""
    verilog = (LIB / "retune_domino.v").read_text()
    lef = (LIB / "retune_domino.lef").read_text()
    lib = (LIB / "retune_domino_typ.lib").read_text()
    for s in spec.all_specs():
        text = netlist.lvs_schematic(netlist.cdl(s), {s.name: netlist.ports(s)})
        header = re.search(rf"^\.SUBCKT {s.name} (.*)$", text, re.M).group(1).split()
        module = re.search(rf"^module {s.name} \((.*?)\);", verilog, re.M).group(1).replace(" ", "").split(",")
        assert [p for p in header if p not in ("VDD", "VSS")] == module, s.name
        macro = re.search(rf"^MACRO {s.name}\n(.*?)^END {s.name}", lef, re.M | re.S).group(1)
        assert set(re.findall(r"^\s*PIN (\S+)", macro, re.M)) == set(header), s.name
        cell = re.search(rf"cell \({s.name}\) \{{(.*?)\n  \}}", lib, re.S).group(1)
        assert set(re.findall(r"pin \((\w+)\)", cell)) == set(module), s.name


@pytest.mark.quick
def test_the_lvs_schematic_refuses_a_header_it_cannot_wrap():
    s = spec.by_name("dom_and2_1")
    lib = netlist.cdl(s)
    with pytest.raises(ValueError, match="no .SUBCKT dom_and2_1"):
        netlist.lvs_schematic(lib.replace("dom_and2_1", "dom_and2_9"), {s.name: netlist.ports(s)})
    with pytest.raises(ValueError, match="has 5 ports"):
        netlist.lvs_schematic(lib.replace(" VDD VSS\n", " VSS\n", 1), {s.name: netlist.ports(s)})

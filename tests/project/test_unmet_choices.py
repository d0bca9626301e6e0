"""The unmet list's extremes, each placed at each position in turn on a scratch copy: the worst of a cell's delays
over its targets (CLK->Z and the latest data input, typ and slow), the largest data input against the neighbour
(CLK left out), the slower of CLK->Z and the latest data input against the neighbour, the clock buffer's slower
transition at either corner, and the droop's nearest limit (every term, both corners). One figure is moved just
past its limit while the rest stay inside: the row appears and names that figure."""
import json
import shutil

import pytest

from domino import spec
from domino.project import unmet
from domino.spec import ROOT
from domino.size import targets

pytestmark = pytest.mark.quick

CELL = "dom_or4_1"        # a cell that meets its targets, its droop limit and its issue-16 figures


@pytest.fixture(scope="module")
def scratch(tmp_path_factory):
    """What these rows read: the brief, the specs, the reports and the Liberty files (copied from the checkout's files, so the test
    runs in a copy that is not a git repository too)."""
    main = tmp_path_factory.mktemp("unmet") / "main"
    for d in ("cells", "reports", "lib"):
        shutil.copytree(ROOT / d, main / d)
    shutil.copy2(ROOT / "brief.yaml", main / "brief.yaml")
    return main


@pytest.fixture
def copy(scratch, tmp_path):
    dest = tmp_path / "main"
    shutil.copytree(scratch, dest)
    return dest


def _edit(copy, corner, cell, fn):
    path = copy / "reports" / "comparison.json"
    data = json.loads(path.read_text())
    fn(data[corner]["ours"][cell], data[corner])
    path.write_text(json.dumps(data))


def _row(copy, rid):
    return unmet.rows(copy, ids={rid})[0]


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("what", ["d_clk_ps", "A", "D"])
def test_the_worst_delay_over_its_target_is_the_rows_figure(copy, corner, what):
    tg = targets.for_spec(spec.by_name(CELL))
    assert _row(copy, f"target.{CELL}").met

    def past(f, _):
        if what == "d_clk_ps":
            f["d_clk_ps"] = tg.d_clk_ps[corner] * 1.001
        else:
            f["d_data_ps"][what] = tg.d_data_ps[corner] * 1.001
    _edit(copy, corner, CELL, past)
    row = _row(copy, f"target.{CELL}")
    assert not row.met and f"{'CLK->Z' if what == 'd_clk_ps' else 'data->Z'} {corner}" in row.detail


@pytest.mark.parametrize("pin, listed", [("A", True), ("D", True), ("CLK", False)])
def test_the_largest_data_input_against_the_neighbour(copy, pin, listed):
    def past(f, table):
        kit = table["kit"][f"{spec.by_name(CELL).neighbour}@0.0234"]
        f["cap_ff"][pin] = kit["cap_ff"] * 1.001
    _edit(copy, "typ", CELL, past)
    assert (not _row(copy, f"issue16.cap.{CELL}.typ").met) == listed


@pytest.mark.parametrize("what", ["d_clk_ps", "A", "D"])
def test_the_slower_of_clk_and_the_latest_data_input_against_the_neighbour(copy, what):
    def past(f, table):
        kit = table["kit"][f"{spec.by_name(CELL).neighbour}@0.0234"]
        v = kit["delay_ps"] * 0.451
        if what == "d_clk_ps":
            f["d_clk_ps"] = v
        else:
            f["d_data_ps"][what] = v
    assert _row(copy, f"issue16.{CELL}.typ").met
    _edit(copy, "typ", CELL, past)
    row = _row(copy, f"issue16.{CELL}.typ")
    assert not row.met and ("CLK->Z" if what == "d_clk_ps" else "data->Z") in row.detail


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("edge", ["tr_z_ps", "tf_z_ps"])
def test_the_clock_buffers_slower_transition_at_either_corner(copy, corner, edge):
    assert _row(copy, "target.dom_clkbuf_1").met
    _edit(copy, corner, "dom_clkbuf_1", lambda f, _: f.__setitem__(edge, 96.6 * 1.001))
    row = _row(copy, "target.dom_clkbuf_1")
    assert not row.met and f"Z transition {corner}" in row.detail


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("key, value", [("cs_x_min", 0.849), ("cs_x_end", 0.979), ("cs_z_max", 0.101),
                                        ("hold_x_min", 0.849), ("hold_x_end", 1.021), ("hold_z_max", 0.101)])
def test_every_droop_term_at_either_corner_is_the_rows_figure(copy, corner, key, value):
    """A value in fractions of VDD just past its limit (X min 85 %, X end within 2 %, Z max 10 %)."""
    assert _row(copy, f"droop.{CELL}").met
    _edit(copy, corner, CELL, lambda f, _: f.__setitem__(key, value * f["vdd"]))
    row = _row(copy, f"droop.{CELL}")
    assert not row.met and f"{corner}: " in row.detail, row.detail


@pytest.mark.parametrize("by_cores", [{8: 35, 1: 90}, {1: 90, 8: 35}])
@pytest.mark.parametrize("cores, want", [(8, 35.0), (16, 35.0), (2, 90.0), (1, 90.0)])
def test_the_ci_time_target_is_the_entry_of_the_most_cores_not_above_the_runs(by_cores, cores, want):
    assert unmet._target({"by_cores": by_cores}, cores) == ("max", want)


def _set_table(text: str, cell: str, rel: str, key: str, values) -> str:
    """The Liberty text with one table of `cell` (from `rel`) replaced by `values` (rows of ns)."""
    import re
    m = re.search(rf"cell \({re.escape(cell)}\) \{{.*?related_pin : \"{rel}\";.*?{key} \([^)]*\) \{{\s*values \((.*?)\);",
                  text, re.S)
    rows = ", \\\n".join('"' + ", ".join(f"{v:.6g}" for v in row) + '"' for row in values)
    return text[:m.start(1)] + rows + text[m.end(1):]


def _drive2_faster(copy, factor_at=None):
    """dom_and2_2's every delay table set to 0.9 x dom_and2_1's in both Liberty files; factor_at = (corner, rel, key,
    i, j, factor): that one entry set to factor x dom_and2_1's instead."""
    from domino.views import libgen
    for corner in ("typ", "slow"):
        path = libgen.lib_path(corner, copy / "lib")
        text = path.read_text()
        for rel, key in (("CLK", "cell_rise"), ("CLK", "cell_fall"), ("A", "cell_rise"), ("B", "cell_rise")):
            v = 0.9 * libgen.table(text, "dom_and2_1", rel, key)[2]
            if factor_at and factor_at[:3] == (corner, rel, key):
                i, j, f = factor_at[3:]
                v[i, j] = f * v[i, j] / 0.9
            text = _set_table(text, "dom_and2_2", rel, key, v)
        path.write_text(text)


@pytest.mark.parametrize("corner, rel, key, i, j", [("typ", "CLK", "cell_rise", 0, 0), ("slow", "CLK", "cell_fall", 4, 4),
                                                    ("typ", "B", "cell_rise", 2, 3), ("slow", "A", "cell_rise", 0, 4)])
@pytest.mark.parametrize("factor, listed", [(1.001, True), (0.999, False)])
def test_one_point_of_a_drive_2_cell_slower_than_drive_1_is_the_rows_figure(copy, corner, rel, key, i, j, factor, listed):
    """Drive 2 faster everywhere but at one point of one table, just slower or just faster there."""
    _drive2_faster(copy, (corner, rel, key, i, j, factor))
    row = _row(copy, "drive2.dom_and2")
    assert (not row.met) == listed, row.detail
    if listed:
        assert f"dom_and2_2 {rel}->Z {key}" in row.detail and f"pF), {corner}:" in row.detail


def test_a_swapped_pair_of_drives_is_listed(copy):
    """Drive 2 faster everywhere: met; the two cells' names swapped in both files: listed."""
    from domino.views import libgen
    _drive2_faster(copy)
    assert _row(copy, "drive2.dom_and2").met
    for corner in ("typ", "slow"):
        path = libgen.lib_path(corner, copy / "lib")
        path.write_text(path.read_text().replace("cell (dom_and2_1)", "cell (x)").replace("cell (dom_and2_2)", "cell (dom_and2_1)")
                        .replace("cell (x)", "cell (dom_and2_2)"))
    row = _row(copy, "drive2.dom_and2")
    assert not row.met and row.detail.startswith("measured 1.11,")

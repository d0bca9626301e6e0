"""The sizing loop on the full grid from an empty cache converges to the committed cell.

One cell, dom_or4_1, and one path: the path from the spec's own start alone (`paths=("given",)` with the spec's
start given), the path that found dom_or4_1's committed answer for issue 16 (13 sites: a 3-finger footer; its
oversized path alone ended infeasible, 1 % over on data->Z at typ: see below). The grid is `search.GRID` unchanged
(checked against the grid the committed sizing used), the steps are `search.STEPS`, and the run has a point
budget by count: the committed run's spec path screened 643 points and confirmed 3; the budget is 680, and a
run that would screen more fails with an error naming the budget.

The oversized start (every width 3x the spec's, 6 inverter fingers) no longer converges to the committed cell:
with the finger counts in the grid, that path reached 3 footer fingers but its best confirmed point missed the
typ data->Z target by 1.3 ps (145.7 against 144.4) and it ended infeasible. brief.yaml keeps that as a row of the
unmet list (sow.accept.oversized-start, the statement of work's acceptance line) until a test of this file shows it converging again.

dom_and2_1 is not run here: its issue-16 targets are reported infeasible and it keeps the sizes it was sized
with for parity; test_every_committed_size_rebuilds_and_passes_again re-judges that point from source and
test_same_sizes_and_bytes_on_1_and_4_jobs runs the loop on it (a grid narrowed around its committed point)."""
import json
import re

from domino.size import search, sizing
from domino import spec

CELL = "dom_or4_1"
BUDGET = 680          # screened points; the run needs 643

# the grid and steps the committed sizing searched (README, "The sizing loop"): the test must not narrow them
COMMITTED_GRID = {
    "stack_w": (0.30, 0.95, 0.05),
    "foot_w": (0.30, 0.95, 0.05),
    "pre_w": (0.30, 1.20, 0.05),
    "keep_w": (0.15, 0.60, 0.05),
    "keep_l": (0.13, 0.63, 0.05),
    "invn_w": (0.30, 0.95, 0.05),
    "invp_w": (0.30, 1.20, 0.05),
    "inv_nf": (1, 6, 1),
    "clk_nf": (1, 5, 2),
    "pre_nf": (1, 3, 1),
    "net_nf": (1, 2, 1),
}


def test_spec_start_converges_to_the_committed_cell(tmp_path):
    assert search.GRID == COMMITTED_GRID and search.STEPS == (0.20, 0.10, 0.05)
    s = spec.by_name(CELL)
    assert sizing.start_point(s, "spec") == {**spec.DEFAULT_SIZES, **s.start}
    cache = tmp_path / "cache"
    assert not cache.exists()                  # an empty cache: every point is drawn and simulated here
    lines = []
    rc = sizing.size_cell(CELL, start="spec", out=tmp_path, cache=cache, grid=search.GRID,
                          paths=("given",), max_points=BUDGET, log=lines.append)
    assert rc == 0, lines[-3:]
    got = json.loads((tmp_path / f"{CELL}.sized.json").read_text())
    committed = json.loads(spec.sized_path(CELL).read_text())
    assert got["sizes"] == committed["sizes"] and got["sites"] == committed["sites"], (got["sizes"], got["sites"])
    assert got["targets"] == committed["targets"]
    assert got["paths"] == 1 and not got["oversized_path"] and got["points_screened"] <= BUDGET
    # nothing came from a cache: every screened and every confirmed point was evaluated in this run
    fresh = [int(m.group(1)) for m in map(re.compile(r"(\d+) evaluated \(the rest cached\)").search, lines) if m]
    assert fresh == [got["points_screened"] + got["points_confirmed"]], (fresh, got["points_screened"])

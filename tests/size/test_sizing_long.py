"""The sizing loop on the full grid, from the oversized start (every width 3x the spec's, the most fingers) and
from an empty cache, converges to the committed cell.

One cell, dom_or4_1, and one path: the path from the oversized start alone (`paths=("given",)` with the
oversized start given). That path is the one that found dom_or4_1's committed answer (9 sites, short keeper);
the spec's own path ends at 10 sites. The grid is `search.GRID` unchanged (checked below against the grid the
committed sizing used), the steps are `search.STEPS`, and the run has a point budget by count: it screened
257 points and confirmed 1 (measured 2026-12-17); the budget is 280, and a run that would screen more fails
with an error naming the budget. Measured 2026-12-17, with other sessions' work on the machine: 10.9 min under
`taskset -c 0,1` (load average about 9 on the 8 cores), 6.2 min on 8 cores (load average about 10).

dom_and2_1 is not run here: its oversized path alone reaches no accepted point (its extraction misses the slow
target by 0.6 ps) and its committed answer comes from the spec's path. What covers it elsewhere:
test_every_committed_size_rebuilds_and_passes_again re-judges its committed point from source (layout, kit DRC,
LVS, extraction, delays within 1 %, droop); test_same_sizes_and_bytes_on_1_and_4_jobs runs the loop on
dom_and2_1 (its spec's start and its oversized start, both clamped to a grid narrowed to stack 0.70-0.80 and
inverter PMOS 0.80-0.90 around the committed point) and asserts the committed sizes. Its full-grid multi-start
run from the oversized start is not part of the tests (`python -m domino.cli size dom_and2_1 --start oversized`)."""
import json
import re

from domino.size import search, sizing
from domino import spec

CELL = "dom_or4_1"
BUDGET = 280          # screened points; the run needs 257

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


def test_oversized_start_converges_to_the_committed_cell(tmp_path):
    assert search.GRID == COMMITTED_GRID and search.STEPS == (0.20, 0.10, 0.05)
    s = spec.by_name(CELL)
    start = sizing.start_point(s, "oversized")
    assert all(start[k] >= 2.9 * s.start[k] for k in s.start if k.endswith("_w") and k != "keep_w")
    assert start["inv_nf"] == search.GRID["inv_nf"][1]
    cache = tmp_path / "cache"
    assert not cache.exists()                  # an empty cache: every point is drawn and simulated here
    lines = []
    rc = sizing.size_cell(CELL, start="oversized", out=tmp_path, cache=cache, grid=search.GRID,
                          paths=("given",), max_points=BUDGET, log=lines.append)
    assert rc == 0, lines[-3:]
    got = json.loads((tmp_path / f"{CELL}.sized.json").read_text())
    committed = json.loads(spec.sized_path(CELL).read_text())
    assert got["sizes"] == committed["sizes"] and got["sites"] == committed["sites"], (got["sizes"], got["sites"])
    assert got["targets"] == committed["targets"]
    assert got["paths"] == 1 and got["oversized_path"] and got["points_screened"] <= BUDGET
    # nothing came from a cache: every screened and every confirmed point was evaluated in this run
    fresh = [int(m.group(1)) for m in map(re.compile(r"(\d+) evaluated \(the rest cached\)").search, lines) if m]
    assert fresh == [got["points_screened"] + got["points_confirmed"]], (fresh, got["points_screened"])

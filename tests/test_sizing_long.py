"""The sizing loop on the full grid from an oversized start (every width 3x the spec's, the most fingers)
returns the same cell as the committed result, which the loop reached from the spec's own start.

Each cell is a full sizing run from an empty cache, so this also re-sizes both committed cells from source
(both side by side: 1001 s on 8 cores, measured 2026-12-16). They run in `make test` (and so in CI) on 4 cores or more; on fewer cores (a
2-core CI machine) they would take about an hour each, so they are reported as skipped, not passed."""
import json

import pytest

from domino import cores, sizing, spec


FEW_CORES = cores() < 4


@pytest.mark.skipif(FEW_CORES, reason="fewer than 4 cores: two full sizing runs would push CI past 90 min")
def test_oversized_start_converges_to_the_committed_cell(tmp_path):
    """Both cells side by side (each run is the full multi-start loop from its own empty cache)."""
    from concurrent.futures import ThreadPoolExecutor
    cells = ["dom_and2_1", "dom_or4_1"]

    def size(cell):
        s = spec.by_name(cell)
        start = sizing.start_point(s, "oversized")
        assert all(start[k] >= 2.9 * s.start[k] for k in s.start if k.endswith("_w") and k != "keep_w")
        out = tmp_path / cell
        out.mkdir()
        jobs = max(2, cores() // len(cells))
        assert sizing.size_cell(cell, jobs=jobs, start="oversized", out=out, cache=out / "cache") == 0
        return json.loads((out / f"{cell}.sized.json").read_text())
    with ThreadPoolExecutor(len(cells)) as pool:
        got = dict(zip(cells, pool.map(size, cells)))
    for cell in cells:
        committed = json.loads(spec.sized_path(cell).read_text())
        assert got[cell]["sizes"] == committed["sizes"] and got[cell]["sites"] == committed["sites"], cell

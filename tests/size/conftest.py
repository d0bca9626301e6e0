import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from domino import cores, spec
from domino.size import evaluate
from tests.size.runs import committed_targets

# every committed sized cell with a dynamic node (the clock buffer has its own search and tests)
SIZED = sorted(p.name[: -len(".sized.json")] for p in spec.CELLS.glob("dom_*.sized.json")
               if not spec.by_name(p.name[: -len(".sized.json")]).is_buffer)


@pytest.fixture(scope="session")
def real_cache(tmp_path_factory):
    """One verdict cache for the session's real confirmations: the committed sizes rebuilt and a replayed run's
    accepted point are the same confirmation (same cell, point and targets), judged for real once and read back
    by the next test that asks for it. Screens are judged in each test's own folder."""
    return tmp_path_factory.mktemp("real_verdicts")


@pytest.fixture(scope="session")
def committed_verdicts(built, real_cache) -> dict:
    """Every committed sized cell judged for real at the targets it met, the cells side by side: its drawing and
    its kit DRC and LVS verdicts are the session's build of the cell (`built`: the same macro parameters and the
    same schematic, which `evaluate` checks before it takes them), its schematic screen, Magic extraction and
    extracted delay and droop at both corners run here. The verdicts land in the session's cache of real
    confirmations, where a replayed run's accepted point (a committed cell) finds its own."""
    def judge(cell):
        s = spec.by_name(cell)
        committed = json.loads(spec.sized_path(cell).read_text())
        return evaluate.evaluate(s, {**committed["sizes"], "l": s.size("l")}, committed_targets(cell),
                                 cache=real_cache, checked=built[cell])
    with ThreadPoolExecutor(max(2, cores() // 2)) as pool:
        return dict(zip(SIZED, pool.map(judge, SIZED)))

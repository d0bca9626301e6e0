"""The sizing loop's grid: snapping and neighbours are deterministic and stay inside the grid."""
from domino import evaluate, search, spec


def test_canon_snaps_to_the_grid_and_clamps():
    p = search.canon({"stack_w": 0.77, "foot_w": 5.0, "pre_w": 0.1, "keep_w": 0.15, "keep_l": 0.26,
                      "invn_w": 0.42, "invp_w": 0.56, "inv_nf": 9})
    assert p["stack_w"] == 0.75 and p["keep_l"] == 0.28 and p["foot_w"] == 0.95 and p["pre_w"] == 0.3 and p["inv_nf"] == 4


def test_moves_are_one_step_in_a_fixed_order():
    p = search.canon({k: lo for k, (lo, hi, st) in search.GRID.items()})
    first = list(search.moves(p))
    assert first == list(search.moves(p))
    assert all(d == 1 for _, d, _ in first)          # nothing below the minimum
    for k, d, q in first:
        assert sum(q[j] != p[j] for j in p) == 1 and q[k] > p[k]


def test_screen_passes_defaults_and_counts_sites(tmp_path):
    s = spec.by_name("dom_and2_1")
    t = evaluate.Targets({"typ": 1000, "slow": 1500}, {"typ": 1000, "slow": 1500})
    v = evaluate.screen(s, dict(s.sizes), t, cache=tmp_path)
    assert v.rejected_by is None and not v.accepted and v.sites == 8
    assert "drc" not in v.seconds

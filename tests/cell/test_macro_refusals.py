"""Bad parameters make domino.rb exit non-zero with a message naming the parameter and its limit,
and no GDS is written."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from domino.cell import layout
from domino.check import verify

pytestmark = pytest.mark.quick

GOOD = {"network": "A*B", "inputs": "A,B"}

CASES = [
    ({"stack_w": 0.2}, "w_A=0.2 um is under the contacted minimum 0.3"),
    ({"foot_w": 0.25}, "foot_w=0.25 um is under the contacted minimum 0.3"),
    ({"keep_w": 0.1}, "keep_w=0.1 um is under the model minimum 0.15"),
    ({"l": 0.12}, "l=0.12 below Gat.a 0.13"),
    ({"inv_nf": 0}, "inv_nf=0: output inverter fingers must be 1..8"),
    ({"inv_nf": 8, "max_sites": 10}, "more than max_sites=10"),
    ({"invp_w": 1.4}, "do not fit the row"),
    ({"stack_w": 1.2}, "NWell spacing limit"),
    ({"stack_w": 0.7433}, "off the 0.005 um grid"),
    ({"network": "A*Q"}, "unknown input 'Q'"),
    ({"network": "A*(B"}, "missing ')'"),
    ({"network": "A**B"}, "unexpected '*'"),
    ({"network": "A*B+"}, "ends too early"),
    ({"kind": "latch"}, "kind=latch: domino or buffer"),
    ({"inputs": "A,B,C"}, "'C' is not used"),
    ({"inputs": "A,CLK", "network": "A*CLK"}, "reserved net name"),
    # fingers: the footer's count odd (its last column is the foot), the precharge on at most as many, the
    # network's only on parallel inputs, none on the buffer; the foot bridge needs room above a VSS contact
    ({"clk_nf": 2}, "clk_nf=2: footer fingers must be 1, 3, 5 or 7"),
    ({"clk_nf": 9}, "clk_nf=9: footer fingers must be 1, 3, 5 or 7"),
    ({"clk_nf": 3, "pre_nf": 4}, "pre_nf=4: precharge fingers must be 1..clk_nf (3)"),
    ({"pre_nf": 0}, "pre_nf=0: precharge fingers must be 1..clk_nf (1)"),
    ({"network": "A+B", "net_nf": 4}, "net_nf=4: network fingers must be 1..3"),
    ({"net_nf": 3}, "network 'A*B' has no single-row order"),                       # n1 three times
    ({"network": "A*B*C", "inputs": "A,B,C", "net_nf": 2}, "has no single-row order"),   # bridges nested
    ({"kind": "buffer", "inputs": "A", "clk_nf": 3}, "the clock buffer has no clock or network fingers"),
    ({"clk_nf": 3, "stack_w": 0.635, "foot_w": 0.635, "invn_w": 0.42},
     "no room for a contact under the foot bridge (widest NMOS >= 0.64 um)"),
    # one width per series stack (drawn, a 5 nm step in the Activ between two stacked gates broke Act.c)
    ({"w_A": 0.745}, "cell dom_bad: w_A=0.745 um differs from w_B=0.74 um in the series stack A*B"),
    ({"w_A": 0.735}, "cell dom_bad: w_A=0.735 um differs from w_B=0.74 um in the series stack A*B"),
    ({"network": "A*(B*C)", "inputs": "A,B,C", "w_C": 0.79},
     "cell dom_bad: w_C=0.79 um differs from w_A=0.74, w_B=0.74 um in the series stack A*B*C"),
    ({"network": "(A*B)+C", "inputs": "A,B,C", "w_B": 0.69, "w_C": 0.69},
     "cell dom_bad: w_B=0.69 um differs from w_A=0.74 um in the series stack A*B"),
]

# just inside each finger limit: drawn
INSIDE = [
    {"clk_nf": 3, "stack_w": 0.64, "foot_w": 0.64, "invn_w": 0.42},
    {"clk_nf": 7, "pre_nf": 7},
    {"network": "A+B", "net_nf": 3},
]


@pytest.mark.parametrize("change,message", CASES, ids=[c[1][:30] for c in CASES])
def test_bad_parameter_is_refused(tmp_path, change, message):
    params = {**GOOD, **change}
    with pytest.raises(layout.LayoutError) as err:
        layout.draw("dom_bad", params, tmp_path)
    assert message in str(err.value)
    assert "exit 2" in str(err.value)
    assert not (tmp_path / "dom_bad.gds").exists()


def test_good_parameters_draw(tmp_path):
    res = layout.draw("dom_good", GOOD, tmp_path)
    assert res.gds.exists() and res.place["sites"] >= 1


@pytest.mark.parametrize("change", INSIDE, ids=[" ".join(f"{k}={v}" for k, v in c.items()) for c in INSIDE])
def test_fingers_just_inside_their_limits_draw(tmp_path, change):
    res = layout.draw("dom_good", {**GOOD, **change}, tmp_path)
    assert res.gds.exists()
    roles = [c["role"] for c in res.place["columns"]]
    assert roles.count("clk") == change.get("clk_nf", 1)


def test_network_fingers_sit_side_by_side(tmp_path):
    """An OR's transistors in two fingers each: A A B B C C D D, each pair sharing its X (or foot)."""
    res = layout.draw("dom_good", {"network": "A+B+C+D", "inputs": "A,B,C,D", "net_nf": 2}, tmp_path)
    assert res.place["order"] == ["foot", "A", "X", "A", "foot", "B", "X", "B", "foot", "C", "X", "C", "foot",
                                  "D", "X", "D", "foot"]


def test_stack_fingers_draw(tmp_path):
    """A two-high stack in two fingers sharing its inner net: `foot | X A n1 B foot B n1 A X`, the two n1 columns
    joined by a bridge along the top of the NMOS band over the foot column between them (place.json records the
    bridge's height). Its kit DRC and LVS: tests/check/test_checkers.py."""
    res = layout.draw("dom_good", {**GOOD, "net_nf": 2}, tmp_path)
    assert res.place["order"] == ["foot", "|", "X", "A", "n1", "B", "foot", "B", "n1", "A", "X"]
    lo, hi = res.place["y"]["foot_bridge"]
    assert res.place["y"]["nmos_bottom"] < lo < hi <= res.place["y"]["r1"][0]


def test_a_stack_of_equal_widths_given_per_input_draws_as_the_stack_width(tmp_path):
    plain = layout.draw("dom_good", GOOD, tmp_path / "plain")
    given = layout.draw("dom_good", {**GOOD, "w_A": 0.74, "w_B": 0.74}, tmp_path / "given")
    assert given.gds.exists() and given.place == plain.place


# parallel branches with their own widths: the OR's inputs, and a branch in parallel inside a stack
PARALLEL = [
    {"network": "A+B", "w_A": 0.745},
    {"network": "A*(B+C)", "inputs": "A,B,C", "w_B": 0.79, "w_C": 0.64},
]


def test_parallel_inputs_of_their_own_width_draw_kit_drc_clean(tmp_path):
    cases = [{**GOOD, **c} for c in PARALLEL]
    res = [layout.draw("dom_good", p, tmp_path / str(k)) for k, p in enumerate(cases)]
    with ThreadPoolExecutor(2) as pool:
        drc = list(pool.map(lambda k: verify.run_drc(res[k].gds, "dom_good", tmp_path / f"drc{k}"), range(len(res))))
    for p, d in zip(cases, drc):
        assert d.clean, (p, d.by_rule)

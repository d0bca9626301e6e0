"""Bad parameters make domino.rb exit non-zero with a message naming the parameter and its limit,
and no GDS is written."""
import pytest

from domino.cell import layout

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

# Errors at chosen biases
import pytest

from gatebiasnet.wells import fit
from gatebiasnet.wells.model import Element


def rows_for(current, cap, temp=-40.0, bias=0.5):
    return [
        {"purpose": "fit", "kind": "dc", "state": "0", "temp": temp, "well": "",
         "fbb_n": bias, "fbb_p": bias, "i_vpb": -current, "i_vnb": current, "c": None},
        {"purpose": "fit", "kind": "cap", "state": "0", "temp": temp, "well": "n",
         "fbb_n": bias, "fbb_p": bias, "i_vpb": None, "i_vnb": None, "c": cap},
        {"purpose": "fit", "kind": "dc", "state": "1", "temp": temp, "well": "",
         "fbb_n": bias, "fbb_p": bias, "i_vpb": -current, "i_vnb": current, "c": None},
        {"purpose": "fit", "kind": "cap", "state": "1", "temp": temp, "well": "n",
         "fbb_n": bias, "fbb_p": bias, "i_vpb": None, "i_vnb": None, "c": cap},
    ]


@pytest.mark.parametrize("order", [("good", "poor"), ("poor", "good")])
def test_errors_at_takes_the_worse_element(reference_values, order):
    print(f"[test] fit: errors_at picks the worse element, states in order {order}")
    good = Element.from_dict(reference_values)
    poor = Element.from_dict(dict(reference_values, IS=reference_values["IS"] * 1.2,
                                  C0=reference_values["C0"] * 1.3))
    current = float(good.current(0.5, -40.0))
    cap = float(good.capacitance(0.5, -40.0))
    elements = {"good": good, "poor": poor}
    wells = {"n": {"elements": {state: {"parameters": elements[name].to_dict()}
                                for state, name in zip(("0", "1"), order)}}}
    table = fit.errors_at(wells, rows_for(current, cap), -40.0, (0.5, 0.3))
    expected_current = abs(float(poor.current(0.5, -40.0)) - current) / (0.05 * current + 1e-12)
    expected_cap = abs(float(poor.capacitance(0.5, -40.0)) - cap) / (0.05 * cap + 0.05e-15)
    print(f"[test]   current {table[('n', 0.5)]['current']:.3f}, "
          f"capacitance {table[('n', 0.5)]['capacitance']:.3f}")
    assert table[("n", 0.5)]["current"] == pytest.approx(expected_current)
    assert table[("n", 0.5)]["capacitance"] == pytest.approx(expected_cap)
    assert table[("n", 0.3)] == {"current": None, "capacitance": None}

# Element parameters and class bounds
import math

import pytest

from gatebiasnet.wells import model
from gatebiasnet.wells.model import Element, ModelError


def test_from_dict_accepts_a_full_set(reference_values):
    print("[test] model: a full parameter set loads")
    element = Element.from_dict(reference_values)
    assert element.to_dict() == reference_values


def test_from_dict_missing_parameter(reference_values):
    print("[test] model: a missing parameter is refused")
    del reference_values["VJ"]
    with pytest.raises(ModelError, match=r"missing: VJ"):
        Element.from_dict(reference_values)


def test_from_dict_unknown_parameter(reference_values):
    print("[test] model: an unknown parameter is refused")
    reference_values["BV"] = 10.0
    with pytest.raises(ModelError, match=r"unknown model parameters: BV"):
        Element.from_dict(reference_values)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "1e-13"])
def test_from_dict_non_finite_value(reference_values, value):
    print(f"[test] model: IS = {value!r} is refused")
    reference_values["IS"] = value
    with pytest.raises(ModelError, match=r"IS is not a finite number"):
        Element.from_dict(reference_values)


def test_allowances_are_pinned():
    # The class bounds are part of the specification, so a change here must be deliberate.
    print("[test] model: class bounds are 5% + 1 pA and 5% + 0.05 fF")
    assert model.CURRENT_REL == 0.05
    assert model.CURRENT_ABS == 1e-12
    assert model.CAP_REL == 0.05
    assert model.CAP_ABS == 0.05e-15


@pytest.mark.parametrize("allowance, measured, inside, past", [
    (model.current_allowance, 1e-6, 1.0499e-6, 1.0501e-6),
    (model.current_allowance, 1e-6, 0.9501e-6, 0.9499e-6),
    (model.current_allowance, 0.0, 0.99e-12, 1.01e-12),
    (model.cap_allowance, 10e-15, 10.549e-15, 10.551e-15),
    (model.cap_allowance, 10e-15, 9.451e-15, 9.449e-15),
    (model.cap_allowance, 0.0, 0.049e-15, 0.051e-15),
])
def test_excess_at_the_bound(allowance, measured, inside, past):
    print(f"[test] model: {allowance.__name__} around {measured:g}")
    ratio_inside = model.excess([inside], [measured], allowance)[0]
    ratio_past = model.excess([past], [measured], allowance)[0]
    print(f"[test]   ratios {ratio_inside:.5f} and {ratio_past:.5f}")
    assert ratio_inside <= 1 < ratio_past


def test_excess_refuses_bad_input():
    print("[test] model: excess refuses unequal lengths and non-finite values")
    with pytest.raises(ModelError, match="length"):
        model.excess([1.0, 2.0], [1.0], model.current_allowance)
    with pytest.raises(ModelError, match="not finite"):
        model.excess([math.nan], [1.0], model.current_allowance)


@pytest.mark.parametrize("ratios, labels, expected", [
    ([0.3, 0.9], ["first", "second"], (0.9, "second")),
    ([0.9, 0.3], ["first", "second"], (0.9, "first")),
])
def test_worst_picks_the_larger(ratios, labels, expected):
    print(f"[test] model: worst of {ratios}")
    assert model.worst(ratios, labels) == expected


def test_worst_of_nothing():
    print("[test] model: worst of an empty list is refused")
    with pytest.raises(ModelError, match="no points"):
        model.worst([], [])

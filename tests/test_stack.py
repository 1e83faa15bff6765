# Stack path, state mean and their model files
import math

import numpy as np
import pytest
from conftest import synthetic
from scipy.optimize import brentq

from gatebiasnet.wells import fit, measure, model
from gatebiasnet.wells.model import Average, Element, ModelError, StackPath, element_of

# a stack node that sits 10 to 150 mV below its rail over the fit range
PATH = {"IF": 1e-12, "NF": 2.5, "EAF": 0.4, "ID": 1e-13, "ND": 2.0, "NU": 1.5, "EAD": 0.6,
        "ISJ": 2e-16, "NJ": 1.1, "EGJ": 0.8, "XTIJ": 3.0}
TEMPS = (-40.0, 25.0, 85.0, 125.0)
GRID = np.linspace(0.0, 0.55, 45)


def hand_node(values, fbb, temp):
    """The node and its junction current written out from the three formulas."""
    kelvin = temp + model.CELSIUS_TO_KELVIN
    nominal = model.TNOM + model.CELSIUS_TO_KELVIN
    vt = model.K_OVER_Q * kelvin
    ratio = kelvin / nominal
    cooling = (1 / nominal - 1 / kelvin) / model.K_OVER_Q
    feed_scale = values["IF"] * math.exp(values["EAF"] * cooling)
    drain_scale = values["ID"] * math.exp(values["EAD"] * cooling)
    junction_scale = (values["ISJ"] * math.exp((ratio - 1) * values["EGJ"] / (values["NJ"] * vt))
                      * ratio ** (values["XTIJ"] / values["NJ"]))

    def feed(u):
        return feed_scale * math.exp(fbb / (values["NF"] * vt)) * (1 - math.exp(-u / vt))

    def drain(u):
        return drain_scale * math.exp((fbb / values["ND"] - u / values["NU"]) / vt)

    def junction(u):
        return junction_scale * (math.exp((fbb - u) / (values["NJ"] * vt)) - 1)

    u = brentq(lambda u: feed(u) - drain(u) - junction(u), 0.0, 2.0, xtol=1e-15, rtol=1e-15)
    return u, junction(u)


# Stack path
@pytest.mark.parametrize("temp", TEMPS)
def test_node_solves_the_balance(temp):
    print(f"[test] stack: the node balances feed, drain and junction at {temp:g} C")
    path = StackPath(**PATH)
    p = path.at(temp)
    u = path.node(GRID, temp)
    feed = p["IF"] * np.exp(GRID / (p["NF"] * p["VT"])) * -np.expm1(-u / p["VT"])
    balance = path.balance(u, GRID, p)[0]
    print(f"[test]   node {u.min() * 1e3:.1f} to {u.max() * 1e3:.1f} mV, worst balance "
          f"{np.max(np.abs(balance)):.2e} A, {np.max(np.abs(balance) / feed):.2e} of the feed")
    assert np.all((u > 0) & (u < model.STACK_SPAN))
    assert np.max(np.abs(balance)) < 1e-18
    assert np.all(np.abs(balance) < 1e-12 * feed)

    # a root, not an end of the bracket
    assert np.all(path.balance(u - 1e-6, GRID, p)[0] < 0)
    assert np.all(path.balance(u + 1e-6, GRID, p)[0] > 0)


def test_node_with_a_temperature_per_point():
    print("[test] stack: one call with a temperature per point gives each temperature's node")
    path = StackPath(**PATH)
    fbb = np.concatenate([GRID, GRID])
    temps = np.repeat([-40.0, 125.0], GRID.size)
    together = path.node(fbb, temps)
    apart = np.concatenate([path.node(GRID, -40.0), path.node(GRID, 125.0)])
    print(f"[test]   largest difference {np.max(np.abs(together - apart)):.1e} V")
    assert np.max(np.abs(together - apart)) <= 1e-15


@pytest.mark.parametrize("steps", [0, 1])
def test_node_without_newton_steps_is_halved(monkeypatch, steps):
    print(f"[test] stack: with {steps} Newton step(s) the node is found by halving alone")
    path = StackPath(**PATH)
    newton = path.node(GRID, 25.0)
    monkeypatch.setattr(model, "STACK_STEPS", steps)
    halved = path.node(GRID, 25.0)
    print(f"[test]   largest difference {np.max(np.abs(newton - halved)):.1e} V")
    assert np.max(np.abs(newton - halved)) <= 1e-15
    p = path.at(25.0)
    assert np.all(path.balance(halved - 1e-9, GRID, p)[0] < 0)
    assert np.all(path.balance(halved + 1e-9, GRID, p)[0] > 0)


@pytest.mark.parametrize("temp", TEMPS)
def test_current_rises_with_fbb(temp):
    print(f"[test] stack: the junction current rises with FBB at {temp:g} C")
    current = StackPath(**PATH).current(GRID, temp)
    print(f"[test]   {current[0]:.3e} A at 0 V, {current[-1]:.3e} A at 0.55 V")
    assert np.all(np.diff(current) > 0)


def test_current_matches_a_hand_evaluation():
    fbb, temp = 0.45, 85.0
    print(f"[test] stack: current at {fbb} V and {temp:g} C against the formulas by hand")
    path = StackPath(**PATH)
    u, current = hand_node(PATH, fbb, temp)
    node = float(path.node(fbb, temp))
    model_current = float(path.current(fbb, temp))
    print(f"[test]   hand: node {u * 1e3:.4f} mV, current {current:.6e} A")
    print(f"[test]   model: node {node * 1e3:.4f} mV, current {model_current:.6e} A")
    assert node == pytest.approx(u, abs=1e-12)
    assert model_current == pytest.approx(current, rel=1e-9)


def test_element_adds_its_stack(reference_values):
    print("[test] stack: an element's current is its own plus its stack path's, and its "
          "capacitance is unchanged")
    plain = Element.from_dict(reference_values)
    stacked = Element.from_dict(dict(reference_values, stack=[PATH]))
    assert stacked.to_dict() == dict(reference_values, stack=[PATH])
    for temp in TEMPS:
        expected = plain.current(GRID, temp) + StackPath(**PATH).current(GRID, temp)
        assert stacked.current(GRID, temp) == pytest.approx(expected, rel=1e-12, abs=1e-30)
        assert np.array_equal(stacked.capacitance(GRID, temp), plain.capacitance(GRID, temp))


def test_fit_recovers_a_stack_path(reference_values):
    truth = Element.from_dict(dict(reference_values, stack=[PATH]))
    data = synthetic(truth)
    print(f"[test] stack: a known element with a stack path, {data.current.size} currents")
    assert data.stacked
    fitted, detail = fit.fit_well(data, "stacked")
    print(f"[test]   {detail}")
    assert len(fitted.stack) == 1
    assert detail["parts"]["stack"] < 0.2
    for temp in measure.FIT_TEMPS:
        assert fitted.stack[0].current(GRID, temp) == pytest.approx(
            truth.stack[0].current(GRID, temp), rel=0.01, abs=1e-15)
    assert fit.judge(fitted, data)["current_excess"] < 0.2


def test_fit_without_stack_node(cases):
    print("[test] stack: buf_8 state 0 has no stack node, so its n-well element has no stack path")
    rows = measure.read_rows(cases / "buf_8_state0.csv")
    data = fit.well_data(rows, "n", "0")
    assert not data.stacked and np.all(data.internal == 0)

    # the case keeps ten judged frequencies of every fit sweep, 1 Hz to 1 GHz
    assert data.sweep.size == 10 * data.cap.size
    element, detail = fit.fit_well(data, "buf_8 n-well, state 0")
    print(f"[test]   {detail}")
    assert element.stack == () and "stack" not in detail["parts"]
    assert element.to_dict()["stack"] == []


# Model files
@pytest.mark.parametrize("stack, message", [
    ([{name: value for name, value in PATH.items() if name != "NJ"}],
     "stack path parameters missing: NJ"),
    ([dict(PATH, BV=10.0)], "unknown stack path parameters: BV"),
    ([dict(PATH, IF=math.nan)], "stack path parameter IF is not a finite number"),
    ([dict(PATH, ISJ=math.inf)], "stack path parameter ISJ is not a finite number"),
    ([dict(PATH, NU="1.5")], "stack path parameter NU is not a finite number"),
    ([dict(PATH, EAF=True)], "stack path parameter EAF is not a finite number"),
    ([dict(PATH, ID=0.0)], "IF, ID and ISJ must be positive"),
    ([dict(PATH, NJ=-1.1)], "NF, ND, NU and NJ must be positive"),
    ([1e-12], "stack path is not a table of parameters"),
    (dict(PATH), "stack is not a list"),
    (None, "stack is not a list"),
    ("[]", "stack is not a list"),
])
def test_garbled_stack_is_refused(reference_values, stack, message):
    print(f"[test] stack: a garbled stack is refused with {message!r}")
    with pytest.raises(ModelError, match=message):
        Element.from_dict(dict(reference_values, stack=stack))


def test_missing_stack_is_refused(reference_values):
    print("[test] stack: a model file without a stack entry is refused")
    del reference_values["stack"]
    with pytest.raises(ModelError, match="missing: stack"):
        Element.from_dict(reference_values)


def test_mean_entry_loads_its_states(reference_values):
    print("[test] stack: a mean entry loads as the average of the states it names")
    elements = {"0": {"parameters": reference_values},
                "1": {"parameters": dict(reference_values, stack=[PATH])},
                "mean": {"average_of": ["0", "1"]}}
    mean = element_of(elements, "mean")
    assert isinstance(mean, Average) and len(mean.members) == 2
    assert mean.members[1].stack == (StackPath(**PATH),)
    assert isinstance(element_of(elements, "1"), Element)


@pytest.mark.parametrize("others, mean, message", [
    ({"1": {"unsettled": "undecided"}}, {"average_of": ["0", "1"]},
     "averages state '1', which has no parameters"),
    ({}, {"average_of": ["0", "mean"]}, "averages state 'mean'"),
    ({}, {"average_of": ["0", "2"]}, "averages state '2'"),
    ({}, {"average_of": []}, "not a list of states"),
    ({}, {"average_of": "0"}, "not a list of states"),
    ({}, {"average_of": [["0"]]}, "not a list of states"),
    ({}, {"average_of": ["0", "0"]}, "names a state twice"),
    ({}, {"unsettled": "state 1 is not settled"}, "neither parameters nor average_of"),
])
def test_bad_mean_entry_is_refused(reference_values, others, mean, message):
    print(f"[test] stack: a mean entry {mean} is refused")
    elements = {"0": {"parameters": reference_values}, **others, "mean": mean}
    with pytest.raises(ModelError, match=message):
        element_of(elements, "mean")


def test_absent_element_is_refused(reference_values):
    print("[test] stack: a file without a mean entry has no element for it")
    with pytest.raises(ModelError, match="no element 'mean'"):
        element_of({"0": {"parameters": reference_values}}, "mean")


# State mean
def test_average_of_two_elements(reference_values):
    print("[test] stack: the mean of two unequal elements, in both orders")
    first = Element.from_dict(reference_values)
    second = Element.from_dict(dict(reference_values, IS=3 * reference_values["IS"], N=1.4,
                                    CJO=0.5 * reference_values["CJO"],
                                    C0=2 * reference_values["C0"], stack=[PATH]))
    for temp in TEMPS:
        currents = (first.current(GRID, temp), second.current(GRID, temp))
        caps = (first.capacitance(GRID, temp), second.capacitance(GRID, temp))
        assert not np.allclose(*currents, rtol=0.01, atol=0)
        assert not np.allclose(*caps, rtol=0.01, atol=0)
        for members in ((first, second), (second, first)):
            mean = Average(members)
            assert mean.current(GRID, temp) == pytest.approx((currents[0] + currents[1]) / 2,
                                                             rel=1e-12, abs=1e-30)
            assert mean.capacitance(GRID, temp) == pytest.approx((caps[0] + caps[1]) / 2,
                                                                 rel=1e-12)
    print(f"[test]   at 0.55 V and 125 C: {float(first.current(0.55, 125.0)):.4e} A and "
          f"{float(second.current(0.55, 125.0)):.4e} A give "
          f"{float(Average((first, second)).current(0.55, 125.0)):.4e} A")


def test_average_needs_a_member():
    print("[test] stack: a mean of no element is refused")
    with pytest.raises(ModelError, match="at least one element"):
        Average(())


def test_stack_path_between_fit_temperatures(cases):
    print("[test] stack: mux2i_2's n-well state 101 holds its internal sum at 0 and 85 C")
    rows = measure.read_rows(cases / "mux2i_2_state101.csv", sweep=False)
    data = fit.well_data(rows, "n", "101")
    path, _ = fit.fit_stack(data, "mux2i_2 n-well, state 101")
    held = [row for row in rows if row["purpose"] == "held"]
    assert {row["temp"] for row in held} == {0.0, 85.0}
    ratios = [float(path.current(np.array([row["fbb_n"]]), row["temp"])[0]) / row["internal_n"]
              for row in held]
    print(f"[test]   EAF {path.EAF:.2f} eV, EAD {path.EAD:.2f} eV, path over measured "
          f"{min(ratios):.2f} to {max(ratios):.2f}")
    assert all(0.5 < ratio < 2 for ratio in ratios)

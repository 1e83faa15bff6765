# Weak nodes and the slow branch of a well element
import math

import pytest

from gatebiasnet.wells import measure, nodes
from gatebiasnet.wells.model import TNOM, Average, Element, ModelError, SlowBranch

PASS_GATES = """.subckt pass A G VGND VNB VPB VPWR X Z
X0 X G A VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Z G A VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""

# A node below the knee of its depletion law, at the nominal temperature, so that the branch
# is its plain CS and GS1.
BIAS = 0.2
BRANCH = {"CS": 2e-15, "VJS": 0.7, "MS": 0.3, "TCS": 2e-3, "TPS": 1e-3, "GS1": 1e-12,
          "EAS1": 0.4, "GS2": 0.0, "EAS2": 0.3, "NS": 1.5, "TNS": 0.0}


def close(value, rel):
    # pytest.approx also allows 1e-12 absolute unless told otherwise, which any capacitance
    # would pass
    return pytest.approx(value, rel=rel, abs=0)


def depletion_by_hand(values=BRANCH, fbb=BIAS):
    return values["CS"] * (1 - fbb / values["VJS"]) ** -values["MS"]


def branch(**change):
    return SlowBranch.from_dict(dict(BRANCH, **change))


def branch_at_step(frequency):
    """The branch with GS1 set so that its step lies at frequency."""
    return branch(GS1=2 * math.pi * frequency * depletion_by_hand())


# Weak and slow nodes

@pytest.mark.parametrize("cell, well, expected", [
    ("nor3_4", "n", {"010", "011", "100", "101", "110", "111"}),
    ("nor3_4", "p", set()),
    ("buf_8", "n", set()),
    ("buf_8", "p", set()),
    ("inv_1", "n", set()),
    ("inv_1", "p", set()),
    ("nand2_1", "n", set()),
    ("nand2_1", "p", {"00", "10"}),
])
def test_states_with_slow_nodes(kit, cell, well, expected):
    print(f"[test] slow nodes: {cell} {well}-well has them in states {sorted(expected)}")
    devices = nodes.transistors(kit.subckt(cell), kit.scale())
    inputs = kit.inputs(cell)
    found = {state for state in measure.states(inputs)
             if nodes.slow_nodes(devices, inputs, state, well)}
    assert found == expected


def test_pmos_passing_zero_is_weak():
    print("[test] slow nodes: a PMOS passing a 0 leaves its node weak, an NMOS does not")
    devices = nodes.transistors(PASS_GATES)

    # turn on only the PMOS, then only the NMOS
    assert nodes.weak_nodes(devices, ["A", "G"], "00") == ["X", "Z"]
    assert nodes.slow_nodes(devices, ["A", "G"], "00", "n") == ["X"]
    assert nodes.weak_nodes(devices, ["A", "G"], "01") == ["X"]
    assert nodes.slow_nodes(devices, ["A", "G"], "01", "p") == []


# One-pole admittance

def test_half_charge_at_the_step():
    slow = branch()
    c = depletion_by_hand()
    step = BRANCH["GS1"] / (2 * math.pi * c)
    print(f"[test] slow branch: C {c * 1e15:.4f} fF and step {step:.4g} Hz by hand")
    assert slow.charge_capacitance(BIAS, TNOM) == close(c, rel=1e-12)
    assert slow.conductance(BIAS, TNOM) == close(BRANCH["GS1"], rel=1e-12)
    seen = slow.admittance(BIAS, TNOM, step).imag / (2 * math.pi * step)
    assert seen == close(c / 2, rel=1e-9)
    seen = slow.admittance(BIAS, TNOM, 10 * step).imag / (2 * math.pi * 10 * step)
    assert seen == close(c / 101, rel=1e-9)


def test_step_moves_with_conductance():
    print("[test] slow branch: doubling GS1 moves C at the old step by more than 2%")
    c = depletion_by_hand()
    step = BRANCH["GS1"] / (2 * math.pi * c)
    plain = branch().admittance(BIAS, TNOM, step).imag
    doubled = branch(GS1=2 * BRANCH["GS1"]).admittance(BIAS, TNOM, step).imag
    assert abs(doubled / plain - 1) > 0.02


def test_hand_value_with_f_for_omega_is_off():
    print("[test] slow branch: the hand value with f in place of omega is not within 2% "
          "of the model")
    c = depletion_by_hand()
    g = BRANCH["GS1"]
    step = g / (2 * math.pi * c)
    seen = branch().admittance(BIAS, TNOM, step).imag / (2 * math.pi * step)

    def by_hand(omega):
        return c * g ** 2 / (g ** 2 + (omega * c) ** 2)

    assert seen == close(by_hand(2 * math.pi * step), rel=1e-9)
    assert seen != close(by_hand(step), rel=0.02)


# Element over frequency

def test_element_adds_slow_charge_below_step(reference_values):
    print("[test] slow branch: the element sees the branch's charge at 1 Hz and not at 1 GHz")
    slow = branch_at_step(1e3)
    element = Element.from_dict(dict(reference_values, slow=[slow.to_dict()]))
    fast = element.capacitance(BIAS, TNOM)
    below = element.capacitance_at(BIAS, TNOM, 1.0)
    above = element.capacitance_at(BIAS, TNOM, 1e9)
    print(f"[test]   C {fast * 1e15:.4f} fF, C(1 Hz) {below * 1e15:.4f} fF, "
          f"C(1 GHz) {above * 1e15:.4f} fF")
    assert below == close(fast + slow.charge_capacitance(BIAS, TNOM), rel=1e-6)
    assert above == close(fast, rel=1e-3)


def test_element_without_slow_branch(reference_values):
    print("[test] slow branch: an element without one keeps its capacitance at 1 Hz")
    element = Element.from_dict(reference_values)
    assert element.capacitance_at(BIAS, TNOM, 1.0) == close(
        element.capacitance(BIAS, TNOM), rel=1e-12)


# Share of a charge difference

def share_by_hand(ratio):
    lag = 1 - math.exp(-ratio)
    return depletion_by_hand() * (1 - lag * (3 - math.exp(-ratio)) / (2 * ratio))


def test_ramp_share_at_one_time_constant(reference_values):
    print("[test] slow branch: a ramp of one time constant sees the hand share")
    slow = branch()
    ramp = depletion_by_hand() / BRANCH["GS1"]
    expected = depletion_by_hand() * (1 - (1 - math.exp(-1)) * (3 - math.exp(-1)) / 2)
    assert share_by_hand(1.0) == close(expected, rel=1e-12)
    assert slow.ramp_share(BIAS, TNOM, ramp) == close(expected, rel=1e-9)
    element = Element.from_dict(dict(reference_values, slow=[slow.to_dict()]))
    extra = element.ramp_capacitance(BIAS, TNOM, ramp) - element.capacitance(BIAS, TNOM)
    assert extra == close(expected, rel=1e-6)


# The closed form tends to C r^2 / 3 for a slow branch, because with a = 1 - e^-r the
# product a (2 + a) is 2r - 2r^3 / 3 + O(r^4).
@pytest.mark.parametrize("ratio", [1e-3, 1e-5])
def test_ramp_share_of_a_slow_branch(reference_values, ratio):
    print(f"[test] slow branch: a ramp of {ratio:g} time constants sees C r^2 / 3")
    slow = branch()
    ramp = ratio * depletion_by_hand() / BRANCH["GS1"]
    expected = depletion_by_hand() * ratio ** 2 / 3
    share = slow.ramp_share(BIAS, TNOM, ramp)
    print(f"[test]   share {share:.6g} F, by hand {expected:.6g} F")
    assert share == close(expected, rel=0.01)
    element = Element.from_dict(dict(reference_values, slow=[slow.to_dict()]))
    extra = element.ramp_capacitance(BIAS, TNOM, ramp) - element.capacitance(BIAS, TNOM)
    assert extra == close(expected, rel=0.01)


# Parameter checks

def refused(reference_values, slow, message):
    values = dict(reference_values, slow=slow)
    with pytest.raises(ModelError, match=message) as caught:
        Element.from_dict(values)
    print(f"[test]   {caught.value}")


def test_slow_key_is_required(reference_values):
    print("[test] slow branch: an element without a slow list is refused")
    del reference_values["slow"]
    with pytest.raises(ModelError, match="missing: slow"):
        Element.from_dict(reference_values)


def test_slow_must_be_a_list(reference_values):
    print("[test] slow branch: a slow entry that is not a list is refused")
    refused(reference_values, dict(BRANCH), "slow is not a list")


def test_one_branch_at_most(reference_values):
    print("[test] slow branch: two branches are refused")
    refused(reference_values, [dict(BRANCH), dict(BRANCH)], "at most one slow branch")


def test_branch_missing_a_field(reference_values):
    print("[test] slow branch: a branch without NS is refused")
    values = dict(BRANCH)
    del values["NS"]
    refused(reference_values, [values], "slow branch parameters missing: NS")


def test_branch_unknown_field(reference_values):
    print("[test] slow branch: a branch with an unknown field is refused")
    refused(reference_values, [dict(BRANCH, RS=1.0)], "unknown slow branch parameters: RS")


@pytest.mark.parametrize("value", [math.nan, math.inf, "2e-15", None])
def test_branch_non_finite_value(reference_values, value):
    print(f"[test] slow branch: CS = {value!r} is refused")
    refused(reference_values, [dict(BRANCH, CS=value)], "CS is not a finite number")


@pytest.mark.parametrize("name, value, message", [
    ("MS", 0.0, "MS lie in"), ("MS", 1.0, "MS lie in"), ("MS", 1.5, "MS lie in"),
    ("GS1", 0.0, "GS1 and NS must be positive"), ("GS1", -1e-12, "GS1 and NS must be positive"),
    ("NS", 0.0, "GS1 and NS must be positive"), ("NS", -1.0, "GS1 and NS must be positive"),
])
def test_branch_out_of_range(reference_values, name, value, message):
    print(f"[test] slow branch: {name} = {value} is refused")
    refused(reference_values, [dict(BRANCH, **{name: value})], message)


def test_loads_and_writes_back(reference_values):
    print("[test] slow branch: an element with a branch loads and writes back")
    values = dict(reference_values, slow=[dict(BRANCH)])
    assert Element.from_dict(values).to_dict() == values


# State mean

def test_average_over_frequency(reference_values):
    print("[test] slow branch: a state mean's C(f) is the mean of its members'")
    plain = Element.from_dict(reference_values)
    slow = Element.from_dict(dict(reference_values, slow=[branch_at_step(1e3).to_dict()]))
    mean = Average((plain, slow))
    for frequency in (1.0, 1e3, 1e9):
        expected = (plain.capacitance_at(BIAS, TNOM, frequency)
                    + slow.capacitance_at(BIAS, TNOM, frequency)) / 2
        assert mean.capacitance_at(BIAS, TNOM, frequency) == close(expected, rel=1e-12)

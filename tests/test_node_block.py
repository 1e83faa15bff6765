# Internal nodes of the well element
import numpy as np
import pytest

from gatebiasnet.wells import nodefit
from gatebiasnet.wells.model import (K_OVER_Q, Channel, Element, ModelError, NodeBlock,
                                     ramp_share)

CHANNEL = {"ISP": 1e-7, "EAI": 0.2, "VTO": 0.9, "TCV": 1e-3, "GAMMA": 0.3, "PHI": 0.8,
           "NSUB": 1.5, "SIGMA": 0.05}


class StandInLaw:
    """A junction of 1e-14 A and N 1.257 with a fixed charge, and GIDL on a simple law."""

    def __init__(self, capacitance=2e-16, gidl=0.0):
        self.value = capacitance
        self.scale = gidl

    def junction(self, vf, temp):
        nvt = 1.257 * K_OVER_Q * (np.asarray(temp, dtype=float) + 273.15)
        grown = np.exp(np.minimum(np.asarray(vf, dtype=float) / nvt, 80.0))
        return 1e-14 * (grown - 1), 1e-14 * grown / nvt

    def capacitance(self, vf, temp, width):
        return np.full(np.shape(np.asarray(vf) + np.asarray(temp)), self.value * width / 1e-6)

    def gidl(self, vdg, vdb, width):
        x = np.maximum(np.asarray(vdg, dtype=float) - 0.5, 0.0)
        current = self.scale * width * x ** 2
        return current, 2 * self.scale * width * x, np.zeros_like(current)


def stack_block(channel=CHANNEL, gidl=0.0, ground=(1e-15, 1e-15), well=(5e-16, 5e-16)):
    """Two PMOS stack nodes between the n-well's rail and an output held at the far rail."""
    values = {
        "names": ["n1", "n2"],
        "junctions": [{"node": "n1", "device": "p", "count": 8, "width": 1e-6},
                      {"node": "n2", "device": "p", "count": 8, "width": 1e-6}],
        "channels": [{"group": group, "device": "p", "gate": 0.0, "width": 4e-6,
                      "device_widths": [1e-6] * 4, "ends": ends,
                      "parameters": dict(channel)}
                     for group, ends in (("A", [0.0, "n1"]), ("B", ["n1", "n2"]),
                                         ("C", ["n2", 1.8]))],
        "ground_fF": [c * 1e15 for c in ground],
        "well_fF": [c * 1e15 for c in well],
        "between": [{"ends": ["n1", "n2"], "fF": 0.2}],
    }
    return NodeBlock.from_dict(values, laws={"p": StandInLaw(gidl=gidl)})


def test_channel_derivatives_against_finite_differences():
    print("[test] node block: channel derivatives against central differences")
    channel = Channel(**CHANNEL)
    point = {"ua": 0.3, "ub": 1.2, "gate": 0.0, "v": 0.4, "temp": 85.0}
    values = channel.current(**point)
    for index, name in enumerate(("ua", "ub", "gate", "v"), start=1):
        step = 1e-6
        up = channel.current(**dict(point, **{name: point[name] + step}))[0]
        down = channel.current(**dict(point, **{name: point[name] - step}))[0]
        numeric = (up - down) / (2 * step)
        print(f"[test]   d/d{name}: {values[index]:.6g} against {numeric:.6g}")
        assert values[index] == pytest.approx(numeric, rel=1e-5)


def test_channel_is_the_same_from_either_end():
    print("[test] node block: swapping a channel's ends swaps the current's sign only")
    channel = Channel(**CHANNEL)
    forward = channel.measured_form(0.2, 1.0, 1.8, 0.3, 25.0)
    backward = channel.measured_form(1.0, 0.2, 1.8, 0.3, 25.0)
    assert np.allclose(forward, backward, rtol=1e-12)
    assert all(value > 0 for value in forward)


def test_node_far_from_its_rail_reaches_the_dc_solution():
    print("[test] node block: nodes started a whole FBB from their level reach the solution")
    block = stack_block()
    for temp in (-40.0, 125.0):
        v = np.array([0.0, 0.25, 0.55])
        settled = block.solve(v, temp)
        for start in (np.zeros((3, 2)), np.full((3, 2), 1.8)):
            again = block.solve(v, temp, start=start)
            print(f"[test]   {temp:g} C from {start[0, 0]:g} V: {np.round(again, 4).tolist()}")
            assert np.allclose(again, settled, atol=1e-8)


def test_one_node_capacitance_against_its_closed_form():
    print("[test] node block: one node's C(f) against its closed form within 1e-6")
    law = StandInLaw()
    values = {
        "names": ["x"],
        "junctions": [{"node": "x", "device": "p", "count": 4, "width": 4e-6}],
        "channels": [{"group": "A", "device": "p", "gate": 0.0, "width": 1e-6,
                      "device_widths": [1e-6], "ends": [0.0, "x"],
                      "parameters": dict(CHANNEL, ISP=1e-30)}],
        "ground_fF": [1.0], "well_fF": [0.3], "between": [],
    }
    block = NodeBlock.from_dict(values, laws={"p": law})
    fbb, temp = 0.3, 25.0
    linear = block.linearised(np.array([fbb]), temp)
    u = linear.u[0, 0]

    # the node's junctions and charge to the well, in series with its charge to ground
    conductance = 4 * law.junction(fbb - u, temp)[1]
    to_well = 0.3e-15 + law.capacitance(fbb - u, temp, 4e-6)
    frequency = np.logspace(0, 9, 10)
    s = 2j * np.pi * frequency
    upper = conductance + s * to_well
    lower = s * 1e-15
    expected = (upper * lower / (upper + lower)).imag / (2 * np.pi * frequency)
    model = block.admittance(linear, 2 * np.pi * frequency, np.zeros(10, dtype=int))
    model = model.imag / (2 * np.pi * frequency)
    print(f"[test]   {model[0]:.6g} F at 1 Hz, {model[-1]:.6g} F at 1 GHz")
    assert np.allclose(model, expected, rtol=1e-6, atol=0)


def test_ramp_capacitance_between_its_limits():
    print("[test] node block: a long ramp sees C(f -> 0), a short one C(f -> inf)")
    block = stack_block(gidl=1e-3)
    linear = block.linearised(np.array([0.005, 0.3]), 85.0)
    index = np.array([0, 1])
    slow = block.admittance(linear, np.full(2, 2 * np.pi * 1e-3), index).imag / (2 * np.pi * 1e-3)
    fast = block.admittance(linear, np.full(2, 2 * np.pi * 1e14), index).imag / (2 * np.pi * 1e14)
    print(f"[test]   C at 1 mHz {slow}, at 1e14 Hz {fast}")
    assert np.allclose(block.ramp_capacitance(linear, 1e6), slow, rtol=1e-6)
    assert np.allclose(block.ramp_capacitance(linear, 1e-17), fast, rtol=1e-6)


def test_ramp_share_limits():
    print("[test] node block: a mode's ramp share runs from r^2 / 3 to 1")
    assert ramp_share(1e-5) == pytest.approx(1e-10 / 3)
    assert ramp_share(2e-4) == pytest.approx(2e-4 ** 2 / 3, rel=1e-3)
    assert ramp_share(1e4) == pytest.approx(1 - 1.5e-4, rel=1e-9)


def test_block_round_trip_and_refusals():
    print("[test] node block: a block reads back; garbled ones are refused")
    block = stack_block()
    laws = block.laws
    again = NodeBlock.from_dict(block.to_dict(), laws=laws)
    assert again.to_dict() == block.to_dict()
    values = block.to_dict()
    for change, message in (({"names": []}, "names"),
                            ({"ground_fF": [1.0]}, "ground_fF"),
                            ({"well_fF": [1.0, -1.0]}, "well_fF"),
                            ({"junctions": [{"node": "n9", "device": "p", "count": 8,
                                             "width": 1e-6}]}, "junction"),
                            ({"between": [{"ends": ["n1", "n1"], "fF": 0.1}]}, "capacitance")):
        with pytest.raises(ModelError, match=message):
            NodeBlock.from_dict(dict(values, **change), laws=laws)
    lone = dict(values, channels=values["channels"][:1])
    with pytest.raises(ModelError, match="reached by no channel"):
        NodeBlock.from_dict(lone, laws=laws)
    with pytest.raises(ModelError, match="unknown device"):
        NodeBlock.from_dict(dict(values, channels=[dict(entry, device="nokit")
                                                   for entry in values["channels"]]), laws=laws)


def test_old_model_format_is_refused(reference_values):
    print("[test] node block: an element with a stack path or slow branch is refused")
    for key in ("stack", "slow"):
        values = dict(reference_values, **{key: []})
        with pytest.raises(ModelError, match="old model format"):
            Element.from_dict(values)
    values = dict(reference_values)
    del values["nodes"]
    with pytest.raises(ModelError, match="missing: nodes"):
        Element.from_dict(values)


def test_channel_fit_recovers_known_parameters():
    print("[test] node block: a channel fit recovers a known group from its four quantities")
    truth = Channel(**CHANNEL)
    rows = []
    for temp in (-40.0, 25.0, 125.0):
        for v in np.linspace(0.0, 0.55, 12):
            for ua, ub in ((0.05, 1.3), (0.4, 0.45), (0.9, 0.2)):
                i, gm, gds, gmbs = truth.measured_form(ua, ub, 1.8, v, temp)
                rows.append({"well": "p", "group": "A", "v_a": ua, "v_b": ub, "fbb_n": v,
                             "fbb_p": v, "temp": temp, "i": i, "gm": gm, "gds": gds,
                             "gmbs": gmbs, "gidl_a": 0.0, "gidl_b": 0.0})
    data = nodefit.group_data(rows, "p", "A")
    fitted, errors = nodefit.fit_channel(data, 1.8, "synthetic")
    print(f"[test]   worst errors {errors}")
    assert max(errors.values()) < 1e-3


def group_rows(levels):
    """Group rows of the stand-in block's B channel at 25 C, with the given measured levels."""
    return [{"well": "p", "group": "B", "node_a": "n1", "node_b": "n2", "v_a": a, "v_b": b,
             "fbb_n": v, "fbb_p": v, "temp": 25.0}
            for v, (a, b) in levels.items()]


@pytest.mark.parametrize("order", [(0.0, 0.5), (0.5, 0.0)])
def test_node_errors_keep_the_worst_point(order):
    print(f"[test] node block: the worst node distance is kept whatever the order of the biases "
          f"{order}")
    block = stack_block()
    solution = block.solve(np.array(order), 25.0)

    # put n1 2 mV off at the first bias and 5 mV off at the second, n2 on its solution
    offsets = dict(zip(order, (2e-3, 5e-3)))
    levels = {v: (solution[k, 0] + offsets[v], solution[k, 1]) for k, v in enumerate(order)}
    worst = nodefit.node_errors(block, group_rows(levels), "p")
    print(f"[test]   {worst}")
    assert worst["n1"][0] == pytest.approx(5e-3, rel=1e-6)
    assert worst["n1"][1] == f"25 C, {order[1]:g} V"
    assert worst["n2"][0] < 1e-9


@pytest.mark.parametrize("costs", [(3.0, 1.0, 2.0), (1.0, 2.0, 3.0), (2.0, 3.0, 1.0)])
def test_channel_fit_keeps_the_cheapest_start(monkeypatch, costs):
    print(f"[test] node block: start costs {costs} keep the cheapest channel start")
    truth = Channel(**CHANNEL)
    rows = []
    for v in (0.0, 0.3):
        i, gm, gds, gmbs = truth.measured_form(0.1, 1.2, 1.8, v, 25.0)
        rows.append({"well": "p", "group": "A", "v_a": 0.1, "v_b": 1.2, "fbb_n": v, "fbb_p": v,
                     "temp": 25.0, "i": i, "gm": gm, "gds": gds, "gmbs": gmbs, "gidl_a": 0.0,
                     "gidl_b": 0.0})
    data = nodefit.group_data(rows, "p", "A")

    # give each threshold start its cost and keep its start as the result
    class Result:
        def __init__(self, x, cost):
            self.x, self.cost, self.success, self.nfev, self.message = x, cost, True, 1, ""

    by_start = dict(zip(nodefit.CHANNEL_STARTS, costs))
    monkeypatch.setattr(nodefit, "least_squares",
                        lambda function, x, **options: Result(x, by_start[x[2]]))
    fitted, _ = nodefit.fit_channel(data, 1.8, "picked")
    cheapest = nodefit.CHANNEL_STARTS[int(np.argmin(costs))]
    print(f"[test]   kept VTO {fitted.VTO:g} V, cheapest start {cheapest:g} V")
    assert fitted.VTO == cheapest


def test_channel_fit_that_never_settles_fails(monkeypatch):
    print("[test] node block: a channel fit whose every start stops early is refused")

    class Result:
        x, cost, success, nfev, message = None, 0.0, False, 20000, "limit"

    monkeypatch.setattr(nodefit, "least_squares", lambda function, x, **options: Result())
    rows = [{"well": "p", "group": "A", "v_a": 0.1, "v_b": 1.2, "fbb_n": 0.1, "fbb_p": 0.1,
             "temp": 25.0, "i": 1e-12, "gm": 1e-11, "gds": 1e-13, "gmbs": 1e-12, "gidl_a": 0.0,
             "gidl_b": 0.0}]
    with pytest.raises(nodefit.NodeFitError, match="no start of the channel fit met its tolerance"):
        nodefit.fit_channel(nodefit.group_data(rows, "p", "A"), 1.8, "stuck")


def test_group_without_points_fails():
    print("[test] node block: a group with no measured points is refused")
    with pytest.raises(nodefit.NodeFitError, match="group B of the p-well has no measured points"):
        nodefit.group_data([], "p", "B")

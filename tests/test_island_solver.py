# Own island solver
import json
import math

import numpy as np
import pytest

from gatebiasnet.island import agree, mna, netlist as netlists, settle, tree
from gatebiasnet.island.mna import SolverError
from gatebiasnet.island.netlist import NetlistError
from gatebiasnet.island.tree import TreeError
from test_tree import stand_in_models

# hand netlist: one linear load per net behind R_th
VDD = 1.8
FBB = 0.4
RISE = 1e-12
RTH = 1000.0
LOADS = {"n": (3000.0, 1e-12), "p": (1000.0, 2e-12)}
RUN_TAUS = 30.0

SETTLING_TOLERANCE = 0.005
CURRENT_TOLERANCE = 0.001


@pytest.fixture(scope="module")
def tree15(cases):
    return tree.load(cases / "island" / "tree15.json")


@pytest.fixture(scope="module")
def built15(tree15):
    return netlists.build(tree15, tree.elements(tree15))


@pytest.fixture(scope="module")
def built_small(tmp_path_factory, cases):
    models = stand_in_models(tmp_path_factory.mktemp("models"))
    loaded = tree.load(cases / "tree_small.json", models)
    return netlists.build(loaded, tree.elements(loaded, models))


def rail(net):
    return netlists.SUPPLY if net == "n" else netlists.GROUND


def time_constant(resistance, capacitance):
    return capacitance * RTH * resistance / (RTH + resistance)


def hand_netlist(scale=1.0):
    """Generator, R_th, a capacitor to ground and a resistor to the rail on each net."""
    generators = {
        "n": netlists.Generator("n", "gn", "n_root", VDD, VDD - FBB, RISE, RTH),
        "p": netlists.Generator("p", "gp", "p_root", 0.0, FBB, RISE, RTH),
    }
    netlist = netlists.Netlist("hand", 25.0, VDD, FBB, generators)
    for net, (resistance, capacitance) in LOADS.items():
        generator = generators[net]
        netlist.resistors.append(netlists.Resistor(f"rth{net}", generator.node, generator.root,
                                                   RTH))
        netlist.resistors.append(netlists.Resistor(f"rl{net}", generator.root, rail(net),
                                                   resistance))
        netlist.capacitors.append(netlists.Capacitor(f"c{net}", generator.root,
                                                     netlists.GROUND, capacitance * scale))
        netlist.loads[net] = [generator.root]
        netlist.order.append(generator.root)
    slowest = max(time_constant(*values) for values in LOADS.values())
    netlist.tstop = RUN_TAUS * slowest
    return netlist


def expected_settling(net):
    """tau ln(100), lengthened by the ramp: after a ramp of length r the error is
    (tau / r)(exp(r / tau) - 1) times that of a step."""
    tau = time_constant(*LOADS[net])
    return tau * math.log(100 * tau / RISE * math.expm1(RISE / tau))


def expected_current(net):
    """The delivered current is negative on the n-well net, whose generator steps down."""
    sign = -1.0 if net == "n" else 1.0
    return sign * FBB / (RTH + LOADS[net][0])


def settling_error(run, operating, net, expected):
    node = f"{net}_root"
    level = VDD if net == "n" else 0.0
    final = operating[node]
    measured = settle.settling_time(run.time, run.voltages[node], final, final - level)
    return abs(measured / expected - 1)


def current_error(run, net, expected):
    return abs(run.currents[net][-1] / expected - 1)


@pytest.fixture(scope="module")
def hand_run():
    netlist = hand_netlist()
    run = mna.transient(netlist)
    operating, _, _ = mna.operating_point(netlist)
    return run, operating


# second check against the hand calculation
@pytest.mark.parametrize("net", ["n", "p"])
def test_hand_settling(hand_run, net):
    print(f"[test] solver: {net}-well RC settles in tau ln(100) within 0.5%")
    run, operating = hand_run
    tau = time_constant(*LOADS[net])
    assert tau > 100 * RISE
    error = settling_error(run, operating, net, expected_settling(net))
    print(f"[test]   {net}-well settling off by {error * 100:.3f}%")
    assert error < SETTLING_TOLERANCE


@pytest.mark.parametrize("net", ["n", "p"])
def test_hand_current(hand_run, net):
    print(f"[test] solver: {net}-well final island current is FBB / (R_th + R_load) within 0.1%")
    run, operating = hand_run
    level = VDD if net == "n" else 0.0
    expected_level = level + (FBB if net == "p" else -FBB) * LOADS[net][0] / (RTH + LOADS[net][0])
    assert operating[f"{net}_root"] == pytest.approx(expected_level, rel=1e-9)
    assert current_error(run, net, expected_current(net)) < CURRENT_TOLERANCE
    dc = mna.island_current(hand_netlist())[net]
    assert abs(dc / expected_current(net) - 1) < CURRENT_TOLERANCE


def test_hand_check_catches_errors(hand_run):
    print("[test] solver: the hand check fails on a doubled tau, a swapped net or doubled C")
    run, operating = hand_run
    for net, other in (("n", "p"), ("p", "n")):
        assert settling_error(run, operating, net, 2 * expected_settling(net)) > SETTLING_TOLERANCE
        assert settling_error(run, operating, net, expected_settling(other)) > SETTLING_TOLERANCE
        assert current_error(run, net, expected_current(other)) > CURRENT_TOLERANCE

    # the same check on a run with twice the capacitance
    doubled = hand_netlist(scale=2.0)
    doubled.tstop *= 2
    slow = mna.transient(doubled)
    slow_operating, _, _ = mna.operating_point(doubled)
    for net in ("n", "p"):
        assert settling_error(slow, slow_operating, net, expected_settling(net)) > SETTLING_TOLERANCE


# Newton limit
def test_newton_limit(built15):
    print("[test] solver: tree15 end-of-ramp operating point passes at n + 1 and fails at n")
    time = built15.generators["n"].rise
    _, solves, _, _ = mna.Circuit(built15).operating_point(time)
    print(f"[test]   {solves} linear solves")
    assert solves >= 1

    mna.Circuit(built15, newton_limit=solves + 1).operating_point(time)
    with pytest.raises(SolverError) as caught:
        mna.Circuit(built15, newton_limit=solves).operating_point(time)
    message = str(caught.value)
    assert "tree15" in message
    assert f"{time:.6g} s" in message
    nodes = built15.order
    assert any(f"node {node} " in message for node in nodes)


# junction limiting
VT = 0.026
VCRIT = 0.6


def limit(vnew, vold):
    value, limited = mna.pnjlim(np.array([vnew]), np.array([vold]), np.array([VT]),
                                np.array([VCRIT]))
    return float(value[0]), bool(limited[0])


def test_pnjlim_jump_above_vcrit():
    print("[test] solver: a jump above vcrit is limited as DEVpnjlim does")
    # forward from a forward junction: vold + vt ln(1 + (vnew - vold) / vt)
    value, limited = limit(1.0, 0.5)
    assert limited
    assert value == pytest.approx(0.5 + VT * math.log(1 + 0.5 / VT), rel=1e-12)

    # from a reverse or zero junction: vt ln(vnew / vt)
    value, limited = limit(1.0, 0.0)
    assert limited
    assert value == pytest.approx(VT * math.log(1.0 / VT), rel=1e-12)


def test_pnjlim_small_step():
    print("[test] solver: a small step or one below vcrit is not limited")
    assert limit(0.64, 0.62) == (0.64, False)
    assert limit(0.5, 0.0) == (0.5, False)
    assert limit(-0.5, -0.2) == (-0.5, False)


def test_pnjlim_negative_floor():
    print("[test] solver: a step far negative is floored at -vold - 1 or 2 vold - 1")
    assert limit(-5.0, 0.3) == (pytest.approx(-1.3, rel=1e-12), True)
    assert limit(-5.0, -0.2) == (pytest.approx(-1.4, rel=1e-12), True)


# tree files the solver cannot use
def tree15_copy(tmp_path, cases, change):
    data = json.loads((cases / "island" / "tree15.json").read_text())
    change(data)
    path = tmp_path / "tree.json"
    path.write_text(json.dumps(data, indent=1))
    return path


@pytest.mark.parametrize("cell, reason", [
    ("sky130_fd_sc_hd__nokit_cell", "no model file"),
    ("sky130_fd_sc_hd__a2bb2o_1", "no n-well model"),
])
def test_missing_load_model(tmp_path, cases, cell, reason):
    print(f"[test] solver: a load of {cell} is refused naming the cell")

    def change(data):
        data["loads"][3]["cell"] = cell

    with pytest.raises(tree.ModelWithdrawn, match=reason) as caught:
        tree.load(tree15_copy(tmp_path, cases, change))
    assert cell in str(caught.value)
    assert "load x3" in str(caught.value)


def test_garbled_value(tmp_path, cases):
    print("[test] solver: a wire resistance of 'abc' is refused naming the key")

    def change(data):
        data["wires"][2]["r"] = "abc"

    with pytest.raises(TreeError, match=r"wires\[2\]\.r 'abc'"):
        tree.load(tree15_copy(tmp_path, cases, change))


def test_nokit(tmp_path, cases):
    print("[test] solver: a tree for kit nokit is refused")

    def change(data):
        data["kit"] = "nokit"

    with pytest.raises(TreeError, match="kit: .*nokit"):
        tree.load(tree15_copy(tmp_path, cases, change))


def test_state_mean(tmp_path, cases):
    print("[test] solver: a load in the state mean is refused by the netlist")

    def change(data):
        data["loads"][0]["state"] = "mean"

    loaded = tree.load(tree15_copy(tmp_path, cases, change))
    with pytest.raises(NetlistError, match="load x0: .*state mean"):
        netlists.build(loaded, tree.elements(loaded))


def test_fill_in():
    print("[test] solver: a node coupled to two later nodes is refused")
    generators = {
        "n": netlists.Generator("n", "gn", "n_a", VDD, VDD - FBB, RISE, RTH),
        "p": netlists.Generator("p", "gp", "p_c", 0.0, FBB, RISE, RTH),
    }
    netlist = netlists.Netlist("fill", 25.0, VDD, FBB, generators)
    netlist.resistors = [
        netlists.Resistor("rthn", "gn", "n_a", RTH),
        netlists.Resistor("rthp", "gp", "p_c", RTH),
        netlists.Resistor("r1", "p_a", "p_b", 10.0),
        netlists.Resistor("r2", "p_a", "p_c", 10.0),
        netlists.Resistor("r3", "p_b", netlists.GROUND, 10.0),
    ]
    netlist.loads = {"n": ["n_a"], "p": ["p_a"]}
    netlist.order = ["p_a", "p_b", "p_c", "n_a"]
    with pytest.raises(SolverError, match="node p_a couples to p_b and p_c"):
        mna.Circuit(netlist)


# well orientation
def test_nwell_orientation(built15):
    print("[test] solver: n-well diodes run from VPWR into the load, its generator steps down")
    main = [diode for diode in built15.diodes
            if diode.name.startswith("dn_") and diode.name.endswith("_m")]
    assert len(main) == len(built15.loads["n"])
    for diode in main:
        assert diode.anode == netlists.SUPPLY
        assert diode.cathode in built15.loads["n"]
    generator = built15.generators["n"]
    assert generator.v0 == built15.vdd
    assert generator.v1 == pytest.approx(built15.vdd - built15.fbb, rel=1e-15)
    generator = built15.generators["p"]
    assert (generator.v0, generator.v1) == (0.0, built15.fbb)


@pytest.mark.parametrize("name", ["built15", "built_small"])
def test_final_well_voltages(request, name):
    built = request.getfixturevalue(name)
    print(f"[test] solver: {built.name} ends with n-well loads below VDD and p-well loads above 0")
    run = mna.transient(built)
    for node in built.loads["n"]:
        assert built.vdd - built.fbb <= run.voltages[node][-1] < built.vdd
    for node in built.loads["p"]:
        assert 0.0 < run.voltages[node][-1] <= built.fbb


@pytest.mark.parametrize("net", ["n", "p"])
def test_hand_voltage(hand_run, net):
    print(f"[test] solver: {net}-well RC voltage at two time constants against the ramp response")
    run, operating = hand_run
    tau = time_constant(*LOADS[net])
    level = VDD if net == "n" else 0.0
    final = operating[f"{net}_root"] - level
    when = 2 * tau
    expected = level + final * (1 - tau / RISE * math.expm1(RISE / tau) * math.exp(-when / tau))
    measured = settle.resample(run.time, run.voltages[f"{net}_root"], np.array([when]))[0]
    error = abs(measured - expected) / (agree.VOLTAGE_BOUND * FBB)
    print(f"[test]   {net}-well at {when * 1e12:.1f} ps: {measured:.6f} V against {expected:.6f} V, "
          f"{error:.4f} of the bound")
    assert error < 0.01
    doubled = level + final * (1 - tau / RISE * math.expm1(RISE / tau) * math.exp(-when / (2 * tau)))
    assert abs(measured - doubled) / (agree.VOLTAGE_BOUND * FBB) > 1


def test_rejected_step_limit(built15):
    print("[test] solver: tree15's rejected steps pass one under the limit and fail at it")
    run = mna.transient(built15)
    assert run.rejected >= 1
    assert mna.transient(built15, reject_limit=run.rejected + 1).rejected == run.rejected
    with pytest.raises(SolverError) as caught:
        mna.transient(built15, reject_limit=run.rejected)
    message = str(caught.value)
    print(f"[test]   {message}")
    assert "tree tree15" in message and " s, the last set by node " in message

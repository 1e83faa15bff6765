# Internal nodes in the island netlist and the own solver
import copy
import json
import math
import time as clock

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import REFERENCE_VALUES
from gatebiasnet.island import mna, netlist as netlists, transistor, tree
from gatebiasnet.island.mna import SolverError
from gatebiasnet.wells import devices, model
from test_tree import PFET, StandInLaw, stand_in_models

VDD = 1.8
FBB = 0.4
RISE = 1e-12
RTH = 1000.0

# a second check by hand holds these
CURRENT_TOLERANCE = 1e-12
CHARGE_TOLERANCE = 0.005

# a channel from each rail to one node, so that the node sits between them
CHANNEL = {"ISP": 1e-7, "EAI": 0.2, "VTO": 0.9, "TCV": 1e-3, "GAMMA": 0.3, "PHI": 0.8,
           "NSUB": 1.5, "SIGMA": 0.05}


def block_values(counts):
    """Nodes x and y, each between its own pair of channels, with the given junction counts."""
    names = ["x", "y"]
    return {
        "names": names,
        "junctions": [{"node": name, "device": PFET, "count": count, "width": 1e-6}
                      for name, count in zip(names, counts)],
        "channels": [{"group": f"{name}{side}", "device": PFET, "gate": 0.0, "width": 1e-6,
                      "device_widths": [1e-6], "ends": ends, "parameters": CHANNEL}
                     for name in names
                     for side, ends in (("a", [0.0, name]), ("b", [name, 1.8]))],
        "ground_fF": [1.0, 1.0],
        "well_fF": [0.5, 0.5],
        "between": [],
    }


def element(counts):
    return model.Element.from_dict(dict(REFERENCE_VALUES, nodes=block_values(counts)),
                                   laws={PFET: StandInLaw()})


@pytest.fixture(scope="module")
def small_models(tmp_path_factory):
    return stand_in_models(tmp_path_factory.mktemp("models"), nodes={"n": ["100"], "p": ["100"]})


@pytest.fixture(scope="module")
def small(cases, small_models):
    loaded = tree.load(cases / "tree_small.json", small_models)
    return loaded, netlists.build(loaded, tree.elements(loaded, small_models))


def one_load(cases, cell="buf_8"):
    """tree_small with its first load of the cell alone."""
    hand = json.loads((cases / "tree_small.json").read_text())
    single = copy.deepcopy(hand)
    single["loads"] = [load for load in hand["loads"] if load["cell"].endswith(cell)][:1]
    return single


# netlist
def test_block_nodes_come_first(small):
    print("[test] nodes: each internal node is ordered before its load node, its block after "
          "the load's own")
    _, built = small
    assert [(block.load, block.net) for block in built.blocks] == [("x1", "n"), ("x1", "p")]
    for block in built.blocks:
        position = built.order.index(block.well)
        assert all(built.order.index(node) < position for node in block.nodes)
        assert all(node.startswith(f"{block.net}_x1_i") for node in block.nodes)


def test_block_parts_from_the_law(small):
    print("[test] nodes: junction diodes, channels and capacitors carry the law at the tree's "
          "temperature")
    loaded, built = small
    law = devices.read_laws()[PFET]
    junctions = [d for d in built.diodes if "_j" in d.name]
    assert len(junctions) == 2
    for diode in junctions:
        node = "n_x1_i1" if diode.name.startswith("dn") else "p_x1_i1"
        well = node[:2] + "x1"
        assert (diode.anode, diode.cathode) == ((node, well) if node[0] == "n" else (well, node))
        assert diode.IS == pytest.approx(4 * law.saturation(loaded["temp"]), rel=1e-15)
        assert diode.N == law.N and diode.RS == 0.0
        assert diode.CJO == pytest.approx(law.sides(loaded["temp"])[0] * 4e-6, rel=1e-15)
        assert (diode.VJ, diode.M) == (law.VJR, law.MJR)
        assert diode.FC * diode.VJ == pytest.approx(netlists.KNEE, rel=1e-12)
    channels = {c.name: c for c in built.channels}
    assert set(channels) == {"n_x1_c1", "n_x1_c2", "p_x1_c1", "p_x1_c2"}
    parameters = model.Channel.from_dict(
        {key: value for key, value in CHANNEL.items()})
    specific, vt, threshold = parameters.at(loaded["temp"])
    first = channels["n_x1_c1"]
    assert (first.a, first.b, first.fixed) == (netlists.SUPPLY, "n_x1_i1", (0.0, None))
    assert (first.specific, first.vt, first.threshold) == pytest.approx(
        (specific, vt, threshold), rel=1e-15)
    other = channels["p_x1_c2"]
    assert (other.a, other.b, other.fixed) == ("p_x1_i1", netlists.SUPPLY, (None, 1.8))
    assert (first.sense, other.sense) == (-1.0, 1.0)
    names = {c.name: (c.a, c.b, c.c) for c in built.capacitors}
    assert names["cn_x1_g1"] == (pytest.approx("n_x1_i1"), netlists.SUPPLY, pytest.approx(1e-15))
    assert names["cp_x1_w1"] == ("p_x1_i1", "p_x1", pytest.approx(0.5e-15))


def test_deck_writes_the_mirrored_frame(small):
    print("[test] nodes: the deck writes each channel as a B source in the mirrored frame")
    _, built = small
    text = netlists.deck(built)
    assert ".func channel(" in text and ".func gidl(" in text
    line = next(line for line in text.splitlines() if line.startswith("bn_x1_c1 "))
    assert line.startswith("bn_x1_c1 n_x1_i1 vpwr i = -1.0 * channel(")
    assert "0.0, (1.8 - v(n_x1_i1)), (1.8 - v(n_x1)))" in line
    line = next(line for line in text.splitlines() if line.startswith("bp_x1_c2 "))
    assert line.startswith("bp_x1_c2 vpwr p_x1_i1 i = 1.0 * channel(")
    assert "v(p_x1_i1), 1.8, v(p_x1))" in line
    assert "ddt(" not in text


def test_channel_current_matches_the_element(small):
    print("[test] nodes: the solver's channel currents are the element's, with the sense of "
          "each well")
    _, built = small
    circuit = mna.Circuit(built)
    full = np.concatenate([circuit.initial_guess(RISE), circuit.fixed_values(RISE)])
    controls, _ = circuit.controls(full)
    devices = circuit.devices(full, controls)
    entry = element([4, 4]).nodes.channels[0]
    for index, channel in enumerate(built.channels):
        ua = controls.ua[index]
        ub = controls.ub[index]
        well = channel.sense * (full[circuit.index[channel.well]] - channel.rail)
        expected = entry.channel.current(ua, ub, channel.gate, well, built.temp)[0]
        assert devices.channel[index] == pytest.approx(channel.sense * expected, rel=1e-13)


def test_leakage_branch_per_load_and_well(cases):
    print("[test] nodes: the netlist holds one leakage branch per load and well, from the "
          "element")
    loaded = tree.load(cases / "island" / "tree15.json")
    pairs = tree.elements(loaded)
    built = netlists.build(loaded, pairs)
    resistors = {r.name: r for r in built.resistors if r.name.startswith("rl")}
    sources = {s.name: s for s in built.sources}
    assert len(resistors) == len(sources) == 2 * len(loaded["loads"])
    for load, pair in zip(loaded["loads"], pairs):
        for net in netlists.NETS:
            p = pair[net].at(loaded["temp"])
            node = netlists.node_name(net, load["name"])
            ends = (netlists.SUPPLY, node) if net == "n" else (node, netlists.GROUND)
            resistor = resistors[f"rl{net}_{load['name']}"]
            source = sources[f"il{net}_{load['name']}"]
            assert (resistor.a, resistor.b) == ends
            assert resistor.r == pytest.approx(p["VR"] / p["IR"], rel=1e-15)
            assert (source.a, source.b) == (ends[1], ends[0])
            assert source.i == pytest.approx(p["IR"], rel=1e-15)


# second checks by hand
def branch_current(p, fbb):
    """Forward current of both diodes and the leakage branch at the node's FBB, each diode
    with the netlist's gmin behind its RS, solved on its own."""
    total = -p["IR"] * (1 - fbb / p["VR"])
    for saturation, emission, resistance in ((p["IS"], p["N"], p["RS"]),
                                             (p["IS2"], p["N2"], p["RS2"])):
        nvt = emission * p["VT"]

        def law(vd, saturation=saturation, nvt=nvt):
            return saturation * math.expm1(vd / nvt) + netlists.GMIN * vd

        vd = brentq(lambda x, law=law, resistance=resistance: x + resistance * law(x) - fbb,
                    0.0, fbb, xtol=1e-18, rtol=1e-15)
        total += law(vd)
    return total


def test_hand_dc_current(cases):
    print("[test] nodes: a one-load tree's DC island current is the element's current at its "
          "node")
    single = one_load(cases)
    pairs = tree.elements(single)
    built = netlists.build(single, pairs)
    voltages, currents = mna.dc_point(built)
    for net in netlists.NETS:
        node = netlists.node_name(net, single["loads"][0]["name"])
        fbb = VDD - voltages[node] if net == "n" else voltages[node]
        expected = (-1.0 if net == "n" else 1.0) * branch_current(pairs[0][net].at(built.temp),
                                                                  fbb)
        error = abs(currents[net] / expected - 1)
        print(f"[test]   {net}-well at {fbb:.6f} V: {currents[net]:.12g} A against "
              f"{expected:.12g} A, {error:.2g} relative")
        assert error <= CURRENT_TOLERANCE


def capacitor_netlist(capacitance):
    """Generator, R_th and a capacitor to ground on each net, and nothing else."""
    generators = {
        "n": netlists.Generator("n", "gn", "n_root", VDD, VDD - FBB, RISE, RTH),
        "p": netlists.Generator("p", "gp", "p_root", 0.0, FBB, RISE, RTH),
    }
    netlist = netlists.Netlist("capacitor", 25.0, VDD, FBB, generators)
    for net in netlists.NETS:
        generator = generators[net]
        netlist.resistors.append(netlists.Resistor(f"rth{net}", generator.node, generator.root,
                                                   RTH))
        netlist.capacitors.append(netlists.Capacitor(f"c{net}", generator.root, netlists.GROUND,
                                                     capacitance[net]))
        netlist.loads[net] = [generator.root]
        netlist.order.append(generator.root)
    netlist.tstop = 30 * RTH * max(capacitance.values())
    return netlist


def test_hand_delivered_charge():
    print("[test] nodes: a capacitor's delivered charge at the end is C times the step")
    capacitance = {"n": 2e-12, "p": 1e-12}
    built = capacitor_netlist(capacitance)
    run = mna.transient(built)
    for net in netlists.NETS:
        charge = transistor.delivered_charge(run.time, run.currents[net], run.time[-1:])[0]
        expected = (-1.0 if net == "n" else 1.0) * capacitance[net] * FBB
        error = abs(charge / expected - 1)
        print(f"[test]   {net}-well: {charge:.6g} C against {expected:.6g} C, {error:.2g}")
        assert error < CHARGE_TOLERANCE
        assert abs(charge / (2 * expected) - 1) > CHARGE_TOLERANCE


# internal-node gain
def hand_gain(block, fbb, temp):
    """Junction conductance over the channels' of each node, from the channels' own
    derivatives, the largest over the biases of the gain."""
    biases = np.linspace(0.0, fbb, netlists.GAIN_POINTS)
    worst = 0.0
    for v in biases:
        levels = block.solve(v, temp)[0]
        for k, name in enumerate(block.names):
            count = next(c for node, _, c, _ in block.junctions if node == name)
            junction = count * block.laws[PFET].junction(v - levels[k], temp)[1]
            rest = 0.0
            for entry in block.channels:
                if name not in entry.ends:
                    continue
                ends = [levels[block.names.index(e)] if isinstance(e, str) else e
                        for e in entry.ends]
                _, d_a, d_b, _, _ = entry.channel.current(ends[0], ends[1], entry.gate, v, temp)
                rest += d_a if entry.ends[0] == name else -d_b
            rest = -rest
            worst = max(worst, junction / rest)
    return worst


@pytest.mark.parametrize("counts", [(4, 400), (400, 4)])
def test_internal_gain_by_hand(counts):
    print(f"[test] nodes: the internal-node gain of junction counts {counts} is the larger "
          f"node's")
    block = netlists.Block("x0", "n", "n_x0", ("n_x0_i1", "n_x0_i2"), element(counts), 25.0)
    gain = netlists.internal_gain(block, 0.5)
    expected = hand_gain(block.element.nodes, 0.5, 25.0)
    print(f"[test]   gain {gain:.6g}, by hand {expected:.6g}")
    assert gain == pytest.approx(expected, rel=1e-9)
    single = netlists.internal_gain(
        netlists.Block("x0", "n", "n_x0", ("n_x0_i1", "n_x0_i2"), element((4, 4)), 25.0), 0.5)
    assert gain > 10 * single


@pytest.mark.parametrize("name", ["tree23", "tree17"])
def test_fault_trees_hold_low_gain(cases, name):
    print(f"[test] nodes: {name}, a tree of the dropped-companion fault, holds only loads whose "
          f"internal-node gain stays below 0.5")
    loaded = tree.load(cases / "island" / f"{name}.json")
    built = netlists.build(loaded, tree.elements(loaded))
    gains = netlists.internal_gains(loaded, built)
    print(f"[test]   gains {gains}")
    assert all(gain < 0.5 for gain in gains.values())


# starting point and limits
def nor3_4_tree(cases, tmp_path, temp, fbb=0.5):
    """Ten nor3_4 loads in states 100 and 110, with the n-well elements of the case file."""
    models = stand_in_models(tmp_path / "models")
    loaded = tree.generate(tree.get_kit("sky130hd"), models, seed=40, loads=10, rth=1000.0,
                           fbb=fbb, temp=temp, mix=[("nor3_4", "100"), ("nor3_4", "110")])
    case = json.loads((cases / "nor3_4_nwell.json").read_text())
    published = json.loads((tree.cells.MODELS / "sky130_fd_sc_hd__nor3_4.json").read_text())
    pairs = [{"n": model.element_of(case["elements"], load["state"]),
              "p": model.element_of(published["wells"]["p"]["elements"], load["state"])}
             for load in loaded["loads"]]
    return netlists.build(loaded, pairs)


def test_cold_stack_nodes_reach_their_dc_point(cases, tmp_path):
    print("[test] nodes: a -40 C tree of nor3_4 in states 100 and 110 reaches its DC point from "
          "the elements' own node levels")
    built = nor3_4_tree(cases, tmp_path, -40.0)
    circuit = mna.Circuit(built)
    for time in (0.0, RISE):
        _, iterations, _, _ = circuit.operating_point(time)
        print(f"[test]   DC point at {time:g} s: {iterations} Newton iterations")
        assert iterations <= 10


def test_singular_block_names_its_load(small):
    print("[test] nodes: an internal node with no DC path is a singular block naming its load")
    _, built = small
    broken = copy.deepcopy(built)
    broken.diodes = [d for d in broken.diodes if "_j" not in d.name]
    broken.channels = [c for c in broken.channels if not c.name.startswith("p_x1")]
    with pytest.raises(SolverError, match="singular internal node block of load x1, p-well"):
        mna.Circuit(broken).operating_point(RISE)


def test_non_finite_block_names_its_load(small):
    print("[test] nodes: an internal node block whose solution is not finite names its load")
    _, built = small
    circuit = mna.Circuit(built)
    full = np.concatenate([circuit.initial_guess(RISE), circuit.fixed_values(RISE)])
    controls, _ = circuit.controls(full)
    devices = circuit.devices(full, controls)
    zeros = np.zeros_like(controls.vd)
    caps = np.zeros_like(circuit.cap_c)
    data, rhs = circuit.assemble(full[:circuit.count], full[circuit.count:], devices, caps, caps,
                                 zeros, zeros)
    rhs[circuit.index["p_x1_i1"]] = np.inf
    with pytest.raises(SolverError, match="non-finite voltage in the internal node block of "
                                          "load x1, p-well"):
        circuit.solve(data, rhs, RISE)


def test_block_coupling_outside_its_load(small):
    print("[test] nodes: an internal node tied to another load's node is refused")
    _, built = small
    broken = copy.deepcopy(built)
    broken.capacitors.append(netlists.Capacitor("cstray", "n_x1_i1", "n_x0", 1e-15))
    with pytest.raises(SolverError, match="internal node n_x1_i1 couples outside its load"):
        mna.Circuit(broken)


# SPICE's FET voltage limit, each branch worked by hand with vto 0.5
@pytest.mark.parametrize("vnew, vold, expected", [
    (10.0, 5.0, 10.0),            # on, staying on, within 2|vold - vto| + 2
    (30.0, 5.0, 16.0),            # on, a step past it is cut there
    (4.5, 5.0, 4.5),              # on, going off within |vold - vto| + 1
    (1.0, 5.0, 2.5),              # on, going off below vto + 3.5, held at vto + 2
    (0.1, 1.0, 0.1),              # middle, decreasing above vto - 0.5
    (-3.0, 1.0, 0.0),             # middle, decreasing, held at vto - 0.5
    (9.0, 1.0, 4.5),              # middle, increasing, held at vto + 4
    (-0.5, 0.0, -0.5),            # off, falling within 2|vold - vto| + 2
    (-9.0, 0.0, -3.0),            # off, falling, cut at vold - 3
    (0.8, 0.0, 0.8),              # off, rising to vto + 0.3
    (2.0, 0.0, 1.0),              # off, rising past vto + 0.5, held there
])
def test_fetlim(vnew, vold, expected):
    print(f"[test] nodes: fetlim({vnew}, {vold}, 0.5) is {expected}")
    assert float(mna.fetlim(vnew, vold, 0.5)) == pytest.approx(expected, abs=1e-15)


# the solver's own figures
def test_reported_time_within_the_call(small):
    print("[test] nodes: the solver's reported time lies between 0 and the call's wall time")
    _, built = small
    started = clock.perf_counter()
    run = mna.transient(built)
    wall = clock.perf_counter() - started
    print(f"[test]   reported {run.seconds:.4f} s of {wall:.4f} s")
    assert 0 < run.seconds <= wall


def two_leaves():
    """A root with two leaves: the first on a resistor to ground, the second on a capacitor
    alone, which leaves it no DC path."""
    generators = {
        "n": netlists.Generator("n", "gn", "n_root", VDD, VDD - FBB, RISE, RTH),
        "p": netlists.Generator("p", "gp", "p_root", 0.0, FBB, RISE, RTH),
    }
    netlist = netlists.Netlist("leaves", 25.0, VDD, FBB, generators)
    netlist.resistors = [netlists.Resistor("rthn", "gn", "n_root", RTH),
                         netlists.Resistor("rthp", "gp", "p_root", RTH),
                         netlists.Resistor("ra", "p_root", "p_a", 100.0),
                         netlists.Resistor("rga", "p_a", netlists.GROUND, 1000.0)]
    netlist.capacitors = [netlists.Capacitor("cb", "p_root", "p_b", 1e-15)]
    netlist.loads = {"n": ["n_root"], "p": ["p_a", "p_b"]}
    netlist.order = ["p_a", "p_b", "p_root", "n_root"]
    netlist.tstop = 1e-9
    return netlist


def test_singular_second_leaf():
    print("[test] nodes: a level whose second leaf hangs on a capacitor alone names that leaf")
    circuit = mna.Circuit(two_leaves())
    assert any(set(circuit.unknowns[k] for k in nodes) == {"p_a", "p_b"}
               for nodes, _, _ in circuit.levels)
    with pytest.raises(SolverError, match=r"singular matrix at node p_b at 0 s"):
        circuit.operating_point(0.0)


@pytest.mark.parametrize("trapezoidal", [True, False])
def test_truncation_step_of_a_cubic(trapezoidal):
    print(f"[test] nodes: the truncation step of a cubic charge with zero flows, "
          f"{'trapezoidal' if trapezoidal else 'backward Euler'}, against SPICE's formula")
    scale = 1e12
    times = [0.0, 1e-9, 2e-9]
    new = 3e-9
    charges = [np.array([scale * t ** 3]) for t in times]
    flows = [np.zeros(1) for _ in times]
    charge = np.array([scale * new ** 3])
    step, limiting = mna.truncation_step(times, charges, flows, new, charge, np.zeros(1),
                                         trapezoidal)
    assert limiting == 0

    # the cubic's third divided difference is its coefficient, its second the sum of the
    # last three times times it
    held = mna.LTE_REL * max(scale * new ** 3, mna.CHGTOL) / (new - times[-1])
    tolerance = max(mna.ABSTOL, held)
    if trapezoidal:
        expected = math.sqrt(mna.TRTOL * tolerance / (scale / 12))
    else:
        expected = mna.TRTOL * tolerance / (0.5 * scale * (times[1] + times[2] + new))
    assert step == pytest.approx(expected, rel=1e-9)

# Reduction of bias trees: moments, pi models, groups and playback
import json
import math
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import load_bench
from gatebiasnet import cli
from gatebiasnet.island import mna, netlist as netlists, settle, tree
from gatebiasnet.reduce import linear, moments, playback
from gatebiasnet.reduce.moments import RCTree, ReduceError
from gatebiasnet.wells import cells, model

R = 100.0
C = 1e-15


def ladder(sections, r=R, c=C):
    """A uniform ladder from source s: sections of r, each node with c to ground."""
    edges = [(f"n{k}" if k else "s", f"n{k + 1}", r) for k in range(sections)]
    return RCTree.from_edges("ladder", "s", edges, {f"n{k + 1}": c for k in range(sections)})


def two_tap(rw=40.0, cw=8e-15, taps=(950.0, 1200.0), caps=(5e-15, 3e-15), currents=(2e-7, 1e-7)):
    """A wire from the root to w1 with two loads a and b on their own taps there."""
    points = [linear.LoadPoint(name, "sky130_fd_sc_hd__buf_8", "0", "w1", tap, 0.5, current,
                               1e-6, cap)
              for name, tap, cap, current in zip("ab", taps, caps, currents)]
    data = {"name": "twotap", "generator": {"fbb": 0.5, "rth": 1000.0, "rise": 1e-12},
            "wires": [{"from": "root", "to": "w1", "r": rw, "c": cw}],
            "loads": [{"name": name} for name in "ab"]}
    return data, points


def fake(name, settling, current, loads=10, seconds=(1.0, 2.0)):
    return SimpleNamespace(name=name, loads=loads, settling_excess=(settling, f"{name} settling"),
                           current_excess=(current, f"{name} current"),
                           seconds={"reduce_and_play": seconds[0], "full_ngspice": seconds[1]})


@pytest.fixture(scope="module")
def bench():
    return load_bench("island_reduction")


@pytest.fixture(scope="module")
def tree17(cases):
    return tree.load(cases / "island" / "tree17.json")


@pytest.fixture(scope="module")
def reduced17(tree17):
    return playback.reduce(tree17)


# moments against closed forms
def test_ladder_moments_closed_form():
    print("[test] reduce: moments of a uniform RC ladder against their closed forms")
    n = 6
    rc = ladder(n)
    m = moments.voltage_moments(rc, 3)
    for k in range(1, n + 1):
        node = rc.index(f"n{k}")
        elmore = R * C * k * (2 * n + 1 - k) / 2
        second = (R * C) ** 2 * k * (2 * n + 1 - k) * (4 * n * n + 2 * n * k + 4 * n - k * k + k
                                                     + 2) / 24
        third = -(R * C) ** 3 * k * (2 * n + 1 - k) * (
            48 * n ** 4 + 24 * n ** 3 * k + 96 * n ** 3 - 8 * n * n * k * k + 36 * n * n * k
            + 92 * n * n - 4 * n * k ** 3 - 8 * n * k * k + 28 * n * k + 44 * n + k ** 4
            - 2 * k ** 3 - 7 * k * k + 8 * k + 12) / 720
        assert moments.elmore(rc)[node] == pytest.approx(elmore, rel=1e-12, abs=0)
        assert m[0][node] == pytest.approx(-elmore, rel=1e-12, abs=0)
        assert m[1][node] == pytest.approx(second, rel=1e-12, abs=0)
        assert m[2][node] == pytest.approx(third, rel=1e-12, abs=0)
    y = moments.admittance_moments(rc)
    assert y[0] == pytest.approx(n * C, rel=1e-12, abs=0)
    assert y[1] == pytest.approx(-R * C * C * n * (n + 1) * (2 * n + 1) / 6, rel=1e-12, abs=0)
    assert y[2] == pytest.approx(R * R * C ** 3 * n * (n + 1) * (2 * n + 1)
                                 * (2 * n * n + 2 * n + 1) / 30, rel=1e-12, abs=0)


def test_branching_moments_against_a_dense_solve():
    print("[test] reduce: path tracing on a branching tree against G m_j = -C m_(j-1)")
    edges = [("s", "a", 50.0), ("a", "b", 120.0), ("a", "c", 300.0), ("c", "d", 80.0),
             ("c", "e", 950.0)]
    caps = {"a": 2e-15, "b": 7e-15, "c": 1e-15, "d": 4e-15, "e": 9e-15}
    rc = RCTree.from_edges("branching", "s", edges, caps)
    nodes = rc.nodes[1:]
    index = {node: k for k, node in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, r in edges:
        for x, y in ((a, b), (b, a)):
            if x in index:
                g[index[x], index[x]] += 1 / r
                if y in index:
                    g[index[x], index[y]] -= 1 / r
    cap = np.diag([caps[node] for node in nodes])
    previous = np.ones(len(nodes))
    traced = moments.voltage_moments(rc, 3)
    for j in range(3):
        previous = np.linalg.solve(g, -cap @ previous)
        for node in nodes:
            assert traced[j][rc.index(node)] == pytest.approx(previous[index[node]], rel=1e-10,
                                                              abs=0)


def test_pi_of_one_series_r_and_c():
    print("[test] reduce: the pi model of one series R and C gives back R, C2 = C and C1 = 0")
    rc = RCTree.from_edges("series", "s", [("s", "x", 1234.5)], {"x": 3.3e-15})
    pi = moments.pi_model(moments.admittance_moments(rc), "series driving point")
    assert pi.r == pytest.approx(1234.5, rel=1e-12, abs=0)
    assert pi.c2 == pytest.approx(3.3e-15, rel=1e-12, abs=0)
    assert pi.c1 == 0.0


def test_pi_of_a_ladder_keeps_its_moments():
    y = moments.admittance_moments(ladder(4))
    pi = moments.pi_model(y, "ladder")
    assert pi.c1 > 0 and pi.c2 > 0 and pi.r > 0
    assert pi.c1 + pi.c2 == pytest.approx(y[0], rel=1e-12, abs=0)
    assert -pi.r * pi.c2 ** 2 == pytest.approx(y[1], rel=1e-12, abs=0)
    assert pi.r ** 2 * pi.c2 ** 3 == pytest.approx(y[2], rel=1e-12, abs=0)


@pytest.mark.parametrize("values", [(1e-15, -1e-24, 1e-34), (1e-15, 1e-24, 1e-33),
                                    (1e-15, -1e-24, -1e-33), (0.0, -1e-24, 1e-33),
                                    (1e-15, -1e-24, math.nan), (1e-15, -math.inf, 1e-33)])
def test_pi_refuses_moments_without_a_positive_pi(values):
    print(f"[test] reduce: moments {values} admit no positive pi and name the driving point")
    with pytest.raises(ReduceError, match="tree t9, n-well driving point"):
        moments.pi_model(np.array(values), "tree t9, n-well driving point")


def test_pi_c1_just_inside_rounding():
    y2, y3 = -1e-24, 1e-34
    c2 = y2 * y2 / y3
    assert moments.pi_model(np.array([c2 * (1 - 0.5e-9), y2, y3]), "x").c1 == 0.0
    with pytest.raises(ReduceError, match="C1"):
        moments.pi_model(np.array([c2 * (1 - 2e-9), y2, y3]), "x")


# tree checks
def test_loop_is_not_a_tree():
    print("[test] reduce: a loop of resistors is refused as not a tree")
    with pytest.raises(ReduceError, match="loop"):
        RCTree.from_edges("loop", "s", [("s", "a", 1.0), ("a", "b", 1.0), ("b", "s", 1.0)], {})
    with pytest.raises(ReduceError, match="loop"):
        RCTree.from_edges("twice", "s", [("s", "a", 1.0), ("a", "s", 2.0)], {})
    with pytest.raises(ReduceError, match="loop"):
        RCTree.from_edges("self", "s", [("s", "s", 1.0)], {})


def test_tree_file_with_a_loop_fails(tmp_path, cases):
    data = json.loads((cases / "island" / "tree17.json").read_text())
    data["wires"].append(dict(data["wires"][-1], **{"from": data["wires"][-1]["to"],
                                                     "to": data["wires"][0]["to"]}))
    path = tmp_path / "loop.json"
    path.write_text(json.dumps(data))
    with pytest.raises(tree.TreeError, match="loop|hangs from both"):
        tree.load(path)


@pytest.mark.parametrize("edges, caps, match", [
    ([("s", "a", -5.0)], {"a": 1e-15}, "not positive"),
    ([("s", "a", math.nan)], {"a": 1e-15}, "not positive"),
    ([("s", "a", 5.0), ("b", "c", 5.0)], {}, "do not connect"),
    ([("s", "a", 5.0)], {"z": 1e-15}, "no resistor touches"),
    ([("s", "a", 5.0)], {"a": -1e-15}, "non-negative"),
    ([("a", "b", 5.0)], {}, "source"),
])
def test_garbled_rc_tree_fails(edges, caps, match):
    with pytest.raises(ReduceError, match=match):
        RCTree.from_edges("garbled", "s", edges, caps)


def test_garbled_tree_file_fails(tmp_path, bench):
    print("[test] reduce: a garbled tree file fails")
    path = tmp_path / "garbled.json"
    path.write_text('{"name": "tree99", "wires": [')
    with pytest.raises(tree.TreeError, match="not valid JSON"):
        bench.run((path, tmp_path))


def test_load_with_no_model_fails_naming_it(tmp_path, tree17):
    print("[test] reduce: a load whose cell has no model file fails naming the load")
    models = tmp_path / "models"
    models.mkdir()
    for path in cells.MODELS.glob("*.json"):
        if "inv_1" not in path.name:
            shutil.copy(path, models)
    first = next(load["name"] for load in tree17["loads"] if load["cell"].endswith("inv_1"))
    with pytest.raises(tree.TreeError, match=f"load {first}: .*no model file"):
        linear.linearise(tree17, models)


# linearisation and the Norton check
def test_norton_check_at_its_bound():
    print("[test] reduce: the lumped Norton current just past its bound fails, just inside passes")
    island, loads = 2e-7, 10
    allowance = 0.05 * island + 1e-12 * loads
    assert linear.check_norton("t1", "p", island + allowance * (1 - 1e-6), island, loads) < 1
    assert linear.check_norton("t1", "n", island - allowance * (1 - 1e-6), island, loads) < 1
    with pytest.raises(ReduceError, match="tree t1: the lumped Norton current of the p-well"):
        linear.check_norton("t1", "p", island + allowance * (1 + 1e-6), island, loads)
    with pytest.raises(ReduceError, match="tree t1"):
        linear.check_norton("t1", "p", island - allowance * (1 + 1e-6), island, loads)
    with pytest.raises(ReduceError, match="tree t1"):
        linear.check_norton("t1", "p", math.nan, island, loads)


def test_linear_current_by_hand():
    print("[test] reduce: the folded linear tree against the two-tap network by hand")
    data, points = two_tap()
    rw, rth, fbb = 40.0, 1000.0, 0.5

    # each load is G v + J behind its tap; solve the wire node by hand
    g = [p.conductance / (1 + p.tap * p.conductance) for p in points]
    j = [p.norton / (1 + p.tap * p.conductance) for p in points]
    slope, offset = sum(g), sum(j)
    total = (slope * fbb + offset) / (1 + (rth + rw) * slope)
    assert linear.linear_current(data, "p", points) == pytest.approx(total, rel=1e-12, abs=0)


@pytest.mark.parametrize("cell, state, net", [("sky130_fd_sc_hd__buf_8", "0", "n"),
                                              ("sky130_fd_sc_hd__nor2_1", "11", "n")])
def test_step_capacitance_against_a_fine_sum(cell, state, net):
    print(f"[test] reduce: the step's charge of {cell} {state} against a 100001-point trapezoid "
          f"sum, off the grid and in its last interval")
    entries = tree.well_entries(cells.MODELS, cell, state, {})
    element = model.element_of(entries[net]["elements"], state)
    v = np.array([0.2371, 0.5 - 1e-6, 0.5])
    running = linear.step_capacitance(element, v, 85.0)
    for bias, value in zip(v, running):
        grid = np.linspace(0.0, bias, 100001)
        fine = np.trapezoid(element.operating(grid, 85.0)[2], grid) / bias
        assert value == pytest.approx(fine, rel=1e-6, abs=0)
    assert running[2] > running[0]


@pytest.mark.parametrize("bias", [0.0, -0.1, math.nan])
def test_step_capacitance_refuses_a_node_at_or_below_zero_bias(bias):
    entries = tree.well_entries(cells.MODELS, "sky130_fd_sc_hd__buf_8", "0", {})
    element = model.element_of(entries["n"]["elements"], "0")
    with pytest.raises(ReduceError, match="above zero"):
        linear.step_capacitance(element, np.array([0.3, bias]), 25.0)


@pytest.mark.parametrize("cell, state, net", [("sky130_fd_sc_hd__buf_8", "1", "p"),
                                              ("sky130_fd_sc_hd__nor2_1", "11", "n")])
def test_operating_point_of_an_element_by_second_routes(cell, state, net):
    print(f"[test] reduce: G of {cell} {state} against a central difference of its current, and "
          f"the block's instant capacitance against its admittance far above its poles")
    entries = tree.well_entries(cells.MODELS, cell, state, {})
    element = model.element_of(entries[net]["elements"], state)
    v = np.array([0.1, 0.3, 0.5])
    current, conductance, capacitance = element.operating(v, 25.0)
    assert np.allclose(current, element.current(v, 25.0), rtol=1e-12, atol=0)
    step = 1e-5
    difference = (element.current(v + step, 25.0) - element.current(v - step, 25.0)) / (2 * step)
    assert np.allclose(conductance, difference, rtol=1e-5, atol=0)
    fast = element.capacitance(v, 25.0)
    if element.nodes is None:
        assert np.array_equal(capacitance, fast)
        return
    linear_nodes = element.nodes.linearised(v, 25.0)
    omega = np.full(len(v), 2 * np.pi * 1e15)
    high = element.nodes.admittance(linear_nodes, omega).imag / omega
    assert np.allclose(capacitance - fast, high, rtol=1e-6, atol=0)
    assert np.all(capacitance > fast)


def test_linearised_tree_holds_its_island_current(reduced17):
    lin = reduced17.linearised
    for net in netlists.NETS:
        value = linear.linear_current(lin.tree, net, lin.loads[net])
        assert value == pytest.approx(lin.island[net], rel=1e-6, abs=0)
        for point in lin.loads[net]:
            assert point.conductance > 0 and point.capacitance > 0
            assert point.norton == pytest.approx(point.current - point.conductance * point.v,
                                                 rel=1e-9, abs=0)


# groups
def two_tap_delays(rw=40.0, cw=8e-15, taps=(950.0, 1200.0), caps=(5e-15, 3e-15)):
    """Elmore delays of the two-tap loads by hand: the wire carries both loads and the half of
    its own capacitance at w1, each tap its own load."""
    shared = rw * (caps[0] + caps[1] + cw / 2)
    return shared + taps[0] * caps[0], shared + taps[1] * caps[1]


def test_load_delays_of_a_two_tap_tree_by_hand():
    print("[test] reduce: the loads' Elmore delays on a two-tap tree against the hand values")
    data, points = two_tap()
    delay_a, delay_b = two_tap_delays()
    values = playback.load_delays(data, "p", points)
    assert values["a"] == pytest.approx(delay_a, rel=1e-12, abs=0)
    assert values["b"] == pytest.approx(delay_b, rel=1e-12, abs=0)

    # apart by more than the spread: one group each, on its own delay
    grouped = playback.groups(data, "p", points, [{"p": "A"}, {"p": "B"}])
    assert [g.members for g in grouped] == [["b"], ["a"]]
    assert grouped[0].delay == pytest.approx(delay_b, rel=1e-12, abs=0)
    assert grouped[1].capacitance == 5e-15
    assert grouped[0].elements == {("sky130_fd_sc_hd__buf_8", "0"): "B"}


def test_groups_join_within_the_spread():
    print("[test] reduce: loads within the spread share one group, just past it they do not")
    rw, cw, ca, cb = 40.0, 8e-15, 5e-15, 3e-15
    delay_a = two_tap_delays(rw, cw, (950.0, 0.0), (ca, cb))[0]
    shared = rw * (ca + cb + cw / 2)
    for factor, count in ((1.1 * (1 - 1e-9), 1), (1.1 * (1 + 1e-9), 2)):
        data, points = two_tap(rw, cw, (950.0, (delay_a * factor - shared) / cb), (ca, cb))
        for ordered in (points, points[::-1]):
            grouped = playback.groups(data, "p", ordered, [{"p": "A"}, {"p": "B"}])
            assert len(grouped) == count
    data, points = two_tap(rw, cw, (950.0, (delay_a * 1.05 - shared) / cb), (ca, cb))
    (single,) = playback.groups(data, "p", points, [{"p": "A"}, {"p": "B"}])
    expected = (ca * delay_a + cb * delay_a * 1.05) / (ca + cb)
    assert single.delay == pytest.approx(expected, rel=1e-9, abs=0)
    assert single.capacitance == pytest.approx(ca + cb, rel=1e-12, abs=0)
    assert single.counts == {("sky130_fd_sc_hd__buf_8", "0"): 2}


def test_delay_refuses_a_load_without_capacitance():
    data, points = two_tap()
    points[1] = replace(points[1], capacitance=0.0)
    with pytest.raises(ReduceError, match="tree twotap: load b"):
        playback.load_delays(data, "n", points)
    points[1] = replace(points[1], capacitance=math.nan)
    with pytest.raises(ReduceError, match="tree twotap, n-well net: capacitance nan F on node b"):
        playback.load_delays(data, "n", points)


def group(name, delay, capacitance):
    return playback.Group("p", name, [name], delay, capacitance,
                          {("sky130_fd_sc_hd__buf_8", "0"): 1}, {})


def test_place_by_hand():
    print("[test] reduce: groups beyond the far node's delay hang from it, the others from the "
          "driving point, with the wire's R shrunk by hand")
    alone = moments.Pi(2e-15, 100.0, 30e-15)
    far_delay = 3e-12
    slow, fast = group("g1", 10e-12, 7e-15), group("g2", 1e-12, 1e-15)
    for grouped in ([slow, fast], [fast, slow]):
        wire, hung = playback.place(alone, grouped)
        placed = {g.name: g for g in hung}
        assert placed["g1"].hang == "far" and placed["g2"].hang == "root"
        assert placed["g1"].resistance == pytest.approx(7e-12 / 7e-15, rel=1e-12, abs=0)
        assert placed["g2"].resistance == pytest.approx(1e-12 / 1e-15, rel=1e-12, abs=0)
        assert wire.r == pytest.approx(far_delay / 37e-15, rel=1e-12, abs=0)
        assert (wire.c1, wire.c2) == (alone.c1, alone.c2)

    # a group at exactly the far node's delay stays at the driving point, just past it not
    at = alone.r * alone.c2
    _, (level,) = playback.place(alone, [group("g3", at, 2e-15)])
    assert level.hang == "root"
    _, (past,) = playback.place(alone, [group("g3", at * (1 + 1e-9), 2e-15)])
    assert past.hang == "far" and 0 < past.resistance < 1e-2


def reduced_rc(wire, hung):
    """The reduced netlist of one net as an RC tree from its driving point."""
    edges = [("root", "far", wire.r)] + [(g.hang, g.name, g.resistance) for g in hung]
    caps = {"root": wire.c1, "far": wire.c2, **{g.name: g.capacitance for g in hung}}
    return RCTree.from_edges("reduced", "root", edges, caps)


# reduced netlist
@pytest.mark.parametrize("name", ["tree17", "tree30"])
def test_reduced_netlist_keeps_the_moments_and_delays(name, cases):
    print(f"[test] reduce: the reduced netlist of {name} carries every load once and keeps the "
          f"driving point's three moments and every group's delay")
    loaded = tree.load(cases / "island" / f"{name}.json")
    reduction = playback.reduce(loaded)
    wire_c = sum(w["c"] for w in loaded["wires"])
    for net in netlists.NETS:
        hung = reduction.groups[net]
        assert sum(sum(g.counts.values()) for g in hung) == len(loaded["loads"])
        pi = reduction.wires[net]
        assert pi.c1 + pi.c2 == pytest.approx(wire_c, rel=1e-9, abs=0)
        assert {g.hang for g in hung} == {"root", "far"}

        # path tracing on the reduced tree against the full tree's moments of the step's charge
        stepped = [point.stepped() for point in reduction.linearised.loads[net]]
        expected = moments.admittance_moments(linear.rc_tree(loaded, net, stepped, False))
        rc = reduced_rc(pi, hung)
        assert np.allclose(moments.admittance_moments(rc), expected, rtol=1e-9, atol=0)
        delays = moments.elmore(rc)
        for g in hung:
            assert delays[rc.index(g.name)] == pytest.approx(g.delay, rel=1e-9, abs=0)

        # the netlist hangs each group where the reduction put it
        ends = {r.name: (r.a, r.b) for r in reduction.netlist.resistors}
        for g in hung:
            assert ends[f"r{net}_{g.name}"] == (netlists.node_name(net, g.hang),
                                                netlists.node_name(net, g.name))


@pytest.mark.parametrize("value", [-49.0, 0.0, math.nan, math.inf])
def test_reduced_netlist_with_a_bad_resistance_fails(reduced17, value):
    print(f"[test] reduce: a reduced netlist with a resistance of {value} ohm names its tree")
    bad = replace(reduced17.netlist, resistors=list(reduced17.netlist.resistors))
    bad.resistors.append(netlists.Resistor("rbad", "n_root", "n_far", value))
    with pytest.raises(ReduceError, match="tree tree17: resistance rbad"):
        playback.check_resistances("tree17", bad)
    playback.check_resistances("tree17", reduced17.netlist)


def test_summed_element_equals_its_loads():
    print("[test] reduce: four loads of one state sum exactly into one element of count 4")
    models = cells.MODELS
    kinds = {"n": ("sky130_fd_sc_hd__nor2_1", "11"), "p": ("sky130_fd_sc_hd__nand2_1", "00")}
    elements = {}
    for net, (cell, state) in kinds.items():
        entries = tree.well_entries(models, cell, state, {})
        elements[net] = model.element_of(entries[net]["elements"], state)
        assert elements[net].nodes is not None

    def island(summed):
        generators = {
            "n": netlists.Generator("n", "gn", "n_root", 1.8, 1.3, 1e-12, 1000.0),
            "p": netlists.Generator("p", "gp", "p_root", 0.0, 0.5, 1e-12, 1000.0)}
        built = netlists.Netlist("summed" if summed else "apart", 85.0, 1.8, 0.5, generators)
        for net in netlists.NETS:
            g = generators[net]
            built.resistors.append(netlists.Resistor(f"rth{net}", g.node, g.root, g.rth))
            built.loads[net] = []
            for k in range(1 if summed else 4):
                node = netlists.node_name(net, f"x{k}")
                built.resistors.append(netlists.Resistor(f"rt{net}{k}", g.root, node,
                                                         950.0 / 4 if summed else 950.0))
                built.order += netlists.add_element(built, net, f"x{k}", node, elements[net],
                                                    85.0, 4 if summed else 1)
                built.order.append(node)
                built.loads[net].append(node)
            built.order.append(g.root)
        return built

    # both DC points hold the own solver's Newton tolerance of 1e-6 on every current
    apart = mna.dc_point(island(False))
    summed = mna.dc_point(island(True))
    for net in netlists.NETS:
        assert summed[1][net] == pytest.approx(apart[1][net], rel=1e-6, abs=0)
        assert summed[0][netlists.node_name(net, "x0")] == pytest.approx(
            apart[0][netlists.node_name(net, "x3")], abs=1e-9)


# playback figures and a second simulation
def test_playback_against_the_own_solver(tmp_path, tree17):
    print("[test] reduce: the reduced netlist of tree17 in ngspice against the own solver")
    outcome = playback.compare(tree17, tmp_path)
    reduced = outcome.reduction.netlist
    own = mna.transient(reduced)
    voltages, currents = mna.dc_point(reduced)
    full = outcome.reduction.linearised.netlist
    assert full.probes == reduced.probes
    own_full = mna.transient(full)
    for net in netlists.NETS:
        root = reduced.generators[net].root
        rail = reduced.vdd if net == "n" else 0.0
        for run, index in ((own, 0), (own_full, 1)):
            final = run.voltages[root][-1]
            own_time = settle.settling_time(run.time, run.voltages[root], final, final - rail)
            print(f"[test]   {net}-well, {('reduced', 'full')[index]}: own "
                  f"{own_time * 1e12:.5g} ps, ngspice {outcome.settling[net][index] * 1e12:.5g} ps")
            assert own_time == pytest.approx(outcome.settling[net][index], rel=0.05, abs=0)
        assert linear.sense(net) * currents[net] == pytest.approx(outcome.currents[net][0],
                                                                   rel=1e-4, abs=0)
        assert outcome.half[net] < outcome.settling[net][1]
    assert outcome.settling_excess[0] <= 1 and outcome.current_excess[0] <= 1


def test_half_time_between_points():
    print("[test] reduce: the 50% delay between stored points and in the last interval")
    generators = {"n": netlists.Generator("n", "gn", "n_root", 1.8, 1.3, 1e-12, 10.0),
                  "p": netlists.Generator("p", "gp", "p_root", 0.0, 0.5, 1e-12, 10.0)}
    built = netlists.Netlist("half", 25.0, 1.8, 0.5, generators)
    time = np.array([0.0, 1e-12, 3e-12, 7e-12])
    for volts, expected in (([0.0, 0.1, 0.3, 0.5], 1e-12 + 2e-12 * 0.75),
                            ([0.0, 0.1, 0.2, 0.5], 3e-12 + 4e-12 * (0.05 / 0.3))):
        result = SimpleNamespace(time=time, voltages={"p_root": np.array(volts),
                                                      "n_root": 1.8 - np.array(volts)},
                                 operating={"p_root": 0.5, "n_root": 1.3})
        for net in netlists.NETS:
            assert playback.half_time(built, result, net, "test") == pytest.approx(
                expected, rel=1e-9, abs=0)
    result.voltages["p_root"] = np.array([0.3, 0.4, 0.45, 0.5])
    with pytest.raises(ReduceError, match="no crossing"):
        playback.half_time(built, result, "p", "test")


# the bench
def test_worst_pick_in_both_orders(bench):
    print("[test] reduce: the bench picks the worst of unequal figures in either order")
    first, second = fake("tree01", 0.3, 0.8), fake("tree02", 0.7, 0.2)
    for outcomes in ([first, second], [second, first]):
        values, where, problems = bench.figures(outcomes, {})
        assert values["settling_excess"] == 0.7 and "tree02" in where["settling"]
        assert values["current_excess"] == 0.8 and "tree01" in where["current"]
        assert values["reduction_bound_pct"] == 10 and not problems


def test_listed_tree_leaves_the_figures(bench):
    miss = fake("tree15", 1.11, 0.0)
    listed = {"miss:island:reduction:tree15": "settling misses, worst 1.11 of the bound"}
    values, _, problems = bench.figures([fake("tree17", 0.2, 0.1), miss], listed)
    assert values["settling_excess"] == 0.2 and values["listed_trees"] == 1 and not problems

    # a listed tree that passes, or misses by another figure, is a problem
    _, _, problems = bench.figures([fake("tree17", 0.2, 0.1), fake("tree15", 0.9, 0.0)], listed)
    assert "remove the row" in problems[0]
    _, _, problems = bench.figures([fake("tree17", 0.2, 0.1), fake("tree15", 1.5, 0.0)], listed)
    assert "measured worst 1.50" in problems[0]
    with pytest.raises(SystemExit, match="no tree that is not listed"):
        bench.figures([miss], listed)


def test_cost_ratio_of_the_largest_trees(bench):
    outcomes = [fake("a", 0.1, 0.1, 200, (0.3, 1.0)), fake("b", 0.1, 0.1, 200, (0.5, 1.0)),
                fake("c", 0.1, 0.1, 10, (2.0, 1.0))]
    assert bench.cost_ratio(outcomes) == (0.5, "b")
    assert bench.cost_ratio(list(reversed(outcomes))) == (0.5, "b")
    assert bench.cost_ratio(outcomes[2:]) is None


def test_withdrawn_tree_must_be_listed(tmp_path):
    from gatebiasnet import pending
    path = tmp_path / "pending"
    path.write_text("miss:island:tree01  not run for a withdrawn well model\n")
    assert pending.unlisted({"tree01": "x", "tree29": "y"}, "miss:island:", path) == ["tree29"]
    assert pending.unlisted({}, "miss:island:", path) == []


def test_cli_reduce(capsys, cases, tmp_path):
    assert cli.main(["reduce", "--nodes", str(cases / "island" / "tree17.json")]) == 0
    out = capsys.readouterr().out
    assert "tree17 n-well: pi C1" in out and "group g1" in out
    assert "tree17 p-well node root: Elmore" in out and "node generator" not in out
    bad = tmp_path / "bad.json"
    bad.write_text("[")
    assert cli.main(["reduce", str(bad)]) == 1


# planted fault
FAULT_SCRIPT = """
import json, sys
from pathlib import Path
import gatebiasnet
from gatebiasnet.island import tree
from gatebiasnet.reduce import playback
folder = Path(sys.argv[1])
outcomes = {"package": gatebiasnet.__file__}
for path in sys.argv[2:]:
    loaded = tree.load(path)
    outcome = playback.compare(loaded, folder / loaded["name"])
    outcomes[loaded["name"]] = [outcome.settling_excess[0], outcome.current_excess[0]]
print(json.dumps(outcomes))
"""


def test_loads_charge_counted_twice_misses(tmp_path, root, cases):
    print("[test] reduce: with the loads' capacitance left in the wire's pi model the settling "
          "figure misses")
    copy = tmp_path / "faulty"
    for part in ("src", "models", "decks"):
        shutil.copytree(root / part, copy / part,
                        ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    subprocess.run(["patch", "-p1", "--quiet", "-i",
                    str(root / "tests" / "faults" / "double_load_charge.patch")],
                   cwd=copy, check=True)
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    done = subprocess.run([sys.executable, "-c", FAULT_SCRIPT, str(tmp_path / "runs")]
                          + [str(cases / "island" / f"{name}.json")
                             for name in ("tree07", "tree17")],
                          cwd=tmp_path, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    outcomes = json.loads(done.stdout.strip().splitlines()[-1])
    assert outcomes.pop("package").startswith(str(copy / "src"))
    for name, (settling, current) in outcomes.items():
        print(f"[test]   {name}: settling {settling:.2f}, current {current:.3f}")
        assert settling > 1

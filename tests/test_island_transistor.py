# Transistor-level islands
import json
import re

import numpy as np
import pytest

from conftest import load_bench
from gatebiasnet import spice
from gatebiasnet.island import netlist as netlists, transistor, tree
from gatebiasnet.island.tree import TreeError
from gatebiasnet.kit import KitError

ISLAND = "buf8"
SMALL = "buf8_t125_f050"
KINDS = ("voltage", "settling", "current", "charge")


@pytest.fixture(scope="module")
def folder(cases):
    return cases / "island_transistor"


@pytest.fixture(scope="module")
def bench():
    return load_bench("island_transistor")


def pair(folder, name):
    loaded = tree.load(folder / f"{name}.json")
    return loaded, netlists.build(loaded, tree.elements(loaded))


def island_copy(tmp_path, folder, change=None, name=SMALL):
    """The buf8 island's files in tmp_path, one of them changed."""
    for temp, fbb in transistor.conditions():
        current = transistor.condition_name(ISLAND, temp, fbb)
        data = json.loads((folder / f"{current}.json").read_text())
        if current == name and change is not None:
            change(data)
        (tmp_path / f"{current}.json").write_text(json.dumps(data, indent=1))
    return tmp_path


# deck
def test_deck_loads(folder, kit):
    print("[test] transistor: one kit cell per load on its well nodes, and no element parts")
    loaded, netlist = pair(folder, SMALL)
    text = transistor.deck(loaded, netlist, kit)
    assert text.startswith("*")
    lines = text.lower().splitlines()
    instances = [line.split() for line in lines if line.startswith("xx")]
    assert len(instances) == len(loaded["loads"])
    ports = [port.lower() for port in kit.ports("buf_8")]
    for words, load in zip(instances, loaded["loads"]):
        pins = dict(zip(ports, words[1:-1]))
        assert words[-1] == "sky130_fd_sc_hd__buf_8"
        assert pins["vpb"] == netlists.node_name("n", load["name"])
        assert pins["vnb"] == netlists.node_name("p", load["name"])
        assert (pins["vpwr"], pins["vgnd"]) == (netlists.SUPPLY, netlists.GROUND)
        assert pins["a"] == (netlists.SUPPLY if load["state"] == "1" else netlists.GROUND)
    elements = text.lower().split(".control")[0].splitlines()
    names = {line.split()[0] for line in elements if line and line[0] in "rcdi"}
    assert not {name for name in names if re.fullmatch(r"(d|c[np]_|rl|il).*", name)}
    assert len([name for name in names if name.startswith("rt")]) == 2 * len(loaded["loads"]) + 2
    assert ".include" not in text.lower()
    assert f".temp {float(loaded['temp'])!r}" in text


def test_session_refuses_other_wires(folder, kit):
    print("[test] transistor: trees with other wires cannot share a session")
    loaded, netlist = pair(folder, SMALL)
    other = json.loads(json.dumps(loaded))
    other["name"] = "other"
    other["loads"][0]["at"] = other["wires"][0]["to"]
    other_netlist = netlists.build(other, tree.elements(other))
    with pytest.raises(transistor.IslandError, match="other differs from"):
        transistor.session_deck([(loaded, netlist), (other, other_netlist)], kit)


def test_nokit(folder, tmp_path):
    print("[test] transistor: the kit name nokit is refused, in the call and in a tree")
    loaded, netlist = pair(folder, SMALL)
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        transistor.deck(loaded, netlist, "nokit")
    with pytest.raises(TreeError, match="kit: .*nokit"):
        transistor.deck(dict(loaded, kit="nokit"), netlist, "sky130hd")


def test_garbled_generator(folder, tmp_path, bench, kit):
    print("[test] transistor: a generator value of '0.5 V' in a tree file is refused")

    def change(data):
        data["generator"]["fbb"] = "0.5 V"

    copy = island_copy(tmp_path, folder, change)
    with pytest.raises(TreeError, match=r"generator\.fbb '0\.5 V'"):
        bench.island_trees(ISLAND, copy)

    # the same fault in a netlist that skipped the tree check
    loaded, netlist = pair(folder, SMALL)
    netlist.generators["p"] = netlists.Generator("p", "gp", "p_root", 0.0, float("nan"), 1e-12,
                                                 1e4)
    with pytest.raises(transistor.IslandError, match="p-well generator end is nan"):
        transistor.deck(loaded, netlist, kit)


def test_cell_without_model(folder, tmp_path, bench):
    print("[test] transistor: a load of nocell_1, which has no model, is named and not run")

    def change(data):
        data["loads"][4]["cell"] = "sky130_fd_sc_hd__nocell_1"

    copy = island_copy(tmp_path, folder, change)
    trees, reason = bench.island_trees(ISLAND, copy)
    assert trees == []
    assert "sky130_fd_sc_hd__nocell_1" in reason and "no model file" in reason

    # not run and not listed stops the bench
    listed = tmp_path / "pending"
    listed.write_text("miss:island:transistor:nor34  reason\n")
    assert bench.unlisted_islands({ISLAND: reason}, listed) == [ISLAND]
    listed.write_text(f"miss:island:transistor:{ISLAND}  reason\n")
    assert bench.unlisted_islands({ISLAND: reason}, listed) == []

    # the comparison itself refuses it by name
    loaded = json.loads((copy / f"{SMALL}.json").read_text())
    with pytest.raises(tree.ModelWithdrawn, match="sky130_fd_sc_hd__nocell_1"):
        transistor.compare_session([loaded], tmp_path / "runs")


def test_missing_file(folder, tmp_path, bench):
    print("[test] transistor: a missing tree file of a published island stops the bench")
    copy = island_copy(tmp_path, folder)
    (copy / f"{SMALL}.json").unlink()
    with pytest.raises(SystemExit, match=f"{SMALL}.json is missing"):
        bench.island_trees(ISLAND, copy)


# ngspice output
def write_output(path, netlist, drop=None, rows=3, value=None):
    names = (["time"] + list(transistor.current_names(netlist).values())
             + list(transistor.voltage_names(netlist).values()))
    lines = [" ".join(name for name in names if name != drop)]
    for index in range(rows):
        values = [f"{index * 1e-12:.6e}"] + ["1.0e-9"] * 2 + ["0.3"] * len(netlist.load_nodes())
        values = [word for name, word in zip(names, values) if name != drop]
        if value is not None and index == rows - 1:
            values[-1] = value
        lines.append(" ".join(values))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_output_reads(folder, tmp_path):
    print("[test] transistor: a complete output reads back with the delivered current")
    _, netlist = pair(folder, SMALL)
    result = transistor.read_data(write_output(tmp_path / "run.dat", netlist), netlist)
    assert len(result.time) == 3
    assert set(result.voltages) == set(netlist.load_nodes())
    assert result.currents["n"][0] == -1e-9


@pytest.mark.parametrize("drop, message", [
    ("v(p_x3)", r"load node p_x3 \(v\(p_x3\)\) is missing"),
    ("i(vgn)", r"n-well generator current \(i\(vgn\)\) is missing"),
])
def test_output_missing(folder, tmp_path, drop, message):
    print(f"[test] transistor: an output without {drop} fails naming it")
    _, netlist = pair(folder, SMALL)
    with pytest.raises(spice.SimulationError, match=message):
        transistor.read_data(write_output(tmp_path / "run.dat", netlist, drop=drop), netlist)
    with pytest.raises(spice.SimulationError, match=message):
        transistor.read_operating(write_output(tmp_path / "op.dat", netlist, drop=drop, rows=1),
                                  netlist)


@pytest.mark.parametrize("value, rows, message", [
    ("0.3.1", 3, "unreadable value"),
    ("nan", 3, "non-finite value"),
    (None, 0, "holds no points"),
])
def test_output_garbled(folder, tmp_path, value, rows, message):
    print(f"[test] transistor: an output with {value or 'no rows'} fails")
    _, netlist = pair(folder, SMALL)
    path = write_output(tmp_path / "run.dat", netlist, rows=rows, value=value)
    with pytest.raises(spice.SimulationError, match=message):
        transistor.read_data(path, netlist)


def test_output_not_written(folder, tmp_path):
    print("[test] transistor: an output that ngspice did not write fails")
    _, netlist = pair(folder, SMALL)
    with pytest.raises(spice.SimulationError, match="ngspice wrote no"):
        transistor.read_data(tmp_path / "none.dat", netlist)


# delivered charge
def test_delivered_charge():
    print("[test] transistor: the charge of a constant and a ramped current")
    time = np.array([0.0, 1e-12, 3e-12, 4e-12])
    grid = np.array([0.0, 2e-12, 4e-12])
    assert np.allclose(transistor.delivered_charge(time, np.full(4, 2e-6), grid),
                       2e-6 * grid, rtol=1e-12, atol=0)
    assert np.allclose(transistor.delivered_charge(time, 1e6 * time, grid),
                       [0.0, 2.5e-18, 8e-18], rtol=1e-12, atol=0)


@pytest.mark.parametrize("sign", [1, -1])
def test_charge_limit(sign):
    print(f"[test] transistor: a charge {'above' if sign > 0 else 'below'} ngspice's just past "
          f"and just inside its allowance")
    reference = -2e-14
    fbb, loads = 0.5, 10
    allowance = 0.05 * 2e-14 + 0.05e-15 * fbb * loads
    past = transistor.charge_excess(reference + sign * allowance * 1.001, reference, fbb, loads)
    inside = transistor.charge_excess(reference + sign * allowance * 0.999, reference, fbb, loads)
    assert past > 1
    assert inside < 1


# bench figures
def fake(name, voltage, settling, current, charge, solver_error=""):
    return transistor.Outcome(name, 10, 25.0, 0.5, voltage=(voltage, "node v"),
                              settling=(settling, "node s"), current=(current, "net i"),
                              charge=(charge, "net q"), solver_error=solver_error)


def test_figures_in_both_orders(bench):
    print("[test] transistor: the bench keeps the larger figure in either order")
    low = fake("buf8_t25_f025", 0.1, 0.6, 0.2, 0.7)
    high = fake("mix_t85_f050", 0.4, 0.3, 0.9, 0.05)
    for outcomes in ([low, high], [high, low]):
        values, where = bench.figures(outcomes, 2)
        assert (values["voltage_excess"], values["settling_excess"], values["current_excess"],
                values["charge_excess"]) == (0.4, 0.6, 0.9, 0.7)
        assert where == {"voltage": "tree mix_t85_f050, node v",
                         "settling": "tree buf8_t25_f025, node s",
                         "current": "tree mix_t85_f050, net i",
                         "charge": "tree buf8_t25_f025, net q"}
        assert (values["islands"], values["conditions"], values["solver_errors"]) == (2, 2, 0)


def test_figures_solver_errors(bench):
    print("[test] transistor: a condition with a solver error is counted, and none left stops it")
    failed = transistor.Outcome("buf8_t25_f050", 10, 25.0, 0.5, solver_error="Newton limit")
    values, _ = bench.figures([fake("buf8_t25_f025", 0.1, 0.2, 0.3, 0.4), failed], 1)
    assert values["solver_errors"] == 1
    assert values["charge_excess"] == 0.4
    with pytest.raises(SystemExit, match="no island tree ran"):
        bench.figures([failed], 1)


# ngspice
@pytest.fixture(scope="module")
def single(tmp_path_factory, folder):
    loaded, _ = pair(folder, SMALL)
    print(f"[test] transistor: {SMALL} alone in ngspice and the own solver")
    return transistor.compare_session([loaded], tmp_path_factory.mktemp("single"))[0]


def test_small_island(single):
    print(transistor.summary(single))
    assert single.solver_error == ""
    for kind in KINDS:
        assert getattr(single, kind)[0] < 1, f"{kind} {getattr(single, kind)}"
    times = single.settling_times
    assert times["own"] > 0 and times["ngspice"] > 0


def test_shared_session(single, folder, tmp_path):
    print("[test] transistor: a tree gives the same figures in a shared session as alone")
    first, _ = pair(folder, "buf8_t25_f025")
    second, _ = pair(folder, SMALL)
    shared = transistor.compare_session([first, second], tmp_path)[1]
    for kind in KINDS:
        assert getattr(shared, kind) == getattr(single, kind), kind
    assert shared.settling_times == single.settling_times

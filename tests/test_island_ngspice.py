# Own island solver against ngspice
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import load_bench
from gatebiasnet.island import agree, netlist as netlists, tree
from gatebiasnet.pending import PendingError
from gatebiasnet.wells import cells
from test_tree import stand_in_models

FIGURES = ("voltage", "settling", "current")

# runs compare in another package tree and prints the outcome of each tree as JSON
OUTCOME_SCRIPT = """
import json, sys
from pathlib import Path
import gatebiasnet
from gatebiasnet.island import agree, tree
folder = Path(sys.argv[1])
outcomes = {"package": gatebiasnet.__file__}
for path in sys.argv[2:]:
    loaded = tree.load(path)
    outcome = agree.compare(loaded, folder / loaded["name"])
    outcomes[loaded["name"]] = {
        "solver_error": outcome.solver_error,
        "rho": outcome.rho,
        "voltage": outcome.voltage and outcome.voltage[0],
        "settling": outcome.settling and outcome.settling[0],
        "current": outcome.current and outcome.current[0],
    }
print(json.dumps(outcomes))
"""


def tree_path(cases, name):
    return cases / "island" / f"{name}.json"


def case(cases, name, folder):
    """A tree of the fixed set, or the small tree with nor3_4 from the stand-in folder."""
    if name != "tree_small":
        return tree.load(tree_path(cases, name)), None
    models = stand_in_models(folder)
    return tree.load(cases / "tree_small.json", models), models


def excesses(outcome):
    return {kind: getattr(outcome, kind)[0] for kind in FIGURES}


# both simulators on the fixed set
@pytest.mark.parametrize("name", ["tree15", "tree22"])
def test_compare(tmp_path, cases, name):
    loaded, folder = case(cases, name, tmp_path / "models")
    print(f"[test] ngspice: {name} ({len(loaded['loads'])} loads) in ngspice and the own solver")
    outcome = agree.compare(loaded, tmp_path / "runs", folder)
    print(agree.summary(outcome))
    assert outcome.solver_error == ""
    for kind, value in excesses(outcome).items():
        assert value < 1, f"{kind} excess {value:.3f}"

    # ngspice's last stored point against its closing operating point
    netlist = netlists.build(loaded, tree.elements(loaded, folder))
    reference = netlists.read_data(tmp_path / "runs" / "island.dat", netlist)
    operating, _ = netlists.read_operating(tmp_path / "runs" / netlists.OPERATING_FILE, netlist)
    assert set(operating) == set(netlist.load_nodes())
    for node, voltage in reference.voltages.items():
        assert abs(voltage[-1] - operating[node]) <= agree.FINAL_VOLTS, node


@pytest.mark.parametrize("name", ["tree15", "tree22", "tree23", "tree_small"])
def test_deck(tmp_path, cases, name):
    loaded, folder = case(cases, name, tmp_path / "models")
    print(f"[test] ngspice: {name} deck has no ddt and tnom {loaded['temp']:g} C on every diode")
    netlist = netlists.build(loaded, tree.elements(loaded, folder))
    text = netlists.deck(netlist)
    assert "ddt(" not in text.lower()
    models = [line for line in text.splitlines() if line.lower().startswith(".model")]
    assert len(models) == len(netlist.diodes)
    for line in models:
        found = re.findall(r"\btnom=([^\s)]+)", line)
        assert len(found) == 1, line
        assert float(found[0]) == loaded["temp"], line


# dropped companion conductance
def package_copy(folder, root, patch=None):
    folder.mkdir(parents=True)
    for part in ("src", "models"):
        shutil.copytree(root / part, folder / part,
                        ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    if patch is not None:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=folder, check=True)
    return folder


def outcomes_in(copy, folder, paths):
    """compare on each tree, run by the package in copy."""
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    done = subprocess.run([sys.executable, "-c", OUTCOME_SCRIPT, str(folder)]
                          + [str(path) for path in paths],
                          cwd=folder.parent, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    result = json.loads(done.stdout.strip().splitlines()[-1])
    assert Path(result.pop("package")).is_relative_to(copy / "src")
    return result


@pytest.fixture(scope="module")
def fault_outcomes(tmp_path_factory, root, cases):
    base = tmp_path_factory.mktemp("fault")
    clean = package_copy(base / "clean", root)
    faulty = package_copy(base / "faulty", root, root / "tests" / "faults" / "drop_companion.patch")
    assert (clean / "src" / "gatebiasnet" / "island" / "mna.py").read_text() != \
        (faulty / "src" / "gatebiasnet" / "island" / "mna.py").read_text()
    names = ["tree23", "tree17", "tree15", "tree16"]
    return {
        "clean": outcomes_in(clean, base / "clean_runs", [tree_path(cases, "tree23")]),
        "faulty": outcomes_in(faulty, base / "faulty_runs",
                              [tree_path(cases, name) for name in names]),
    }


def test_clean_copy_passes(fault_outcomes):
    print("[test] ngspice: the unpatched copy passes tree23")
    outcome = fault_outcomes["clean"]["tree23"]
    assert outcome["solver_error"] == ""
    for kind in FIGURES:
        assert outcome[kind] < 1, f"{kind} excess {outcome[kind]:.3f}"


@pytest.mark.parametrize("name", ["tree23", "tree17"])
def test_fault_misses(fault_outcomes, name):
    print(f"[test] ngspice: {name} without the companion conductance converges but misses")
    outcome = fault_outcomes["faulty"][name]
    print(f"[test]   rho {outcome['rho']}, excesses "
          + ", ".join(f"{kind} {outcome[kind]:.3f}" for kind in FIGURES))
    assert outcome["solver_error"] == ""
    assert max(outcome["rho"].values()) < 1
    assert max(outcome[kind] for kind in FIGURES) > 1
    assert outcome["current"] > 1


@pytest.mark.xfail(strict=True, reason=(
    "listed as miss:island:fault_tree15: at rho 3e-4 the fault leaves tree15's DC island "
    "current within its bound"))
def test_fault_tree15(fault_outcomes):
    outcome = fault_outcomes["faulty"]["tree15"]
    print(f"[test] ngspice: tree15 without the companion conductance gives "
          f"{outcome['solver_error'] or outcome}")
    if not outcome["solver_error"]:
        assert max(outcome[kind] for kind in FIGURES) > 1


def test_fault_runaway(fault_outcomes):
    outcome = fault_outcomes["faulty"]["tree16"]
    print(f"[test] ngspice: tree16 (rho 37) without the companion conductance ends on "
          f"{outcome['solver_error']}")
    assert "Newton limit" in outcome["solver_error"]


# bench figures
def fake(name, voltage, settling, current, solver_error=""):
    return agree.Agreement(name, 10, {"n": 0.2, "p": 0.1}, voltage=(voltage, "node v"),
                           settling=(settling, "node s"), current=(current, "net i"),
                           solver_error=solver_error)


@pytest.fixture(scope="module")
def bench():
    return load_bench("island_trees")


def test_figures_in_both_orders(bench):
    print("[test] ngspice: the bench keeps the larger figure in either tree order")
    low = fake("low", 0.1, 0.6, 0.2)
    high = fake("high", 0.4, 0.3, 0.9)
    for outcomes in ([low, high], [high, low]):
        values, where = bench.figures(outcomes)
        assert values["voltage_excess"] == 0.4
        assert values["settling_excess"] == 0.6
        assert values["current_excess"] == 0.9
        assert where == {"voltage": "tree high, node v", "settling": "tree low, node s",
                         "current": "tree high, net i"}
        assert values["solver_errors"] == 0
        assert values["trees"] == 2


def test_figures_skip_solver_errors(bench):
    print("[test] ngspice: a tree with a solver error is counted and left out of the worst")
    failed = agree.Agreement("failed", 10, {}, solver_error="Newton limit")
    values, where = bench.figures([fake("ran", 0.1, 0.2, 0.3), failed])
    assert values["solver_errors"] == 1
    assert values["trees"] == 2
    assert (values["voltage_excess"], values["settling_excess"], values["current_excess"]) == \
        (0.1, 0.2, 0.3)
    assert all(place.startswith("tree ran,") for place in where.values())


def test_figures_all_errors(bench):
    print("[test] ngspice: a set in which every tree has a solver error stops the bench")
    failed = [agree.Agreement(name, 10, {}, solver_error="Newton limit") for name in ("a", "b")]
    with pytest.raises(SystemExit):
        bench.figures(failed)


# trees left out for a withdrawn load model
def pending_file(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  not run by the island bench for a withdrawn well\n"
                            for key in keys))
    return path


def test_withdrawn_tree_with_its_row(bench, tmp_path):
    print("[test] ngspice: a withdrawn tree with its miss:island row is accepted")
    path = pending_file(tmp_path, "miss:island:tree01", "miss:island:tree02")
    assert bench.unlisted_trees({"tree01": "no n-well model"}, path) == []
    assert bench.unlisted_trees({}, path) == []


def test_withdrawn_tree_without_its_row(bench, tmp_path):
    print("[test] ngspice: a withdrawn tree without its miss:island row is named")
    path = pending_file(tmp_path, "miss:island:tree01", "miss:wells:tree03")
    withdrawn = {"tree03": "no p-well model", "tree01": "no n-well model",
                 "tree02": "no n-well model"}
    assert bench.unlisted_trees(withdrawn, path) == ["tree02", "tree03"]


def test_withdrawn_tree_without_a_pending_file(bench, tmp_path):
    print("[test] ngspice: a pending file that is missing stops the check")
    with pytest.raises(PendingError, match="is missing"):
        bench.unlisted_trees({"tree01": "no n-well model"}, tmp_path / "pending")


# a tree whose load has internal nodes
def test_internal_nodes_run_in_the_bench(bench, monkeypatch, tmp_path, cases, capsys):
    print("[test] ngspice: a tree whose load has internal nodes runs in the bench")
    folder = tmp_path / "trees"
    folder.mkdir()
    shutil.copy(cases / "tree_small.json", folder / "tree_small.json")
    models = stand_in_models(tmp_path / "models", nodes={"n": ["100"]})
    monkeypatch.setattr(cells, "MODELS", models)
    monkeypatch.setattr(bench, "tree_files", lambda: sorted(folder.glob("*.json")))
    monkeypatch.setattr(bench, "PENDING", pending_file(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    loaded = tree.load(folder / "tree_small.json", models)
    built = netlists.build(loaded, tree.elements(loaded, models))
    assert [block.load for block in built.blocks] == ["x1"]
    assert bench.main() == 0
    out = capsys.readouterr().out
    assert "trees = 1\n" in out and "solver_errors = 0\n" in out
    log = (tmp_path / "bench" / "run.log").read_text()
    assert "[island] small: 3 loads" in log

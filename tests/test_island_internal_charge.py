# Internal charge of the ten-nor3_4 island against transistor-level cells
import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import load_bench
from gatebiasnet.island import netlist as netlists, transistor, tree
from gatebiasnet.kit import get_kit

FAULT = "drop_internal_charge.patch"
CONDITIONS = ((125.0, 0.5), (125.0, 0.25))
LATE = 10e-9

# runs the own solver of another package tree against a stored transistor-level run
OUTCOME_SCRIPT = """
import json, sys
from pathlib import Path
import gatebiasnet
from gatebiasnet.island import netlist as netlists, transistor, tree
models, folder = Path(sys.argv[1]), Path(sys.argv[2])
outcomes = {"package": gatebiasnet.__file__}
for index, path in enumerate(sys.argv[3:]):
    loaded = tree.load(path, models)
    built = netlists.build(loaded, tree.elements(loaded, models))
    reference = transistor.read_data(folder / transistor.data_file(index), built)
    reference.operating, reference.operating_currents = transistor.read_operating(
        folder / transistor.operating_file(index), built)
    outcome = transistor.compare(loaded, built, reference)
    outcomes[loaded["name"]] = {"solver_error": outcome.solver_error,
                                "charge": outcome.charge and outcome.charge[0],
                                "where": outcome.charge and outcome.charge[1]}
print(json.dumps(outcomes))
"""


@pytest.fixture(scope="module")
def island(tmp_path_factory):
    base = tmp_path_factory.mktemp("nor34")
    # nor3_4's n-well misses its bound at 0 C and is not published, so the case file of its
    # stack states stands in for it as the load of the island under test
    (base / "models").mkdir()
    models = load_bench("make_island_trees", "tests/cases").placing_models(base / "models")
    kit = get_kit()
    paths, runs = [], []
    for temp, fbb in CONDITIONS:
        loaded = transistor.generate("nor34", temp, fbb, kit, models)
        paths.append(tree.write(loaded, base / "trees" / f"{loaded['name']}.json"))
        runs.append((loaded, netlists.build(loaded, tree.elements(loaded, models))))
    print(f"[test] internal charge: ten nor3_4 at 125 C in one ngspice session")
    results = transistor.run_session(runs, base / "runs", kit, models)
    return {"base": base, "models": models, "paths": paths, "runs": runs, "results": results}


def test_internal_share_on_the_circuit(island):
    print("[test] internal charge: the charge delivered after 10 ns beyond the DC current "
          "exceeds twice the allowance")
    worst = 0.0
    for (loaded, built), result in zip(island["runs"], island["results"]):
        grid = netlists.output_times(built)
        charge = transistor.delivered_charge(result.time, result.currents["n"], grid)
        start = int(np.searchsorted(grid, LATE))
        late = (charge - charge[start]
                - result.operating_currents["n"] * (grid - grid[start]))[start:]
        allowance = (transistor.CHARGE_BOUND * np.abs(charge[start:])
                     + transistor.CHARGE_FLOOR * built.fbb * len(loaded["loads"]))
        ratio = float(np.max(np.abs(late) / allowance))
        print(f"[test]   {loaded['name']}: late n-well charge {late[-1] * 1e15:.2f} fC, "
              f"worst {ratio:.2f} of the allowance")
        worst = max(worst, ratio)
    assert worst > 2


def test_clean_island_holds_its_charge(island):
    print("[test] internal charge: the own solver with the node blocks holds the delivered "
          "charge")
    for (loaded, built), result in zip(island["runs"], island["results"]):
        outcome = transistor.compare(loaded, built, result)
        print(f"[test]   {transistor.summary(outcome)}")
        assert outcome.solver_error == ""
        assert outcome.charge[0] < 1


def test_fault_misses_on_charge(island, root):
    print("[test] internal charge: without the internal charges the island misses on the "
          "delivered charge")
    copy = island["base"] / "faulty"
    for part in ("src", "models", "decks"):
        shutil.copytree(root / part, copy / part,
                        ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(root / "tests" / "faults" / FAULT)],
                   cwd=copy, check=True)
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    done = subprocess.run([sys.executable, "-c", OUTCOME_SCRIPT, str(island["models"]),
                           str(island["base"] / "runs")] + [str(path) for path in island["paths"]],
                          cwd=island["base"], env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    outcomes = json.loads(done.stdout.strip().splitlines()[-1])
    assert outcomes.pop("package").startswith(str(copy / "src"))
    for name, outcome in outcomes.items():
        print(f"[test]   {name}: charge {outcome['charge']:.2f} ({outcome['where']})")
        assert outcome["solver_error"] == ""
        assert outcome["charge"] > 1

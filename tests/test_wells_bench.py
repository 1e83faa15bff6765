# Held-out bench
import json
import os
import shutil
import subprocess
import sys

import pytest
from conftest import committed_model, load_bench


@pytest.fixture(scope="module")
def bench():
    return load_bench("wells")


def test_histogram_ends(bench):
    print("[test] bench: 0.05 falls in the first bin and 1.2 in the miss bin")
    lines = bench.histogram([0.05, 1.2])
    print("\n".join(lines))
    assert len(lines) == 11
    assert lines[0].split()[:2] == ["0.0-0.1", "1"]
    assert lines[-1].split()[:3] == [">", "1.0", "1"]
    assert all(line.split()[1] == "0" for line in lines[1:-1])


def test_bench_needs_signoff_environment(root):
    print("[test] bench: without SIGNOFF_* the bench stops")
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(root / "benches" / "wells.py"), "buf_8"],
                            cwd=root, env=env, capture_output=True, text=True, timeout=60)
    print(f"[test]   exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr and "not set" in result.stderr


def test_histogram_counts_one_as_a_pass(bench):
    # A ratio of exactly 1 passes (fit.fit_cell uses <= 1), so it must not land in "> 1.0".
    print("[test] bench: a ratio of exactly 1.0 is not counted as a miss")
    lines = bench.histogram([1.0])
    print("\n".join(lines))
    assert lines[-1].split()[:3] == [">", "1.0", "0"]
    assert lines[-2].split()[:2] == ["0.9-1.0", "1"]


def run_bench(root, kit, folder, n_status):
    """buf_8 at 25 C with its committed p-well and an n-well whose main diode is 100 times too strong."""
    folder.mkdir()
    model = committed_model("sky130_fd_sc_hd__buf_8")
    model["wells"]["n"]["status"] = n_status

    # the state mean averages the states, so it takes the stronger diode from them
    for element in model["wells"]["n"]["elements"].values():
        if "parameters" in element:
            element["parameters"]["IS"] *= 100
    (folder / "model.json").write_text(json.dumps(model))
    (folder / "header.spice").write_text(f"* corner header\n{kit.models_line()}\n.temp 25\n")
    (folder / "cell.spice").write_text(kit.subckt("buf_8"))
    env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cell.spice"), SIGNOFF_TEMP="25",
               SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt_025C")
    result = subprocess.run([sys.executable, str(root / "benches" / "wells.py"), "buf_8",
                             str(folder / "model.json")], cwd=root, env=env, capture_output=True,
                            text=True, timeout=600)
    print(result.stdout[-1500:], result.stderr[-1500:])
    assert result.returncode == 0
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def test_bench_judges_passing_wells_only(root, kit, tmp_path):
    print("[test] bench: a well whose status is miss is not judged")
    figures = run_bench(root, kit, tmp_path / "miss", "miss")
    assert set(figures) == {"current_excess", "capacitance_excess", "pwell_current_excess",
                            "pwell_capacitance_excess"}
    assert figures["current_excess"] == figures["pwell_current_excess"] <= 1
    log = (tmp_path / "miss" / "run.log").read_text()
    assert "wells judged: p\n" in log

    # the capacitance class holds the charge differences and the sweep, each named apart
    assert "capacitance, charge difference alone: worst " in log
    assert "capacitance, sweep alone: worst " in log and " Hz, " in log.split("sweep alone")[1]


def test_bench_catches_a_wrong_element(root, kit, tmp_path):
    print("[test] bench: the same n-well marked as passing fails the current class")
    figures = run_bench(root, kit, tmp_path / "pass", "pass")
    print(f"[test]   {figures}")
    assert figures["nwell_current_excess"] > 10
    assert figures["current_excess"] == figures["nwell_current_excess"]


def test_bench_refuses_another_package(root, tmp_path):
    print("[test] bench: a gatebiasnet imported from another tree stops the bench")
    shutil.copytree(root / "src" / "gatebiasnet", tmp_path / "gatebiasnet")
    (tmp_path / "sitecustomize.py").write_text("import gatebiasnet.wells.cells\n")
    env = dict(os.environ, PYTHONPATH=str(tmp_path))
    result = subprocess.run([sys.executable, str(root / "benches" / "wells.py"), "buf_8"],
                            cwd=root, env=env, capture_output=True, text=True, timeout=60)
    print(f"[test]   exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "not this tree's package" in result.stderr


def test_bench_judges_the_rebuild_of_the_sample_only():
    print("[test] bench: a sample cell is judged on its rebuild, every other cell on models/")
    from gatebiasnet.wells import cells
    for cell in cells.CELLS:
        expected = cells.build_json(cell) if cell in cells.SAMPLE else cells.model_json(cell)
        assert cells.judged_json(cell) == expected
    assert cells.judged_json("inv_1") == cells.model_json("inv_1")
    assert cells.judged_json("buf_8") == cells.build_json("buf_8")


def test_sample_names_one_of_the_four():
    print("[test] cells: the CI sample is buf_8, nor3_4 and one of the four stacked cells")
    from gatebiasnet.wells import cells
    four = {"a2bb2o_1", "mux2i_2", "fa_1", "o311ai_1"}
    assert set(cells.SAMPLE) <= set(cells.CELLS)
    assert {"buf_8", "nor3_4"} <= set(cells.SAMPLE)
    assert len(set(cells.SAMPLE) & four) == 1
    assert len(cells.SAMPLE) == 3


def test_sample_cell_has_stacks_in_both_wells(kit):
    print("[test] cells: the third sample cell floats stack nodes in both wells")
    from gatebiasnet.wells import cells, measure
    third = [cell for cell in cells.SAMPLE if cell not in ("buf_8", "nor3_4")][0]
    plan = measure.cell_paths(third, kit, measure.states(kit.inputs(third)))
    wells = {well for nodes in plan.internal_nodes.values() for well, names in nodes.items()
             if names}
    print(f"[test]   {third}: floating nodes in the {' and '.join(sorted(wells))}-well")
    assert wells == {"n", "p"}

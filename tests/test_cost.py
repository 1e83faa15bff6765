# Characterisation cost script
import pytest
from conftest import load_bench

LINE = ("[cost] sky130_fd_sc_hd__nor3_4: 40 state-temperature runs, 101.5 s measuring, "
        "40.2 s fitting, 3.54 s of one core per state and temperature")


@pytest.fixture(scope="module")
def cost():
    return load_bench("cost", folder="scripts")


def test_cost_line(cost):
    print("[test] cost: a cell's cost line is read")
    found = cost.costs(["[wells] other", LINE])
    assert found == {"sky130_fd_sc_hd__nor3_4": {"runs": 40, "measuring": 101.5,
                                                 "fitting": 40.2, "per_run": 3.54}}


def test_garbled_cost_line(cost):
    print("[test] cost: a cost line that does not parse fails")
    with pytest.raises(SystemExit, match="unreadable"):
        cost.costs([LINE.replace("40.2 s fitting", "40.2 fitting")])


def test_cost_line_twice(cost):
    print("[test] cost: a cell printed twice fails")
    with pytest.raises(SystemExit, match="twice"):
        cost.costs([LINE, LINE])


def test_missing_cell(cost):
    print("[test] cost: a cell without a cost line fails")
    with pytest.raises(SystemExit, match="sky130_fd_sc_hd__buf_8"):
        cost.table(cost.costs([LINE]), ["sky130_fd_sc_hd__nor3_4", "sky130_fd_sc_hd__buf_8"])


@pytest.mark.parametrize("per_run, over", [(4.01, True), (4.0, True), (3.99, False)])
def test_budget_mark(cost, per_run, over):
    print(f"[test] cost: {per_run} s per state and temperature against the 4 s budget")
    line = LINE.replace("3.54 s", f"{per_run} s")
    rows = cost.table(cost.costs([line]), ["sky130_fd_sc_hd__nor3_4"])
    print(f"[test]   {rows[-1]}")
    assert rows[-1].startswith("| nor3_4 | 40 | 102 | 40 |")
    assert ("over the budget" in rows[-1]) == over


def test_core_seconds_count_the_children():
    print("[test] cost: the CPU time of a finished child process is counted")
    import subprocess
    import sys

    from gatebiasnet.cli import core_seconds

    spin = ("import time\nwhile time.process_time() < 1.0:\n    pass\n"
            "print(time.process_time())")
    before = core_seconds()
    output = subprocess.run([sys.executable, "-c", spin], capture_output=True, text=True,
                            check=True).stdout
    counted = core_seconds() - before
    print(f"[test]   child reports {float(output):.2f} s, counted {counted:.2f} s")
    assert float(output) <= counted <= float(output) + 0.5

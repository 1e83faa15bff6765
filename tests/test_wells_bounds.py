# Class-bound bench
import subprocess
import sys

import pytest
from conftest import load_bench

from gatebiasnet.wells import model


@pytest.fixture(scope="module")
def bench():
    return load_bench("wells_bounds")


def test_printed_bounds(root):
    print("[test] bounds bench: prints 5 %, 1 pA, 5 % and 50 aF")
    result = subprocess.run([sys.executable, str(root / "benches" / "wells_bounds.py")], cwd=root,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["current_bound_pct = 5", "current_floor_pa = 1",
                                          "capacitance_bound_pct = 5",
                                          "capacitance_floor_af = 50"]


@pytest.mark.parametrize("name, value, figure, expected", [
    ("CURRENT_REL", 0.1, "current_bound_pct", 10),
    ("CURRENT_ABS", 2e-12, "current_floor_pa", 2),
    ("CAP_REL", 0.02, "capacitance_bound_pct", 2),
    ("CAP_ABS", 0.1e-15, "capacitance_floor_af", 100),
])
def test_bounds_follow_the_judged_constants(bench, monkeypatch, name, value, figure, expected):
    print(f"[test] bounds bench: {name} = {value:g} prints {figure} = {expected}")
    monkeypatch.setattr(model, name, value)
    assert bench.figures()[figure] == pytest.approx(expected)

    # the same constant widens the allowance that the cell benches judge with
    allowance = (model.current_allowance if name.startswith("CURRENT") else model.cap_allowance)
    assert allowance(0.0) == pytest.approx(value if name.endswith("ABS") else 0.0)
    assert allowance(1.0) - allowance(0.0) == pytest.approx(value if name.endswith("REL") else
                                                            getattr(model, name.replace("ABS", "REL")))

# Held-out bench
import importlib.util
import os
import subprocess
import sys

import pytest


@pytest.fixture(scope="module")
def bench(root):
    spec = importlib.util.spec_from_file_location("wells_bench", root / "benches" / "wells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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

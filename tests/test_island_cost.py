# Island solver benchmark and command
import shutil

import pytest
from conftest import load_bench

from gatebiasnet import cli


@pytest.fixture(scope="module")
def island_cost():
    return load_bench("island_cost", folder="scripts")


def test_no_largest_tree_fails(island_cost, tmp_path, monkeypatch, cases):
    print("[test] island cost: a set without a 200-load tree fails")
    shutil.copy(cases / "island" / "tree15.json", tmp_path)
    monkeypatch.setattr(island_cost, "TREES", tmp_path)
    with pytest.raises(SystemExit, match="no 200-load tree"):
        island_cost.main()


def test_ratio_is_printed(island_cost, tmp_path, monkeypatch, cases, capsys):
    print("[test] island cost: the ratio of the own solver's time over ngspice's is printed")
    shutil.copy(cases / "island" / "tree15.json", tmp_path)
    monkeypatch.setattr(island_cost, "TREES", tmp_path)
    monkeypatch.setattr(island_cost, "LARGEST", 10)
    assert island_cost.main() == 0
    lines = [line for line in capsys.readouterr().out.splitlines()
             if line.startswith("[island cost]")]
    assert lines[0].startswith("[island cost] tree15: ngspice ")
    assert lines[-1].startswith("[island cost] 1 trees of 10 loads: ngspice ")
    assert " ratio " in lines[-1]


def test_island_command(tmp_path, cases, capsys):
    print("[test] island: the command compares one tree and passes it")
    status = cli.main(["island", str(cases / "island" / "tree15.json"), "--runs", str(tmp_path)])
    line = capsys.readouterr().out.strip().splitlines()[-1]
    print(f"[test]   {line}")
    assert status == 0
    assert line.startswith("[island] tree15: 10 loads, rho ")
    assert (tmp_path / "tree15" / "island.sp").is_file()

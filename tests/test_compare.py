# Rebuilt against committed models
import copy
import json

import pytest

from gatebiasnet import cli
from gatebiasnet.wells import cells, compare, measure
from gatebiasnet.wells.model import Element

CELL = "sky130_fd_sc_hd__buf_8"

# The charge differences read 9 fF, below the element's C(f) at every swept point (9.69 fF
# and up), so they hold the smallest allowance of the capacitance classes.
MEASURED_C = 9e-15
ALLOWANCE = 0.05 * MEASURED_C + 0.05e-15

# An internal node reached only through its junctions (a channel of no strength): its 1 fF to
# ground shows in the sweep below about 200 Hz, and its junctions are too narrow to hold a charge
# that a 2 ns ramp would see.
NODE = {
    "names": ["x"],
    "junctions": [{"node": "x", "device": "sky130_fd_pr__pfet_01v8_hvt", "count": 4,
                   "width": 1e-9}],
    "channels": [{"group": "X0", "device": "sky130_fd_pr__pfet_01v8_hvt", "gate": 0.0,
                  "width": 1e-6, "device_widths": [1e-6], "ends": [0.0, "x"],
                  "parameters": {"ISP": 1e-30, "EAI": 0.0, "VTO": 0.9, "TCV": 0.0, "GAMMA": 0.3,
                                 "PHI": 0.8, "NSUB": 1.5, "SIGMA": 0.05}}],
    "ground_fF": [1.0], "well_fF": [0.0], "between": [],
}


def sweep_grid(purpose):
    """A few judged frequencies of a point's sweep grid."""
    return [f for f in measure.frequencies(purpose) if f <= measure.JUDGED_MAX][::15]


def rows_for(element):
    """A few fit and held-out points of state 0 at 25 C, measured as the element gives them."""
    rows = []
    for purpose, fbb in (("fit", 0.3), ("fit", 0.5), ("held", 0.4)):
        current = float(element.current(fbb, 25.0))
        rows.append({"purpose": purpose, "kind": "dc", "state": "0", "temp": 25.0, "well": "",
                     "fbb_n": fbb, "fbb_p": fbb, "i_vpb": -current, "i_vnb": current, "c": None})
        rows.append({"purpose": purpose, "kind": "cap", "state": "0", "temp": 25.0, "well": "n",
                     "fbb_n": fbb, "fbb_p": fbb, "i_vpb": None, "i_vnb": None, "c": MEASURED_C})
        for frequency in sweep_grid(purpose):
            rows.append({"purpose": purpose, "kind": "sweep", "state": "0", "temp": 25.0,
                         "well": "n", "fbb_n": fbb, "fbb_p": fbb, "frequency": frequency,
                         "c": float(element.capacitance_at(fbb, 25.0, frequency))})
    return rows


def model_file(values, status="pass"):
    return {"cell": CELL, "view": "plain", "states": ["0", "1"],
            "wells": {"n": {"status": status, "elements": {"0": {"parameters": dict(values)}}}}}


@pytest.mark.parametrize("share, passes", [(0.049, True), (0.051, False),
                                           (-0.049, True), (-0.051, False)])
def test_change_at_the_limit(reference_values, share, passes):
    print(f"[test] compare: C0 moved by {share:+} of the allowance "
          f"{'passes' if passes else 'fails'}")
    rows = rows_for(Element.from_dict(reference_values))
    moved = dict(reference_values, C0=reference_values["C0"] + share * ALLOWANCE)
    problems, largest = compare.compare_cell(model_file(reference_values), model_file(moved), rows)
    print(f"[test]   largest {largest}, {len(problems)} problems")
    assert largest[0] == pytest.approx(abs(share), rel=1e-6)
    assert "capacitance" in largest[1]
    if passes:
        assert problems == []
    else:
        assert len(problems) == 3
        assert problems[0].startswith(f"{CELL} n-well, state 0, 25 C, FBB n=0.3 p=0.3 V: "
                                      f"capacitance moved {share:+.3f}")


def test_identical_models(reference_values):
    print("[test] compare: a model against itself moves nothing")
    rows = rows_for(Element.from_dict(reference_values))
    problems, largest = compare.compare_cell(model_file(reference_values),
                                             model_file(reference_values), rows)
    assert problems == [] and largest[0] == 0.0 and "n-well" in largest[1]


def test_internal_node_moves_the_sweep_only(reference_values):
    print("[test] compare: an internal node added by the rebuild moves the sweep and not the "
          "charge difference")
    rows = rows_for(Element.from_dict(reference_values))
    moved = dict(reference_values, nodes=NODE)
    problems, largest = compare.compare_cell(model_file(reference_values), model_file(moved), rows)
    print(f"[test]   largest {largest}, {len(problems)} problems")
    assert problems and all(": sweep moved +" in problem for problem in problems)
    assert ", 1 Hz: sweep moved +" in problems[0]
    assert "sweep" in largest[1] and largest[0] > 1


def test_current_change_is_named(reference_values):
    print("[test] compare: a main diode 10% stronger moves the current")
    rows = rows_for(Element.from_dict(reference_values))
    moved = dict(reference_values, IS=reference_values["IS"] * 1.1)
    problems, largest = compare.compare_cell(model_file(reference_values), model_file(moved), rows)
    print(f"[test]   largest {largest}")
    assert any(": current moved +" in problem for problem in problems)
    assert "current" in largest[1]


@pytest.mark.parametrize("committed_status, rebuilt_status, message", [
    ("pass", "miss", "committed, but the rebuild does not pass it"),
    ("miss", "pass", "the rebuild passes it, but it is not committed"),
])
def test_well_that_changes_status(reference_values, committed_status, rebuilt_status, message):
    print(f"[test] compare: {message}")
    rows = rows_for(Element.from_dict(reference_values))
    committed = model_file(reference_values, committed_status)
    if committed_status != "pass":
        committed["wells"] = {}
    problems, _ = compare.compare_cell(committed, model_file(reference_values, rebuilt_status), rows)
    assert problems == [f"{CELL} n-well: {message}"]


def test_garbled_element(reference_values):
    print("[test] compare: a committed element without IS is refused")
    rows = rows_for(Element.from_dict(reference_values))
    committed = model_file(reference_values)
    del committed["wells"]["n"]["elements"]["0"]["parameters"]["IS"]
    with pytest.raises(compare.CompareError, match="state 0 \\(committed\\): no readable element"):
        compare.compare_cell(committed, model_file(reference_values), rows)


def test_other_cell_is_refused(reference_values):
    print("[test] compare: files of two cells are not compared")
    rows = rows_for(Element.from_dict(reference_values))
    other = copy.deepcopy(model_file(reference_values))
    other["cell"] = "sky130_fd_sc_hd__nor3_4"
    with pytest.raises(compare.CompareError, match="nor3_4"):
        compare.compare_cell(model_file(reference_values), other, rows)


@pytest.mark.parametrize("kinds", [("dc",), ("dc", "cap"), ("dc", "sweep"), ("cap", "sweep")])
def test_no_points_to_compare(reference_values, kinds):
    print(f"[test] compare: a state with {' and '.join(kinds)} points only is refused")
    rows = [row for row in rows_for(Element.from_dict(reference_values)) if row["kind"] in kinds]
    with pytest.raises(compare.CompareError, match="no measured points"):
        compare.compare_cell(model_file(reference_values), model_file(reference_values), rows)


def test_nothing_to_compare():
    print("[test] compare: two files without a passing well compare nothing")
    empty = {"cell": CELL, "wells": {}}
    problems, largest = compare.compare_cell(empty, empty, [])
    assert problems == [] and largest == (0.0, "no well passes in either file")


@pytest.fixture
def tree(tmp_path, monkeypatch, reference_values):
    """A build folder with buf_8's rows and a rebuilt model, and an empty models folder."""
    build = tmp_path / "build"
    models = tmp_path / "models"
    build.mkdir()
    models.mkdir()
    monkeypatch.setattr(cells, "BUILD", build)
    monkeypatch.setattr(cells, "MODELS", models)
    measure.write_rows(rows_for(Element.from_dict(reference_values)), build / f"{CELL}.csv")
    (build / f"{CELL}.json").write_text(json.dumps(model_file(reference_values)))
    return build, models


def run_compare(build, capsys):
    status = cli.main(["compare", "buf_8", "--build", str(build)])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return status, captured.out + captured.err


def test_command_on_equal_models(tree, reference_values, capsys):
    print("[test] compare: the command passes a rebuild equal to the committed model")
    build, models = tree
    (models / f"{CELL}.json").write_text(json.dumps(model_file(reference_values)))
    status, output = run_compare(build, capsys)
    assert status == 0 and "largest change 0 of the allowance" in output


def test_command_without_committed_file(tree, capsys):
    print("[test] compare: a passing rebuild with no committed file fails")
    status, output = run_compare(tree[0], capsys)
    assert status == 1 and "the rebuild passes it, but it is not committed" in output


def test_command_with_garbled_committed_file(tree, capsys):
    print("[test] compare: a garbled committed file fails with its name")
    build, models = tree
    (models / f"{CELL}.json").write_text("{garbled")
    status, output = run_compare(build, capsys)
    assert status == 1 and f"{CELL}.json is not valid JSON" in output

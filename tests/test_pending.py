# The pending list
import shutil

import pytest

from gatebiasnet import pending
from gatebiasnet.pending import PendingError

N_WELL = "miss:wells:sky130_fd_sc_hd__buf_8:n-well"
P_WELL = "miss:wells:sky130_fd_sc_hd__buf_8:p-well"


def listing(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.fixture
def build(tmp_path, cases):
    folder = tmp_path / "build"
    folder.mkdir()
    shutil.copy(cases / "buf_8_wells.json", folder / "sky130_fd_sc_hd__buf_8.json")
    return folder


def test_valid_list(cases):
    print("[test] pending: a valid list has no problems")
    assert pending.check(cases / "pending_valid") == []
    assert len(pending.read(cases / "pending_valid")) == 3


def test_accuracy_row_needs_a_tool_reason(tmp_path):
    print("[test] pending: an accuracy row stands only for a tool reason")
    problems = pending.check(listing(tmp_path, "wells:spec:buf_8_current  some reason here"))
    print(f"[test]   {problems}")
    assert len(problems) == 1 and "accuracy check" in problems[0]
    assert pending.check(listing(tmp_path, "wells:spec:buf_8_current  tool: ngspice aborts here")) == []


def test_short_reason(tmp_path):
    print("[test] pending: a reason of two words is refused")
    problems = pending.check(listing(tmp_path, "unbuilt:wells:inv_1  not characterised"))
    assert len(problems) == 1 and "three words" in problems[0]


def test_row_listed_twice(tmp_path):
    print("[test] pending: a row listed twice is refused")
    row = "unbuilt:wells:inv_1  not characterised yet"
    problems = pending.check(listing(tmp_path, row, row))
    assert len(problems) == 1 and "listed twice" in problems[0]


def test_missing_file(tmp_path):
    print("[test] pending: a missing list is refused")
    with pytest.raises(PendingError, match="is missing"):
        pending.check(tmp_path / "pending")


@pytest.mark.parametrize("line", ["unbuilt:wells:inv_1", "unbuilt|wells  not characterised yet"])
def test_garbled_line(tmp_path, line):
    print(f"[test] pending: {line!r} is not a row")
    with pytest.raises(PendingError, match=r"pending:1: not a row"):
        pending.check(listing(tmp_path, line))


def test_missed_well_not_listed(tmp_path, build):
    print("[test] pending: a missed well must be listed")
    problems = pending.check(listing(tmp_path, "unbuilt:wells:inv_1  not characterised yet"),
                             build=build)
    print(f"[test]   {problems}")
    assert problems == [f"{N_WELL} misses its class bound (1.54) but is not listed"]


def test_missed_well_listed_without_its_figure(tmp_path, build):
    print("[test] pending: a missed well is listed with its worst error")
    problems = pending.check(listing(tmp_path, f"{N_WELL}  misses its class bound"), build=build)
    assert problems == [f"{N_WELL} is listed without its measured worst error 1.54"]


def test_missed_well_listed_with_its_figure(tmp_path, build):
    print("[test] pending: a missed well listed with 1.54 stands")
    path = listing(tmp_path, f"{N_WELL}  misses its class bound, worst 1.54")
    assert pending.check(path, build=build) == []


def test_longer_figure_is_not_the_figure(tmp_path, build):
    print("[test] pending: 11.54 does not stand for 1.54")
    path = listing(tmp_path, f"{N_WELL}  misses its class bound, worst 11.54")
    problems = pending.check(path, build=build)
    assert problems == [f"{N_WELL} is listed with worst 11.54, more than 5% from the measured 1.54"]


@pytest.mark.parametrize("listed, stands", [
    ("1.61", True), ("1.62", False),
    ("1.47", True), ("1.46", False),
])
def test_listed_figure_within_five_percent(tmp_path, build, listed, stands):
    print(f"[test] pending: worst {listed} {'stands' if stands else 'does not stand'} "
          f"for the measured 1.54")
    path = listing(tmp_path, f"{N_WELL}  misses its class bound, worst {listed} at 0 C")
    problems = pending.check(path, build=build)
    print(f"[test]   {problems}")
    if stands:
        assert problems == []
    else:
        assert problems == [f"{N_WELL} is listed with worst {listed}, more than 5% from the "
                            f"measured 1.54"]


@pytest.mark.parametrize("listed, measured, stands", [
    (9.43, 9.41, True), (9.43, 9.95, False), (9.41, 9.43, True), (9.95, 9.43, False),
])
def test_worst_spread(listed, measured, stands):
    print(f"[test] pending: listed {listed} against measured {measured}")
    assert pending.worst_matches(listed, measured) is stands


def test_first_worst_is_the_listed_one():
    print("[test] pending: the figure after the first 'worst' is the listed one")
    assert pending.listed_worst("misses, worst 9.43 (current, state 101), worst 1.01 else") == 9.43
    assert pending.listed_worst("misses at 85 C, 0.55 V") is None
    assert pending.listed_worst("worst 9.43.1 garbled") is None


def test_passing_well_listed(tmp_path, build):
    print("[test] pending: a listed well that passes is stale")
    path = listing(tmp_path, f"{N_WELL}  misses its class bound, worst 1.54",
                   f"{P_WELL}  misses its class bound, worst 0.73")
    problems = pending.check(path, build=build)
    print(f"[test]   {problems}")
    assert problems == [f"{P_WELL} is listed but passes (0.73); remove the row"]


def test_well_without_status(tmp_path, build):
    print("[test] pending: a built well without a status is refused")
    path = build / "sky130_fd_sc_hd__buf_8.json"
    path.write_text(path.read_text().replace('"status": "pass", ', ""))
    with pytest.raises(PendingError, match="p-well has no pass or miss status"):
        pending.check(listing(tmp_path, f"{N_WELL}  misses its bound, worst 1.54"), build=build)


def test_signoff_list(root):
    print("[test] pending: signoff/pending stands")
    problems = pending.check(root / "signoff" / "pending")
    assert problems == []


def test_unbuilt_row_of_a_built_cell(tmp_path, build):
    print("[test] pending: a cell that is built cannot stand as not characterised")
    path = listing(tmp_path, f"{N_WELL}  misses its class bound, worst 1.54",
                   "unbuilt:wells:sky130_fd_sc_hd__buf_8  not characterised yet",
                   "unbuilt:wells:sky130_fd_sc_hd__fa_1  not characterised yet")
    problems = pending.check(path, build=build)
    print(f"[test]   {problems}")
    assert problems == ["unbuilt:wells:sky130_fd_sc_hd__buf_8 is listed as not characterised, "
                        "but the cell is built; remove the row"]


def test_built_file_without_cell_name(tmp_path, build):
    print("[test] pending: a built file without its cell name is refused")
    path = build / "sky130_fd_sc_hd__buf_8.json"
    path.write_text(path.read_text().replace('"cell"', '"name"', 1))
    with pytest.raises(PendingError, match="no cell name"):
        pending.check(listing(tmp_path, f"{N_WELL}  misses its bound, worst 1.54"), build=build)


def test_listed_well_that_is_published(tmp_path, cases):
    print("[test] pending: a miss row for a well in models/ is refused, without a build")
    models = tmp_path / "models"
    models.mkdir()
    shutil.copy(cases / "buf_8_wells.json", models / "sky130_fd_sc_hd__buf_8.json")
    path = listing(tmp_path, f"{P_WELL}  misses its class bound, worst 1.54",
                   "miss:wells:sky130_fd_sc_hd__fa_1:n-well  misses its class bound, worst 1.77")
    problems = pending.check(path, models=models)
    print(f"[test]   {problems}")
    assert problems == [f"{P_WELL} is listed as a miss, but the well is in {models}"]


def test_published_file_without_cell_name(tmp_path, cases):
    print("[test] pending: a model file without its cell name is refused")
    models = tmp_path / "models"
    models.mkdir()
    text = (cases / "buf_8_wells.json").read_text().replace('"cell"', '"name"', 1)
    (models / "sky130_fd_sc_hd__buf_8.json").write_text(text)
    with pytest.raises(PendingError, match="no cell name"):
        pending.check(listing(tmp_path, f"{N_WELL}  misses its bound, worst 1.54"), models=models)

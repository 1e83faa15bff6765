# Measurement points and output collection
import pytest

from gatebiasnet.wells import measure
from gatebiasnet.wells.measure import MeasurementError, Point

POINTS = [Point("dc", 0.55, 0.55), Point("cap", 0.55, 0.55, "n")]
CAP_BLOCK = "@cap 0 n 0.55 0.55\nq_up = -8.320000000000e-17\nq_down = 8.320000000000e-17\n"


@pytest.fixture
def output(cases):
    return (cases / "two_points.out").read_text()


def collect(text):
    return measure.collect("sky130_fd_sc_hd__buf_8", 25.0, POINTS, ["0"], text)


def test_complete_output(output):
    print("[test] measure: a complete output gives one row per point")
    rows = collect(output)
    assert [row["kind"] for row in rows] == ["dc", "cap"]
    assert rows[0]["i_vpb"] == -3.524e-06 and rows[0]["i_vnb"] == 2.944e-06
    assert rows[1]["c"] == pytest.approx(8.32e-15, rel=1e-9)
    assert rows[1]["well"] == "n" and rows[1]["state"] == "0"


def test_missing_point(output):
    print("[test] measure: a point without a record is named")
    with pytest.raises(MeasurementError) as caught:
        collect(output.replace(CAP_BLOCK, ""))
    message = str(caught.value)
    print(f"[test]   {message}")
    assert "sky130_fd_sc_hd__buf_8" in message
    assert "state 0" in message
    assert "cap at FBB n=0.55 p=0.55 V" in message


def test_record_printed_twice(output):
    print("[test] measure: a record printed twice is refused")
    with pytest.raises(MeasurementError, match="printed twice"):
        collect(output + CAP_BLOCK)


def test_record_missing_a_value(output):
    print("[test] measure: a record without q_down is refused")
    with pytest.raises(MeasurementError, match="q_down missing"):
        collect(output.replace("q_down = 8.320000000000e-17\n", ""))


def test_unexpected_record(output):
    print("[test] measure: an extra record is refused")
    extra = "@dc 0 0.25 0.25\ni_vpb = -1e-09\ni_vnb = 1e-09\n"
    with pytest.raises(MeasurementError, match="unexpected records"):
        collect(output + extra)


def count(points, kind, purpose):
    return sum(1 for p in points if p.kind == kind and p.purpose == purpose)


@pytest.mark.parametrize("temp", measure.FIT_TEMPS)
def test_fit_point_counts(temp):
    points = measure.fit_points(temp)
    print(f"[test] measure: fit points at {temp:g} C")
    assert count(points, "dc", "fit") == 23
    assert count(points, "cap", "fit") == 24
    assert count(points, "sweep", "fit") == count(points, "cap", "fit")
    assert len(points) == 71


@pytest.mark.parametrize("temp", measure.HELD_TEMPS)
def test_no_fit_points_at_held_temperatures(temp):
    print(f"[test] measure: no fit points at {temp:g} C")
    assert measure.fit_points(temp) == []


@pytest.mark.parametrize("temp, dc, cap", [(25.0, 22, 22), (-40.0, 22, 22), (125.0, 22, 22),
                                           (0.0, 45, 46), (85.0, 45, 46)])
def test_held_point_counts(temp, dc, cap):
    points = measure.held_points(temp)
    print(f"[test] measure: held-out points at {temp:g} C")
    assert count(points, "dc", "held") == dc
    assert count(points, "cap", "held") == cap
    assert count(points, "sweep", "held") == cap
    assert count(points, "dc", "single") == 4
    assert count(points, "cap", "single") == 4
    assert count(points, "sweep", "single") == 4
    assert len(points) == dc + 2 * cap + 12


@pytest.mark.parametrize("temp", measure.FIT_TEMPS)
def test_held_points_avoid_fit_points(temp):
    print(f"[test] measure: held-out and fit points differ at {temp:g} C")
    fit_keys = {p.key("0") for p in measure.fit_points(temp)}
    held_keys = [p.key("0") for p in measure.held_points(temp)]
    assert len(set(held_keys)) == len(held_keys)
    assert not fit_keys & set(held_keys)


@pytest.mark.parametrize("fbb, window", [
    (0.0, (0.0, 0.01)),
    (0.004, (0.0, 0.01)),
    (0.005, (0.0, 0.01)),
    (0.006, (0.001, 0.011)),
    (0.55, (0.545, 0.555)),
])
def test_cap_window_stays_forward(fbb, window):
    print(f"[test] measure: capacitance window at {fbb} V is {window}")
    assert measure.cap_window(fbb) == pytest.approx(window)


def test_state_drives_its_own_levels():
    print("[test] measure: state 10 drives A to VDD and B to 0 V")
    lines = measure.state_step(["A", "B"], "10", vdd=1.8).splitlines()
    print("\n".join(f"[test]   {line}" for line in lines))
    assert lines[1:] == ["alter v_A dc = 1.8", "alter v_B dc = 0"]
    lines = measure.state_step(["A", "B"], "01", vdd=1.8).splitlines()
    assert lines[1:] == ["alter v_A dc = 0", "alter v_B dc = 1.8"]


# Channel group table
GROUP_ROW = {"purpose": "fit", "kind": "group", "state": "100", "temp": 125.0, "well": "n",
             "fbb_n": 0.5, "fbb_p": 0.5, "group": "X10+X2+X3+X8", "node_a": "VPWR",
             "node_b": "a_27_297#", "v_a": 1.8, "v_b": 0.4147, "i": -3.099e-09, "gm": 5.81e-08,
             "gds": 2.26e-09, "gmbs": 2.65e-08, "gidl_a": 0.0, "gidl_b": 4.93e-14}
DC_ROW = {"purpose": "fit", "kind": "dc", "state": "100", "temp": 125.0, "well": "",
          "fbb_n": 0.5, "fbb_p": 0.5, "i_vpb": -4.39e-09, "i_vnb": 1.89e-08, "c": ""}


def write_groups(path, line=None, fields=measure.GROUP_FIELDS):
    """A one-row group table, its row given as text or taken from GROUP_ROW."""
    row = line or ",".join(str(GROUP_ROW[name]) for name in fields)
    path.write_text(",".join(fields) + "\n" + row + "\n")
    return path


def test_group_rows_round_trip(tmp_path):
    print("[test] measure: write_rows puts the group rows beside the points, read_rows reads them")
    path = tmp_path / "nor3_4.csv"
    measure.write_rows([DC_ROW, GROUP_ROW], path)
    assert measure.groups_path(path) == tmp_path / "nor3_4.groups.csv"
    back = measure.read_rows(path)
    assert [row["kind"] for row in back] == ["dc", "group"]
    assert back[1] == GROUP_ROW
    assert measure.read_groups(measure.groups_path(path)) == [GROUP_ROW]
    assert [row["kind"] for row in measure.read_rows(path, sweep=False)] == ["dc"]


@pytest.mark.parametrize("change", [
    ("i", "warm"),
    ("gidl_b", "nan"),
    ("v_a", "inf"),
    ("well", "x"),
    ("group", ""),
])
def test_garbled_group_table(tmp_path, change):
    name, value = change
    print(f"[test] measure: a group row with {name} = {value!r} is refused")
    line = ",".join(value if field == name else str(GROUP_ROW[field])
                    for field in measure.GROUP_FIELDS)
    path = write_groups(tmp_path / "a.groups.csv", line)
    with pytest.raises(MeasurementError, match="a.groups.csv:2: unreadable row"):
        measure.read_groups(path)


def test_group_table_without_a_column(tmp_path):
    print("[test] measure: a group table without gmbs is refused")
    fields = [name for name in measure.GROUP_FIELDS if name != "gmbs"]
    with pytest.raises(MeasurementError, match="columns"):
        measure.read_groups(write_groups(tmp_path / "a.groups.csv", fields=fields))


def test_missing_group_table(tmp_path):
    print("[test] measure: a missing group table is refused")
    with pytest.raises(MeasurementError, match="group table .*none.groups.csv is missing"):
        measure.read_groups(tmp_path / "none.groups.csv")

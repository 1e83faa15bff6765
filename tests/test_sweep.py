# AC sweep points, tables and files
import math

import pytest

from gatebiasnet import spice
from gatebiasnet.wells import measure
from gatebiasnet.wells.measure import MeasurementError, Point

CELL = "sky130_fd_sc_hd__nor3_4"

TABLE = """@sweep 010 n 0.55 0.55
               * well loads of sky130_fd_sc_hd__nor3_4 at 125.0 c
               AC Analysis  Sun Dec 20 13:24:59  2026
--------------------------------------------------------------------------------
Index   frequency       c_sweep
--------------------------------------------------------------------------------
0\t1.000000000000e+00\t1.106745032287e-14\t
1\t1.584893192461e+00,\t1.106745032287e-14\t
2\t2.511886431510e+00\t1.106745032286e-14\t
"""

DC_AND_CAP = """@dc 010 0.55 0.55
i_vpb = -3.5e-06
i_vnb = 2.9e-06
@cap 010 n 0.55 0.55
q_up = -9.7e-17
q_down = 9.7e-17
"""


def printed_table(purpose="fit", capacitance=1e-14):
    """Sweep rows as `print` gives them, with 13 significant digits."""
    return [[float(f"{frequency:.12e}"), capacitance] for frequency in measure.frequencies(purpose)]


def table_text(header):
    lines = [header]
    lines += [f"{index}\t{frequency:.12e}\t{c:.12e}\t"
              for index, (frequency, c) in enumerate(printed_table())]
    return "\n".join(lines) + "\n"


SWEEP_POINT = Point("sweep", 0.55, 0.55, "n")
POINTS = [Point("dc", 0.55, 0.55)] + measure.with_sweeps([Point("cap", 0.55, 0.55, "n")])
OUTPUT = DC_AND_CAP + table_text("@sweep 010 n 0.55 0.55")


def collect(text):
    return measure.collect(CELL, 125.0, POINTS, ["010"], text)


# Printed tables

def test_table_rows_are_read():
    print("[test] sweep: a printed vector table goes to the record's table")
    records = spice.parse_records(TABLE)
    assert [(r["kind"], r["keys"]) for r in records] == [("sweep", ["010", "n", "0.55", "0.55"])]
    assert records[0]["table"] == [[1.0, 1.106745032287e-14],
                                   [1.584893192461, 1.106745032287e-14],
                                   [2.51188643151, 1.106745032286e-14]]
    assert records[0]["values"] == {}


def test_table_row_out_of_order():
    print("[test] sweep: a table row out of order is refused")
    with pytest.raises(spice.SimulationError, match="row 2 out of order") as caught:
        spice.parse_records(TABLE.replace("1\t1.58", "2\t1.58"))
    print(f"[test]   {caught.value}")


def test_table_garbled_number():
    print("[test] sweep: a garbled number in a table row is refused")
    with pytest.raises(spice.SimulationError, match="unreadable table row") as caught:
        spice.parse_records(TABLE.replace("1.106745032286e-14", "1.10674x032286e-14"))
    print(f"[test]   {caught.value}")


# Frequency grid and sweep points

def test_fit_grid():
    grid = measure.frequencies("fit")
    print(f"[test] sweep: fit grid of {len(grid)} points from {grid[0]:g} to {grid[-1]:g} Hz")
    assert len(grid) == 51
    assert grid[0] == 1.0 and grid[-1] == pytest.approx(1e10, rel=1e-12)
    assert all(b / a == pytest.approx(10 ** (1 / measure.PER_DECADE), rel=1e-12)
               for a, b in zip(grid, grid[1:]))


@pytest.mark.parametrize("purpose", ["held", "single"])
def test_held_grid_is_geometric_midpoints(purpose):
    print(f"[test] sweep: {purpose} grid lies at the geometric midpoints of the fit grid")
    grid = measure.frequencies("fit")
    middle = measure.frequencies(purpose)
    assert len(middle) == 50
    means = [math.sqrt(a * b) for a, b in zip(grid, grid[1:])]
    assert middle == pytest.approx(means, rel=1e-12)


def test_sweep_follows_each_cap_point():
    print("[test] sweep: every cap point is followed by a sweep at the same bias")
    points = [Point("dc", 0.3, 0.3), Point("cap", 0.3, 0.3, "n"),
              Point("cap", 0.25, 0.0, "n", purpose="single")]
    assert measure.with_sweeps(points) == [
        Point("dc", 0.3, 0.3),
        Point("cap", 0.3, 0.3, "n"), Point("sweep", 0.3, 0.3, "n"),
        Point("cap", 0.25, 0.0, "n", purpose="single"),
        Point("sweep", 0.25, 0.0, "n", purpose="single")]


@pytest.mark.parametrize("cap, sweep", [
    (Point("cap", 0.0, 0.0, "n"), Point("sweep", 0.005, 0.005, "n")),
    (Point("cap", 0.0, 0.0, "p", "held"), Point("sweep", 0.005, 0.005, "p", "held")),
    (Point("cap", 0.0, 0.25, "n"), Point("sweep", 0.005, 0.25, "n")),
])
def test_sweep_at_zero_moves_to_five_millivolts(cap, sweep):
    print(f"[test] sweep: cap point at n={cap.fbb_n} p={cap.fbb_p} V sweeps at "
          f"n={sweep.fbb_n} p={sweep.fbb_p} V")
    assert measure.sweep_bias(0.0) == 0.005
    assert measure.with_sweeps([cap]) == [cap, sweep]


# Sweep rows

def test_full_sweep_passes():
    print("[test] sweep: a full printed table gives one row per grid frequency")
    rows = measure.sweep_rows(SWEEP_POINT, "010", 125.0, printed_table(), "here")
    assert [row["frequency"] for row in rows] == measure.frequencies("fit")
    assert {row["kind"] for row in rows} == {"sweep"}
    assert rows[0]["c"] == 1e-14 and rows[0]["state"] == "010" and rows[0]["well"] == "n"


def test_sweep_missing_a_frequency():
    print("[test] sweep: a table one frequency short is refused")
    table = printed_table()
    del table[20]
    with pytest.raises(MeasurementError, match="printed 50 frequencies, the grid has 51") as caught:
        measure.sweep_rows(SWEEP_POINT, "010", 125.0, table, "here")
    print(f"[test]   {caught.value}")


def test_sweep_frequency_off_grid():
    print("[test] sweep: a frequency off its grid point is refused")
    table = printed_table()
    table[20][0] *= 1 + 10 * measure.FREQUENCY_MATCH
    with pytest.raises(MeasurementError, match="where the grid has") as caught:
        measure.sweep_rows(SWEEP_POINT, "010", 125.0, table, "here")
    print(f"[test]   {caught.value}")


def test_sweep_row_with_three_numbers():
    print("[test] sweep: a row of three numbers is refused")
    table = printed_table()
    table[5].append(0.0)
    with pytest.raises(MeasurementError, match="holds 3 numbers") as caught:
        measure.sweep_rows(SWEEP_POINT, "010", 125.0, table, "here")
    print(f"[test]   {caught.value}")


# Collection

def test_collect_with_sweep():
    print("[test] sweep: a dc, a cap and a sweep record give 1 + 1 + 51 rows")
    rows = collect(OUTPUT)
    assert [row["kind"] for row in rows[:2]] == ["dc", "cap"]
    assert len(rows) == 53 and {row["kind"] for row in rows[2:]} == {"sweep"}


def test_collect_without_sweep_record():
    print("[test] sweep: a cap point whose sweep record is missing fails the cell")
    with pytest.raises(MeasurementError, match="no result") as caught:
        collect(DC_AND_CAP)
    message = str(caught.value)
    print(f"[test]   {message}")
    assert CELL in message and "state 010, sweep at FBB n=0.55 p=0.55 V" in message


# Sweep files

def test_sweep_rows_round_trip(tmp_path):
    print("[test] sweep: write_rows and read_rows give back the sweep rows")
    rows = collect(OUTPUT)
    path = tmp_path / "nor3_4.csv"
    measure.write_rows(rows, path)
    assert measure.sweep_path(path) == tmp_path / "nor3_4.sweep.csv"
    assert measure.sweep_path(path).is_file()
    read = measure.read_rows(path)
    assert [row["kind"] for row in read[:2]] == ["dc", "cap"]
    assert read[2:] == rows[2:]
    assert len(measure.read_rows(path, sweep=False)) == 2


def write_sweep(path, change=None, fields=measure.SWEEP_FIELDS):
    """A one-row sweep table, with one field changed or a column left out."""
    row = {"purpose": "fit", "state": "010", "temp": 125.0, "well": "n", "fbb_n": 0.55,
           "fbb_p": 0.55, "frequency": 1.0, "c": 1.1e-14}
    row.update(change or {})
    measure.write_table([{name: row[name] for name in fields}], fields, path)
    return path


def test_read_sweep_accepts_a_good_table(tmp_path):
    print("[test] sweep: a good one-row sweep table is read")
    rows = measure.read_sweep(write_sweep(tmp_path / "a.sweep.csv"))
    assert rows == [{"purpose": "fit", "state": "010", "temp": 125.0, "well": "n",
                     "fbb_n": 0.55, "fbb_p": 0.55, "frequency": 1.0, "c": 1.1e-14,
                     "kind": "sweep"}]


def test_read_sweep_missing_file(tmp_path):
    print("[test] sweep: a missing sweep table is refused")
    with pytest.raises(MeasurementError, match="is missing"):
        measure.read_sweep(tmp_path / "none.sweep.csv")


def test_read_sweep_missing_frequency_column(tmp_path):
    print("[test] sweep: a sweep table without the frequency column is refused")
    fields = [name for name in measure.SWEEP_FIELDS if name != "frequency"]
    with pytest.raises(MeasurementError, match="columns"):
        measure.read_sweep(write_sweep(tmp_path / "a.sweep.csv", fields=fields))


@pytest.mark.parametrize("change", [
    {"frequency": "1.0x"}, {"frequency": ""}, {"frequency": 0.0}, {"frequency": -1.0},
    {"well": "q"},
])
def test_read_sweep_bad_row(tmp_path, change):
    print(f"[test] sweep: a sweep row with {change} is refused")
    with pytest.raises(MeasurementError, match=r":2: unreadable row") as caught:
        measure.read_sweep(write_sweep(tmp_path / "a.sweep.csv", change))
    print(f"[test]   {caught.value}")


# One ngspice session

def test_ngspice_sweep_of_nor3_4(tmp_path):
    print("[test] sweep: nor3_4 n-well, state 010, 0.55 V, 125 C in ngspice")
    points = measure.with_sweeps([Point("cap", 0.55, 0.55, "n")])
    rows = measure.run_session("nor3_4", 125.0, points, tmp_path, state_list=["010"])
    cap = [row for row in rows if row["kind"] == "cap"]
    sweep = {row["frequency"]: row["c"] for row in rows if row["kind"] == "sweep"}
    assert len(cap) == 1 and len(sweep) == 51

    # compare the slow charge and the charge difference
    low, high = sweep[1.0], sweep[1e9]
    print(f"[test]   C(1 Hz) {low * 1e15:.3f} fF, C(1 GHz) {high * 1e15:.3f} fF, "
          f"charge difference {cap[0]['c'] * 1e15:.3f} fF")
    assert low - high > 1e-15
    # give abs, because pytest.approx would otherwise allow 1e-12 F
    assert high == pytest.approx(cap[0]["c"], rel=0.02, abs=0)

# Measurement and model files
import pytest

from gatebiasnet.wells import cells, measure


def test_missing_model_file(tmp_path):
    print("[test] files: a missing model file is refused")
    with pytest.raises(cells.ModelFileError, match="missing"):
        cells.load(tmp_path / "sky130_fd_sc_hd__buf_8.json")


@pytest.mark.parametrize("text, message", [
    ("{not json", "not valid JSON"),
    ('{"cell": "sky130_fd_sc_hd__buf_8", "view": "plain", "states": ["0", "1"]}', "no 'wells'"),
])
def test_garbled_model_file(tmp_path, text, message):
    print(f"[test] files: a model file fails with {message!r}")
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(cells.ModelFileError, match=message):
        cells.load(path)


def test_measurement_file_round_trip(tmp_path):
    print("[test] files: measurement rows survive a write and a read")
    rows = [{"purpose": "fit", "kind": "dc", "state": "0", "temp": 25.0, "well": "",
             "fbb_n": 0.1, "fbb_p": 0.1, "i_vpb": -1.5e-12, "i_vnb": 2.5e-12, "c": ""},
            {"purpose": "fit", "kind": "sweep", "state": "0", "temp": 25.0, "well": "n",
             "fbb_n": 0.1, "fbb_p": 0.1, "frequency": 10 ** 0.2, "c": 8.25e-15}]
    path = tmp_path / "rows.csv"
    measure.write_rows(rows, path)
    assert (tmp_path / "rows.sweep.csv").is_file()
    back = measure.read_rows(path)
    assert [row["kind"] for row in back] == ["dc", "sweep"]
    assert back[0]["i_vpb"] == -1.5e-12 and back[0]["c"] is None
    assert back[1]["frequency"] == 10 ** 0.2 and back[1]["c"] == 8.25e-15
    assert back[1]["state"] == "0" and back[1]["well"] == "n" and back[1]["fbb_n"] == 0.1

    # the points alone, without the sweep table
    assert measure.read_rows(path, sweep=False) == back[:1] == measure.read_points(path)
    (tmp_path / "rows.groups.csv").unlink()
    assert measure.read_rows(path, sweep=False) == back[:1]
    with pytest.raises(measure.MeasurementError, match="group table .*rows.groups.csv is missing"):
        measure.read_rows(path)
    (tmp_path / "rows.sweep.csv").unlink()
    assert measure.read_rows(path, sweep=False) == back[:1]
    with pytest.raises(measure.MeasurementError, match="sweep table .*rows.sweep.csv is missing"):
        measure.read_rows(path)


@pytest.mark.parametrize("text, message", [
    ("purpose,kind\nfit,dc\n", "columns"),
    (",".join(measure.ROW_FIELDS) + "\nfit,dc,0,warm,,0.1,0.1,1e-12,1e-12,\n", "unreadable"),
])
def test_garbled_measurement_file(tmp_path, text, message):
    print(f"[test] files: a measurement file fails with {message!r}")
    path = tmp_path / "rows.csv"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError, match=message):
        measure.read_rows(path)


@pytest.mark.parametrize("line, message", [
    ("fit,0,25.0,n,0.1,0.1,1.0\n", "unreadable"),
    ("fit,0,25.0,n,0.1,0.1,warm,8e-15\n", "unreadable"),
    ("fit,0,25.0,n,0.1,0.1,0.0,8e-15\n", "unreadable"),
    ("fit,0,25.0,n,0.1,0.1,1.0,nan\n", "unreadable"),
    ("fit,0,25.0,,0.1,0.1,1.0,8e-15\n", "unreadable"),
])
def test_garbled_sweep_table(tmp_path, line, message):
    print(f"[test] files: a sweep table row {line.strip()!r} fails with {message!r}")
    path = tmp_path / "rows.sweep.csv"
    path.write_text(",".join(measure.SWEEP_FIELDS) + "\n" + line)
    with pytest.raises(measure.MeasurementError, match=f"rows.sweep.csv:2: {message}"):
        measure.read_sweep(path)


def test_sweep_table_columns(tmp_path):
    print("[test] files: a sweep table with the points' columns is refused")
    path = tmp_path / "rows.sweep.csv"
    path.write_text(",".join(measure.ROW_FIELDS) + "\n")
    with pytest.raises(measure.MeasurementError, match="columns"):
        measure.read_sweep(path)


def test_missing_measurement_file(tmp_path):
    print("[test] files: a missing measurement file is refused")
    with pytest.raises(measure.MeasurementError, match="missing"):
        measure.read_rows(tmp_path / "none.csv")

# Well-load report
import json
import shutil

import numpy as np
import pytest
from conftest import committed_model

from gatebiasnet.wells import crosscheck, measure, reference, report
from gatebiasnet.wells.model import Element, element_of
from test_element_crosscheck import one_node, stack_nodes

from conftest import REFERENCE_VALUES

NAME = "sky130_fd_sc_hd__buf_8"

# One internal node is put on the n-well of state 0. Its charge to ground is small, so that a
# 2 ns charge difference sees almost none of the node, and the measured points still fit.
NODES = dict(one_node(), ground_fF=[0.05])

CHECKS = {
    "ac": {"cell": NAME, "well": "n", "state": "0", "temp": -40.0, "fbb": 0.55,
           "charge": 8.32e-15, "ac": 8.33e-15, "difference": -0.0012, "limit": 0.02},
    "hand": [{"cell": NAME, "well": "n", "state": "1", "temp": 25.0, "fbb": 0.55,
              "forward": 19, "njs": 1.2556, "model": "sky130_fd_pr__pfet_01v8_hvt",
              "measured": 4.75e-6, "predicted": 4.79e-6, "difference": -0.008, "limit": 0.05}],
    "internal": {"cell": "nor3_4", "well": "n", "state": "101", "temp": 125.0, "fbb": 0.55,
                 "junctions": 16, "forward": {"a_27_297#": 0.3913, "a_449_297#": 0.3913},
                 "njs": 1.2556, "model": "phighvt_model.32", "measured": 1.4102e-9,
                 "predicted": 1.4098e-9, "difference": 0.0003, "limit": 0.05},
    "slow_circuit": {"cell": "nor3_4", "well": "n", "state": "010", "temp": 125.0, "fbb": 0.55,
                     "charge": 10.93e-15, "ac": 11.02e-15, "difference": -0.0082, "limit": 0.02,
                     "ramp": 2e-6, "frequency": 1e3},
    "element": {"cell": "nor3_4", "well": "n", "state": "111", "temp": 85.0, "fbb": 0.005,
                "points": [{"frequency": 96.3, "model": 4.824e-15, "ngspice": 4.8237e-15,
                            "difference": 3.1e-5},
                           {"frequency": 1594.0, "model": 3.946e-15, "ngspice": 3.9460e-15,
                            "difference": 5e-6}],
                "frequency": 96.3, "model": 4.824e-15, "ngspice": 4.8237e-15,
                "difference": 3.1e-5, "limit": 0.02, "dc_difference": -0.98e-6,
                "dc_node": "a_449_297#", "dc_limit": 1e-3},
    "pole": {"cell": "nor3_4", "well": "n", "state": "010", "temp": 25.0, "fbb": 0.55,
             "hand": 301.87, "halfway": 301.9, "difference": 1e-4, "limit": 0.05},
}

GATE = reference.ReferenceGate(
    8, 3.7536, {"i_vpb": -1.538e-7, "i_vnb": 9.902e-8, "c_n": 1.913e-15, "c_p": 1.311e-15},
    {"i_vpb": -4.098e-2, "i_vnb": 2.638e-2, "c_n": 5.098e-10, "c_p": 3.493e-10})


def sweep_rows(rows, elements):
    """Noise-free AC sweep rows of each capacitance point, as the elements give them."""
    sweeps = []
    for row in rows:
        if row["kind"] != "cap":
            continue
        point = measure.Point("cap", row["fbb_n"], row["fbb_p"], row["well"], row["purpose"])
        sweep = measure.with_sweeps([point])[1]
        frequencies = measure.frequencies(row["purpose"])
        values = elements[row["well"]].capacitance_at(sweep.fbb, row["temp"], frequencies)
        for frequency, value in zip(frequencies, values):
            sweeps.append({"purpose": row["purpose"], "state": row["state"], "temp": row["temp"],
                           "well": row["well"], "fbb_n": sweep.fbb_n, "fbb_p": sweep.fbb_p,
                           "frequency": frequency, "c": float(value)})
    return sweeps


@pytest.fixture
def folders(tmp_path, cases):
    """A model folder with buf_8 cut to state 0, one internal node on its n-well, and a build
    folder with its measurement and a sweep table written from its elements."""
    models = tmp_path / "models"
    build = tmp_path / "build"
    models.mkdir()
    build.mkdir()
    data = committed_model(NAME)
    data["states"] = ["0"]
    for well, entry in data["wells"].items():
        entry["elements"] = {"0": entry["elements"]["0"], "mean": {"average_of": ["0"]}}
        # The committed file still carries the old format's stack path and slow branch, both
        # empty for buf_8, until the cell is published again.
        parameters = entry["elements"]["0"]["parameters"]
        for old in ("stack", "slow"):
            assert not parameters.pop(old, [])
        parameters["nodes"] = NODES if well == "n" else None
    (models / f"{NAME}.json").write_text(json.dumps(data))
    csv_path = build / f"{NAME}.csv"
    shutil.copy(cases / "buf_8_state0.csv", csv_path)
    shutil.copy(cases / "buf_8_state0.groups.csv", measure.groups_path(csv_path))
    elements = {well: element_of(entry["elements"], "0") for well, entry in data["wells"].items()}
    sweeps = sweep_rows(measure.read_rows(csv_path, sweep=False), elements)
    measure.write_table(sweeps, measure.SWEEP_FIELDS, measure.sweep_path(csv_path))
    pending = tmp_path / "pending"
    pending.write_text("miss:wells:sky130_fd_sc_hd__nor3_4:n-well  misses, worst 10.29 at 85 C\n")
    return models, build, pending


def test_report_of_one_cell(folders, tmp_path):
    print("[test] report: buf_8 cut to state 0, rendered with fixed cross-check figures")
    models, build, pending = folders
    cells_data, results = report.build(models, build)
    text = report.render(cells_data, results, CHECKS, report.listed_wells(pending),
                         "build/reports", GATE)
    (tmp_path / "report.md").write_text(text)
    print(f"[test]   {len(text.splitlines())} lines")
    assert text.startswith("# Well-load report\n\nThis file is generated by `gatebiasnet report`")
    assert "deep n-well" in text and "bulk terminal" in text
    assert "1e-14 A" in text
    assert "section 4.2.2" in text
    assert "| buf_8 n-well | 0.137 | 0.108 to 0.179 V (up) |" in text
    assert "A sign change marked (up) moves up with temperature, the opposite" in text
    assert "| nor3_4 | n-well | left out, listed in signoff/pending | worst 10.29 | |" in text
    assert "| charge difference against AC" in text and "-0.12%" in text
    assert "| internal junction sum against 16 junctions" in text and "+0.03%" in text
    assert "### Reference gate" in text and "Table 4.1" in text and "1.2 V" in text
    assert "| N-well current (into VPB) | -154 nA | -110 pA | -41 mA | -25 uA |" in text
    assert "| P-well capacitance | 1.31 fF | 3.76 fF | 0.349 nF | 0.860 nF |" in text
    assert "| 0 | 0.108 | 0.126 | 0.137 | 0.163 | 0.179 |" in text
    assert text.count("```") == 6
    assert "Six figures are checked against a second calculation" in text
    assert "| charge difference over 2 us ramps against AC at 1 kHz" in text
    assert "| nor3_4 n-well, state 010, 125 C, 0.55 V | 10.930 fF | 11.020 fF | -0.82% | 2% |" \
        in text
    assert "| node block of build/wells/plain/, C = Im(Y) / (2 pi f) of the model" in text
    assert "at its poles (96.3 Hz, 1.59 kHz), worst shown. DC levels within 1.0 uV" in text
    assert ("| nor3_4 n-well, state 111, 85 C, 0.005 V, 96.3 Hz | 4.824 fF | 4.824 fF | +0.00% "
            "| 2% |") in text
    assert "| frequency where the element's C(f) is halfway through its step" in text
    assert "| nor3_4 n-well, state 010, 25 C, 0.55 V | 302 Hz | 302 Hz | +0.01% | 5% |" in text
    assert "slow" not in text.lower()
    assert results[NAME]["halving"][0] < 0.005


def test_internal_nodes_section(folders):
    print("[test] report: the Internal nodes table, the judged band and the C growth column")
    models, build, pending = folders
    cells_data, results = report.build(models, build)
    text = report.render(cells_data, results, CHECKS, {}, "build/reports", GATE)
    element = cells_data[0].wells["n"]["0"]
    low, high = element.capacitance_at(0.55, 25.0, [1.0, 1e9])
    linear = element.nodes.linearised([0.55], 25.0)
    pole = report.hertz(crosscheck.pole_frequencies(element.nodes, linear)[0])
    entry = results[NAME]["nodes"]["n"]
    row = (f"| buf_8 | n-well | 1 | 0 | {(low - high) * 1e15:.3f} fF | {pole} | "
           f"{entry['charge']:.2f} | {entry['sweep']:.2f} |")
    print(f"[test]   {row}")
    assert row in text
    assert "| buf_8 | p-well | 0 | none | | | | |" in text
    assert "| cell | well | states with internal nodes | largest step | C(1 Hz) - C(1 GHz) | " \
           "poles |" in text

    # the held-out columns are those of state 0 alone, the mean left out
    errors = results[NAME]["errors"]
    own = [ratio for ratio, label in zip(*errors["sweep"]) if label.startswith("n-well, state 0,")]
    assert entry["sweep"] == max(own)

    # the roll-off is read from the sweep rows, which the fixture wrote from the element
    low, high = (element.capacitance_at(0.55, 25.0, frequency) * 1e15 for frequency in (1e3, 1e10))
    print(f"[test]   roll-off {low:.2f} fF at 1 kHz, {high:.2f} fF at 10 GHz")
    assert f"give {low:.2f} fF at 1 kHz and {high:.2f} fF at 10 GHz." in text
    assert "Above it, C(f) is measured up to 10 GHz and shown in the plots, and it is not judged" \
        in text

    # capacitance growth from capacitance(), in one column beside the thesis
    fast = element.capacitance(0.55, 25.0) / element.capacitance(0.0, 25.0) - 1
    print(f"[test]   C growth at 25 C: {fast:.1%}")
    assert f"decades | {100 * fast:.1f}% |\n" in text
    assert "| +7 decades | up to about 60% |\n" in text
    assert f"| {NAME}_nwell_cf.png | C(f), n-well, state 0 |" in text
    assert f"| {NAME}_pwell_cf.png | C(f), p-well, state mean |" in text


def test_reported_pole_against_hand(folders):
    print("[test] report: the pole in the Internal nodes table against G / (2 pi C) by hand")
    models, build, pending = folders
    cells_data, results = report.build(models, build)
    element = cells_data[0].wells["n"]["0"]
    entry = crosscheck.hand_pole(element, report.NODE_FBB, report.NODE_TEMP)
    reported = results[NAME]["nodes"]["n"]["poles"]
    print(f"[test]   reported {reported[0]:.5g} Hz, hand {entry['hand']:.5g} Hz")
    assert len(reported) == 1
    assert reported[0] == pytest.approx(entry["hand"], rel=0.05)


def cell_of(steps):
    """A cell whose n-well states carry blocks of unequal charge step, and none on the p-well."""
    wells = {"n": {}, "p": {}}
    for state, ground in steps.items():
        nodes = one_node()
        nodes["ground_fF"] = [ground]
        wells["n"][state] = Element.from_dict(dict(REFERENCE_VALUES, nodes=nodes))
        wells["p"][state] = Element.from_dict(REFERENCE_VALUES)
    return report.CellData("sky130_fd_sc_hd__nor3_4", list(steps), wells, [])


@pytest.mark.parametrize("grounds", [(30.0, 3.0), (3.0, 30.0)])
def test_largest_step_in_both_orders(grounds):
    print(f"[test] report: states with {grounds[0]} and {grounds[1]} fF to ground; the larger "
          f"charge step is picked")
    cell = cell_of(dict(zip(("01", "10"), grounds)))
    steps = {state: report.charge_step(cell.wells["n"][state]) for state in cell.states}
    print(f"[test]   steps {steps}")
    assert abs(steps["01"]) != pytest.approx(abs(steps["10"]), rel=0.05, abs=0)
    picked = report.largest_step(cell, "n")
    assert abs(steps[picked]) == max(abs(value) for value in steps.values())

    # the node with less charge to ground holds the larger step
    assert picked == ("01" if grounds[0] < grounds[1] else "10")
    assert report.largest_step(cell, "p") is None
    assert report.node_states(cell, "n") == ["01", "10"]


def test_largest_step_without_nodes_in_one_state():
    print("[test] report: a state without internal nodes is never the largest step")
    cell = cell_of({"01": 3.0, "10": 30.0})
    cell.wells["n"]["10"] = Element.from_dict(REFERENCE_VALUES)
    assert report.node_states(cell, "n") == ["01"]
    assert report.largest_step(cell, "n") == "01"


@pytest.mark.parametrize("order", [(0.3, 0.7), (0.7, 0.3)])
def test_state_worst_in_both_orders(order):
    print(f"[test] report: held-out C(f) {order} of state 0 and the worse mean; the worst of "
          f"state 0 is kept")
    labels = ["n-well, state 0, 25 C, FBB n=0.275 p=0.275 V, 125.9 Hz",
              "n-well, state 0, 85 C, FBB n=0.275 p=0.275 V, 125.9 Hz",
              "n-well, mean, 25 C, FBB n=0.275 p=0.275 V, 125.9 Hz",
              "n-well, state 00, 25 C, FBB n=0.275 p=0.275 V, 125.9 Hz"]
    charge = ["n-well, state 0, 25 C, FBB n=0.275 p=0.275 V",
              "n-well, state 0, 85 C, FBB n=0.275 p=0.275 V"]
    errors = {"current": ([0.1], ["n-well, state 0, a"]),
              "capacitance": (list(order[::-1]) + list(order) + [0.9, 0.95],
                              charge + labels),
              "sweep": (list(order) + [0.9, 0.95], labels)}
    assert report.state_worst(errors, "n", "0") == {"charge": 0.7, "sweep": 0.7}


def test_poles_of_two_nodes():
    print("[test] report: a two-node block gives two rising poles")
    element = Element.from_dict(dict(REFERENCE_VALUES, nodes=stack_nodes()))
    found = report.poles(element)
    print(f"[test]   {found}")
    assert len(found) == 2 and 0 < found[0] < found[1]


def test_roll_off_of_a_report_without_buf_8(folders):
    print("[test] report: without buf_8 the band statement says its roll-off is not shown")
    models, build, pending = folders
    cells_data, results = report.build(models, build)
    cells_data[0].name = "sky130_fd_sc_hd__inv_1"
    results = {cells_data[0].name: results[NAME]}
    text = report.render(cells_data, results, CHECKS, {}, "build/reports", GATE)
    assert "buf_8 is not among the cells of this report, so its roll-off" in text


@pytest.mark.parametrize("charge, sweep", [(1.5, 1.25), (1.25, 1.5)])
def test_capacitance_worst_over_both_parts(folders, charge, sweep):
    print(f"[test] report: charge difference x{charge} and C(f) x{sweep} at one held point; the "
          f"capacitance worst is the larger")
    models, build, pending = folders
    point = "25 C, FBB n=0.275 p=0.275 V"
    frequency = 10 ** (10.5 / measure.PER_DECADE)

    # scale one held charge difference and one held C(f) of the n-well
    rows = measure.read_rows(build / f"{NAME}.csv")
    for row in rows:
        if (row["purpose"] == "held" and row["well"] == "n" and row["temp"] == 25.0
                and row["fbb_n"] == row["fbb_p"] == 0.275):
            if row["kind"] == "cap":
                row["c"] *= charge
            elif row["kind"] == "sweep" and abs(row["frequency"] / frequency - 1) < 1e-9:
                row["c"] *= sweep
    measure.write_rows(rows, build / f"{NAME}.csv")

    cells_data, results = report.build(models, build)
    errors = results[NAME]["errors"]
    worst = results[NAME]["worst"]["n"]
    charge_worst = report.charge_worst(errors, "n")
    ratio, where = report.worst(*zip(*report.own_points(*errors["capacitance"], "n")))
    print(f"[test]   charge difference {charge_worst:.3f}, C(f) {worst['sweep']:.3f}, "
          f"capacitance {worst['capacitance']:.3f} at {where}")
    assert charge_worst != pytest.approx(worst["sweep"], rel=0.05)
    assert worst["capacitance"] == max(charge_worst, worst["sweep"]) == ratio
    if charge > sweep:
        assert where == f"n-well, state 0, {point}"
    else:
        assert where == f"n-well, state 0, {point}, {frequency:.4g} Hz"

    # the Cells table shows the worst over both
    text = report.render(cells_data, results, CHECKS, {}, "build/reports", GATE)
    assert f"| buf_8 | n-well | 1 and the mean | {worst['current']:.2f} | {ratio:.2f} |" in text


def test_held_histogram_has_the_sweep_part(folders):
    print("[test] report: the held-out C(f) histogram counts every judged sweep point")
    models, build, pending = folders
    cells_data, results = report.build(models, build)
    rows = cells_data[0].rows
    swept = sum(1 for row in rows if row["kind"] == "sweep" and row["purpose"] != "fit"
                and row["frequency"] <= measure.JUDGED_MAX * (1 + measure.FREQUENCY_MATCH))
    charges = sum(1 for row in rows if row["kind"] == "cap" and row["purpose"] != "fit")
    errors = results[NAME]["errors"]
    print(f"[test]   {len(errors['sweep'][0])} C(f) ratios from {swept} held-out sweep rows, "
          f"{len(errors['capacitance'][0])} capacitance ratios")

    # two elements (state 0 and the mean), and the capacitance class holds both parts
    assert len(errors["sweep"][0]) == len(errors["sweep"][1]) == 2 * swept
    assert len(errors["capacitance"][0]) == 2 * (charges + swept)
    assert all(label.endswith(" Hz") for label in errors["sweep"][1])
    text = report.render(cells_data, results, CHECKS, {}, "build/reports", GATE)
    assert f"### buf_8, C(f) alone\n\nWorst " in text
    assert f", {2 * swept} points.\n\n```" in text


def test_plots_of_one_cell(folders, tmp_path):
    print("[test] report: plots of buf_8, with a C(f) plot per well")
    models, build, pending = folders
    cells_data, _ = report.build(models, build)
    written = report.plot_cell(cells_data[0], tmp_path / "plots")
    for path in written:
        print(f"[test]   {path.name}, {path.stat().st_size} bytes")
    assert [path.name for path in written] == [
        f"{NAME}_nwell.png", f"{NAME}_nwell_cf.png", f"{NAME}_pwell.png", f"{NAME}_pwell_cf.png",
        f"{NAME}_histogram.png"]
    assert all(path.stat().st_size > 10000 for path in written)


def test_histogram_counts_every_held_point(folders):
    print("[test] report: the histogram counts every held-out point of every element")
    models, build, pending = folders
    cells_data, results = report.build(models, build)
    rows = cells_data[0].rows
    both = sum(1 for row in rows if row["purpose"] == "held" and row["kind"] == "dc")
    single = sum(1 for row in rows if row["purpose"] == "single" and row["kind"] == "dc")
    ratios, labels = results[NAME]["errors"]["current"]
    print(f"[test]   {len(ratios)} current ratios from {both} held-out and {single} single-well "
          f"DC rows")
    assert len(ratios) == len(labels)

    # a row at equal bias serves both wells, a single-well row only the well it biases, and
    # both elements (state 0 and the mean) are judged
    assert len(ratios) == 2 * (2 * both + single)


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_well_worst_picks_the_largest(first, second):
    print(f"[test] report: worst of {first} and {second} per well")
    errors = {"current": ([first, second, 0.9], ["n-well, a", "n-well, b", "p-well, c"]),
              "capacitance": ([0.1, 0.2, 0.05], ["n-well, a", "n-well, b", "p-well, c"]),
              "sweep": ([0.2, 0.05], ["n-well, b", "p-well, c"])}
    assert report.well_worst(errors, "n") == {"current": 0.7, "capacitance": 0.2, "sweep": 0.2}
    assert report.well_worst(errors, "p") == {"current": 0.9, "capacitance": 0.05, "sweep": 0.05}


@pytest.mark.parametrize("charge, swept", [(0.3, 0.7), (0.7, 0.3)])
def test_capacitance_worst_of_charge_and_sweep(charge, swept):
    print(f"[test] report: capacitance worst of a charge difference {charge} and a C(f) {swept}")
    labels = ["n-well, state 0, 25 C, FBB n=0.275 p=0.275 V",
              "n-well, state 0, 25 C, FBB n=0.275 p=0.275 V, 125.9 Hz",
              "p-well, state 0, 25 C, FBB n=0.275 p=0.275 V, 125.9 Hz"]
    errors = {"current": ([0.1, 0.1], ["n-well, a", "p-well, a"]),
              "capacitance": ([charge, swept, 0.9], labels),
              "sweep": ([swept, 0.9], labels[1:])}
    worst = report.well_worst(errors, "n")
    assert worst == {"current": 0.1, "capacitance": 0.7, "sweep": swept}
    assert report.charge_worst(errors, "n") == charge
    assert report.well_worst(errors, "p")["capacitance"] == 0.9


def test_missing_model_folder(tmp_path):
    print("[test] report: no model files fails")
    with pytest.raises(report.ReportError, match="no model files"):
        report.build(tmp_path / "none", tmp_path)


def test_model_missing_a_parameter(folders):
    print("[test] report: a model without CJO fails naming the parameter")
    models, build, pending = folders
    path = models / f"{NAME}.json"
    data = json.loads(path.read_text())
    del data["wells"]["p"]["elements"]["0"]["parameters"]["CJO"]
    path.write_text(json.dumps(data))
    with pytest.raises(report.ReportError, match=r"p-well, 0: model parameters missing: CJO"):
        report.build(models, build)


def test_mean_of_a_missing_state(folders):
    print("[test] report: a state mean over a state the file does not hold fails naming both")
    models, build, pending = folders
    path = models / f"{NAME}.json"
    data = json.loads(path.read_text())
    data["wells"]["n"]["elements"]["mean"]["average_of"] = ["0", "1"]
    path.write_text(json.dumps(data))
    with pytest.raises(report.ReportError, match=r"n-well, mean: .*averages state '1'"):
        report.build(models, build)


def test_model_missing_an_element(folders):
    print("[test] report: a published well without its mean element fails")
    models, build, pending = folders
    path = models / f"{NAME}.json"
    data = json.loads(path.read_text())
    del data["wells"]["n"]["elements"]["mean"]
    path.write_text(json.dumps(data))
    with pytest.raises(report.ReportError, match="n-well has no element for mean"):
        report.build(models, build)


def test_missing_measurement(folders):
    print("[test] report: a model without its measurement file fails")
    models, build, pending = folders
    (build / f"{NAME}.csv").unlink()
    with pytest.raises(measure.MeasurementError, match="missing"):
        report.build(models, build)


def test_listed_wells(tmp_path):
    print("[test] report: miss rows of the pending list are read by cell and well")
    path = tmp_path / "pending"
    path.write_text("unbuilt:wells:x  not built yet\n"
                    "miss:wells:sky130_fd_sc_hd__nor3_4:n-well  misses, worst 10.29\n")
    assert report.listed_wells(path) == {("sky130_fd_sc_hd__nor3_4", "n"): "misses, worst 10.29"}


REPORT = """# Well-load report

| buf_8 | n-well | 284 uA | 4.14 uA |
| 0 | 0.108 | no crossing in 0 to 0.55 V |
    0.0-0.1   989 ##################################################
    0.1-0.2     7 #
"""


def test_same_report_passes():
    print("[test] report: a report compared with itself")
    assert report.compare_text(REPORT, REPORT) == []


@pytest.mark.parametrize("old, new", [("4.14 uA", "4.16 uA"), ("4.16 uA", "4.14 uA"),
                                      ("989 ###", "998 ###"), ("7 #", "9 ##")])
def test_report_moves_inside_the_tolerance(old, new):
    print(f"[test] report: {old!r} becoming {new!r} passes")
    assert report.compare_text(REPORT.replace(old, new, 1), REPORT.replace(new, old, 1)) == []


@pytest.mark.parametrize("old, new", [("4.14 uA", "4.20 uA"), ("4.20 uA", "4.14 uA"),
                                      ("989 ###", "1000 ###"), ("7 #", "10 ##"),
                                      ("0.108", "0.111")])
def test_report_moves_past_the_tolerance(old, new):
    print(f"[test] report: {old!r} becoming {new!r} fails")
    problems = report.compare_text(REPORT.replace(new, old, 1), REPORT.replace(old, new, 1))
    print(f"[test]   {problems}")
    assert len(problems) == 1


def test_report_text_must_match():
    print("[test] report: a crossing that turns into no crossing, or a lost line, fails")
    changed = REPORT.replace("| 0 | 0.108 | no crossing", "| 0 | no crossing | no crossing")
    assert "text differs" in report.compare_text(REPORT, changed)[0]
    assert "lines" in report.compare_text(REPORT, REPORT + "extra\n")[0]


def test_missing_pending_list(tmp_path):
    print("[test] report: a missing list of unmet figures fails")
    with pytest.raises(report.ReportError, match="missing"):
        report.listed_wells(tmp_path / "pending")


def two_cells(folders):
    """buf_8 as in the folders fixture, and a copy of it filed under inv_1."""
    models, build, pending = folders
    other = "sky130_fd_sc_hd__inv_1"
    data = json.loads((models / f"{NAME}.json").read_text())
    data["cell"] = other
    (models / f"{other}.json").write_text(json.dumps(data))
    shutil.copy(build / f"{NAME}.csv", build / f"{other}.csv")
    for beside in (measure.sweep_path, measure.groups_path):
        shutil.copy(beside(build / f"{NAME}.csv"), beside(build / f"{other}.csv"))
    return models, build, pending, other


def test_sample_part_of_a_report(folders):
    print("[test] report: the buf_8 part of a two-cell report is the report of buf_8 alone")
    models, build, pending, other = two_cells(folders)
    listed = report.listed_wells(pending)
    whole = report.render(*report.build(models, build), CHECKS, listed, "build/reports", GATE)
    alone = report.render(*report.build(models, build, only=[NAME]), CHECKS, {},
                          "build/reports", GATE)
    part = report.project(whole, ["buf_8"])
    print(f"[test]   {len(whole.splitlines())} lines, {len(part.splitlines())} kept")
    assert "inv_1" in whole and "nor3_4 | n-well | left out" in whole
    assert "inv_1" not in part and "nor3_4 | n-well" not in part
    assert part == alone
    assert report.compare_text(part, alone) == []
    assert report.compare_text(whole, alone) != []


def test_line_owners():
    print("[test] report: headings and table rows belong to the cell they name first")
    names = ("nor2_1", "nor3_4", "buf_8")
    assert report.line_cell("### nor3_4, n-well", names) == "nor3_4"
    assert report.line_cell("| nor2_1 p-well | 0.005 |", names) == "nor2_1"
    assert report.line_cell("| sky130_fd_sc_hd__buf_8_histogram.png | held-out |", names) == "buf_8"
    assert report.line_cell("| 0.0-0.1 | 3 |", names) is None
    assert report.line_cell("The nor3_4 figures", names) is None
    assert report.line_cell("### Reference gate", names) is None


def test_part_of_an_unknown_cell():
    print("[test] report: the part of a cell that is not in scope fails")
    with pytest.raises(report.ReportError, match="nocell"):
        report.project(REPORT, ["nocell"])


def test_model_file_of_a_missing_cell(folders):
    print("[test] report: a named cell without a model file fails")
    models, build, pending = folders
    with pytest.raises(report.ReportError, match="no model file .* for sky130_fd_sc_hd__nor2_1"):
        report.build(models, build, only=[NAME, "sky130_fd_sc_hd__nor2_1"])


def test_sample_without_a_model_file(tmp_path):
    print("[test] report: a sample cell without a model file needs both wells listed")
    models = tmp_path / "models"
    models.mkdir()
    (models / "sky130_fd_sc_hd__buf_8.json").write_text("{}")
    listed = tmp_path / "pending"
    listed.write_text("miss:wells:sky130_fd_sc_hd__mux2i_2:n-well  misses with worst 1.5\n"
                      "miss:wells:sky130_fd_sc_hd__mux2i_2:p-well  misses with worst 1.1\n")
    names = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__mux2i_2"]
    assert report.sample_with_models(names, models, listed) == ["sky130_fd_sc_hd__buf_8"]

    # one well listed is not enough
    listed.write_text("miss:wells:sky130_fd_sc_hd__mux2i_2:n-well  misses with worst 1.5\n")
    with pytest.raises(report.ReportError, match="not both listed"):
        report.sample_with_models(names, models, listed)

    # a missing list fails too
    with pytest.raises(report.ReportError, match="missing"):
        report.sample_with_models(names, models, tmp_path / "absent")

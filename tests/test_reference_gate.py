# Reference gate beside Table 4.1
import pytest

from gatebiasnet.wells import reference
from gatebiasnet.wells.reference import GateError

# per state: i_vpb, i_vnb, c_n, c_p
CORNERS = {
    "nand": {"00": (-1e-9, 2e-9, 1e-15, 2e-15), "01": (-3e-9, 4e-9, 3e-15, 4e-15)},
    "nor": {"00": (-5e-9, 6e-9, 5e-15, 6e-15), "01": (-7e-9, 8e-9, 7e-15, 8e-15)},
}


def rows_of(values, fbb=0.5, temp=25.0, purpose="fit"):
    rows = []
    for state, (i_vpb, i_vnb, c_n, c_p) in values.items():
        base = {"purpose": purpose, "state": state, "temp": temp, "fbb_n": fbb, "fbb_p": fbb}
        rows.append(dict(base, kind="dc", well="", i_vpb=i_vpb, i_vnb=i_vnb, c=None))
        rows.append(dict(base, kind="cap", well="n", i_vpb=None, i_vnb=None, c=c_n))
        rows.append(dict(base, kind="cap", well="p", i_vpb=None, i_vnb=None, c=c_p))
    return rows


def cells(areas=(3.0, 5.0)):
    return {name: (list(values), rows_of(values), area)
            for (name, values), area in zip(CORNERS.items(), areas)}


def test_mean_and_square_millimetre():
    print("[test] reference gate: mean of four unequal states and 1 mm2 from a 4 um2 mean area")
    gate = reference.reference_gate(cells())
    assert gate.states == 4
    assert gate.area == pytest.approx(4.0)
    assert gate.gate["i_vpb"] == pytest.approx(-4e-9)
    assert gate.gate["i_vnb"] == pytest.approx(5e-9)
    assert gate.gate["c_n"] == pytest.approx(4e-15)
    assert gate.gate["c_p"] == pytest.approx(5e-15)
    assert gate.square["i_vpb"] == pytest.approx(-4e-9 * 250000)
    assert gate.square["c_p"] == pytest.approx(5e-15 * 250000)


def test_thesis_square_follows_its_gate():
    print("[test] reference gate: the thesis's 1 mm2 column is its gate over 4.39 um2")
    for key, value in reference.THESIS_SQUARE.items():
        scaled = reference.THESIS_GATE[key] * 1e6 / reference.THESIS_GATE["area"]
        assert scaled == pytest.approx(value, rel=0.01), key


def test_other_bias_and_temperature_are_ignored():
    print("[test] reference gate: rows at 0.475 V, at 85 C or held out do not count")
    data = cells()
    for name, (states, rows, area) in data.items():
        rows += rows_of({state: (1.0, 1.0, 1.0, 1.0) for state in states}, fbb=0.475)
        rows += rows_of({state: (1.0, 1.0, 1.0, 1.0) for state in states}, temp=85.0)
        rows += rows_of({state: (1.0, 1.0, 1.0, 1.0) for state in states}, purpose="held")
    assert reference.reference_gate(data).gate["i_vpb"] == pytest.approx(-4e-9)


def test_missing_state_fails():
    print("[test] reference gate: a state without its capacitance fails, naming it")
    data = cells()
    states, rows, area = data["nor"]
    data["nor"] = (states, [row for row in rows
                            if not (row["state"] == "01" and row["well"] == "p")], area)
    with pytest.raises(GateError, match="nor, state 01: no c_p"):
        reference.reference_gate(data)


def test_twice_measured_point_fails():
    print("[test] reference gate: a point measured twice fails")
    data = cells()
    states, rows, area = data["nand"]
    data["nand"] = (states, rows + rows[:1], area)
    with pytest.raises(GateError, match="measured twice"):
        reference.reference_gate(data)


@pytest.mark.parametrize("area", [0.0, -3.0])
def test_bad_area_fails(area):
    print(f"[test] reference gate: an area of {area} fails")
    with pytest.raises(GateError, match="not positive"):
        reference.reference_gate(cells((area, 5.0)))


def test_kit_areas(kit):
    print("[test] reference gate: the kit's areas of nand2_1 and nor2_1")
    assert kit.area("nand2_1") == pytest.approx(3.7536)
    assert kit.area("nor2_1") == pytest.approx(3.7536)

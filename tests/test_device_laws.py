# Device laws of the stack nodes
import json
import math

import numpy as np
import pytest

from gatebiasnet import spice
from gatebiasnet.wells import devices
from gatebiasnet.wells.devices import DeviceLaw, DeviceLawError

PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"

KNOWN = {"device": "known", "IS": 2e-14, "N": 1.1, "EG": 0.6, "XTI": 2.0, "CJR": 2.5e-10,
         "VJR": 1.2, "MJR": 0.6, "TCJR": 2e-4, "CJF": 1.6e-10, "DJF": 9e-11, "TCJF": 1e-4,
         "TDJF": -7e-5, "WIDTHS": (0.42e-6, 1e-6), "AG": (0.3, 0.08), "BG": 12.0,
         "EGIDL": 0.1, "CG": 300.0}


@pytest.fixture(scope="module")
def table():
    return json.loads(devices.DEFAULT_PATH.read_text())


@pytest.fixture(scope="module")
def pfet():
    return devices.read_laws()[PFET]


def write(path, data):
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def test_committed_table_reads(table):
    print("[test] device laws: the committed table reads, with both device types")
    laws = devices.read_laws()
    assert set(laws) == set(devices.DEVICES)
    assert devices.read_laws() == laws
    assert devices.cached_laws.cache_info().hits >= 1
    assert "scripts/device_laws.py" in table["generated"]
    assert "decks/device_laws.sp" in table["generated"]
    for device, law in laws.items():
        worst = table["laws"][device]["worst_error"]
        print(f"[test]   {device}: IS {law.IS:.4g} A, N {law.N:.5g}, "
              f"worst {max(worst.values()):.2g}")
        assert all(value <= devices.LIMITS[name] for name, value in worst.items())
        assert DeviceLaw.from_dict(law.to_dict()) == law


@pytest.mark.parametrize("garble, message", [
    (lambda data: "{not json", "not valid JSON"),
    (lambda data: drop_parameter(data, "CJR"), "missing: CJR"),
    (lambda data: set_parameter(data, "N", "1.25"), "N is not a finite number"),
    (lambda data: set_parameter(data, "IS", -1e-14), "IS .* is not positive"),
    (lambda data: set_parameter(data, "AG", [0.1]), "widths but 1 AG"),
    (lambda data: set_parameter(data, "MJR", 1.5), "MJR"),
    (lambda data: set_parameter(data, "SPARE", 1.0), "unknown parameters: SPARE"),
    (lambda data: {key: value for key, value in data.items() if key != "generated"},
     "no 'generated' line"),
    (lambda data: dict(data, laws={NFET: data["laws"][NFET]}), f"no law of {PFET}"),
    (lambda data: dict(data, laws=dict(data["laws"], nokit_fd_pr__nfet=data["laws"][NFET])),
     "unknown device types: nokit_fd_pr__nfet"),
])
def test_garbled_table_is_refused(tmp_path, table, garble, message):
    print(f"[test] device laws: a garbled table is refused ({message})")
    path = write(tmp_path / "devices.json", garble(json.loads(json.dumps(table))))
    with pytest.raises(DeviceLawError, match=message):
        devices.read_laws(path)


def drop_parameter(data, name):
    del data["laws"][PFET]["parameters"][name]
    return data


def set_parameter(data, name, value):
    data["laws"][PFET]["parameters"][name] = value
    return data


def test_missing_table_and_unknown_device_are_refused(tmp_path):
    print("[test] device laws: a missing table and an unknown device type are refused")
    with pytest.raises(DeviceLawError, match="missing"):
        devices.read_laws(tmp_path / "devices.json")
    with pytest.raises(DeviceLawError, match="no device law of 'nokit_fd_pr__nfet_01v8'"):
        devices.law_of("nokit_fd_pr__nfet_01v8")


def test_junction_against_a_hand_calculation(pfet):
    print("[test] device laws: junction current and conductance at 0.4 V and 85 C by hand")
    law = DeviceLaw(**KNOWN)
    kelvin = 85.0 + 273.15
    vt = 1.38064852e-23 * kelvin / 1.6021766208e-19
    ratio = kelvin / 298.15
    saturation = 2e-14 * ratio ** (2.0 / 1.1) * math.exp((ratio - 1) * 0.6 / (1.1 * vt))
    current = saturation * (math.exp(0.4 / (1.1 * vt)) - 1)
    conductance = saturation * math.exp(0.4 / (1.1 * vt)) / (1.1 * vt)
    model = law.junction(0.4, 85.0)
    print(f"[test]   {model[0]:.6g} A against {current:.6g} A")
    assert model[0] == pytest.approx(current, rel=1e-12)
    assert model[1] == pytest.approx(conductance, rel=1e-12)
    assert pfet.junction(-0.5, 25.0)[0] == pytest.approx(-pfet.IS, rel=1e-6)


def test_capacitance_sides_and_halfway_at_zero(pfet):
    print("[test] device laws: capacitance matches each side's law and lies halfway at zero")
    width, temp = 0.42e-6, 85.0
    delta = temp - devices.TNOM
    reverse = pfet.CJR * (1 + pfet.TCJR * delta)
    forward = pfet.CJF * (1 + pfet.TCJF * delta)
    slope = pfet.DJF * (1 + pfet.TDJF * delta)
    for vf in (-1e-3, -10e-6):
        expected = width * reverse * (1 - vf / pfet.VJR) ** -pfet.MJR
        assert pfet.capacitance(vf, temp, width) == pytest.approx(expected, rel=1e-12)
    for vf in (10e-6, 1e-3, 0.5):
        expected = width * (forward + slope * vf)
        assert pfet.capacitance(vf, temp, width) == pytest.approx(expected, rel=1e-12)
    halfway = width * (reverse + forward) / 2
    print(f"[test]   {pfet.capacitance(0.0, temp, width) * 1e15:.4f} fF at zero, halfway "
          f"{halfway * 1e15:.4f} fF")
    assert pfet.capacitance(0.0, temp, width) == pytest.approx(halfway, rel=1e-12)
    assert pfet.capacitance(0.0, temp, 2 * width) == pytest.approx(2 * halfway, rel=1e-12)


def test_charge_is_the_integral_of_capacitance(pfet):
    print("[test] device laws: charge is zero at zero bias and its slope is the capacitance")
    assert pfet.charge(0.0, 25.0, 1e-6) == 0
    for vf in (-1.5, -3e-6, 2e-6, 0.3):
        step = 1e-7 if abs(vf) < 1e-5 else 1e-5
        slope = (pfet.charge(vf + step, 25.0, 1e-6) - pfet.charge(vf - step, 25.0, 1e-6)) / (
            2 * step)
        assert slope == pytest.approx(pfet.capacitance(vf, 25.0, 1e-6), rel=1e-6)
    grid = np.linspace(-0.2, 0.2, 400001)
    trapezoid = np.trapezoid(pfet.capacitance(grid, 25.0, 1e-6), grid)
    whole = pfet.charge(0.2, 25.0, 1e-6) - pfet.charge(-0.2, 25.0, 1e-6)
    assert whole == pytest.approx(trapezoid, rel=1e-7)


def test_gidl_threshold_and_derivatives(pfet):
    print("[test] device laws: GIDL is zero at and below its threshold, with central differences")
    width = 0.42e-6
    for vdg, vdb in ((pfet.EGIDL, 1.0), (pfet.EGIDL - 0.3, 1.0), (1.5, 0.0), (1.5, -0.4)):
        assert pfet.gidl(vdg, vdb, width) == (0.0, 0.0, 0.0)
    current, d_gate, d_bulk = pfet.gidl(1.5, 1.0, width)
    assert current > 0 and d_gate > 0 and d_bulk > 0
    for vdg, vdb in ((1.5, 1.0), (0.9, 0.3), (1.8, 1.2)):
        values = pfet.gidl(vdg, vdb, width)
        step = 1e-6
        by_gate = (pfet.gidl(vdg + step, vdb, width)[0]
                   - pfet.gidl(vdg - step, vdb, width)[0]) / (2 * step)
        by_bulk = (pfet.gidl(vdg, vdb + step, width)[0]
                   - pfet.gidl(vdg, vdb - step, width)[0]) / (2 * step)
        print(f"[test]   vdg {vdg} vdb {vdb}: {values[0]:.4g} A, d/dvdg {values[1]:.6g} against "
              f"{by_gate:.6g}")
        assert values[1] == pytest.approx(by_gate, rel=1e-6)
        assert values[2] == pytest.approx(by_bulk, rel=1e-6)
    with pytest.raises(DeviceLawError, match="width 2 um is not known"):
        pfet.gidl(1.5, 1.0, 2e-6)


def test_extreme_inputs_stay_finite(pfet):
    print("[test] device laws: no overflow or nan at vf = 50 V, vdg = 100 V and the like")
    with np.errstate(over="raise", invalid="raise", divide="raise"):
        for law in devices.read_laws().values():
            vf = np.array([-50.0, -1e3, 0.0, 50.0, 1e3])
            for value in law.junction(vf, np.array([[-40.0], [125.0]])):
                assert np.all(np.isfinite(value))
            assert np.all(np.isfinite(law.capacitance(vf, 25.0, 1e-6)))
            assert np.all(np.isfinite(law.charge(vf, 25.0, 1e-6)))
            vdg = np.array([-100.0, 1e-300, 0.10000001, 1.0, 100.0])
            for vdb in (-100.0, 1e-200, 1.0, 100.0, 1e200):
                for value in law.gidl(vdg, vdb, 1e-6):
                    assert np.all(np.isfinite(value))
    assert pfet.junction(50.0, 25.0)[0] > pfet.junction(49.0, 25.0)[0] > 0


def test_fits_recover_known_parameters():
    print("[test] device laws: the fits recover a known law from its own points")
    known = DeviceLaw(**KNOWN)
    temps = np.repeat(devices.JUNCTION_TEMPS, 121)
    vj = np.tile(np.linspace(-0.5, 0.7, 121), len(devices.JUNCTION_TEMPS))
    vj = vj[np.abs(vj) > 1e-9]
    temps = temps[: len(vj)]
    conduction, finding = devices.fit_junction(vj, temps, known.junction(vj, temps)[0])
    print(f"[test]   junction: {finding}")
    for name in ("IS", "N", "EG", "XTI"):
        assert getattr(conduction, name) == pytest.approx(KNOWN[name], rel=1e-6), name

    below = np.tile(np.linspace(-1.9, -1e-5, 60), 3)
    cold = np.repeat([-40.0, 25.0, 125.0], 60)
    reverse, _ = devices.fit_reverse(below, cold, known.reverse(below, cold))
    for name in ("CJR", "VJR", "MJR", "TCJR"):
        assert getattr(reverse, name) == pytest.approx(KNOWN[name], rel=1e-6), name
    above = -below[::-1] / 1.9 * 0.7
    forward, _ = devices.fit_forward(above, cold, known.forward(above, cold))
    for name in ("CJF", "DJF", "TCJF", "TDJF"):
        assert getattr(forward, name) == pytest.approx(KNOWN[name], rel=1e-6), name

    steps = devices.grid(0.0, 1.9, 0.05)
    vdg, vdb = (value.ravel() for value in np.meshgrid(steps, steps))
    width = np.repeat(KNOWN["WIDTHS"], len(vdg))
    vdg, vdb = np.tile(vdg, 2), np.tile(vdb, 2)
    leakage, finding = devices.fit_gidl(width, vdg, vdb, known.gidl(vdg, vdb, width)[0],
                                        KNOWN["WIDTHS"])
    print(f"[test]   GIDL: {finding}")
    for name in ("BG", "EGIDL", "CG"):
        assert getattr(leakage, name) == pytest.approx(KNOWN[name], rel=1e-6), name
    assert leakage.AG == pytest.approx(KNOWN["AG"], rel=1e-6)


def test_fit_without_temperature_effect_sets_the_coefficients_to_zero():
    print("[test] device laws: data that do not move with temperature give EG = XTI = TCJR = 0")
    known = DeviceLaw(**dict(KNOWN, EG=0.0, XTI=0.0, TCJR=0.0))
    temps = np.repeat([-40.0, 125.0], 50)
    vj = np.tile(np.linspace(-0.5, 0.7, 50), 2)
    conduction, finding = devices.fit_junction(vj, temps, known.junction(vj, temps)[0])
    assert (conduction.EG, conduction.XTI) == (0.0, 0.0), finding
    below = -np.abs(vj) - 1e-3
    reverse, finding = devices.fit_reverse(below, temps, known.reverse(below, temps))
    assert reverse.TCJR == 0.0, finding


def test_fit_that_hits_its_evaluation_limit_is_an_error(monkeypatch):
    print("[test] device laws: a fit stopped by its evaluation limit is an error")
    monkeypatch.setattr(devices, "EVALUATION_LIMIT", 2)
    known = DeviceLaw(**KNOWN)
    below = np.linspace(-1.9, -1e-3, 40)
    with pytest.raises(devices.MeasurementError, match="without meeting its tolerance"):
        devices.fit_reverse(below, np.full(40, 25.0), known.reverse(below, 25.0))


def test_deck_renders_with_a_title_and_every_field():
    print("[test] device laws: the deck renders with its title line and no open field")
    for device in devices.DEVICES:
        text = devices.deck(device)
        assert text.startswith(f"* Junction, depletion charge and GIDL of {device}")
        assert not spice.PLACEHOLDER.search(text)
        assert ".option gmin=1e-15 abstol=1e-15 reltol=1e-5" in text
        assert text.count("foreach celsius") == 2

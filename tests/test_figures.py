# Research figures
import math

import numpy as np
import pytest
from conftest import committed_model

from gatebiasnet.wells import figures, measure
from gatebiasnet.wells.model import element_of


@pytest.fixture(scope="module")
def buf_8_rows(cases):
    return measure.read_rows(cases / "buf_8_state0.csv", sweep=False)


@pytest.fixture(scope="module")
def nor3_4_rows(cases):
    return measure.read_rows(cases / "nor3_4_dc.csv", sweep=False)


@pytest.fixture(scope="module")
def buf_8_elements():
    data = committed_model("sky130_fd_sc_hd__buf_8")
    return {well: {state: element_of(data["wells"][well]["elements"], state)
                   for state in data["wells"][well]["elements"]}
            for well in ("n", "p")}


def test_two_crossings():
    print("[test] figures: a curve that goes negative and comes back has two sign changes")
    v = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    i = np.array([1e-12, -1e-12, -3e-12, 1e-12, 5e-12])
    found = figures.crossings(v, i)
    print(f"[test]   {found}")
    assert found == pytest.approx([0.05, 0.275])


def test_no_crossing_is_said_never_zero():
    print("[test] figures: a current that keeps its sign has no crossing, not one at 0 V")
    v = np.linspace(0, 0.55, 45)
    i = 1e-13 * np.exp(v / 0.03)
    assert figures.crossings(v, i) == []
    assert figures.describe_crossings([]) == "no crossing in 0 to 0.55 V"
    assert "0.000" not in figures.describe_crossings([])


def test_exact_zero_gives_finite_figures():
    print("[test] figures: a current of exactly zero on a grid point")
    v = np.array([0.0, 0.1, 0.2, 0.3, 0.55])
    i = np.array([0.0, -2e-12, 0.0, 3e-12, 1e-6])
    found = figures.crossings(v, i)
    decades, base = figures.growth(v, i)
    print(f"[test]   crossings {found}, growth {decades:.3f} decades from {base}")
    assert found == pytest.approx([0.2])
    assert math.isfinite(decades) and base == "resolution"
    assert decades == pytest.approx(9.0)


def test_below_resolution_has_no_sign():
    print("[test] figures: points under 1e-15 A are passed over")
    v = np.array([0.0, 0.1, 0.2, 0.3])
    i = np.array([-5e-16, 4e-16, -2e-16, 1e-12])
    assert figures.crossings(v, i) == []
    found = figures.crossings(v, i, resolution=1e-16)
    assert len(found) == 3 and found[:2] == pytest.approx([0.1 * 5 / 9, 0.1 + 0.1 * 2 / 3])


@pytest.mark.parametrize("i, expected", [
    ([-1e-14, -5e-15, 9e-16, 1e-14, 3e-14], [0.1]),
    ([-1e-14, -5e-16, 9e-16, 1e-14, 3e-14], [0.075]),
    ([1e-14, 5e-15, -9e-16, -1e-14, -3e-14], [0.1]),
])
def test_crossing_on_points_under_the_resolution(i, expected):
    print(f"[test] figures: a crossing on points under 1e-15 A sits at their middle bias ({i})")
    v = np.array([0.0, 0.05, 0.1, 0.15, 0.2])
    assert figures.crossings(v, np.array(i)) == pytest.approx(expected)

    # the coarse grid that keeps the point under the resolution finds the same crossing
    if abs(i[2]) < 1e-15 and abs(i[1]) >= 1e-15:
        assert figures.crossings(v[::2], np.array(i)[::2]) == pytest.approx(expected)


def test_growth_names_its_base():
    print("[test] figures: growth from I(0 V) where it lies above the resolution")
    v = np.array([0.0, 0.275, 0.55])
    decades, base = figures.growth(v, np.array([-1e-12, 5e-11, 1e-6]))
    assert base == "I(0 V)" and decades == pytest.approx(6.0)
    decades, base = figures.growth(v, np.array([9.9e-16, 5e-11, 1e-6]))
    assert base == "resolution" and decades == pytest.approx(9.0)


@pytest.mark.parametrize("cold, hot, expected", [(1e-4, 1e-7, -3.0), (1e-7, 1e-4, 3.0)])
def test_span_keeps_its_sense(cold, hot, expected):
    print(f"[test] figures: span from {cold:g} A to {hot:g} A")
    v = np.array([0.0, 0.55])
    assert figures.span((v, np.array([0.0, cold])), (v, np.array([0.0, hot]))) == \
        pytest.approx(expected)


@pytest.mark.parametrize("v, i, message", [
    ([0.0], [1e-12], "two or more"),
    ([0.0, 0.2, 0.1], [1e-12, 2e-12, 3e-12], "rise"),
    ([0.0, 0.1], [1e-12, float("nan")], "not finite"),
    ([0.0, 0.1], [1e-12], "two or more"),
])
def test_crossings_refuse_garbled_curves(v, i, message):
    print(f"[test] figures: a garbled curve fails with {message!r}")
    with pytest.raises(figures.FigureError, match=message):
        figures.crossings(np.array(v), np.array(i))


def test_growth_needs_both_ends():
    print("[test] figures: growth without a point at 0.55 V fails")
    with pytest.raises(figures.FigureError, match="0.55"):
        figures.growth(np.array([0.0, 0.5]), np.array([1e-12, 1e-6]))
    with pytest.raises(figures.FigureError, match="below the resolution"):
        figures.growth(np.array([0.0, 0.55]), np.array([1e-12, 1e-16]))


def test_measured_no_crossing(nor3_4_rows):
    print("[test] figures: nor3_4 p-well, state 011 keeps its sign, state 000 crosses")
    for temp in figures.TEMPS:
        v, i = figures.curve(nor3_4_rows, "p", "011", temp)
        assert figures.crossings(v, i) == []
        v, i = figures.curve(nor3_4_rows, "p", "000", temp)
        found = figures.crossings(v, i)
        print(f"[test]   {temp:g} C: state 000 crosses at {found}")
        assert len(found) == 1 and 0 < found[0] < 0.1


def test_buf_8_crossing_moves_up_with_temperature(buf_8_rows):
    print("[test] figures: buf_8 n-well, state 0, the plain view's crossing rises with "
          "temperature")
    found = [figures.crossings(*figures.curve(buf_8_rows, "n", "0", temp))[0]
             for temp in (-40.0, 25.0, 125.0)]
    print(f"[test]   {found}")
    assert found == sorted(found)
    assert found == pytest.approx([0.11, 0.14, 0.18], abs=0.01)


def test_halving_the_grid(buf_8_rows, nor3_4_rows, buf_8_elements):
    print("[test] figures: halving the bias grid moves no figure by 5 mV or 0.1 decade")
    for rows, states, elements_of in (
            (buf_8_rows, ["0"], buf_8_elements),
            (nor3_4_rows, ["000", "011"], None)):
        for well in ("n", "p"):
            if elements_of is None:
                # capacitance growth is the same element on both grids, so any element serves
                elements = {state: buf_8_elements[well]["0"] for state in states + ["mean"]}
            else:
                elements = elements_of[well]
            fine = figures.well_figures(rows, well, states, elements)
            coarse = figures.well_figures(rows, well, states, elements, coarse=True)
            volts, decades = figures.halving_moves(fine, coarse)
            print(f"[test]   {well}-well of {states}: {volts * 1e3:.2f} mV, {decades:.4f} decades")
            assert volts < figures.HALVING_VOLTS and decades < figures.HALVING_DECADES


def test_coarse_grid_keeps_every_other_point(buf_8_rows):
    print("[test] figures: the coarse curve holds the 25 mV points only")
    v, _ = figures.curve(buf_8_rows, "n", "0", 25.0)
    coarse, _ = figures.curve(buf_8_rows, "n", "0", 25.0, coarse=True)
    assert v.size == 45 and coarse.size == 23
    assert np.allclose(coarse, v[::2])


@pytest.mark.parametrize("first, second", [(0.100, 0.104), (0.104, 0.100)])
def test_halving_moves_pick_the_largest(first, second):
    print(f"[test] figures: halving moves between {first} and {second}")
    def table(crossing, decades):
        return {"0": {"crossings": {25.0: [crossing]}, "growth": (decades, "I(0 V)"),
                      "span": -3.0}}
    volts, decades = figures.halving_moves(table(first, 5.0), table(second, 5.05))
    assert volts == pytest.approx(0.004) and decades == pytest.approx(0.05)


def test_halving_moves_count_a_lost_crossing():
    print("[test] figures: a crossing one grid finds and the other does not is an infinite move")
    fine = {"0": {"crossings": {25.0: [0.1, 0.2]}, "growth": (5.0, "I(0 V)"), "span": -3.0}}
    coarse = {"0": {"crossings": {25.0: [0.1]}, "growth": (5.0, "I(0 V)"), "span": -3.0}}
    assert figures.halving_moves(fine, coarse)[0] == math.inf

# Settling time and agreement helpers
import math

import numpy as np
import pytest

from gatebiasnet.island import agree, settle
from gatebiasnet.island.settle import SettleError
from gatebiasnet.wells import model

# a ringing step onto 1 V: it enters the 10 mV band at 2 s, overshoots to 1.03 V at 3 s and
# returns at 4 s
RING_TIME = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
RING_VOLTAGE = [0.0, 1.2, 0.995, 1.03, 1.0, 1.0]


# settling time
def test_settling_takes_the_last_leave():
    print("[test] settle: a ringing response settles where it last leaves the band")
    result = settle.settling_time(RING_TIME, RING_VOLTAGE, 1.0, 1.0)

    # from 1.03 V at 3 s to 1.0 V at 4 s, the 1.01 V edge is crossed two thirds of the way
    assert result == pytest.approx(3.0 + 2.0 / 3.0, rel=1e-12)

    # the first entry lies between 1.2 V and 0.995 V, far earlier
    first = 1.0 + (1.01 - 1.2) / (0.995 - 1.2)
    assert abs(result - first) > 1.0


def test_settling_falling_response():
    print("[test] settle: a falling n-well response uses the upper edge of the band")
    time = [0.0, 1.0, 2.0, 3.0]
    voltage = [1.8, 1.65, 1.61, 1.6]

    # band 1% of a -0.2 V FBB around 1.6 V, so the edge is 1.602 V
    assert settle.settling_time(time, voltage, 1.6, -0.2) == pytest.approx(2.8, rel=1e-12)


def test_settling_never_enters():
    print("[test] settle: a response that ends outside the band raises")
    with pytest.raises(SettleError, match="never enters"):
        settle.settling_time([0.0, 1.0, 2.0], [0.0, 0.5, 0.9], 1.0, 1.0)


def test_settling_never_leaves():
    print("[test] settle: a response that stays in the band raises")
    with pytest.raises(SettleError, match="never leaves"):
        settle.settling_time([0.0, 1.0, 2.0], [0.995, 1.004, 1.0], 1.0, 1.0)


@pytest.mark.parametrize("time, voltage, final, fbb", [
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 1.0, 1.0),
    ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], math.nan, 1.0),
    ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 1.0, math.inf),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 1.0, 1.0),
    ([0.0, 1.0, 1.0], [0.0, 0.5, 1.0], 1.0, 1.0),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0], 1.0, 1.0),
    ([0.0], [1.0], 1.0, 1.0),
    ([], [], 1.0, 1.0),
    ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 1.0, 0.0),
], ids=["nan voltage", "nan final", "infinite fbb", "unequal lengths", "repeated time",
        "falling time", "one point", "no points", "zero fbb"])
def test_settling_garbled(time, voltage, final, fbb):
    print("[test] settle: garbled settling input raises")
    with pytest.raises(SettleError):
        settle.settling_time(time, voltage, final, fbb)


# worst of a figure
def test_worst_in_both_orders():
    print("[test] worst: the figures' pick takes the larger value and its label in either order")
    assert model.worst([0.3, 0.7], ["a", "b"]) == (0.7, "b")
    assert model.worst([0.7, 0.3], ["a", "b"]) == (0.7, "a")


@pytest.mark.parametrize("values, labels", [
    ([], []),
    ([0.3, math.nan], ["a", "b"]),
    ([math.inf, 0.3], ["a", "b"]),
    ([0.3, 0.7], ["a"]),
], ids=["empty", "nan", "infinite", "short labels"])
def test_worst_refuses(values, labels):
    print("[test] worst: empty, non-finite or unlabelled input is refused")
    with pytest.raises(model.ModelError):
        model.worst(values, labels)


# resampling
def test_resample_between_points():
    print("[test] settle: resampling interpolates between and after the stored points")
    time = [0.0, 1.0, 2.0, 4.0]
    values = [0.0, 10.0, 20.0, 0.0]
    grid = np.array([0.0, 0.5, 1.5, 3.0, 3.5, 4.0])
    assert settle.resample(time, values, grid) == pytest.approx([0.0, 5.0, 15.0, 10.0, 5.0, 0.0],
                                                                abs=1e-12)


@pytest.mark.parametrize("time, grid", [
    ([0.0, 1.0, 2.0], [-0.5, 1.0]),
    ([0.0, 1.0, 2.0], [1.0, 2.5]),
    ([2.5, 3.5], [2.0, 3.0]),
], ids=["before", "after", "late start"])
def test_resample_outside(time, grid):
    print("[test] settle: an output grid outside the stored times raises")
    with pytest.raises(SettleError, match="outside"):
        settle.resample(time, np.linspace(0.0, 1.0, len(time)), np.array(grid))


def test_resample_refuses_output_times_that_do_not_rise():
    print("[test] resample: output times out of order fail")
    with pytest.raises(settle.SettleError, match="do not rise"):
        settle.resample([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [0.0, 1.5, 0.5, 2.0])


# bounds of the agreement figures
@pytest.mark.parametrize("own, reference, passes", [
    (104.99e-12, 100e-12, True), (105.01e-12, 100e-12, False), (94.99e-12, 100e-12, False),
    (11.99e-12, 10e-12, True), (12.01e-12, 10e-12, False), (7.99e-12, 10e-12, False),
], ids=["5% inside", "5% past", "5% past below", "floor inside", "floor past", "floor below"])
def test_settling_bound(own, reference, passes):
    print("[test] agree: settling within 5% of ngspice's or 2 ps, whichever is larger")
    assert (agree.settling_excess(own, reference) <= 1) == passes


@pytest.mark.parametrize("own, reference, loads, passes", [
    (1.0599e-9, 1e-9, 10, True), (1.0601e-9, 1e-9, 10, False), (-1e-9, 1e-9, 10, False),
    (0.9e-12, 0.0, 1, True), (1.1e-12, 0.0, 1, False), (-1.0599e-9, -1e-9, 10, True),
], ids=["inside", "past", "sign", "floor inside", "floor past", "negative inside"])
def test_current_bound(own, reference, loads, passes):
    print("[test] agree: island current within 5% + 1 pA per load")
    assert (agree.current_excess(own, reference, loads) <= 1) == passes


def test_voltage_bound():
    print("[test] agree: node voltage within 5% of the FBB step, at every point")
    excess = agree.voltage_excess([1.0, 1.02499, 1.02501], [1.0, 1.0, 1.0], 0.5)
    assert excess[0] == 0 and excess[1] < 1 < excess[2]


def test_final_check_at_its_limit():
    print("[test] agree: a run must end within 0.1 mV of its operating point")
    agree.final_check("t", "the own solver", {"p_x0": np.array([0.0, 0.49991])}, {"p_x0": 0.5})
    with pytest.raises(agree.AgreementError, match="node p_x0"):
        agree.final_check("t", "the own solver", {"p_x0": np.array([0.0, 0.49989])},
                          {"p_x0": 0.5})

# Well data from measurement rows
import numpy as np
import pytest

from gatebiasnet.wells import fit


def dc(purpose, fbb_n, fbb_p, i_vpb, i_vnb, state="0", temp=25.0):
    return {"purpose": purpose, "kind": "dc", "state": state, "temp": temp, "well": "",
            "fbb_n": fbb_n, "fbb_p": fbb_p, "i_vpb": i_vpb, "i_vnb": i_vnb, "c": None}


def cap(purpose, well, fbb_n, fbb_p, c, state="0", temp=25.0):
    return {"purpose": purpose, "kind": "cap", "state": state, "temp": temp, "well": well,
            "fbb_n": fbb_n, "fbb_p": fbb_p, "i_vpb": None, "i_vnb": None, "c": c}


SINGLE = [
    dc("single", 0.25, 0.0, -3e-9, 1e-13),
    dc("single", 0.0, 0.55, -2e-13, 7e-6),
    cap("single", "n", 0.25, 0.0, 9e-15),
    cap("single", "p", 0.0, 0.55, 4e-15),
]


def test_single_well_rows_take_their_own_fbb():
    print("[test] well data: each single-well row counts at its own well's FBB")
    n_well = fit.well_data(SINGLE, "n", "0", purposes=("single",))
    p_well = fit.well_data(SINGLE, "p", "0", purposes=("single",))
    print(f"[test]   n-well {n_well.current_v} {n_well.current}, p-well {p_well.current_v} "
          f"{p_well.current}")

    # the row whose own well sits at 0 V is left out
    assert n_well.current_v.tolist() == [0.25] and n_well.current.tolist() == [3e-9]
    assert p_well.current_v.tolist() == [0.55] and p_well.current.tolist() == [7e-6]
    assert n_well.cap_v.tolist() == [0.25] and n_well.cap.tolist() == [9e-15]
    assert p_well.cap_v.tolist() == [0.55] and p_well.cap.tolist() == [4e-15]


def test_fit_rows_need_equal_fbb():
    print("[test] well data: a fit row with unequal wells is not a fit point")
    rows = [dc("fit", 0.1, 0.1, -1e-12, 2e-12), dc("fit", 0.1, 0.2, -1e-12, 2e-12)]
    data = fit.well_data(rows, "p", "0")
    assert data.current_v.tolist() == [0.1] and data.current.tolist() == [2e-12]


def test_state_mean():
    print("[test] well data: the state mean averages the states at each point")
    rows = [dc("fit", 0.3, 0.3, -1e-9, 1e-9, state="0"), dc("fit", 0.3, 0.3, -3e-9, 3e-9, state="1")]
    assert fit.well_data(rows, "n").current.tolist() == [2e-9]
    assert fit.well_data(rows, "n", "1").current.tolist() == [3e-9]


@pytest.mark.parametrize("name, value", [("current", np.nan), ("current", np.inf),
                                         ("cap", -np.inf), ("cap", np.nan)])
def test_non_finite_measurement_is_refused(name, value):
    print(f"[test] well data: a {name} of {value} is refused")
    grid = np.linspace(0.0, 0.55, 6)
    data = fit.WellData(grid, np.full(6, 25.0), np.linspace(1e-12, 1e-6, 6),
                        grid, np.full(6, 25.0), np.full(6, 8e-15))
    getattr(data, name)[3] = value
    with pytest.raises(fit.FitError, match=f"a measured {name} is not finite"):
        data.check("bad point")

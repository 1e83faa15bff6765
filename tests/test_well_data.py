# Well data from measurement rows
import numpy as np
import pytest

from gatebiasnet.wells import fit, measure


def dc(purpose, fbb_n, fbb_p, i_vpb, i_vnb, state="0", temp=25.0):
    return {"purpose": purpose, "kind": "dc", "state": state, "temp": temp, "well": "",
            "fbb_n": fbb_n, "fbb_p": fbb_p, "i_vpb": i_vpb, "i_vnb": i_vnb, "c": None}


def cap(purpose, well, fbb_n, fbb_p, c, state="0", temp=25.0):
    return {"purpose": purpose, "kind": "cap", "state": state, "temp": temp, "well": well,
            "fbb_n": fbb_n, "fbb_p": fbb_p, "i_vpb": None, "i_vnb": None, "c": c}


def sweep(purpose, well, fbb_n, fbb_p, frequency, c, state="0", temp=25.0):
    return {"purpose": purpose, "kind": "sweep", "state": state, "temp": temp, "well": well,
            "fbb_n": fbb_n, "fbb_p": fbb_p, "frequency": frequency, "c": c}


SINGLE = [
    dc("single", 0.25, 0.0, -3e-9, 1e-13),
    dc("single", 0.0, 0.55, -2e-13, 7e-6),
    cap("single", "n", 0.25, 0.0, 9e-15),
    cap("single", "p", 0.0, 0.55, 4e-15),
    sweep("single", "n", 0.25, 0.0, 10 ** 0.1, 8.9e-15),
    sweep("single", "p", 0.0, 0.55, 10 ** 0.1, 3.9e-15),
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
    assert n_well.sweep_v.tolist() == [0.25] and n_well.sweep.tolist() == [8.9e-15]
    assert p_well.sweep_v.tolist() == [0.55] and p_well.sweep.tolist() == [3.9e-15]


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


def test_sweep_is_judged_up_to_1_ghz():
    print("[test] well data: sweep rows count up to 1 GHz, one point per bias and frequency")
    rows = [sweep("fit", "n", 0.3, 0.3, frequency, 7e-15, state)
            for frequency in (1.0, 1e6, 1e9, 10 ** 9.2, 1e10) for state in ("0", "1")]
    rows += [sweep("fit", "p", 0.3, 0.3, 1e6, 5e-15), sweep("held", "n", 0.35, 0.35, 1e6, 6e-15)]

    # state 0 reads 9 fF at 1 MHz, so the mean there is 8 fF
    rows[2]["c"] = 9e-15
    data = fit.well_data(rows, "n")
    print(f"[test]   {data.sweep_labels}")
    assert data.sweep_f.tolist() == [1.0, 1e6, 1e9]
    assert data.sweep_v.tolist() == [0.3] * 3 and data.sweep_t.tolist() == [25.0] * 3
    assert data.sweep.tolist() == pytest.approx([7e-15, 8e-15, 7e-15])
    assert data.sweep_labels[1] == "mean, 25 C, FBB n=0.3 p=0.3 V, 1e+06 Hz"
    assert fit.well_data(rows, "n", "1").sweep.tolist() == [7e-15] * 3
    assert fit.well_data(rows, "n", purposes=("held",)).sweep.tolist() == [6e-15]


def six_points():
    grid = np.linspace(0.0, 0.55, 6)
    current = np.linspace(1e-12, 1e-6, 6)
    frequencies = [1.0, 1e3, 1e6, 1e9]
    return fit.WellData(grid, np.full(6, 25.0), current, grid, np.full(6, 25.0),
                        np.full(6, 8e-15), direct=current + 1e-12, leak=np.full(6, -1e-12),
                        internal=np.zeros(6), sweep_v=np.repeat(grid, 4),
                        sweep_t=np.full(24, 25.0), sweep_f=np.tile(frequencies, 6),
                        sweep=np.full(24, 7.9e-15))


@pytest.mark.parametrize("name, value", [("current", np.nan), ("current", np.inf),
                                         ("cap", -np.inf), ("cap", np.nan),
                                         ("direct", np.nan), ("leak", np.inf),
                                         ("internal", -np.inf), ("sweep", np.nan),
                                         ("sweep", np.inf)])
def test_non_finite_measurement_is_refused(name, value):
    print(f"[test] well data: {name} = {value} is refused")
    data = six_points()
    data.check("good points")
    getattr(data, name)[3] = value
    with pytest.raises(fit.FitError, match=f"bad point: a measured {name} value is not finite"):
        data.check("bad point")


@pytest.mark.parametrize("name", ["direct", "leak", "internal"])
def test_data_without_the_split_is_refused(name):
    print(f"[test] well data: fit points without the {name} part are refused")
    data = six_points()
    setattr(data, name, None)
    with pytest.raises(fit.FitError, match=f"no {name} current"):
        data.check("unsplit")


def test_data_without_a_sweep_is_refused():
    print("[test] well data: fit points without an AC sweep are refused")
    data = six_points()
    for name in ("sweep_v", "sweep_t", "sweep_f", "sweep"):
        setattr(data, name, np.array([]))
    with pytest.raises(fit.FitError, match="unswept: the fit points carry no AC sweep"):
        data.check("unswept")


def split_row(purpose, fbb, i_vpb, i_vnb, state="110", **sums):
    row = dc(purpose, fbb, fbb, i_vpb, i_vnb, state)
    row.update({name: None for name in measure.PATH_FIELDS})
    row.update(sums)
    return row


def test_parts_of_a_split_row():
    print("[test] well data: a fit row is split into its forward, leak, internal and node parts")
    row = split_row("fit", 0.4, -5e-9, 2e-9,
                    direct_n=4e-9, reverse_n=-1e-10, internal_n=6e-10, node_n=1.75,
                    direct_p=2.1e-9, reverse_p=-2e-11, internal_p=0.0, node_p=None)
    direct, leak, internal, node = fit.parts(row, "n")
    print(f"[test]   n-well {direct:.4g} {leak:.4g} {internal:.4g} {node:.4g}")
    assert direct == pytest.approx(4.1e-9)
    assert leak == pytest.approx(-1e-10 + (5e-9 - 4e-9 - 6e-10))
    assert direct + leak + internal == pytest.approx(fit.forward(row, "n"))
    assert internal == 6e-10 and node == pytest.approx(0.05)
    direct, leak, internal, node = fit.parts(row, "p")
    assert direct + leak + internal == pytest.approx(2e-9)
    assert node is None
    assert fit.parts(dc("fit", 0.4, 0.4, -5e-9, 2e-9), "n") is None


def test_split_reaches_the_fit_points_only():
    print("[test] well data: the split fills fit points and leaves held-out points without it")
    rows = [split_row("fit", 0.4, -5e-9, 2e-9, direct_n=4e-9, reverse_n=-1e-10, internal_n=6e-10,
                      node_n=1.75, direct_p=2e-9, reverse_p=0.0, internal_p=0.0),
            split_row("held", 0.45, -8e-9, 3e-9)]
    data = fit.well_data(rows, "n", "110")
    assert data.node is not None
    assert data.direct.tolist() == pytest.approx([4.1e-9])
    assert data.internal.tolist() == [6e-10] and data.node.tolist() == pytest.approx([0.05])
    mean = fit.well_data(rows, "n")
    assert mean.node is None and mean.internal.tolist() == [6e-10]
    held = fit.well_data(rows, "n", "110", purposes=("held",))
    assert held.current.tolist() == [8e-9]
    assert held.direct is None and held.leak is None and held.node is None

# Island netlist writer and loop gain
import math

import numpy as np
import pytest

from gatebiasnet import spice
from gatebiasnet.island import mna, netlist as netlists, tree as trees
from gatebiasnet.wells import model
from test_tree import stand_in_models


@pytest.fixture
def stand_in(tmp_path):
    return stand_in_models(tmp_path / "models")


def one_diode(rth=1000.0, fbb=0.25, temp=25.0, IS=1e-12, N=1.2):
    """A junction straight on each root behind R_th, with no wire and no tap."""
    generators = {
        "n": netlists.Generator("n", "gn", "n_root", 1.8, 1.8 - fbb, 1e-12, rth),
        "p": netlists.Generator("p", "gp", "p_root", 0.0, fbb, 1e-12, rth),
    }
    built = netlists.Netlist("one_diode", temp, 1.8, fbb, generators)
    built.resistors = [netlists.Resistor("rthn", "gn", "n_root", rth),
                       netlists.Resistor("rthp", "gp", "p_root", rth)]
    built.diodes = [netlists.Diode("dn", netlists.SUPPLY, "n_root", IS=IS, N=N),
                    netlists.Diode("dp", "p_root", netlists.GROUND, IS=IS, N=N)]
    built.capacitors = [netlists.Capacitor("cn", "n_root", netlists.GROUND, 1e-15),
                        netlists.Capacitor("cp", "p_root", netlists.GROUND, 1e-15)]
    built.loads = {"n": ["n_root"], "p": ["p_root"]}
    built.order = ["n_root", "p_root"]
    built.tstop = 1e-9
    return built


def test_series_resistance_floor():
    print("[test] RS floor: just below is written as 0, at and above it as fitted")
    assert netlists.series(netlists.RS_FLOOR * 0.99) == 0.0
    assert netlists.series(netlists.RS_FLOOR) == netlists.RS_FLOOR
    assert netlists.series(28.45) == 28.45
    assert netlists.series(3.5e-36) == 0.0


def test_loop_gain_of_one_junction_against_hand_value():
    print("[test] loop gain of one junction behind R_th against R G v / (N V_T)")
    built = one_diode()
    gains = mna.loop_gain(built)
    operating, circuit, full = mna.operating_point(built)
    vt = built.vt
    for net, node, sign in (("n", "n_root", -1), ("p", "p_root", 1)):
        v = sign * (operating[node] - (1.8 if net == "n" else 0.0))
        conductance = 1e-12 * math.exp(v / (1.2 * vt)) / (1.2 * vt)
        hand = 1000.0 * conductance * v / (1.2 * vt)
        print(f"[test]   {net}: v {v:.5f} V, solver {gains[net]:.6g}, hand {hand:.6g}")
        assert gains[net] == pytest.approx(hand, rel=1e-6)
        assert not gains[net] == pytest.approx(2 * hand, rel=0.1)


def test_loop_gain_picks_each_net_apart():
    print("[test] loop gain: a stronger p-well junction raises the p-well's rho only")
    built = one_diode()
    built.diodes[1] = netlists.Diode("dp", "p_root", netlists.GROUND, IS=1e-10, N=1.2)
    gains = mna.loop_gain(built)
    assert gains["p"] > 10 * gains["n"]
    built.diodes[0] = netlists.Diode("dn", netlists.SUPPLY, "n_root", IS=1e-8, N=1.2)
    built.diodes[1] = netlists.Diode("dp", "p_root", netlists.GROUND, IS=1e-12, N=1.2)
    gains = mna.loop_gain(built)
    assert gains["n"] > 10 * gains["p"]


def test_deck_evaluates_every_law_at_the_tree_temperature(cases, stand_in):
    print("[test] deck: TNOM equal to the temperature, no ddt(), generators from dc to ramp")
    loaded = trees.load(cases / "tree_small.json", stand_in)
    built = netlists.build(loaded, trees.elements(loaded, stand_in))
    text = netlists.deck(built)
    assert "ddt(" not in text
    models = [line for line in text.splitlines() if line.startswith(".model")]
    assert len(models) == len(built.diodes)
    assert all(f"tnom={float(loaded['temp'])!r}" in line for line in models)
    assert f"vgn gn 0 dc {1.8 - 0.5!r} pwl(0 1.8 1e-12 {1.8 - 0.5!r})" in text
    element = trees.elements(loaded, stand_in)[0]["n"]
    values = element.at(float(loaded["temp"]))
    assert f"is={values['IS']!r}" in text
    assert "\nb" not in text

    # two junctions per load and well, forward from VPWR into the n-well and out of the p-well
    junctions = {diode.name: (diode.anode, diode.cathode) for diode in built.diodes}
    assert len(junctions) == 4 * len(loaded["loads"])
    assert junctions["dn_x1_m"] == (netlists.SUPPLY, "n_x1")
    assert junctions["dp_x1_s"] == ("p_x1", netlists.GROUND)


def test_state_mean_is_refused(cases, stand_in):
    print("[test] build: a state mean is not the element of one load")
    loaded = trees.load(cases / "tree_small.json", stand_in)
    pairs = trees.elements(loaded, stand_in)
    pairs[0] = {"n": model.Average((pairs[0]["n"],)), "p": pairs[0]["p"]}
    with pytest.raises(netlists.NetlistError, match="state mean"):
        netlists.build(loaded, pairs)


def test_ngspice_data_that_is_missing_or_garbled_fails(tmp_path):
    print("[test] ngspice data: missing, garbled and short files fail")
    built = one_diode()
    with pytest.raises(spice.SimulationError, match="wrote no"):
        netlists.read_data(tmp_path / "none.dat", built)
    header = "time i(vgn) i(vgp) v(n_root) v(p_root)\n"
    path = tmp_path / "island.dat"
    path.write_text(header + "0 1 2 3 4\n1e-12 1 2 x 4\n")
    with pytest.raises(spice.SimulationError, match="unreadable"):
        netlists.read_data(path, built)
    path.write_text(header + "0 1 2 3 4\n1e-12 1 2 nan 4\n")
    with pytest.raises(spice.SimulationError, match="non-finite"):
        netlists.read_data(path, built)
    path.write_text("time i(vgn) v(n_root)\n0 1 2\n1 1 2\n")
    with pytest.raises(spice.SimulationError, match="columns"):
        netlists.read_data(path, built)
    path.write_text(header + "0 1 2 3 4\n1e-12 1 2 3 4\n")
    result = netlists.read_data(path, built)
    assert np.allclose(result.currents["n"], -1.0)
    operating = tmp_path / "op.dat"
    operating.write_text(" vpwr i(vgn) i(vgp) v(n_root) v(p_root)\n 1.8 2e-9 -3e-9 1.55 0.25\n")
    voltages, currents = netlists.read_operating(operating, built)
    assert voltages == {"n_root": 1.55, "p_root": 0.25}
    assert currents == {"n": -2e-9, "p": 3e-9}
    operating.write_text(" vpwr i(vgn) i(vgp) v(n_root)\n 1.8 2e-9 -3e-9 1.55\n")
    with pytest.raises(spice.SimulationError, match="one row"):
        netlists.read_operating(operating, built)

# Junction classes and the split of the well current
import csv
import re

import pytest

from gatebiasnet.wells import fit, measure, nodes, paths
from gatebiasnet.wells.measure import MeasurementError, Point

BUF_8 = "sky130_fd_sc_hd__buf_8"
VDD = 1.8
SAG_TEMP = -40.0
SAG_POINTS = [Point("dc", 0.0, 0.0), Point("dc", measure.FBB_MAX, measure.FBB_MAX)]
NOR3_4 = "sky130_fd_sc_hd__nor3_4"
STACK = ["a_27_297#", "a_449_297#"]
STACK_TEMP = 125.0
STACK_POINTS = [Point("dc", 0.5, 0.5)]
A_GROUP = "X10+X2+X3+X8"
B_GROUP = "X0+X15+X4+X6"


def plan_of(kit, cell):
    return measure.cell_paths(cell, kit, measure.states(kit.inputs(cell)))


def node_classes(plan, state, well, node):
    return {plan.classes[state][probe.vector] for probe in plan.probes
            if probe.well == well and probe.node == node}


@pytest.fixture(scope="module")
def sag_run(kit, tmp_path_factory):
    """buf_8 with X high at -40 C, at 0 V and at the top FBB, in one ngspice run."""
    folder = tmp_path_factory.mktemp("buf_8_sag")
    rows = measure.run_session("buf_8", SAG_TEMP, SAG_POINTS, folder, kit=kit, state_list=["1"])
    with (folder / "junctions.csv").open(newline="") as handle:
        raw = list(csv.DictReader(handle))
    return rows, raw, (folder / "wells.log").read_text()


@pytest.fixture(scope="module")
def stack_run(kit, tmp_path_factory):
    """nor3_4 in state 100 at 125 C and 0.5 V, its PMOS stack pulled weakly towards Y."""
    folder = tmp_path_factory.mktemp("nor3_4_stack")
    rows = measure.run_session("nor3_4", STACK_TEMP, STACK_POINTS, folder, kit=kit,
                               state_list=["100"])
    with (folder / "junctions.csv").open(newline="") as handle:
        raw = list(csv.DictReader(handle))
    return rows, raw, (folder / "wells.log").read_text()


# Classes from the netlist
def test_buf_8_output_is_forward_when_high(kit):
    print("[test] paths: buf_8's X is a forward junction node of the n-well in state 1")
    plan = plan_of(kit, "buf_8")
    on_x = [probe for probe in plan.probes if probe.well == "n" and probe.node == "X"]
    print(f"[test]   {len(on_x)} n-well junctions on X")
    assert len(on_x) == 8
    assert node_classes(plan, "1", "n", "X") == {paths.FORWARD}
    assert node_classes(plan, "0", "n", "X") == {paths.REVERSE}
    assert node_classes(plan, "1", "p", "X") == {paths.REVERSE}
    assert plan.internal_nodes["1"] == {"n": [], "p": []}


def test_buf_8_output_stays_forward_when_it_sags(kit, sag_run):
    print(f"[test] paths: X sags at {SAG_TEMP:g} C and {measure.FBB_MAX} V and its junctions "
          f"stay forward")
    rows, raw, _ = sag_run
    plan = plan_of(kit, "buf_8")
    expected = {probe.device + probe.quantity: plan.classes["1"][probe.vector]
                for probe in plan.probes}
    for point, row in zip(SAG_POINTS, rows):
        here = [item for item in raw if float(item["fbb_n"]) == point.fbb_n]
        x_volts = next(float(item["value"]) for item in here
                       if item["quantity"] == "v" and item["node"] == "X")
        junctions = [item for item in here if item["quantity"] != "v"]
        sag = VDD - x_volts
        print(f"[test]   FBB {point.fbb_n} V: X at {x_volts:.4f} V, {sag * 1e3:.1f} mV below VPWR")
        if point.fbb_n == measure.FBB_MAX:
            assert 0.030 < sag < 0.036
        else:
            assert abs(sag) < 1e-3

        # the class comes from the netlist, whatever the node voltage
        assert {item["class"] for item in junctions
                if item["well"] == "n" and item["node"] == "X"} == {paths.FORWARD}
        assert all(item["class"] == expected[item["device"] + item["quantity"]]
                   for item in junctions)

        # the row's sums are the raw values of their classes
        n_well = [item for item in junctions if item["well"] == "n"]
        direct = sum(float(item["value"]) for item in n_well)
        reverse = sum(float(item["value"]) for item in n_well if item["class"] == paths.REVERSE)
        assert row["internal_n"] == 0.0
        assert row["direct_n"] == pytest.approx(direct, rel=1e-12, abs=1e-30)
        assert row["reverse_n"] == pytest.approx(reverse, rel=1e-12, abs=1e-30)

    top = rows[1]
    print(f"[test]   n-well at the top: pin {-top['i_vpb']:.6g} A, direct {top['direct_n']:.6g} A")
    assert top["direct_n"] == pytest.approx(-top["i_vpb"], rel=1e-3)


def test_session_rows_feed_the_fit(sag_run):
    print("[test] paths: rows straight from an ngspice session give the fit its parts")
    rows, _, _ = sag_run
    data = fit.well_data(rows, "n", "1")
    print(f"[test]   direct {data.direct}, leak {data.leak}, internal {data.internal}")
    assert data.node is None and data.internal.tolist() == [0.0, 0.0]
    assert data.direct[1] == pytest.approx(rows[1]["direct_n"] - rows[1]["reverse_n"])


@pytest.mark.parametrize("state, inside", [
    ("100", STACK),
    ("111", STACK),
    ("010", ["a_449_297#"]),
    ("000", []),
])
def test_weak_or_floating_stack_is_internal(kit, state, inside):
    print(f"[test] paths: nor3_4 state {state} has the internal n-well nodes {inside}")
    plan = plan_of(kit, "nor3_4")
    devices = nodes.transistors(kit.subckt("nor3_4"), kit.scale())
    assert plan.internal_nodes[state] == {"n": inside, "p": []}
    assert plan.counts[state]["n"] == {node: 8 for node in inside}
    for node in STACK:
        expected = paths.INTERNAL if node in inside else paths.FORWARD
        assert node_classes(plan, state, "n", node) == {expected}

    # the junction split and the element's block agree on the nodes
    block = nodes.state_block(devices, kit.inputs("nor3_4"), state, "n")
    assert (block["nodes"] if block else []) == inside

    # only the internal nodes enter the sums, their voltages weighted by junction count
    values = {probe.vector: 1e-12 for probe in plan.probes + plan.channel_probes}
    values.update({vector: 0.1 * index for index, vector in
                   enumerate(plan.node_vectors.values(), 1)})
    sums = plan.sums(state, values, "synthetic")
    print(f"[test]   {sums}")
    assert sums["internal_n"] == pytest.approx(8e-12 * len(inside))
    if inside:
        mean = sum(values[plan.node_vectors[node]] for node in inside) / len(inside)
        assert sums["node_n"] == pytest.approx(mean)
    else:
        assert sums["node_n"] is None


def test_channel_probes_cover_the_stack(kit):
    print("[test] paths: nor3_4 probes the channel of its twelve PMOS on the stack, buf_8 none")
    plan = plan_of(kit, "nor3_4")
    devices = {probe.device for probe in plan.channel_probes}
    assert len(devices) == 12 and len(plan.channel_probes) == 72
    assert {probe.well for probe in plan.channel_probes} == {"n"}
    assert [group.name for group in plan.channels["100"]["n"]] == [A_GROUP, "X13+X18+X19+X20",
                                                                   B_GROUP]
    assert plan.channels["000"] == {"n": [], "p": []}
    assert plan_of(kit, "buf_8").channel_probes == []


@pytest.mark.parametrize("cell", ["inv_1", "buf_8"])
def test_cell_without_stack_has_no_internal_node(kit, cell):
    print(f"[test] paths: {cell} has no internal node in any state")
    plan = plan_of(kit, cell)
    for state, wells in plan.internal_nodes.items():
        print(f"[test]   state {state}: {wells}")
        assert wells == {"n": [], "p": []}
        assert plan.counts[state] == {"n": {}, "p": {}}
        assert paths.INTERNAL not in plan.classes[state].values()
    assert sorted(plan.internal_nodes) == measure.states(kit.inputs(cell))


def test_measured_stack_node(cases):
    print("[test] paths: nor3_4 state 011 carries its stack node on every fit point, 000 none")
    rows = measure.read_rows(cases / "nor3_4_dc.csv", sweep=False)
    rows = [row for row in rows if row["purpose"] == "fit"]
    stacked = [row for row in rows if row["state"] == "011"]
    driven = [row for row in rows if row["state"] == "000"]
    assert stacked and driven

    # the node stays between VPWR and the well and falls from VPWR as FBB rises
    distances = {(row["temp"], row["fbb_n"]): paths.stack_distance(row, "n", VDD)
                 for row in stacked}
    print(f"[test]   011 node from {min(distances.values()) * 1e3:.1f} to "
          f"{max(distances.values()) * 1e3:.1f} mV below VPWR")
    assert all(-1e-3 < distance < measure.FBB_MAX + 1e-3 for distance in distances.values())
    for temp in measure.FIT_TEMPS:
        assert distances[(temp, measure.FBB_MAX)] > distances[(temp, 0.0)]
    assert all(row["node_n"] is None and row["internal_n"] == 0.0 for row in driven)
    assert all(row["node_p"] is None for row in rows)


# Deck output
def test_missing_junction_value_names_the_transistor(kit):
    print("[test] paths: a junction value missing from the values fails naming X13")
    plan = plan_of(kit, "buf_8")
    values = {probe.vector: 0.0 for probe in plan.probes}
    values.update({vector: 0.9 for vector in plan.node_vectors.values()})
    plan.sums("1", values, "complete")
    del values["ibd_x13"]
    with pytest.raises(paths.PathError, match="missing: ibd of X13 is missing"):
        plan.sums("1", values, "missing")


def test_deck_output_without_one_ibd(kit, sag_run):
    print("[test] paths: ngspice output with one ibd line cut fails naming the transistor")
    _, _, output = sag_run
    plan = plan_of(kit, "buf_8")
    rows = measure.collect(BUF_8, SAG_TEMP, SAG_POINTS, ["1"], output, plan)
    assert [row["fbb_n"] for row in rows] == [0.0, measure.FBB_MAX]

    # cut the line from the second point only
    head, tail = output.split("@dc 1 0.55 0.55", 1)
    cut = head + "@dc 1 0.55 0.55" + re.sub(r"\n\s*ibd_x2 = \S+", "", tail, count=1)
    assert cut.count("ibd_x2 =") == 1
    with pytest.raises(MeasurementError) as caught:
        measure.collect(BUF_8, SAG_TEMP, SAG_POINTS, ["1"], cut, plan)
    message = str(caught.value)
    print(f"[test]   {message}")
    assert "state 1" in message and "FBB n=0.55" in message
    assert "ibd of X2 is missing" in message


def test_stack_group_values(stack_run):
    print(f"[test] paths: nor3_4 state 100 group values at {STACK_TEMP:g} C and 0.5 V")
    rows, raw, _ = stack_run
    point = rows[0]
    groups = {row["group"]: row for row in rows if row["kind"] == "group"}
    for row in groups.values():
        print(f"[test]   {row['group']}: i {row['i']:.4g} A, gidl {row['gidl_a']:.3g} "
              f"{row['gidl_b']:.3g} A, gm {row['gm']:.3g} S")
    assert [row["kind"] for row in rows] == ["dc", "group", "group", "group"]

    # the stack's 16 reverse junctions (about -0.17 pA) are internal, not direct
    assert point["internal_n"] == pytest.approx(-1.74e-13, rel=0.05)
    assert point["reverse_n"] > -1e-13

    # In the mirrored frame the stack current flows from the stack to VPWR, so it is negative
    # from end a (VPWR) to end b, and the A group's GIDL leaves the stack end for the well.
    a_group = groups[A_GROUP]
    assert (a_group["node_a"], a_group["node_b"], a_group["v_a"]) == ("VPWR", STACK[0], VDD)
    assert a_group["i"] == pytest.approx(-3.1e-9, rel=0.05)
    assert a_group["gidl_a"] == 0.0
    assert a_group["gidl_b"] == pytest.approx(4.9e-14, rel=0.05)
    assert groups[B_GROUP]["i"] == pytest.approx(-3.1e-9, rel=0.05)
    assert all(row[name] > 0 for row in groups.values() for name in ("gm", "gds", "gmbs"))

    # the channels, GIDL and junctions close each stack node within the substrate current
    for node in STACK:
        total = 0.0
        for row in groups.values():
            if row["node_a"] == node:
                total += row["i"] + row["gidl_a"]
            if row["node_b"] == node:
                total += -row["i"] + row["gidl_b"]
        total -= sum(float(item["value"]) for item in raw
                     if item["node"] == node and item["quantity"] in paths.QUANTITIES)
        print(f"[test]   {node}: {total:.3g} A left over")
        assert abs(total) < 1e-14


def test_deck_output_without_one_gm(kit, stack_run):
    print("[test] paths: ngspice output without the gm of X6 fails naming the device")
    _, _, output = stack_run
    plan = measure.cell_paths("nor3_4", kit, ["100"])
    assert len(measure.collect(NOR3_4, STACK_TEMP, STACK_POINTS, ["100"], output, plan)) == 4
    cut = re.sub(r"\n\s*gm_x6 = \S+", "", output, count=1)
    assert cut.count("gm_x6 =") == 0
    with pytest.raises(MeasurementError) as caught:
        measure.collect(NOR3_4, STACK_TEMP, STACK_POINTS, ["100"], cut, plan)
    message = str(caught.value)
    print(f"[test]   {message}")
    assert "state 100" in message and "gm of X6 is missing" in message


# Sums against the pin current
def split_rows(path):
    return [row for row in measure.read_rows(path, sweep=False) if row["direct_n"] is not None]


def test_sums_and_remainder_make_the_pin_current(cases):
    rows = split_rows(cases / "nor3_4_dc.csv")
    print(f"[test] paths: junction sums and remainder on {len(rows)} measured nor3_4 rows")
    assert len(rows) == 138
    for row in rows:
        for well in fit.WELLS:
            pin = fit.forward(row, well)
            whole = row[f"direct_{well}"] + row[f"internal_{well}"] + paths.remainder(row, well)
            assert whole == pytest.approx(pin, rel=1e-12, abs=1e-27)
            direct, leak, internal, _ = fit.parts(row, well)
            assert direct + leak + internal == pytest.approx(pin, rel=1e-12, abs=1e-27)


def test_junction_sums_carry_the_pin_current(cases):
    print("[test] paths: the junction sums of nor3_4 and buf_8 carry the pin current at 0.3 V "
          "and above")
    rows = split_rows(cases / "nor3_4_dc.csv") + split_rows(cases / "buf_8_state0.csv")
    figures = []
    for row in rows:
        for well in fit.WELLS:
            pin = fit.forward(row, well)
            if row["fbb_n"] < 0.3 - 1e-9 or abs(pin) <= 1e-9:
                continue
            remainder = paths.remainder(row, well)
            figures.append((abs(remainder / pin), abs(remainder), pin,
                            f"{well}-well, state {row['state']}, {row['temp']:g} C, "
                            f"{row['fbb_n']:g} V"))
    assert len(figures) == 175
    worst = max(figures)
    over = [figure for figure in figures if figure[0] > 1e-3]
    large = [figure for figure in figures if abs(figure[2]) > 1e-8]
    print(f"[test]   {len(figures)} points above 1 nA, worst {worst[0]:.3%} "
          f"({worst[1] * 1e12:.2f} pA of {worst[2] * 1e9:.3f} nA) at {worst[3]}")
    print(f"[test]   {len(over)} points beyond 0.1%, largest remainder "
          f"{max(figure[1] for figure in figures) * 1e12:.2f} pA, worst above 10 nA "
          f"{max(large)[0]:.3%}")

    # The remainder (gate and GIDL current) stays near 10 pA, so it exceeds 0.1% of a pin
    # current of a few nA. Above 10 nA the junctions carry the pin current within 0.1%.
    assert max(figure[1] for figure in figures) < 2e-11
    assert max(large)[0] < 1e-3

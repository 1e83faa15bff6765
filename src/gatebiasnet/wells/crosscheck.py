# Well-load cross-checks
import csv
import math
from dataclasses import dataclass
from pathlib import Path

from gatebiasnet import spice
from gatebiasnet.kit import get_kit
from gatebiasnet.wells import cells, fit, measure, nodes, paths
from gatebiasnet.wells.model import CELSIUS_TO_KELVIN, K_OVER_Q, ModelError, SlowBranch

# The kit's bins are BSIM4 version 4.5, whose code gives a junction of zero area and perimeter
# this saturation current (4.7 and later give zero). The cells carry no ad, as, pd or ps.
DEFAULT_SATURATION = 1e-14

HAND_LIMIT = 0.05
AC_LIMIT = 0.02


@dataclass(frozen=True)
class FixedPoint:
    cell: str
    state: str
    fbb: float
    temp: float


HAND_POINT = FixedPoint("buf_8", "1", 0.55, 25.0)
AC_POINT = FixedPoint("buf_8", "0", 0.55, -40.0)
AC_WELL = "n"

# nor3_4 with A and C high floats both PMOS stack nodes, which sit well above the n-well at 125 C
INTERNAL_POINT = FixedPoint("nor3_4", "101", 0.55, 125.0)
INTERNAL_WELL = "n"


class CrossCheckError(RuntimeError):
    pass


def finite(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossCheckError(f"{what} is not a finite number: {value!r}")
    return float(value)


def junction_tally(kit, point=HAND_POINT):
    """Forward and reverse junction counts of each well, with the NJS they share."""
    devices = nodes.transistors(kit.subckt(point.cell), kit.scale())
    extra = [device.name for device in devices if device.extra]
    if extra:
        raise CrossCheckError(f"{point.cell}: {', '.join(extra)} carry parameters besides w and "
                              f"l, so the default junction current does not apply")
    level = nodes.levels(devices, kit.inputs(point.cell), point.state)

    tally = {}
    for well in measure.WELLS:
        junctions = nodes.well_junctions(devices, level, well)
        where = f"{point.cell} {well}-well, state {point.state}"
        floating = sorted({junction.node for junction in junctions if junction.bias == "floating"})
        if floating:
            raise CrossCheckError(f"{where}: junctions on floating nodes {', '.join(floating)} "
                                  f"are outside the hand calculation")
        if not junctions:
            raise CrossCheckError(f"{where}: no junctions on the well")

        # one NJS for the whole well
        laws = {}
        for device in {junction.transistor for junction in junctions}:
            law = kit.junction(device.model, device.w, device.l)
            laws.setdefault(law.njs, set()).add(law.model)
        if len(laws) != 1:
            found = "; ".join(f"{njs} ({', '.join(sorted(models))})"
                              for njs, models in sorted(laws.items()))
            raise CrossCheckError(f"{where}: the transistors give more than one NJS: {found}")
        njs, models = next(iter(laws.items()))

        biases = [junction.bias for junction in junctions]
        tally[well] = {"forward": biases.count("forward"), "reverse": biases.count("reverse"),
                       "njs": njs, "model": ", ".join(sorted(models))}
    return tally


def predicted_current(count, njs, fbb, temp):
    thermal = K_OVER_Q * (temp + CELSIUS_TO_KELVIN)
    return count * DEFAULT_SATURATION * math.expm1(fbb / (njs * thermal))


def hand_entry(well, tally, measured, point=HAND_POINT, limit=HAND_LIMIT):
    """One well's hand prediction against its measured forward current, judged on its limit."""
    where = f"{point.cell} {well}-well, state {point.state}, {point.fbb} V, {point.temp:g} C"
    measured = finite(measured, f"{where}: measured forward current")
    njs = finite(tally["njs"], f"{where}: NJS")
    predicted = predicted_current(tally["forward"], njs, point.fbb, point.temp)
    if not predicted > 0:
        raise CrossCheckError(f"{where}: no forward junctions to predict a current from")
    difference = measured / predicted - 1
    entry = {"cell": point.cell, "well": well, "state": point.state, "fbb": point.fbb,
             "temp": point.temp, "forward": tally["forward"], "reverse": tally["reverse"],
             "njs": njs, "model": tally["model"], "predicted": predicted, "measured": measured,
             "difference": difference, "limit": limit}
    if abs(difference) > limit:
        raise CrossCheckError(f"{where}: measured {measured:.4g} A is {difference:+.2%} from the "
                              f"hand prediction {predicted:.4g} A, outside {limit:.0%}")
    return entry


def dc_row(point, folder, kit):
    """One DC fit point of one state, with its junction sums, in its own ngspice session."""
    rows = measure.run_session(point.cell, point.temp, [measure.Point("dc", point.fbb, point.fbb)],
                               folder, kit=kit, state_list=[point.state])
    if len(rows) != 1:
        raise CrossCheckError(f"{point.cell}: {len(rows)} rows from one DC point")
    return rows[0]


def hand_forward(folder, kit=None):
    """Forward current of both wells of buf_8 against a count of forward-biased junctions.

    Returns one entry per well, n-well first.
    """
    kit = kit or get_kit()
    point = HAND_POINT
    tally = junction_tally(kit, point)
    row = dc_row(point, folder, kit)
    results = []
    for well in measure.WELLS:
        pin = "i_vpb" if well == "n" else "i_vnb"
        finite(row.get(pin), f"{point.cell} {well}-well: {pin}")
        results.append(hand_entry(well, tally[well], fit.forward(row, well), point))
    return results


def internal_tally(kit, point=INTERNAL_POINT, well=INTERNAL_WELL):
    """Junctions of one well on each floating node of a state, with the NJS they share."""
    text = kit.subckt(point.cell)
    plan = paths.cell_paths(kit.full_name(point.cell), text, kit.inputs(point.cell),
                            kit.ports(point.cell), [point.state], kit.scale())
    where = f"{point.cell} {well}-well, state {point.state}"
    counts = plan.counts[point.state][well]
    if not counts:
        raise CrossCheckError(f"{where}: no floating node to check")
    devices = {device.name: device for device in nodes.transistors(text, kit.scale())}
    laws = {}
    for probe in plan.probes:
        if probe.well == well and plan.classes[point.state][probe.vector] == paths.INTERNAL:
            device = devices[probe.device]
            law = kit.junction(device.model, device.w, device.l)
            laws.setdefault(law.njs, set()).add(law.model)
    if len(laws) != 1:
        raise CrossCheckError(f"{where}: the floating junctions give more than one NJS")
    njs, models = next(iter(laws.items()))
    return {"counts": dict(counts), "njs": njs, "model": ", ".join(sorted(models))}


def internal_entry(tally, voltages, measured, point=INTERNAL_POINT, well=INTERNAL_WELL,
                   vdd=paths.VDD, limit=HAND_LIMIT):
    """The internal sum against each floating node's junctions at its own forward voltage."""
    where = f"{point.cell} {well}-well, state {point.state}, {point.fbb} V, {point.temp:g} C"
    measured = finite(measured, f"{where}: measured internal sum")
    njs = finite(tally["njs"], f"{where}: NJS")
    well_volts = vdd - point.fbb if well == "n" else point.fbb
    predicted = 0.0
    forward = {}
    for node, count in sorted(tally["counts"].items()):
        if node not in voltages:
            raise CrossCheckError(f"{where}: no voltage for node {node}")
        volts = finite(voltages[node], f"{where}: voltage of {node}")
        forward[node] = volts - well_volts if well == "n" else well_volts - volts
        predicted += count * DEFAULT_SATURATION * math.expm1(
            forward[node] / (njs * K_OVER_Q * (point.temp + CELSIUS_TO_KELVIN)))
    if not predicted > 0:
        raise CrossCheckError(f"{where}: the floating nodes are not forward of the well")
    difference = measured / predicted - 1
    entry = {"cell": point.cell, "well": well, "state": point.state, "fbb": point.fbb,
             "temp": point.temp, "junctions": sum(tally["counts"].values()),
             "forward": forward, "njs": njs, "model": tally["model"], "predicted": predicted,
             "measured": measured, "difference": difference, "limit": limit}
    if abs(difference) > limit:
        raise CrossCheckError(f"{where}: internal sum {measured:.4g} A is {difference:+.2%} from "
                              f"the hand prediction {predicted:.4g} A, outside {limit:.0%}")
    return entry


def hand_internal(folder, kit=None):
    """The internal junction sum of nor3_4 in state 101 against a count of its junctions."""
    kit = kit or get_kit()
    point = INTERNAL_POINT
    tally = internal_tally(kit, point)
    folder = Path(folder)
    row = dc_row(point, folder, kit)

    # read each floating node's own voltage from the raw junction file
    raw = folder / "junctions.csv"
    if not raw.is_file():
        raise CrossCheckError(f"{point.cell}: {raw} is missing")
    with raw.open(newline="") as handle:
        voltages = {line["node"]: float(line["value"]) for line in csv.DictReader(handle)
                    if line["quantity"] == "v"}
    return internal_entry(tally, voltages, row[f"internal_{INTERNAL_WELL}"], point)


def relative(first, second, first_name, second_name, where):
    """Two positive capacitances and the first's relative difference from the second."""
    names = {"charge": "charge-difference", "AC": "AC"}
    first = finite(first, f"{where}: {names.get(first_name, first_name)} capacitance")
    second = finite(second, f"{where}: {names.get(second_name, second_name)} capacitance")
    if not (first > 0 and second > 0):
        raise CrossCheckError(f"{where}: capacitances must be positive ({first_name} "
                              f"{first:.4g} F, {second_name} {second:.4g} F)")
    return first, second, first / second - 1


def ac_entry(charge, ac, point=AC_POINT, well=AC_WELL, limit=AC_LIMIT):
    """Charge-difference capacitance against the AC one, judged on its limit."""
    where = f"{point.cell} {well}-well, state {point.state}, {point.fbb} V, {point.temp:g} C"
    charge, ac, difference = relative(charge, ac, "charge", "AC", where)
    entry = {"cell": point.cell, "well": well, "state": point.state, "fbb": point.fbb,
             "temp": point.temp, "charge": charge, "ac": ac, "difference": difference,
             "limit": limit}
    if abs(difference) > limit:
        raise CrossCheckError(f"{where}: charge difference {charge * 1e15:.4f} fF is "
                              f"{difference:+.2%} from AC {ac * 1e15:.4f} fF, outside {limit:.0%}")
    return entry


def ac_capacitance(folder, kit=None):
    """Charge-difference and AC capacitance of the buf_8 n-well in one session."""
    kit = kit or get_kit()
    point = AC_POINT
    points = [measure.Point("cap", point.fbb, point.fbb, AC_WELL),
              measure.Point("ac", point.fbb, point.fbb, AC_WELL)]
    rows = measure.run_session(point.cell, point.temp, points, folder, kit=kit,
                               state_list=[point.state])
    kinds = [row["kind"] for row in rows]
    if kinds != ["cap", "ac"]:
        raise CrossCheckError(f"{point.cell}: rows {kinds} are not one cap and one ac point")
    return ac_entry(rows[0]["c"], rows[1]["c"], point)


# Slow branch
SLOW_CIRCUIT_LIMIT = 0.02
SLOW_ELEMENT_LIMIT = 0.02

# nor3_4 with B high leaves a weakly driven node on the n-well, whose charge lags the usual
# 2 ns ramps (9.71 fF against 11.05 fF at 1 MHz). Both points therefore run slow, at 2 us
# ramps and 1 kHz, where the branch keeps up.
SLOW_POINT = FixedPoint("nor3_4", "010", 0.55, 125.0)
SLOW_WELL = "n"
SLOW_RAMP = 2e-6
SLOW_STEP = 2e-8
SLOW_FREQUENCY = 1e3


def slow_steps(point, well, inputs):
    """Deck steps of the slow point: the state, a charge difference and one AC frequency."""
    low, high = measure.cap_window(point.fbb)
    held = "p" if well == "n" else "n"
    source = measure.SOURCES[well]
    charge = spice.render_template(
        "cap_point.ctl", state=point.state, well=well, fbb_n=point.fbb, fbb_p=point.fbb,
        source=source, held=measure.SOURCES[held], fbb_held=point.fbb, low=low, high=high,
        t_start=measure.RAMP_START, t_top=measure.RAMP_START + SLOW_RAMP,
        t_end=measure.RAMP_START + 2 * SLOW_RAMP, step=SLOW_STEP)
    ac = spice.render_template("ac_point.ctl", state=point.state, well=well, fbb_n=point.fbb,
                               fbb_p=point.fbb, source=source, frequency=SLOW_FREQUENCY)
    return "\n".join([measure.state_step(inputs, point.state), charge, ac])


def slow_circuit_entry(charge, ac, point=SLOW_POINT, well=SLOW_WELL, limit=SLOW_CIRCUIT_LIMIT):
    """Slow charge difference against the low-frequency AC capacitance, judged on its limit."""
    entry = ac_entry(charge, ac, point, well, limit)
    entry.update(ramp=SLOW_RAMP, frequency=SLOW_FREQUENCY)
    return entry


def slow_circuit(folder, kit=None):
    """Charge difference over 2 us ramps and AC capacitance at 1 kHz of the nor3_4 n-well,
    state 010, in one session."""
    kit = kit or get_kit()
    point = SLOW_POINT
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # write the cell and its bias sources
    netlist = folder / "cell.spice"
    netlist.write_text(kit.subckt(point.cell))
    fragment = folder / "bias.inc"
    fragment.write_text(measure.fragment(point.cell, kit))

    # run both points in one session
    steps = slow_steps(point, SLOW_WELL, kit.inputs(point.cell))
    deck = spice.render_template("wells.sp", cell=kit.full_name(point.cell), temp=point.temp,
                                 models=kit.models_line(), netlist=netlist.resolve(),
                                 fragment=fragment.name, steps=steps)
    try:
        output = spice.run_ngspice(deck, folder, name="slow")
    except spice.SimulationError as error:
        raise CrossCheckError(f"{point.cell} at {point.temp:g} C: {error}") from None

    # read both rows back
    points = [measure.Point("cap", point.fbb, point.fbb, SLOW_WELL),
              measure.Point("ac", point.fbb, point.fbb, SLOW_WELL)]
    try:
        rows = measure.collect(point.cell, point.temp, points, [point.state], output)
    except measure.MeasurementError as error:
        raise CrossCheckError(str(error)) from None
    return slow_circuit_entry(rows[0]["c"], rows[1]["c"], point)


def committed_branch(path, state=SLOW_POINT.state, well=SLOW_WELL):
    """The slow branch of one state's element in a model file, or None if it has none."""
    data = cells.load(path)
    try:
        element = data["wells"][well]["elements"][state]
    except (KeyError, TypeError):
        raise CrossCheckError(f"{path}: no {well}-well element for state {state}") from None
    slow = element.get("parameters", {}).get("slow", [])
    if not slow:
        return None
    try:
        return SlowBranch.from_dict(slow[0])
    except ModelError as error:
        raise CrossCheckError(f"{path}: {well}-well state {state}: {error}") from None


def slow_values(branch, temp, fbb, well, vdd=paths.VDD):
    """Deck values of one branch: its SPICE parameters, bias and step frequency."""
    where = f"slow branch, {well}-well, {fbb} V, {temp:g} C"
    p = {name: finite(float(value), f"{where}: {name}") for name, value in branch.at(temp).items()}
    conductance = finite(float(branch.conductance(fbb, temp)), f"{where}: conductance")
    capacitance = finite(float(branch.charge_capacitance(fbb, temp)), f"{where}: capacitance")
    if not (conductance > 0 and capacitance > 0):
        raise CrossCheckError(f"{where}: no step to run at (conductance {conductance:.4g} S, "
                              f"capacitance {capacitance:.4g} F)")

    # place the well and orient the charge so that both forward-bias it by fbb
    if well == "n":
        well_volts, bias, anode, cathode = vdd - fbb, "v(vpwr) - v(well)", "vpwr", "s"
    else:
        well_volts, bias, anode, cathode = fbb, "v(well)", "s", "0"
    return {"well": well, "fbb": fbb, "temp": temp, "vdd": vdd, "well_volts": well_volts,
            "bias": bias, "anode": anode, "cathode": cathode, "g1": repr(p["G1"]),
            "g2": repr(p["G2"]), "slope": repr(p["SLOPE"]), "cjo": repr(p["CJO"]),
            "vj": repr(p["VJ"]), "m": repr(p["M"]), "fc": repr(p["FC"]),
            "frequency": repr(conductance / (2 * math.pi * capacitance))}


def slow_element_entry(ngspice, model, well=SLOW_WELL, fbb=SLOW_POINT.fbb,
                       temp=SLOW_POINT.temp, frequency=None, limit=SLOW_ELEMENT_LIMIT):
    """The model's branch capacitance against the one ngspice gives, judged on its limit."""
    where = f"slow branch, {well}-well, {fbb} V, {temp:g} C"
    model, ngspice, difference = relative(model, ngspice, "model", "ngspice", where)
    entry = {"well": well, "fbb": fbb, "temp": temp, "frequency": frequency, "ngspice": ngspice,
             "model": model, "difference": difference, "limit": limit}
    if abs(difference) > limit:
        raise CrossCheckError(f"{where}: model {model * 1e15:.4f} fF is {difference:+.2%} from "
                              f"ngspice {ngspice * 1e15:.4f} fF, outside {limit:.0%}")
    return entry


def slow_element(branch, temp, fbb, folder, well=SLOW_WELL):
    """AC capacitance of one branch alone in ngspice at its step frequency, against the model."""
    values = slow_values(branch, temp, fbb, well)
    frequency = float(values["frequency"])
    deck = spice.render_template("slow_branch_ac.sp", **values)
    where = f"slow branch, {well}-well, {fbb} V, {temp:g} C"
    try:
        output = spice.run_ngspice(deck, folder, name="slow_branch")
    except spice.SimulationError as error:
        raise CrossCheckError(f"{where}: {error}") from None

    records = [record for record in spice.parse_records(output) if record["kind"] == "slow"]
    if len(records) != 1 or "c_ac" not in records[0]["values"]:
        raise CrossCheckError(f"{where}: ngspice printed no single c_ac")
    ngspice = records[0]["values"]["c_ac"]
    model = float(branch.admittance(fbb, temp, frequency).imag) / (2 * math.pi * frequency)
    return slow_element_entry(ngspice, model, well, fbb, temp, frequency)

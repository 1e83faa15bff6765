# Well-load cross-checks
import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from gatebiasnet import spice
from gatebiasnet.kit import get_kit
from gatebiasnet.wells import cells, fit, measure, model, nodes, paths
from gatebiasnet.wells.model import CELSIUS_TO_KELVIN, K_OVER_Q, ROOT_FLOOR, TNOM, ModelError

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

    # leave out the channel group rows that follow a split point
    rows = [row for row in rows if row["kind"] != "group"]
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


# Slow ramps on the circuit
SLOW_CIRCUIT_LIMIT = 0.02

# nor3_4 with B high leaves a weakly driven stack node on the n-well, whose charge lags the
# usual 2 ns ramps (9.71 fF against 11.05 fF at 1 MHz). Both points therefore run slow, at
# 2 us ramps and 1 kHz, where the node keeps up.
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


# Node block against ngspice
ELEMENT_LIMIT = 0.02
ELEMENT_DECK = "node_block_ac.sp"

# The deck's gmin of 1e-15 S across each diode, which the block does not have, moves a node
# by its reverse voltage times gmin over the node's conductance, up to a few tens of uV on
# these blocks. The levels are held to 1 mV.
ELEMENT_DC_LIMIT = 1e-3

# nor3_4 with every input high leaves both PMOS stack nodes floating between channels that
# are all off, so only subthreshold currents, junctions and GIDL set their level
ELEMENT_POINT = FixedPoint("nor3_4", "111", 0.005, 85.0)
ELEMENT_WELL = "n"

# abstol 1e-20 gave the same levels and capacitances as 1e-15 on these blocks, so the deck
# keeps the benches' value
ELEMENT_ABSTOL = 1e-15

# a pole whose imaginary part exceeds this share of its real part is no single RC mode
POLE_IMAGINARY = 1e-9


def element_block(path, state=ELEMENT_POINT.state, well=ELEMENT_WELL):
    """The node block of one state's element in a model file."""
    where = f"{path}: {well}-well, state {state}"
    try:
        data = cells.load(path)
    except cells.ModelFileError as error:
        raise CrossCheckError(str(error)) from None
    elements = data["wells"].get(well, {}).get("elements", {})
    entry = elements.get(state)
    if entry is None:
        raise CrossCheckError(f"{where}: no element")
    if "parameters" not in entry:
        reason = entry.get("unsettled", "no parameters")
        raise CrossCheckError(f"{where}: the element has no parameters ({reason})")
    try:
        element = model.element_of(elements, state)
    except ModelError as error:
        raise CrossCheckError(f"{where}: {error}") from None
    if element.nodes is None:
        raise CrossCheckError(f"{where}: the element has no internal nodes")
    return element.nodes


def pole_frequencies(block, linear, point=0):
    """Poles of a block's linearisation, in Hz and rising, refused unless real and positive."""
    matrix, _ = block.matrices(linear)
    rates = np.linalg.eigvals(np.linalg.solve(matrix[point], -linear.into_u[point]))
    if np.any(np.abs(rates.imag) > POLE_IMAGINARY * np.abs(rates.real)) or np.any(rates.real <= 0):
        raise CrossCheckError(f"the node block's poles are not real and positive: {rates}")
    return np.sort(rates.real) / (2 * math.pi)


def number(value):
    return repr(float(value))


def block_netlist(block, fbb, temp, u):
    """Netlist lines of a node block in mirrored coordinates, and the deck name of each node.

    The rail is ground, each fixed channel end a source of its own, and the well node
    "well". The junction capacitors hold the law's value at the node levels u.
    """
    kelvin = temp + CELSIUS_TO_KELVIN
    nominal = TNOM + CELSIUS_TO_KELVIN
    thermal = K_OVER_Q * kelvin
    names = {name: f"n{k + 1}" for k, name in enumerate(block.names)}
    lines = []

    # rails at the channels' fixed ends
    rails = {0.0: "0"}
    for entry in block.channels:
        for end in entry.ends:
            if not isinstance(end, str) and end not in rails:
                rails[end] = f"rail{len(rails)}"
                lines.append(f"v{rails[end]} {rails[end]} 0 dc {number(end)}")

    def node(end):
        return names[end] if isinstance(end, str) else rails[end]

    # junctions: conduction in a diode per group, charge in a linear capacitor
    devices = sorted({device for _, device, _, _ in block.junctions})
    for index, device in enumerate(devices, 1):
        law = block.laws[device]
        lines.append(f".model law{index} d (is={number(law.saturation(temp))} n={number(law.N)} "
                     f"tnom={temp:g})")
    for index, (name, device, count, width) in enumerate(block.junctions, 1):
        law = block.laws[device]
        k = block.names.index(name)
        capacitance = law.capacitance(fbb - u[k], temp, width)
        lines.append(f"dj{index} well {names[name]} law{devices.index(device) + 1} m={count}")
        lines.append(f"cj{index} {names[name]} well {number(capacitance)}")

    # channels at the temperature, with their current into end a
    for index, entry in enumerate(block.channels, 1):
        c = entry.channel
        specific = c.ISP * math.exp(-c.EAI / K_OVER_Q * (1 / kelvin - 1 / nominal))
        threshold = c.VTO - c.TCV * (temp - TNOM)
        a, b = (node(end) for end in entry.ends)
        args = ", ".join(number(x) for x in (specific, thermal, entry.gate, threshold, c.GAMMA,
                                             c.PHI, c.SIGMA, c.NSUB))
        lines.append(f"bch{index} {b} {a} i = channel({args}, v({a}), v({b}), v(well))")

        # GIDL of each end on a node, from the node into the well
        law = block.laws[entry.device]
        amplitude = sum(width * float(law.amplitude(width)) for width in entry.device_widths)
        for side, end in zip("ab", entry.ends):
            if isinstance(end, str) and amplitude > 0:
                n = names[end]
                lines.append(f"bgidl{index}{side} {n} well i = {number(amplitude)} * gidl("
                             f"v({n}) - {number(entry.gate)} - {number(law.EGIDL)}, "
                             f"v({n}) - v(well), {number(law.BG)}, {number(law.CG)})")

    # linear capacitances
    for k, name in enumerate(block.names):
        if block.ground[k] > 0:
            lines.append(f"cg{k + 1} {names[name]} 0 {number(block.ground[k])}")
        if block.well[k] > 0:
            lines.append(f"cw{k + 1} {names[name]} well {number(block.well[k])}")
    for index, (first, second, value) in enumerate(block.between, 1):
        if value > 0:
            lines.append(f"cb{index} {names[first]} {names[second]} {number(value)}")
    return lines, names


def block_deck(block, point, linear, frequencies, well=ELEMENT_WELL, abstol=ELEMENT_ABSTOL):
    """The ngspice deck of a node block: its DC levels, then C at each frequency."""
    lines, names = block_netlist(block, point.fbb, point.temp, linear.u[0])
    prints = [f"let u{k + 1} = v({names[name]})" for k, name in enumerate(block.names)]
    prints += ['echo "@dc"', "print " + " ".join(f"u{k + 1}" for k in range(len(block.names)))]
    for k, frequency in enumerate(frequencies):
        prints += [f"ac lin 1 {number(frequency)} {number(frequency)}",
                   f"let c = -imag(i(vwell)) / (2 * pi * {number(frequency)})",
                   f'echo "@ac {k}"', "print c"]
    return spice.render_template(ELEMENT_DECK, well=well, cell=point.cell, state=point.state,
                                 temp=point.temp, fbb=point.fbb, abstol=abstol,
                                 laws=spice.render_template("node_laws.inc", floor=ROOT_FLOOR),
                                 netlist="\n".join(lines),
                                 steps="\n".join(prints))


def read_block_output(output, count, frequencies, where):
    """DC levels and C at each frequency from a node block's ngspice output."""
    try:
        records = spice.parse_records(output)
    except spice.SimulationError as error:
        raise CrossCheckError(f"{where}: {error}") from None
    dc = [record for record in records if record["kind"] == "dc"]
    if len(dc) != 1:
        raise CrossCheckError(f"{where}: ngspice printed {len(dc)} DC records, not one")
    levels = []
    for k in range(count):
        if f"u{k + 1}" not in dc[0]["values"]:
            raise CrossCheckError(f"{where}: ngspice printed no DC level u{k + 1}")
        levels.append(finite(dc[0]["values"][f"u{k + 1}"], f"{where}: DC level u{k + 1}"))
    values = []
    for k, frequency in enumerate(frequencies):
        found = [record for record in records
                 if record["kind"] == "ac" and record["keys"] == [str(k)]]
        if len(found) != 1 or "c" not in found[0]["values"]:
            raise CrossCheckError(f"{where}: ngspice printed no single C at {frequency:.6g} Hz")
        values.append(found[0]["values"]["c"])
    return levels, values


def element_entry(frequencies, model_values, ngspice_values, model_levels, ngspice_levels,
                  point=ELEMENT_POINT, well=ELEMENT_WELL, names=(), limit=ELEMENT_LIMIT,
                  dc_limit=ELEMENT_DC_LIMIT):
    """The block's C at each pole frequency and its DC levels against ngspice, judged on
    their limits."""
    where = (f"{point.cell} {well}-well node block, state {point.state}, {point.fbb} V, "
             f"{point.temp:g} C")
    if not (len(frequencies) == len(model_values) == len(ngspice_values) > 0):
        raise CrossCheckError(f"{where}: {len(frequencies)} frequencies, {len(model_values)} "
                              f"model and {len(ngspice_values)} ngspice values")
    if not len(model_levels) == len(ngspice_levels) > 0:
        raise CrossCheckError(f"{where}: {len(model_levels)} model and {len(ngspice_levels)} "
                              f"ngspice DC levels")

    # C at each pole
    points = []
    for frequency, first, second in zip(frequencies, model_values, ngspice_values):
        at = f"{where}, {finite(frequency, 'frequency'):.4g} Hz"
        first, second, difference = relative(first, second, "model", "ngspice", at)
        points.append({"frequency": frequency, "model": first, "ngspice": second,
                       "difference": difference})
    worst_point = max(points, key=lambda entry: abs(entry["difference"]))

    # DC levels
    gaps = [finite(second, f"{where}: ngspice DC level") - finite(first, f"{where}: DC level")
            for first, second in zip(model_levels, ngspice_levels)]
    worst_node = max(range(len(gaps)), key=lambda k: abs(gaps[k]))
    names = list(names) or [f"u{k + 1}" for k in range(len(gaps))]
    entry = {"cell": point.cell, "well": well, "state": point.state, "fbb": point.fbb,
             "temp": point.temp, "points": points, "frequency": worst_point["frequency"],
             "model": worst_point["model"], "ngspice": worst_point["ngspice"],
             "difference": worst_point["difference"], "limit": limit,
             "dc_difference": gaps[worst_node], "dc_node": names[worst_node],
             "dc_limit": dc_limit, "where": where}
    if abs(worst_point["difference"]) > limit:
        raise CrossCheckError(f"{where}: model {worst_point['model'] * 1e15:.4f} fF at "
                              f"{worst_point['frequency']:.4g} Hz is "
                              f"{worst_point['difference']:+.2%} from ngspice "
                              f"{worst_point['ngspice'] * 1e15:.4f} fF, outside {limit:.0%}")
    if abs(gaps[worst_node]) > dc_limit:
        raise CrossCheckError(f"{where}: ngspice puts node {names[worst_node]} "
                              f"{gaps[worst_node] * 1e3:+.3f} mV from the block's DC solution, "
                              f"outside {dc_limit * 1e3:g} mV")
    return entry


def block_check(block, folder, point=ELEMENT_POINT, well=ELEMENT_WELL, abstol=ELEMENT_ABSTOL):
    """AC capacitance of a node block alone in ngspice at each of its pole frequencies, and
    its DC levels, against the block's own solution."""
    where = (f"{point.cell} {well}-well node block, state {point.state}, {point.fbb} V, "
             f"{point.temp:g} C")
    try:
        linear = block.linearised(np.array([point.fbb]), point.temp)
        frequencies = pole_frequencies(block, linear)
    except (ModelError, CrossCheckError) as error:
        raise CrossCheckError(f"{where}: {error}") from None
    omega = 2 * np.pi * frequencies
    admittance = block.admittance(linear, omega, np.zeros(frequencies.size, dtype=int))
    model_values = admittance.imag / omega

    # run the block's own deck and print what it read
    deck = block_deck(block, point, linear, frequencies, well, abstol)
    try:
        output = spice.run_ngspice(deck, folder, name="node_block")
    except spice.SimulationError as error:
        raise CrossCheckError(f"{where}: {error}") from None
    levels, values = read_block_output(output, len(block.names), frequencies, where)
    for record in spice.parse_records(output):
        tag = " ".join([record["kind"]] + record["keys"])
        shown = ", ".join(f"{name} = {value:.8g}" for name, value in record["values"].items())
        print(f"[crosscheck] ngspice @{tag}: {shown}", flush=True)
    return element_entry(frequencies, model_values, values, linear.u[0], levels, point, well,
                         block.names)


def element_check(path, folder, point=ELEMENT_POINT, well=ELEMENT_WELL):
    """The node block check on the element of a model file."""
    return block_check(element_block(path, point.state, well), folder, point, well)


# Pole of one internal node by hand
POLE_LIMIT = 0.05
POLE_CELL = "nor3_4"
POLE_WELL = "n"
POLE_FBB = 0.55
POLE_TEMP = 25.0

# C(f) is read this many times below and above the hand pole for the ends of its step. For
# one pole the mean of two readings placed evenly about it in log f is exactly the middle of
# the step, so a narrow span costs nothing, and it keeps the diodes' own RS roll-off (tens of
# GHz) out of the upper reading.
POLE_SPAN = 100.0

# a step smaller than this share of C(f) has no halfway point worth reading
POLE_STEP_FLOOR = 1e-3


def one_node_state(path, well=POLE_WELL):
    """The first state of a model file whose element has exactly one internal node."""
    try:
        data = cells.load(path)
    except cells.ModelFileError as error:
        raise CrossCheckError(str(error)) from None
    elements = data["wells"].get(well, {}).get("elements", {})
    skipped = []
    for state in data["states"]:
        entry = elements.get(state, {})
        nodes = (entry.get("parameters") or {}).get("nodes")
        if nodes and len(nodes.get("names", ())) == 1:
            return state
        if "unsettled" in entry:
            skipped.append(state)
    reason = f", and states {', '.join(skipped)} are not settled" if skipped else ""
    raise CrossCheckError(f"{path}: no {well}-well element with exactly one internal node"
                          f"{reason}")


def node_currents(block, u, fbb, temp):
    """Current into the one node of a block at level u, and its derivative in u."""
    name = block.names[0]
    current = slope = 0.0

    # junctions, forward from the well into the node
    for node, device, count, _ in block.junctions:
        flow, conductance = block.laws[device].junction(fbb - u, temp)
        current += count * flow
        slope -= count * conductance

    for entry in block.channels:
        ends = [u if end == name else end for end in entry.ends]
        flow, d_a, d_b, _, _ = entry.channel.current(ends[0], ends[1], entry.gate, fbb, temp)

        # channel current, into end a and out of end b
        if entry.ends[0] == name:
            current += flow
            slope += d_a
        if entry.ends[1] == name:
            current -= flow
            slope -= d_b

        # GIDL of each end on the node, out into the well
        law = block.laws[entry.device]
        for end in entry.ends:
            if end == name:
                for width in entry.device_widths:
                    leak, d_gate, d_bulk = law.gidl(u - entry.gate, u - fbb, width)
                    current -= leak
                    slope -= d_gate + d_bulk
    return float(current), float(slope)


def hand_pole(element, fbb=POLE_FBB, temp=POLE_TEMP, where="", limit=POLE_LIMIT):
    """G / (2 pi C) of an element's one internal node against the frequency where the
    element's C(f) is halfway through its step."""
    where = where or f"one-node element, {fbb} V, {temp:g} C"
    block = element.nodes
    if block is None or len(block.names) != 1:
        raise CrossCheckError(f"{where}: the element has no single internal node")

    # settle the node where its currents balance
    low, high = model.NODE_RANGE
    balance = [node_currents(block, u, fbb, temp)[0] for u in (low, high)]
    if not balance[0] > 0 > balance[1]:
        raise CrossCheckError(f"{where}: the node's currents do not change sign between "
                              f"{low} and {high} V")
    level = brentq(lambda u: node_currents(block, u, fbb, temp)[0], low, high, xtol=1e-12)

    # conductance and capacitance of the node
    conductance = -node_currents(block, level, fbb, temp)[1]
    capacitance = block.ground[0] + block.well[0]
    for _, device, _, width in block.junctions:
        capacitance += float(block.laws[device].capacitance(fbb - level, temp, width))
    if not (conductance > 0 and capacitance > 0):
        raise CrossCheckError(f"{where}: no pole from conductance {conductance:.4g} S and "
                              f"capacitance {capacitance:.4g} F")
    hand = conductance / (2 * math.pi * capacitance)

    halfway = halfway_frequency(element, fbb, temp, hand, where)
    entry = pole_entry(hand, halfway, where, limit)
    entry.update(node=block.names[0], level=level, conductance=conductance,
                 capacitance=capacitance, fbb=fbb, temp=temp)
    return entry


def halfway_frequency(element, fbb, temp, guess, where):
    """Where C(f) crosses the middle of its step between guess / POLE_SPAN and guess x
    POLE_SPAN."""
    def capacitance(log_frequency):
        return float(element.capacitance_at(fbb, temp, 10.0 ** log_frequency))

    low, high = math.log10(guess / POLE_SPAN), math.log10(guess * POLE_SPAN)
    start, end = capacitance(low), capacitance(high)
    if not abs(start - end) > POLE_STEP_FLOOR * max(abs(start), abs(end)):
        raise CrossCheckError(f"{where}: C(f) steps by {abs(start - end):.3g} F only, so it "
                              f"has no halfway point")
    middle = (start + end) / 2
    return 10.0 ** brentq(lambda x: capacitance(x) - middle, low, high, xtol=1e-9)


def pole_entry(hand, halfway, where, limit=POLE_LIMIT):
    """The hand pole against the halfway frequency of C(f), judged on its limit."""
    hand = finite(hand, f"{where}: hand pole")
    halfway = finite(halfway, f"{where}: halfway frequency")
    if not (hand > 0 and halfway > 0):
        raise CrossCheckError(f"{where}: frequencies must be positive (hand {hand:.4g} Hz, "
                              f"halfway {halfway:.4g} Hz)")
    difference = halfway / hand - 1
    entry = {"hand": hand, "halfway": halfway, "difference": difference, "limit": limit,
             "where": where}
    if abs(difference) > limit:
        raise CrossCheckError(f"{where}: C(f) is halfway through its step at {halfway:.4g} Hz, "
                              f"{difference:+.2%} from the hand pole {hand:.4g} Hz, outside "
                              f"{limit:.0%}")
    return entry


def pole_check(path, well=POLE_WELL, fbb=POLE_FBB, temp=POLE_TEMP):
    """The hand pole on the first one-node element of a model file."""
    state = one_node_state(path, well)
    data = cells.load(path)
    try:
        element = model.element_of(data["wells"][well]["elements"], state)
    except ModelError as error:
        raise CrossCheckError(f"{path}: {well}-well, state {state}: {error}") from None
    where = f"{short_cell(data['cell'])} {well}-well, state {state}, {fbb} V, {temp:g} C"
    entry = hand_pole(element, fbb, temp, where)
    entry.update(cell=short_cell(data["cell"]), well=well, state=state)
    return entry


def short_cell(name):
    return name.split("__", 1)[-1]

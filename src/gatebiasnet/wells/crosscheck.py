# Well-load cross-checks
import csv
import math
from dataclasses import dataclass
from pathlib import Path

from gatebiasnet.kit import get_kit
from gatebiasnet.wells import fit, measure, nodes, paths
from gatebiasnet.wells.model import CELSIUS_TO_KELVIN, K_OVER_Q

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


def ac_entry(charge, ac, point=AC_POINT, well=AC_WELL, limit=AC_LIMIT):
    """Charge-difference capacitance against the AC one, judged on its limit."""
    where = f"{point.cell} {well}-well, state {point.state}, {point.fbb} V, {point.temp:g} C"
    charge = finite(charge, f"{where}: charge-difference capacitance")
    ac = finite(ac, f"{where}: AC capacitance")
    if not (charge > 0 and ac > 0):
        raise CrossCheckError(f"{where}: capacitances must be positive "
                              f"(charge {charge:.4g} F, AC {ac:.4g} F)")
    difference = charge / ac - 1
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

# Reference gate
from dataclasses import dataclass
from pathlib import Path

from gatebiasnet import spice
from gatebiasnet.wells import measure

CELLS = ("nand2_1", "nor2_1")
FBB = 0.5
TEMP = 25.0
SQUARE_MILLIMETRE = 1e6

# Table 4.1 of the thesis: 90 nm SVT LP-CMOS at 1.2 V, 25 C and 0.5 V FBB
THESIS_GATE = {"area": 4.39, "i_vpb": -109.92e-12, "i_vnb": 155.84e-12,
               "c_n": 6.33e-15, "c_p": 3.76e-15}
THESIS_SQUARE = {"i_vpb": -25.04e-6, "i_vnb": 35.50e-6, "c_n": 1.44e-9, "c_p": 0.86e-9}

QUANTITIES = ("i_vpb", "i_vnb", "c_n", "c_p")


class GateError(RuntimeError):
    pass


@dataclass
class ReferenceGate:
    """Mean of the reference cells over all their input states, and its 1 mm2 circuit."""

    states: int
    area: float
    gate: dict
    square: dict


def cell_values(name, rows, fbb=FBB, temp=TEMP):
    """Pin currents and well capacitances of every state of one cell at one point."""
    found = {}

    def near(value, target):
        return abs(value - target) < 1e-9

    for row in rows:
        if row["purpose"] != "fit" or not near(row["temp"], temp):
            continue
        if not (near(row["fbb_n"], fbb) and near(row["fbb_p"], fbb)):
            continue
        values = found.setdefault(row["state"], {})
        if row["kind"] == "dc":
            pairs = (("i_vpb", row["i_vpb"]), ("i_vnb", row["i_vnb"]))
        elif row["kind"] == "cap":
            pairs = ((f"c_{row['well']}", row["c"]),)
        else:
            continue
        for quantity, value in pairs:
            if quantity in values:
                raise GateError(f"{name}, state {row['state']}: {quantity} measured twice "
                                f"at {fbb} V and {temp:g} C")
            if value is None:
                raise GateError(f"{name}, state {row['state']}: {quantity} is empty")
            values[quantity] = value
    return found


def reference_gate(cells, fbb=FBB, temp=TEMP):
    """cells maps a cell name to (its input states, its measured rows, its area in um2)."""
    if not cells:
        raise GateError("no reference cells")
    totals = {quantity: 0.0 for quantity in QUANTITIES}
    count = 0
    areas = []
    for name, (states, rows, area) in cells.items():
        found = cell_values(name, rows, fbb, temp)
        for state in states:
            values = found.get(state, {})
            missing = [quantity for quantity in QUANTITIES if quantity not in values]
            if missing:
                raise GateError(f"{name}, state {state}: no {', '.join(missing)} measured "
                                f"at {fbb} V and {temp:g} C")
            for quantity in QUANTITIES:
                totals[quantity] += values[quantity]
            count += 1
        extra = sorted(set(found) - set(states))
        if extra:
            raise GateError(f"{name}: rows of unknown state {extra[0]}")
        if not area > 0:
            raise GateError(f"{name}: area {area} is not positive")
        areas.append(area)
    gate = {quantity: total / count for quantity, total in totals.items()}
    mean_area = sum(areas) / len(areas)
    square = {quantity: value * SQUARE_MILLIMETRE / mean_area for quantity, value in gate.items()}
    return ReferenceGate(count, mean_area, gate, square)


def measured_gate(kit, folder):
    """The reference gate from one ngspice session per cell at its single point."""
    points = [measure.Point("dc", FBB, FBB)]
    points += [measure.Point("cap", FBB, FBB, well) for well in measure.WELLS]

    def job(cell):
        name = kit.full_name(cell)
        rows = measure.run_session(cell, TEMP, points, Path(folder) / name, kit=kit)
        return name, (measure.states(kit.inputs(cell)), rows, kit.area(cell))

    return reference_gate(dict(spice.pool_map(job, CELLS)))

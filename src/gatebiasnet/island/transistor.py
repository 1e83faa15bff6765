# Transistor-level bias islands
import math
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gatebiasnet import spice
from gatebiasnet.island import agree, mna, netlist as netlists, settle, tree as trees
from gatebiasnet.kit import POWER_PINS, get_kit
from gatebiasnet.wells import model

DECK = "island_transistor.sp"
CONDITION = "island_condition.ctl"
CORNER = "tt"

# the islands, each generated once per temperature and FBB with the same seed
ISLANDS = {
    "buf8": {"seed": 1, "mix": "buf_8:0,buf_8:1"},
    "mix": {"seed": 2, "mix": "buf_8:0,nor3_4:100,nor2_1:10"},
    "nor34": {"seed": 3, "mix": "nor3_4:100"},
}
LOADS = 10
RTH = 10e3
TAP = 1000.0
TEMPS = (25.0, 85.0, 125.0)
FBBS = (0.25, 0.5)

# delivered charge within 5% of ngspice's plus 0.05 fF times the FBB per load
CHARGE_BOUND = 0.05
CHARGE_FLOOR = 0.05e-15


class IslandError(RuntimeError):
    pass


def condition_name(island, temp, fbb):
    """A tree name such as buf8_t25_f025 (island buf8 at 25 C and 0.25 V)."""
    return f"{island}_t{temp:g}_f{round(fbb * 100):03d}".replace("-", "m")


def conditions():
    return [(temp, fbb) for temp in TEMPS for fbb in FBBS]


def generate(island, temp, fbb, kit, models=None, out=None):
    """The tree of one island at one temperature and FBB."""
    entry = ISLANDS[island]
    return trees.generate(kit_of(kit), models, seed=entry["seed"], loads=LOADS, rth=RTH,
                          fbb=fbb, temp=temp, mix=trees.parse_mix(entry["mix"]), tap=TAP,
                          name=condition_name(island, temp, fbb), out=out)


def kit_of(kit):
    return get_kit(kit) if isinstance(kit, str) else kit


def number(value, what):
    value = float(value)
    if not math.isfinite(value):
        raise IslandError(f"{what} is {value!r}, not a finite number")
    return repr(value)


# deck
def wire_lines(tree, netlist):
    """Generator resistors, wire segments and taps, taken by name from the element netlist."""
    resistors = {r.name: r for r in netlist.resistors}
    capacitors = {c.name: c for c in netlist.capacitors}
    wires = range(len(tree["wires"]))
    lines = []
    for net in netlists.NETS:
        names = ([f"rth{net}"] + [f"rw{net}{index}" for index in wires]
                 + [f"rt{net}_{load['name']}" for load in tree["loads"]])
        for name in names:
            if name not in resistors:
                raise IslandError(f"tree {tree['name']}: the element netlist has no resistor "
                                  f"{name}")
            r = resistors[name]
            lines.append(f"{name} {r.a} {r.b} {number(r.r, f'resistor {name}')}")
        for name in [f"cw{net}{index}{end}" for index in wires for end in "ab"]:
            if name not in capacitors:
                raise IslandError(f"tree {tree['name']}: the element netlist has no capacitor "
                                  f"{name}")
            c = capacitors[name]
            lines.append(f"{name} {c.a} {c.b} {number(c.c, f'capacitor {name}')}")
    return lines


def instance_lines(tree, netlist, kit, pins=None):
    """One kit cell per load, its wells on the load's nodes and its inputs on the rails.

    pins caches each cell's ports and inputs, because the Liberty file is read for every call.
    """
    pins = {} if pins is None else pins
    lines = []
    for load in tree["loads"]:
        name = load["name"]
        cell = kit.full_name(load["cell"])
        if cell not in pins:
            pins[cell] = (kit.ports(cell), kit.inputs(cell))
        ports, inputs = pins[cell]
        state = load["state"]
        missing = [pin for pin in POWER_PINS if pin not in ports]
        if missing:
            raise IslandError(f"load {name}: {cell} has no {', '.join(missing)} port")
        if len(state) != len(inputs) or set(state) - {"0", "1"}:
            raise IslandError(f"load {name}: state {state!r} is not one bit for each input of "
                              f"{cell} ({', '.join(inputs)})")
        nodes = {"VPWR": netlists.SUPPLY, "VGND": netlists.GROUND,
                 "VPB": netlists.node_name("n", name), "VNB": netlists.node_name("p", name)}
        for net, pin in (("n", "VPB"), ("p", "VNB")):
            if nodes[pin] not in netlist.loads.get(net, []):
                raise IslandError(f"load {name}: the element netlist has no {net}-well load "
                                  f"node {nodes[pin]}")
        for pin, bit in zip(inputs, state):
            nodes[pin] = netlists.SUPPLY if bit == "1" else netlists.GROUND
        words = [nodes.get(port, f"out_{name}_{port}".lower()) for port in ports]
        lines.append(f"x{name} {' '.join(words)} {cell}")
    return lines


def generator_lines(netlist):
    lines = []
    for net in netlists.NETS:
        g = netlist.generators[net]
        start = number(g.v0, f"{net}-well generator start")
        final = number(g.v1, f"{net}-well generator end")
        rise = number(g.rise, f"{net}-well generator rise")
        lines.append(f"v{g.node} {g.node} 0 dc {final} pwl(0 {start} {rise} {final})")
    return lines


def condition_step(index, netlist):
    """Control lines of one condition: transient, then the operating point at the end."""
    values = {}
    for net in netlists.NETS:
        g = netlist.generators[net]
        values[f"{net}_source"] = f"v{g.node}"
        values[f"{net}_start"] = number(g.v0, f"{net}-well generator start")
        values[f"{net}_final"] = number(g.v1, f"{net}-well generator end")
    rises = {g.rise for g in netlist.generators.values()}
    if len(rises) != 1:
        raise IslandError(f"tree {netlist.name}: the generators rise in different times")
    step = number(netlists.max_step(netlist), "maximum step")
    return spice.render_template(
        CONDITION, temp=number(netlist.temp, "temperature"), fbb=f"{netlist.fbb:g}",
        rise=number(rises.pop(), "generator rise"), step=step,
        tstop=number(netlist.tstop, "run length"), data_file=data_file(index),
        operating_file=operating_file(index), currents=" ".join(current_names(netlist).values()),
        vectors=" ".join(voltage_names(netlist).values()), **values)


def data_file(index):
    return f"island{index}.dat"


def operating_file(index):
    return f"island{index}_op.dat"


def current_names(netlist):
    return {net: f"i(v{netlist.generators[net].node})" for net in netlists.NETS}


def voltage_names(netlist):
    return {node: f"v({node})" for node in netlist.load_nodes()}


def session_deck(runs, kit, models=None):
    """One deck for trees that differ only in temperature and FBB: the kit's models load once,
    then each tree runs as its own step."""
    kit = kit_of(kit)
    if not runs:
        raise IslandError("a session needs one or more trees")
    first_tree, first_netlist = runs[0]
    shared = None
    pins = {}
    steps = []
    for index, (tree, netlist) in enumerate(runs):
        trees.check(tree, models, where=f"tree {tree.get('name')}")
        if tree["kit"] != kit.name:
            raise IslandError(f"tree {tree['name']} is for kit {tree['kit']}, not {kit.name}")
        parts = (f"vpwr {netlists.SUPPLY} 0 dc {number(netlist.vdd, 'supply')}",
                 wire_lines(tree, netlist), instance_lines(tree, netlist, kit, pins))
        if shared is None:
            shared = parts
        elif parts != shared:
            raise IslandError(f"tree {tree['name']} differs from {first_tree['name']} in its "
                              f"supply, wires or loads, so it cannot share their session")
        steps.append(condition_step(index, netlist))
    cells = sorted({kit.full_name(load["cell"]) for load in first_tree["loads"]})
    _, wires, instances = shared
    return spice.render_template(
        DECK, island=first_tree["name"], loads=len(first_tree["loads"]),
        models=kit.models_line(CORNER), options=netlists.OPTIONS,
        temp=number(first_netlist.temp, "temperature"),
        cells="\n".join(kit.subckt(cell).strip() for cell in cells), supply=netlists.SUPPLY,
        vdd=number(first_netlist.vdd, "supply"), generators="\n".join(generator_lines(
            first_netlist)), wires="\n".join(wires), instances="\n".join(instances),
        steps="\n".join(steps))


def deck(tree, netlist, kit):
    return session_deck([(tree, netlist)], kit)


# runs
@dataclass
class Result:
    """Load-node voltages and delivered currents over time, and the same at the final bias."""

    time: np.ndarray
    voltages: dict
    currents: dict
    operating: dict = field(default_factory=dict)
    operating_currents: dict = field(default_factory=dict)
    seconds: float = 0.0


def run_session(runs, folder, kit, models=None):
    """Run trees of one island in one ngspice session; the wall time is the session's."""
    folder = Path(folder)
    text = session_deck(runs, kit, models)
    started = clock.perf_counter()
    spice.run_ngspice(text, folder, name="island")
    seconds = clock.perf_counter() - started
    results = []
    for index, (_, netlist) in enumerate(runs):
        result = read_data(folder / data_file(index), netlist)
        result.operating, result.operating_currents = read_operating(
            folder / operating_file(index), netlist)
        result.seconds = seconds
        results.append(result)
    return results


def run(tree, netlist, folder, kit, models=None):
    return run_session([(tree, netlist)], folder, kit, models)[0]


def read_columns(path, names):
    """Every row of a wrdata file, as {name: column} for the named vectors."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"ngspice wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise spice.SimulationError(f"{path} is empty")
    header = [word.lower() for word in lines[0].split()]
    for what, name in names.items():
        if name.lower() not in header:
            raise spice.SimulationError(f"{path}: {what} ({name}) is missing")
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise spice.SimulationError(f"{path}:{line_number}: {len(words)} values under "
                                        f"{len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise spice.SimulationError(f"{path}:{line_number}: unreadable value") from None
        if not all(math.isfinite(value) for value in values):
            raise spice.SimulationError(f"{path}:{line_number}: non-finite value")
        rows.append(values)
    if not rows:
        raise spice.SimulationError(f"{path} holds no points")
    data = np.array(rows)
    return {what: data[:, header.index(name.lower())] for what, name in names.items()}


def wanted(netlist):
    names = {f"{net}-well generator current": name
             for net, name in current_names(netlist).items()}
    names.update({f"load node {node}": name for node, name in voltage_names(netlist).items()})
    return names


def read_data(path, netlist):
    names = wanted(netlist)
    names["time"] = "time"
    columns = read_columns(path, names)
    time = columns["time"]
    if len(time) < 2 or time[0] != 0 or np.any(np.diff(time) <= 0):
        raise spice.SimulationError(f"{path}: the time points do not rise from 0")
    # the source current is positive into its + terminal, so the delivered current is its negative
    currents = {net: -columns[f"{net}-well generator current"] for net in netlists.NETS}
    voltages = {node: columns[f"load node {node}"] for node in netlist.load_nodes()}
    return Result(time, voltages, currents)


def read_operating(path, netlist):
    """Load-node voltages and delivered currents of the closing operating point."""
    columns = read_columns(path, wanted(netlist))
    if len(next(iter(columns.values()))) != 1:
        raise spice.SimulationError(f"{path}: expected one operating point")
    voltages = {node: float(columns[f"load node {node}"][0]) for node in netlist.load_nodes()}
    currents = {net: -float(columns[f"{net}-well generator current"][0])
                for net in netlists.NETS}
    return voltages, currents


# comparison
@dataclass
class Outcome:
    name: str
    loads: int
    temp: float
    fbb: float
    voltage: tuple = None
    settling: tuple = None
    current: tuple = None
    charge: tuple = None
    settling_times: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    solver_error: str = ""


def delivered_charge(time, current, grid):
    """Charge the generator has delivered since time zero, at the output times."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    pieces = 0.5 * (current[1:] + current[:-1]) * np.diff(time)
    return settle.resample(time, np.concatenate([[0.0], np.cumsum(pieces)]), grid)


def charge_excess(own, reference, fbb, loads):
    """Delivered-charge error over 5% of ngspice's charge plus 0.05 fF times the FBB per load."""
    own = np.asarray(own, dtype=float)
    reference = np.asarray(reference, dtype=float)
    return np.abs(own - reference) / (CHARGE_BOUND * np.abs(reference)
                                      + CHARGE_FLOOR * fbb * loads)


def compare(tree, netlist, reference):
    """The own solver on the element netlist against the transistor-level run of the tree."""
    loads = len(tree["loads"])
    outcome = Outcome(tree["name"], loads, netlist.temp, netlist.fbb)
    outcome.seconds["ngspice"] = reference.seconds
    agree.final_check(tree["name"], "ngspice", reference.voltages, reference.operating)
    reference_times = agree.settling_times(netlist, reference.time, reference.voltages,
                                           reference.operating, "ngspice")

    # own solver; a run that fails or does not settle is counted as a solver error
    try:
        started = clock.perf_counter()
        own = mna.transient(netlist)
        outcome.seconds["own"] = clock.perf_counter() - started
        operating, island = mna.dc_point(netlist)
        agree.final_check(tree["name"], "the own solver", own.voltages, operating)
        own_times = agree.settling_times(netlist, own.time, own.voltages, operating,
                                         "the own solver")
    except (mna.SolverError, agree.AgreementError) as error:
        outcome.solver_error = str(error)
        return outcome

    # node voltages at every output time, and the settling time of every load node
    grid = netlists.output_times(netlist)
    outcome.voltage = agree.voltage_figure(netlist, own, reference, grid)
    outcome.settling, outcome.settling_times = agree.settling_figure(netlist, own_times,
                                                                     reference_times)

    # island current at the final bias, and delivered charge over time, per net
    outcome.current = model.worst(*agree.dc_currents(island, reference.operating_currents,
                                                     loads))
    charge_ratios, charge_labels = [], []
    for net in netlists.NETS:
        own_charge = delivered_charge(own.time, own.currents[net], grid)
        reference_charge = delivered_charge(reference.time, reference.currents[net], grid)
        error = charge_excess(own_charge, reference_charge, netlist.fbb, loads)
        index = int(np.argmax(error))
        charge_ratios.append(error[index])
        charge_labels.append(f"{net}-well net at {grid[index] * 1e12:.5g} ps: own "
                             f"{own_charge[index]:.6g} C, ngspice {reference_charge[index]:.6g} C")
    outcome.charge = model.worst(charge_ratios, charge_labels)
    return outcome


def compare_session(tree_list, folder, kit=None, models=None):
    """Every tree of one island in one ngspice session, each compared with the own solver."""
    runs = []
    for tree in tree_list:
        runs.append((tree, netlists.build(tree, trees.elements(tree, models))))
    kit = kit_of(kit or tree_list[0]["kit"])
    results = run_session(runs, folder, kit, models)
    return [compare(tree, netlist, result) for (tree, netlist), result in zip(runs, results)]


def summary(outcome):
    """One line per tree: the four excesses and the slowest node's settling in both."""
    if outcome.solver_error:
        return f"[transistor] {outcome.name}: solver error: {outcome.solver_error}"
    times = outcome.settling_times
    return (f"[transistor] {outcome.name}: {outcome.loads} loads, {outcome.temp:g} C, "
            f"{outcome.fbb:g} V, voltage {outcome.voltage[0]:.3f}, settling "
            f"{outcome.settling[0]:.3f}, current {outcome.current[0]:.3f}, charge "
            f"{outcome.charge[0]:.3f}, slowest {times['node']} own {times['own'] * 1e12:.5g} ps "
            f"ngspice {times['ngspice'] * 1e12:.5g} ps, own {outcome.seconds['own']:.2f} s")

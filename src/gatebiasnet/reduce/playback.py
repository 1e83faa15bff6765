# Reduced netlists and their playback against the full tree
import math
import time as clock
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from gatebiasnet.island import netlist as netlists, settle, tree as trees
from gatebiasnet.reduce import linear
from gatebiasnet.reduce.moments import MOMENTS, Pi, ReduceError, admittance_moments, pi_model
from gatebiasnet.wells import model

NETS = netlists.NETS

# loads join a group while their Elmore delays stay within this share above its least
SPREAD = 0.1

# the specification's playback bound on settling time and island current
PLAYBACK_BOUND = 0.10

# where a group hangs: the driving point, or the far node of the wire's pi model
ROOT, FAR = "root", "far"


@dataclass
class Group:
    """Loads of similar Elmore delay from the driving point, summed per cell and state at one
    node, with their capacitance and its charge-weighted mean delay. Where the group hangs and
    the resistance that gives it that delay are set once the wire is fitted."""

    net: str
    name: str
    members: list
    delay: float
    capacitance: float
    counts: dict
    elements: dict
    hang: str = ROOT
    resistance: float = math.nan


@dataclass
class Reduction:
    name: str
    linearised: object
    driving: dict
    groups: dict
    wires: dict
    netlist: object
    seconds: float = 0.0


@dataclass
class Outcome:
    name: str
    loads: int
    reduction: object = None
    settling: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    half: dict = field(default_factory=dict)
    settling_excess: tuple = None
    current_excess: tuple = None
    seconds: dict = field(default_factory=dict)


# groups
def load_delays(tree, net, points):
    """Elmore delay of each load node from the driving point, sum(R_e C_e) over the wires and
    the tap on its path, each with the capacitance below it."""
    rc = linear.rc_tree(tree, net, points, generator=False)
    delay = rc.along(rc.resistance * rc.below(rc.capacitance))
    values = {}
    for point in points:
        value = float(delay[rc.index(point.name)])
        if not (point.capacitance > 0 and math.isfinite(value) and value > 0):
            raise ReduceError(f"tree {tree['name']}: load {point.name} on the {net}-well net has "
                              f"an Elmore delay of {value:.6g} s on a capacitance of "
                              f"{point.capacitance:.6g} F, which no resistor of a reduced "
                              f"netlist can give it")
        values[point.name] = value
    return values


def groups(tree, net, points, elements, spread=SPREAD):
    """Groups of loads whose Elmore delays lie within spread of the group's least. A group's
    delay is its members' mean weighted by capacitance, so that the groups keep the loads' share
    of the driving point's second moment."""
    delays = load_delays(tree, net, points)
    element = {load["name"]: pair[net] for load, pair in zip(tree["loads"], elements)}
    ordered = sorted(points, key=lambda point: (delays[point.name], point.name))
    result = []
    start = 0
    while start < len(ordered):
        least = delays[ordered[start].name]
        end = start
        while end < len(ordered) and delays[ordered[end].name] <= least * (1 + spread):
            end += 1
        members = ordered[start:end]
        counts, kinds = {}, {}
        for point in members:
            key = (point.cell, point.state)
            counts[key] = counts.get(key, 0) + 1
            kinds.setdefault(key, element[point.name])
        capacitance = sum(point.capacitance for point in members)
        delay = sum(point.capacitance * delays[point.name] for point in members) / capacitance
        result.append(Group(net, f"g{len(result) + 1}", [point.name for point in members],
                            delay, capacitance, counts, kinds))
        start = end
    return result


# reduced netlist
def group_moments(group):
    """Admittance moments of one group, a single pole at its own Elmore delay."""
    c, delay = group.capacitance, group.delay
    return np.array([c, -c * delay, c * delay * delay])


def hang(tree, net, points, grouped):
    """The wire's pi model and the groups hung from it. The pi takes what the groups leave of
    the driving point's three admittance moments, so C1 + C2 is the wires' own capacitance."""
    below = linear.rc_tree(tree, net, points, generator=False)
    remainder = (admittance_moments(below, MOMENTS)
                 - sum(group_moments(group) for group in grouped))
    return place(pi_model(remainder, f"tree {tree['name']}, {net}-well driving point after "
                                     f"its {len(grouped)} load groups"), grouped)


def place(alone, grouped):
    """Groups whose delay lies beyond the far node's (R C2 of the wire's own pi) hang from the
    far node and charge through the wire, as the tree's outer loads do, behind their delay
    beyond it over their capacitance; the others hang from the driving point. The wire's R
    shrinks so that the far node keeps its delay. Every group keeps its own Elmore delay, and
    the reduced netlist the tree's three moments, wherever the groups hang."""
    far_delay = alone.r * alone.c2
    hung = []
    for group in grouped:
        if group.delay > far_delay:
            hung.append(replace(group, hang=FAR,
                                resistance=(group.delay - far_delay) / group.capacitance))
        else:
            hung.append(replace(group, hang=ROOT, resistance=group.delay / group.capacitance))
    outer = sum(group.capacitance for group in hung if group.hang == FAR)
    return Pi(alone.c1, far_delay / (alone.c2 + outer), alone.c2), hung


def reduced_netlist(tree, linearised, wires, grouped):
    """Per net: the generator behind R_th, the wire's pi model without the loads' capacitance,
    and each group's summed elements behind its resistance from the driving point or the far
    node."""
    full = linearised.netlist
    netlist = netlists.Netlist(f"{tree['name']}_reduced", full.temp, full.vdd, full.fbb,
                               dict(full.generators))
    for net in NETS:
        generator = full.generators[net]
        root = generator.root
        far = netlists.node_name(net, "far")
        netlist.resistors.append(netlists.Resistor(f"rth{net}", generator.node, root,
                                                   generator.rth))
        pi = wires[net]
        netlist.capacitors.append(netlists.Capacitor(f"c1{net}", root, netlists.GROUND, pi.c1))
        netlist.resistors.append(netlists.Resistor(f"rpi{net}", root, far, pi.r))
        netlist.capacitors.append(netlists.Capacitor(f"c2{net}", far, netlists.GROUND, pi.c2))
        netlist.loads[net] = []
        for group in grouped[net]:
            node = netlists.node_name(net, group.name)
            netlist.resistors.append(netlists.Resistor(f"r{net}_{group.name}",
                                                       far if group.hang == FAR else root,
                                                       node, group.resistance))
            for index, (key, count) in enumerate(group.counts.items()):
                own = netlists.add_element(netlist, net, f"{group.name}e{index + 1}", node,
                                           group.elements[key], full.temp, count)
                netlist.order += own
            netlist.order.append(node)
            netlist.loads[net].append(node)
        netlist.order += [far, root]
    netlist.probes = [full.generators[net].root for net in NETS]
    check_resistances(tree["name"], netlist)
    netlist.tstop = netlists.run_length(netlist)
    return netlist


def check_resistances(name, netlist):
    """Every resistance of a reduced netlist must be positive and finite; a bad one names the
    tree and is never clamped."""
    values = [(r.name, r.r) for r in netlist.resistors]
    values += [(f"RS of {d.name}", d.RS) for d in netlist.diodes if d.RS != 0]
    for label, value in values:
        if not (math.isfinite(value) and value > 0):
            raise ReduceError(f"tree {name}: resistance {label} of the reduced netlist is "
                              f"{value!r} ohm, not positive and finite")


def reduce(tree, models=None):
    """Linearised loads, driving-point figures, groups and the reduced netlist of one tree."""
    started = clock.perf_counter()
    linearised = linear.linearise(tree, models)
    driving = {net: linear.driving_point(tree, net, linearised.loads[net]) for net in NETS}

    # A step charges each load from zero bias, so its delay and the wire that the groups leave
    # are weighed with the charge that the step delivers, not the capacitance at the end.
    wires, grouped = {}, {}
    for net in NETS:
        stepped = [point.stepped() for point in linearised.loads[net]]
        wires[net], grouped[net] = hang(tree, net, stepped,
                                        groups(tree, net, stepped, linearised.elements))
    netlist = reduced_netlist(tree, linearised, wires, grouped)
    return Reduction(tree["name"], linearised, driving, grouped, wires, netlist,
                     clock.perf_counter() - started)


# playback
def settling_excess(reduced, full):
    """Settling-time error at the driving point over 10% of the full tree's."""
    return abs(reduced - full) / (PLAYBACK_BOUND * full)


def current_excess(reduced, full):
    """Island-current error at the DC point over 10% of the full tree's."""
    return abs(reduced - full) / (PLAYBACK_BOUND * abs(full))


def root_settling(netlist, result, net, who):
    """Settling time of one net's driving point towards its DC operating point."""
    root = netlist.generators[net].root
    if root not in result.voltages or root not in result.operating:
        raise ReduceError(f"tree {netlist.name}: {who} wrote no voltage of {root}")
    rail = netlist.vdd if net == "n" else 0.0
    final = result.operating[root]
    try:
        return settle.settling_time(result.time, result.voltages[root], final, final - rail)
    except settle.SettleError as error:
        raise ReduceError(f"tree {netlist.name}: {who}, driving point {root}: {error}") from None


def half_time(netlist, result, net, who):
    """First time that one net's driving point reaches half its DC FBB, by linear
    interpolation between the stored points."""
    root = netlist.generators[net].root
    fbb = linear.mirrored(net, netlist.vdd, result.voltages[root])
    half = 0.5 * linear.mirrored(net, netlist.vdd, result.operating[root])
    above = np.flatnonzero(fbb >= half)
    if not len(above) or above[0] == 0:
        raise ReduceError(f"tree {netlist.name}: {who}, driving point {root} has no crossing of "
                          f"half its FBB after time zero")
    k = int(above[0])
    share = (half - fbb[k - 1]) / (fbb[k] - fbb[k - 1])
    return float(result.time[k - 1] + share * (result.time[k] - result.time[k - 1]))


def compare(tree, folder, models=None):
    """The full tree and its reduced netlist in ngspice from the same generator step: the
    settling time of each driving point and each island current at the DC point."""
    folder = Path(folder)
    started = clock.perf_counter()
    reduction = reduce(tree, models)

    reduced = netlists.run_ngspice(reduction.netlist, folder / "reduced")
    seconds = {"reduction": reduction.seconds, "reduced_ngspice": reduced.seconds,
               "reduce_and_play": clock.perf_counter() - started}

    # the full tree from the same generator step, with the driving points written
    full_netlist = reduction.linearised.netlist
    full_netlist.tstop = netlists.run_length(full_netlist)
    full_netlist.probes = list(reduction.netlist.probes)
    full = netlists.run_ngspice(full_netlist, folder / "full")
    seconds["full_ngspice"] = full.seconds

    outcome = Outcome(tree["name"], len(tree["loads"]), reduction, seconds=seconds)
    settling_ratios, current_ratios, settling_labels, current_labels = [], [], [], []
    for net in NETS:
        times = (root_settling(reduction.netlist, reduced, net, "the reduced netlist"),
                 root_settling(full_netlist, full, net, "the full tree"))
        currents = (linear.sense(net) * reduced.operating_currents[net],
                    linear.sense(net) * full.operating_currents[net])
        outcome.settling[net] = times
        outcome.currents[net] = currents
        outcome.half[net] = half_time(full_netlist, full, net, "the full tree")
        settling_ratios.append(settling_excess(*times))
        settling_labels.append(f"{net}-well driving point: reduced {times[0] * 1e12:.5g} ps, "
                               f"full {times[1] * 1e12:.5g} ps")
        current_ratios.append(current_excess(*currents))
        current_labels.append(f"{net}-well net at the DC point: reduced {currents[0]:.6g} A, "
                              f"full {currents[1]:.6g} A")
    outcome.settling_excess = model.worst(settling_ratios, settling_labels)
    outcome.current_excess = model.worst(current_ratios, current_labels)
    return outcome


def describe_reduction(reduction, outcome=None):
    """Per net: the pi model with the lumped conductance and Norton current, the Elmore delay,
    the playback wire and each group; with an outcome, both simulators' figures too."""
    lines = []
    for net in NETS:
        point = reduction.driving[net]
        pi = point.pi
        text = (f"[reduce] {reduction.name} {net}-well: pi C1 {pi.c1 * 1e15:.4g} fF, R "
                f"{pi.r:.4g} ohm, C2 {pi.c2 * 1e15:.4g} fF; G {point.conductance:.4g} S, Norton "
                f"{point.norton:.4g} A; Elmore delay at the driving point "
                f"{point.elmore * 1e12:.5g} ps")
        if outcome is not None:
            reduced, full = outcome.settling[net]
            text += (f" (50% delay in the full tree {outcome.half[net] * 1e12:.5g} ps); "
                     f"settling reduced {reduced * 1e12:.5g} ps, full {full * 1e12:.5g} ps; "
                     f"island current reduced {outcome.currents[net][0]:.6g} A, full "
                     f"{outcome.currents[net][1]:.6g} A")
        lines.append(text)
        wire = reduction.wires[net]
        lines.append(f"[reduce] {reduction.name} {net}-well wire: C1 {wire.c1 * 1e15:.4g} fF, "
                     f"R {wire.r:.4g} ohm, C2 {wire.c2 * 1e15:.4g} fF")
        for group in reduction.groups[net]:
            kinds = ", ".join(f"{count} {cell.split('__')[-1]}:{state}"
                              for (cell, state), count in group.counts.items())
            lines.append(f"[reduce] {reduction.name} {net}-well group {group.name}: "
                         f"{group.resistance:.5g} ohm from the {group.hang} node, Elmore "
                         f"{group.delay * 1e12:.5g} ps, {kinds}")
    return lines


def describe_nodes(reduction):
    """The Elmore delay and the voltage moments m1 to m3 of every node of each net, for the
    generator's step through R_th."""
    lines = []
    for net in NETS:
        point = reduction.driving[net]
        for k, node in enumerate(point.nodes[1:], 1):
            m1, m2, m3 = point.moments[:, k]
            lines.append(f"[reduce] {reduction.name} {net}-well node {node}: Elmore "
                         f"{-m1 * 1e12:.6g} ps, m1 {m1:.6g} s, m2 {m2:.6g} s^2, m3 {m3:.6g} s^3")
    return lines


def describe(outcome):
    """Lines for run.log: the reduction, both simulators' figures and the two excesses."""
    lines = describe_reduction(outcome.reduction, outcome)
    lines.append(f"[reduce] {outcome.name}: settling {outcome.settling_excess[0]:.3f} "
                 f"({outcome.settling_excess[1]}), current {outcome.current_excess[0]:.3f} "
                 f"({outcome.current_excess[1]})")
    return lines

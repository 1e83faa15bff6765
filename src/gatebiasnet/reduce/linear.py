# Loads linearised at the operating point, and the driving points' moments
from dataclasses import dataclass, replace

import numpy as np

from gatebiasnet.island import mna, netlist as netlists, tree as trees
from gatebiasnet.reduce.moments import (MOMENTS, RCTree, ReduceError, admittance_moments,
                                        pi_model, voltage_moments)

NETS = netlists.NETS
GENERATOR = "generator"

# the current class bound, on the lumped Norton current against the DC island current
CURRENT_BOUND = 0.05
CURRENT_FLOOR = 1e-12

# uniform grid on which the charge that a step from zero bias delivers to a load is summed
STEP_POINTS = 20001


@dataclass(frozen=True)
class LoadPoint:
    """One load on one net at its own DC node voltage, in the mirrored frame (v is the FBB at
    the load node and the current is the element's forward current)."""

    name: str
    cell: str
    state: str
    at: str
    tap: float
    v: float
    current: float
    conductance: float
    capacitance: float
    step_capacitance: float = 0.0

    @property
    def norton(self):
        return self.current - self.conductance * self.v

    def stepped(self):
        """The load with the charge of a step from zero bias in place of its capacitance."""
        return replace(self, capacitance=self.step_capacitance)


@dataclass
class Linearised:
    tree: dict
    elements: list
    netlist: object
    loads: dict
    island: dict


@dataclass
class DrivingPoint:
    """Small-signal figures of one net's driving point: the admittance moments and pi model of
    the tree below it, the total load conductance and Norton current for its far node, and the
    voltage moments of every node for the generator's step through R_th."""

    net: str
    admittance: np.ndarray
    pi: object
    conductance: float
    norton: float
    nodes: list
    moments: np.ndarray

    @property
    def elmore(self):
        """Elmore delay of the driving point itself, from the generator."""
        return float(-self.moments[0][self.nodes.index(trees.ROOT_NODE)])


def mirrored(net, vdd, volts):
    """FBB of a node of a net: VPWR less the node on the n-well, the node on the p-well."""
    return vdd - volts if net == "n" else volts


def sense(net):
    """Sign that takes a current delivered into a net to the mirrored frame."""
    return -1.0 if net == "n" else 1.0


def linearise(tree, models=None):
    """Every load at its own node voltage from the own solver's DC solution of the full tree at
    the final bias: G = dI/dV, the capacitance above its internal poles and the Norton current
    I(v) - G v. The lumped Norton current is held to the DC island current first."""
    elements = trees.elements(tree, models)
    netlist = netlists.build(tree, elements, timed=False)
    try:
        voltages, currents = mna.dc_point(netlist)
    except mna.SolverError as error:
        raise ReduceError(f"tree {tree['name']}: no DC solution to linearise at: {error}") \
            from None
    temp = float(tree["temp"])

    # evaluate each cell and state once over all its loads' voltages
    kinds = {}
    for index, load in enumerate(tree["loads"]):
        kinds.setdefault((load["cell"], load["state"]), []).append(index)
    figures = {}
    for net in NETS:
        for indices in kinds.values():
            element = elements[indices[0]][net]
            v = np.array([mirrored(net, netlist.vdd,
                                   voltages[netlists.node_name(net, tree["loads"][k]["name"])])
                          for k in indices])
            try:
                stepped = step_capacitance(element, v, temp)
            except ReduceError as error:
                raise ReduceError(f"tree {tree['name']}, {net}-well net: {error}") from None
            values = zip(v, *element.operating(v, temp), stepped)
            for k, row in zip(indices, values):
                figures[net, k] = tuple(float(value) for value in row)
    loads = {net: [LoadPoint(load["name"], load["cell"], load["state"], load["at"],
                             float(load["tap"][net]), *figures[net, k])
                   for k, load in enumerate(tree["loads"])] for net in NETS}
    island = {net: sense(net) * float(currents[net]) for net in NETS}
    result = Linearised(tree, elements, netlist, loads, island)
    for net in NETS:
        check_norton(tree["name"], net, linear_current(tree, net, loads[net]), island[net],
                     len(loads[net]))
    return result


def step_capacitance(element, v, temp, points=STEP_POINTS):
    """Charge that a step from zero bias to v delivers into each load above its internal
    poles, over v: the running trapezoidal sum of its capacitance on a uniform grid up to the
    largest v, read off by linear interpolation."""
    v = np.asarray(v, dtype=float)
    if not np.all(np.isfinite(v) & (v > 0)):
        raise ReduceError(f"the step's charge needs node FBBs above zero, not "
                          f"{v[~(np.isfinite(v) & (v > 0))][0]!r} V")

    # An internal node's junction steps the capacitance where the node crosses zero bias
    # (nor2_1's n-well in state 11 by 1% at 66 mV), which a Gauss rule would straddle.
    grid = np.linspace(0.0, float(v.max()), points)
    capacitance = element.operating(grid, temp)[2]
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (capacitance[1:] + capacitance[:-1])
                                              * np.diff(grid))])
    return np.interp(v, grid, charge) / v


def rc_tree(tree, net, points, generator=True):
    """The wires, taps and load capacitances of one net as an RC tree, from the generator
    through R_th or from the driving point. Each wire puts half its capacitance on either
    end, as the netlist does."""
    edges = [(wire["from"], wire["to"], float(wire["r"])) for wire in tree["wires"]]
    capacitance = {}
    for wire in tree["wires"]:
        for end in (wire["from"], wire["to"]):
            capacitance[end] = capacitance.get(end, 0.0) + float(wire["c"]) / 2
    for point in points:
        edges.append((point.at, point.name, point.tap))
        capacitance[point.name] = point.capacitance
    source = trees.ROOT_NODE
    if generator:
        edges.append((GENERATOR, trees.ROOT_NODE, float(tree["generator"]["rth"])))
        source = GENERATOR
    return RCTree.from_edges(f"tree {tree['name']}, {net}-well net", source, edges, capacitance)


def linear_current(tree, net, points):
    """DC current that the generator delivers into the tree with every load replaced by its
    conductance and Norton source, by folding each branch into a + b V from the leaves."""
    rc = rc_tree(tree, net, points)
    slope = np.zeros(len(rc.nodes))
    offset = np.zeros(len(rc.nodes))
    for point in points:
        k = rc.index(point.name)
        slope[k] += point.conductance
        offset[k] += point.norton
    for k in range(len(rc.nodes) - 1, 0, -1):
        scale = 1.0 / (1.0 + rc.resistance[k] * slope[k])
        slope[rc.parent[k]] += slope[k] * scale
        offset[rc.parent[k]] += offset[k] * scale
    return float(slope[0] * tree["generator"]["fbb"] + offset[0])


def norton_excess(linear, island, loads):
    """Lumped Norton current against the DC island current, over the current class bound of
    5% + 1 pA per load."""
    return abs(linear - island) / (CURRENT_BOUND * abs(island) + CURRENT_FLOOR * loads)


def check_norton(name, net, linear, island, loads):
    excess = norton_excess(linear, island, loads)
    if not excess <= 1:
        raise ReduceError(f"tree {name}: the lumped Norton current of the {net}-well net "
                          f"({linear:.6g} A) misses the DC island current ({island:.6g} A) by "
                          f"{excess:.3g} of the current class bound")
    return excess


def driving_point(tree, net, points):
    """Moments and pi model of one net's driving point. Only the loads' capacitance above
    their internal poles enters, and no conductance."""
    below = rc_tree(tree, net, points, generator=False)
    where = f"tree {tree['name']}, {net}-well driving point"
    admittance = admittance_moments(below, MOMENTS)
    pi = pi_model(admittance, where)
    whole = rc_tree(tree, net, points)
    return DrivingPoint(net, admittance, pi, sum(p.conductance for p in points),
                        sum(p.norton for p in points), whole.nodes,
                        voltage_moments(whole, MOMENTS))

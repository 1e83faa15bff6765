# Own solver against ngspice on one tree
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gatebiasnet.island import mna, netlist as netlists, settle, tree as trees
from gatebiasnet.wells import model

# the specification's unseen-point bounds
VOLTAGE_BOUND = 0.05
SETTLING_BOUND = 0.05
SETTLING_FLOOR = 2e-12
CURRENT_BOUND = 0.05
CURRENT_FLOOR = 1e-12

# a run must end on its operating point
FINAL_VOLTS = 1e-4


class AgreementError(RuntimeError):
    pass


@dataclass
class Agreement:
    name: str
    loads: int
    rho: dict
    voltage: tuple = None
    settling: tuple = None
    current: tuple = None
    settling_times: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    solver_error: str = ""


def final_check(name, who, run_voltages, operating):
    """The last stored point of every load node must sit on the operating point."""
    for node, voltage in run_voltages.items():
        gap = abs(voltage[-1] - operating[node])
        if not gap <= FINAL_VOLTS:
            raise AgreementError(f"tree {name}: {who} ends {gap:.3g} V from the operating point at "
                                 f"node {node}, so the run is too short to settle")


def voltage_excess(own, reference, fbb):
    """Node-voltage error over 5% of the FBB step."""
    return np.abs(np.asarray(own) - np.asarray(reference)) / (VOLTAGE_BOUND * fbb)


def settling_excess(own, reference):
    """Settling-time error over 5% of ngspice's settling time or 2 ps, whichever is larger."""
    return abs(own - reference) / max(SETTLING_BOUND * reference, SETTLING_FLOOR)


def current_excess(own, reference, loads):
    """Island-current error over 5% of ngspice's current plus 1 pA per load."""
    return abs(own - reference) / (CURRENT_BOUND * abs(reference) + CURRENT_FLOOR * loads)


def settling_times(netlist, time, voltages, operating, who):
    """Settling time of every load node towards its own operating point."""
    times = {}
    for node in netlist.load_nodes():
        if node not in voltages or node not in operating:
            raise AgreementError(f"tree {netlist.name}: {who} has no load node {node}")
        rail = netlist.vdd if node.startswith("n_") else 0.0
        final = operating[node]
        try:
            times[node] = settle.settling_time(time, voltages[node], final, final - rail)
        except settle.SettleError as error:
            raise AgreementError(f"tree {netlist.name}: {who}, node {node}: {error}") from None
    return times


def voltage_figure(netlist, own, reference, grid):
    """Worst node-voltage excess over every load node and output time, with its place."""
    ratios, labels = [], []
    for node in netlist.load_nodes():
        error = voltage_excess(settle.resample(own.time, own.voltages[node], grid),
                               settle.resample(reference.time, reference.voltages[node], grid),
                               netlist.fbb)
        index = int(np.argmax(error))
        ratios.append(error[index])
        labels.append(f"node {node} at {grid[index] * 1e12:.5g} ps")
    return model.worst(ratios, labels)


def settling_figure(netlist, own_times, reference_times):
    """Worst settling-time excess over every load node with its place, and both simulators'
    times at ngspice's slowest node."""
    ratios, labels = [], []
    for node in netlist.load_nodes():
        ratios.append(settling_excess(own_times[node], reference_times[node]))
        labels.append(f"node {node}: own {own_times[node] * 1e12:.5g} ps, ngspice "
                      f"{reference_times[node] * 1e12:.5g} ps")
    slowest = max(reference_times, key=reference_times.get)
    return model.worst(ratios, labels), {"node": slowest, "own": own_times[slowest],
                                         "ngspice": reference_times[slowest]}


def compare(tree, folder, models=None):
    """Both simulators on one tree, and the three figures as excesses over their bounds."""
    folder = Path(folder)
    elements = trees.elements(tree, models)
    netlist = netlists.build(tree, elements)
    loads = len(tree["loads"])
    outcome = Agreement(tree["name"], loads, {})

    # ngspice first, so that a tree with a solver error is still simulated by the reference
    reference = netlists.run_ngspice(netlist, folder)
    outcome.seconds["ngspice"] = reference.seconds
    try:
        outcome.rho = mna.loop_gain(netlist)
        started = clock.perf_counter()
        own = mna.transient(netlist)
        outcome.seconds["own"] = clock.perf_counter() - started
        operating, own_currents = mna.dc_point(netlist)
    except mna.SolverError as error:
        outcome.solver_error = str(error)
        return outcome
    final_check(tree["name"], "ngspice", reference.voltages, reference.operating)

    # An own run that has not settled by the end is an error of the own solver, counted with
    # the others, so that the bench still reports every tree.
    try:
        final_check(tree["name"], "the own solver", own.voltages, operating)
    except AgreementError as error:
        outcome.solver_error = str(error)
        return outcome

    # node voltages at every output time, and the settling time of every load node
    outcome.voltage = voltage_figure(netlist, own, reference, netlists.output_times(netlist))
    own_times = settling_times(netlist, own.time, own.voltages, operating, "the own solver")
    reference_times = settling_times(netlist, reference.time, reference.voltages,
                                     reference.operating, "ngspice")
    outcome.settling, outcome.settling_times = settling_figure(netlist, own_times,
                                                               reference_times)

    # island current at both simulators' DC point at the final bias, per net
    outcome.current = model.worst(*dc_currents(own_currents, reference.operating_currents, loads))
    return outcome


def dc_currents(own, reference, loads):
    """Island-current excess of each net at the DC point, with its label."""
    ratios, labels = [], []
    for net in netlists.NETS:
        if net not in own or net not in reference:
            raise AgreementError(f"no DC island current of the {net}-well net")
        ratios.append(current_excess(own[net], reference[net], loads))
        labels.append(f"{net}-well net at the DC point: own {own[net]:.6g} A, ngspice "
                      f"{reference[net]:.6g} A")
    return ratios, labels


def summary(outcome):
    """One line per tree: loop gain, slowest settling in both, and the three excesses."""
    if outcome.solver_error:
        return f"[island] {outcome.name}: solver error: {outcome.solver_error}"
    rho = max(outcome.rho.values())
    times = outcome.settling_times
    return (f"[island] {outcome.name}: {outcome.loads} loads, rho {rho:.3g}, slowest settling "
            f"{times['node']} own {times['own'] * 1e12:.5g} ps ngspice "
            f"{times['ngspice'] * 1e12:.5g} ps, voltage {outcome.voltage[0]:.3f}, settling "
            f"{outcome.settling[0]:.3f}, current {outcome.current[0]:.3f}, own "
            f"{outcome.seconds['own']:.2f} s, ngspice {outcome.seconds['ngspice']:.2f} s")

# Well current by conduction path
from dataclasses import dataclass

from gatebiasnet.kit import POWER_PINS
from gatebiasnet.wells import nodes

# the instance name of the cell in decks/bias.inc
INSTANCE = "xdut"

FORWARD = "forward"
REVERSE = "reverse"
INTERNAL = "internal"
QUANTITIES = ("ibd", "ibs")
TERMINALS = {"ibd": "drain", "ibs": "source"}

# the supply of the testbench, from which the n-well stack node's distance is counted
VDD = 1.8


class PathError(RuntimeError):
    pass


@dataclass(frozen=True)
class Probe:
    """One junction current that a deck prints: its vector name and where it sits."""

    vector: str
    device: str
    model: str
    quantity: str
    node: str
    well: str


@dataclass
class CellPaths:
    """Junction probes of one cell, and the class of every junction and node per state."""

    cell: str
    probes: list
    node_vectors: dict
    classes: dict
    internal_nodes: dict
    counts: dict

    def deck_lines(self, inner_names, ports):
        """ngspice lines that copy every junction current and node voltage into plain vectors."""
        lines = []
        for probe in self.probes:
            inner = inner_names[probe.device]
            lines.append(f"let {probe.vector} = @m.{INSTANCE}.{probe.device.lower()}."
                         f"{inner.lower()}[{probe.quantity}]")
        for node, vector in self.node_vectors.items():
            where = node if node in ports else f"{INSTANCE}.{node}"
            lines.append(f"let {vector} = v({where.lower()})")
        names = [probe.vector for probe in self.probes] + list(self.node_vectors.values())
        return lines, names

    def sums(self, state, values, where):
        """Direct and internal junction sums of each well, and its stack node's voltage."""
        missing = [probe for probe in self.probes if probe.vector not in values]
        if missing:
            first = missing[0]
            raise PathError(f"{where}: {first.quantity} of {first.device} is missing from the "
                            f"output ({len(missing)} junction values missing)")
        absent = [node for node, vector in self.node_vectors.items() if vector not in values]
        if absent:
            raise PathError(f"{where}: the voltage of node {absent[0]} is missing from the output")

        result = {}
        for well in nodes.WELL_BULKS:
            totals = {FORWARD: 0.0, REVERSE: 0.0, INTERNAL: 0.0}
            for probe in self.probes:
                if probe.well == well:
                    totals[self.classes[state][probe.vector]] += values[probe.vector]
            result[f"direct_{well}"] = totals[FORWARD] + totals[REVERSE]
            result[f"reverse_{well}"] = totals[REVERSE]
            result[f"internal_{well}"] = totals[INTERNAL]
            result[f"node_{well}"] = self.node_voltage(state, well, values)
        return result

    def node_voltage(self, state, well, values):
        """Mean voltage of the well's internal nodes, weighted by their junction counts."""
        counts = self.counts[state][well]
        if not counts:
            return None
        total = sum(counts.values())
        weighted = sum(values[self.node_vectors[node]] * count for node, count in counts.items())
        return weighted / total

    def raw(self, state, values):
        """Every junction current and node voltage of one point, with its class."""
        rows = []
        for probe in self.probes:
            rows.append({"well": probe.well, "device": probe.device, "quantity": probe.quantity,
                         "node": probe.node, "class": self.classes[state][probe.vector],
                         "value": values[probe.vector]})
        for node, vector in self.node_vectors.items():
            classes = {well: (INTERNAL if node in self.internal_nodes[state][well] else "direct")
                       for well in nodes.WELL_BULKS}
            rows.append({"well": "", "device": "", "quantity": "v", "node": node,
                         "class": "/".join(f"{well}:{label}" for well, label in classes.items()),
                         "value": values[vector]})
        return rows


def cell_paths(cell, subckt_text, inputs, ports, state_list, scale=nodes.SCALE):
    """Probes and per-state classes of a cell from its netlist.

    A junction is internal in a state when no path of conducting transistors ties its node
    to a rail or to an output. The class is set from the input vector alone, never from a
    node voltage, so a driven node that sags stays direct at every bias.
    """
    devices = nodes.transistors(subckt_text, scale)
    probes = []
    for device in devices:
        well = next((name for name, bulk in nodes.WELL_BULKS.items() if device.bulk == bulk), None)
        if well is None:
            raise PathError(f"{cell}: {device.name} has its bulk on {device.bulk}, not on a well")
        if device.kind != nodes.WELL_KINDS[well]:
            raise PathError(f"{cell}: {device.name} is a {device.kind} with its bulk on "
                            f"{device.bulk}")
        for quantity in QUANTITIES:
            probes.append(Probe(f"{quantity}_{device.name.lower()}", device.name, device.model,
                                quantity, getattr(device, TERMINALS[quantity]), well))
    if len({probe.vector for probe in probes}) != len(probes):
        raise PathError(f"{cell}: two transistors share a name")

    # every channel node except the rails gets a voltage probe
    channel = sorted({node for device in devices for node in (device.drain, device.source)}
                     - set(nodes.RAILS))
    node_vectors = {node: f"node_{index}" for index, node in enumerate(channel)}
    outputs = [port for port in ports if port not in POWER_PINS and port not in inputs]

    classes = {}
    internal_nodes = {}
    counts = {}
    for state in state_list:
        level = nodes.levels(devices, inputs, state)
        floating = {node for node in channel if level.get(node) is None}
        undriven = sorted(set(outputs) & floating)
        if undriven:
            raise PathError(f"{cell}, state {state}: output {', '.join(undriven)} is driven by "
                            f"nothing")
        classes[state] = {probe.vector: junction_class(level[probe.node], probe.well)
                          for probe in probes}
        internal_nodes[state] = {well: sorted({probe.node for probe in probes
                                               if probe.well == well and probe.node in floating})
                                 for well in nodes.WELL_BULKS}
        counts[state] = {well: {node: sum(1 for probe in probes
                                          if probe.well == well and probe.node == node)
                                for node in internal_nodes[state][well]}
                         for well in nodes.WELL_BULKS}
    return CellPaths(cell, probes, node_vectors, classes, internal_nodes, counts)


def junction_class(level, well):
    """Internal on a floating node, else forward or reverse by the level the node is driven to."""
    if level is None:
        return INTERNAL
    return FORWARD if level == nodes.FORWARD_LEVELS[well] else REVERSE


def forward(row, well):
    """Forward current of one well from the pin currents (positive into the cell)."""
    return -row["i_vpb"] if well == "n" else row["i_vnb"]


def remainder(row, well):
    """Pin forward current less both junction sums: gate, GIDL and body-network current."""
    return forward(row, well) - row[f"direct_{well}"] - row[f"internal_{well}"]


def stack_distance(row, well, vdd):
    """Distance of the stack node from the well's own rail, in volts."""
    node = row[f"node_{well}"]
    if node is None:
        return None
    return vdd - node if well == "n" else node

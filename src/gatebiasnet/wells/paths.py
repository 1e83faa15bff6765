# Well current by conduction path
from dataclasses import dataclass, field

from gatebiasnet.kit import POWER_PINS
from gatebiasnet.wells import nodes

# the instance name of the cell in decks/bias.inc
INSTANCE = "xdut"

FORWARD = "forward"
REVERSE = "reverse"
INTERNAL = "internal"
QUANTITIES = ("ibd", "ibs")
TERMINALS = {"ibd": "drain", "ibs": "source"}

# BSIM4 channel values of every device in a group with an internal end
CHANNEL_QUANTITIES = ("id", "gm", "gds", "gmbs", "igidl", "igisl")
GIDL_TERMINALS = {"igidl": "drain", "igisl": "source"}

# the supply of the testbench, from which the n-well stack node's distance is counted
VDD = nodes.VDD


class PathError(RuntimeError):
    pass


@dataclass(frozen=True)
class Probe:
    """One instance value that a deck prints: its vector name and where it sits."""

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
    channel_probes: list = field(default_factory=list)
    channels: dict = field(default_factory=dict)

    def deck_lines(self, inner_names, ports):
        """ngspice lines that copy every instance value and node voltage into plain vectors."""
        lines = []
        for probe in self.probes + self.channel_probes:
            inner = inner_names[probe.device]
            lines.append(f"let {probe.vector} = @m.{INSTANCE}.{probe.device.lower()}."
                         f"{inner.lower()}[{probe.quantity}]")
        for node, vector in self.node_vectors.items():
            where = node if node in ports else f"{INSTANCE}.{node}"
            lines.append(f"let {vector} = v({where.lower()})")
        names = [probe.vector for probe in self.probes + self.channel_probes]
        return lines, names + list(self.node_vectors.values())

    def check(self, values, where):
        """Refuse a point whose output lacks any probe value or node voltage."""
        missing = [probe for probe in self.probes + self.channel_probes
                   if probe.vector not in values]
        if missing:
            first = missing[0]
            raise PathError(f"{where}: {first.quantity} of {first.device} is missing from the "
                            f"output ({len(missing)} probe values missing)")
        absent = [node for node, vector in self.node_vectors.items() if vector not in values]
        if absent:
            raise PathError(f"{where}: the voltage of node {absent[0]} is missing from the output")

    def sums(self, state, values, where):
        """Direct and internal junction sums of each well, and its stack node's voltage."""
        self.check(values, where)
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

    def group_values(self, state, values, where, vdd=VDD):
        """Channel values of every group with an internal end, one entry per well and group.

        BSIM4 reports a pfet in the nfet sign convention, so every value is taken in the
        well's mirrored frame, where a potential counts from the well's own rail. The channel
        current is positive from end a to end b in that frame, gm, gds and gmbs are summed as
        reported (they refer to the conducting orientation), and the GIDL current at an end
        leaves that node for the well.
        """
        self.check(values, where)
        rails = {"VPWR": vdd, "VGND": 0.0}
        found = []
        for well in nodes.WELL_BULKS:
            for group in self.channels[state][well]:
                v_a, v_b = (rails[node] if node in rails else values[self.node_vectors[node]]
                            for node in (group.node_a, group.node_b))
                u_a, u_b = (vdd - v_a, vdd - v_b) if well == "n" else (v_a, v_b)
                entry = {"well": well, "group": group.name, "node_a": group.node_a,
                         "node_b": group.node_b, "v_a": v_a, "v_b": v_b,
                         "gm": 0.0, "gds": 0.0, "gmbs": 0.0, "gidl_a": 0.0, "gidl_b": 0.0}

                # sum the devices, orienting the channel by the ends' potentials
                current = 0.0
                for device in group.devices:
                    value = {quantity: values[channel_vector(quantity, device.name)]
                             for quantity in CHANNEL_QUANTITIES}
                    current += abs(value["id"])
                    for quantity in ("gm", "gds", "gmbs"):
                        entry[quantity] += value[quantity]
                    for quantity, terminal in GIDL_TERMINALS.items():
                        node = getattr(device, terminal)
                        if node == group.node_a:
                            entry["gidl_a"] += value[quantity]
                        if node == group.node_b:
                            entry["gidl_b"] += value[quantity]
                entry["i"] = current if u_a >= u_b else -current
                found.append(entry)
        return found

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

    A junction is internal in a state when its node is weakly driven or floating
    (nodes.internal_nodes), because the well element then carries that node. Every other
    junction is direct, forward or reverse by its node's logic level. The class is set from
    the input vector alone, never from a node voltage, so a driven node that sags stays
    direct at every bias.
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
    groups = {well: nodes.device_groups(devices, well) for well in nodes.WELL_BULKS}

    classes = {}
    internal_nodes = {}
    counts = {}
    channels = {}
    for state in state_list:
        level = nodes.levels(devices, inputs, state)
        floating = {node for node in channel if level.get(node) is None}
        undriven = sorted(set(outputs) & floating)
        if undriven:
            raise PathError(f"{cell}, state {state}: output {', '.join(undriven)} is driven by "
                            f"nothing")
        inside = {well: nodes.internal_nodes(devices, inputs, state, well)
                  for well in nodes.WELL_BULKS}
        internal_nodes[state] = inside
        classes[state] = {probe.vector: (INTERNAL if probe.node in inside[probe.well]
                                         else junction_class(level[probe.node], probe.well))
                          for probe in probes}
        counts[state] = {well: {node: sum(1 for probe in probes
                                          if probe.well == well and probe.node == node)
                                for node in inside[well]}
                         for well in nodes.WELL_BULKS}
        channels[state] = {well: [group for group in groups[well]
                                  if group.node_a in inside[well] or group.node_b in inside[well]]
                           for well in nodes.WELL_BULKS}

    # probe the channel of every device that an internal node touches in some state
    touched = {device.name: well for state in state_list
               for well, found in channels[state].items()
               for group in found for device in group.devices}
    channel_probes = []
    for device in devices:
        if device.name not in touched:
            continue
        for quantity in CHANNEL_QUANTITIES:
            node = getattr(device, GIDL_TERMINALS[quantity]) if quantity in GIDL_TERMINALS else ""
            channel_probes.append(Probe(channel_vector(quantity, device.name), device.name,
                                        device.model, quantity, node, touched[device.name]))
    return CellPaths(cell, probes, node_vectors, classes, internal_nodes, counts,
                     channel_probes, channels)


def channel_vector(quantity, device):
    return f"{quantity}_{device.lower()}"


def junction_class(level, well):
    """Forward or reverse by the level a direct junction's node is driven to."""
    if level is None:
        raise PathError(f"a direct junction of the {well}-well sits on a floating node")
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

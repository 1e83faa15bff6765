# Switch-level node levels and well junctions
from collections import Counter
from dataclasses import dataclass
from decimal import Decimal

from gatebiasnet.kit import spice_number, statements

# The kit's cell netlists are written for `.option scale=1.0u` (w=1e+06u is 1 um).
SCALE = Decimal("1e-6")

RAILS = {"VPWR": 1, "VGND": 0}
WELL_BULKS = {"n": "VPB", "p": "VNB"}
WELL_KINDS = {"n": "pfet", "p": "nfet"}

# the rail level that a forward-biased junction of each well sits at
FORWARD_LEVELS = {"n": 1, "p": 0}

# the testbench supply, as paths.VDD
VDD = 1.8


class NodeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    extra: tuple = ()

    @property
    def kind(self):
        return device_kind(self.model)

    def conducts(self, level):
        if level is None:
            return False
        return level == (1 if self.kind == "nfet" else 0)


@dataclass(frozen=True)
class Junction:
    transistor: Transistor
    terminal: str
    node: str
    level: object
    well: str

    @property
    def bias(self):
        if self.level is None:
            return "floating"
        return "forward" if self.level == FORWARD_LEVELS[self.well] else "reverse"


@dataclass(frozen=True)
class Group:
    """Devices of one well that share a gate and a pair of channel nodes."""

    name: str
    devices: tuple
    node_a: str
    node_b: str
    gate: str
    kind: str
    model: str
    width: float


def device_kind(model):
    words = model.lower().split("_")
    kinds = [kind for kind in ("nfet", "pfet") if kind in words]
    if len(kinds) != 1:
        return None
    return kinds[0]


def transistors(text, scale=SCALE):
    """Transistors of one subcircuit, with W and L in metres."""
    found = []
    for line in statements(text):
        words = line.replace("=", " = ").split()
        keyword = words[0].lower()
        if keyword in (".subckt", ".ends"):
            continue
        if keyword[0] != "x":
            raise NodeError(f"not a transistor instance: {line!r}")
        found.append(transistor(line, words, scale))
    if not found:
        raise NodeError("the subcircuit holds no transistors")
    return found


def transistor(line, words, scale):
    # split positional words from name = value pairs
    positional = []
    parameters = {}
    rest = words[1:]
    while rest:
        if len(rest) >= 2 and rest[1] == "=":
            if len(rest) < 3 or rest[2] == "=" or rest[0].lower() in parameters:
                raise NodeError(f"unparsable transistor line: {line!r}")
            parameters[rest[0].lower()] = rest[2]
            rest = rest[3:]
        elif rest[0] == "=" or parameters:
            raise NodeError(f"unparsable transistor line: {line!r}")
        else:
            positional.append(rest[0])
            rest = rest[1:]
    if len(positional) != 5:
        raise NodeError(f"unparsable transistor line, expected drain gate source bulk model: "
                        f"{line!r}")

    drain, gate, source, bulk, model = positional
    if device_kind(model) is None:
        raise NodeError(f"device {model} is neither an nfet nor a pfet: {line!r}")

    # convert W and L to metres
    sizes = {}
    for key in ("w", "l"):
        if key not in parameters:
            raise NodeError(f"no {key} on transistor line: {line!r}")
        value = spice_number(parameters.pop(key))
        if value is None or value <= 0:
            raise NodeError(f"unreadable {key} on transistor line: {line!r}")
        sizes[key] = float(value * scale)
    return Transistor(words[0], drain, gate, source, bulk, model, sizes["w"], sizes["l"],
                      tuple(sorted(parameters.items())))


def levels(devices, inputs, state):
    """Logic level of every node in one input state: 1, 0, or None when no rail reaches it."""
    if len(state) != len(inputs) or set(state) - {"0", "1"}:
        raise NodeError(f"state {state!r} does not give one bit to each of {inputs}")
    driven = dict(RAILS)
    for pin, bit in zip(inputs, state):
        if pin in driven:
            raise NodeError(f"input {pin} is a rail")
        driven[pin] = int(bit)

    # every gate must be driven or the channel node of some transistor
    channel_nodes = {node for device in devices for node in (device.drain, device.source)}
    for device in devices:
        if device.gate not in driven and device.gate not in channel_nodes:
            raise NodeError(f"gate {device.gate} of {device.name} is driven by nothing")

    nodes = sorted(channel_nodes | {device.gate for device in devices} | set(driven))
    level = {node: driven.get(node) for node in nodes}

    # Conducting transistors only ever get added, since a known level never changes without
    # a conflict, so one pass per transistor is enough to settle.
    for _ in range(len(devices) + 1):
        groups = joined(nodes, [device for device in devices if device.conducts(level[device.gate])])
        settled = {}
        for members in groups:
            reached = {node: driven[node] for node in members if node in driven}
            values = set(reached.values())
            if len(values) > 1:
                inner = [node for node in members if node not in driven] or sorted(reached)
                raise NodeError(f"state {state}: node {', '.join(inner)} is reached from both "
                                f"rails ({', '.join(sorted(reached))})")
            value = values.pop() if values else None
            for node in members:
                settled[node] = value
        if settled == level:
            return level
        level = settled
    raise NodeError(f"state {state}: node levels do not settle")


def joined(nodes, conducting):
    """Groups of nodes joined by conducting channels."""
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for device in conducting:
        parent[root(device.drain)] = root(device.source)
    groups = {}
    for node in nodes:
        groups.setdefault(root(node), []).append(node)
    return list(groups.values())


def well_devices(devices, well):
    """Transistors with their bulk on one well, each of the well's own kind."""
    bulk = WELL_BULKS[well]
    found = []
    for device in devices:
        if device.bulk != bulk:
            continue
        if device.kind != WELL_KINDS[well]:
            raise NodeError(f"{device.name} is a {device.kind} with its bulk on {bulk}")
        found.append(device)
    return found


def well_junctions(devices, level, well):
    """Drain and source junctions on one well, with the level of the node each one sits on."""
    found = []
    for device in well_devices(devices, well):
        for terminal in ("drain", "source"):
            node = getattr(device, terminal)
            found.append(Junction(device, terminal, node, level[node], well))
    return found


# the rail level each transistor kind passes at full swing
STRONG_LEVELS = {"nfet": 0, "pfet": 1}


def weak_nodes(devices, inputs, state):
    """Channel nodes that no path of conducting transistors passing their level strongly reaches.

    A node tied to VGND through NMOS channels alone, or to VPWR through PMOS channels alone,
    follows its rail. A node reached only through a transistor that passes its level weakly (a
    PMOS passing a 0, an NMOS passing a 1) rests about a threshold from the rail, and a floating
    node is set by leakage alone, so the charge of both follows the well slowly.
    """
    level = levels(devices, inputs, state)
    driven = dict(RAILS)
    driven.update({pin: int(bit) for pin, bit in zip(inputs, state)})
    strong = set(driven)
    for kind, value in STRONG_LEVELS.items():
        passing = [device for device in devices
                   if device.kind == kind and device.conducts(level[device.gate])]
        reached = {node for node, bit in driven.items() if bit == value}
        changed = True
        while changed:
            changed = False
            for device in passing:
                ends = {device.drain, device.source}
                if ends & reached and not ends <= reached:
                    reached |= ends
                    changed = True
        strong |= reached
    channel = {node for device in devices for node in (device.drain, device.source)}
    return sorted(channel - strong)


def internal_nodes(devices, inputs, state, well):
    """Channel nodes of the well's devices that are weakly driven or floating.

    These nodes belong to the well element in this state. A node with a logic level is
    internal too when only weakly passing devices reach it, such as nor3_4's PMOS stack in
    state 100, which the on B and C devices pull towards Y's 0 only to within a threshold.
    """
    weak = set(weak_nodes(devices, inputs, state))
    return sorted({node for device in well_devices(devices, well)
                   for node in (device.drain, device.source) if node in weak})


def device_groups(devices, well):
    """The well's devices grouped by gate and by the unordered pair of their channel nodes."""
    members = {}
    for device in well_devices(devices, well):
        node_a, node_b = sorted((device.drain, device.source))
        members.setdefault((node_a, node_b, device.gate), []).append(device)

    groups = []
    for (node_a, node_b, gate), found in sorted(members.items()):
        found.sort(key=lambda device: device.name)
        name = "+".join(device.name for device in found)
        models = sorted({device.model for device in found})
        if len(models) != 1:
            raise NodeError(f"group {name} mixes the devices {', '.join(models)}")
        width = float(sum(Decimal(repr(device.w)) for device in found))
        groups.append(Group(name, tuple(found), node_a, node_b, gate, WELL_KINDS[well],
                            models[0], width))
    return groups


def mirrored(level, well):
    """Distance of a logic level from the well's own rail, in volts."""
    return 0.0 if level == FORWARD_LEVELS[well] else VDD


def state_block(devices, inputs, state, well):
    """Internal nodes, their junctions and the channels that touch them, or None without any.

    Potentials are given as distances from the well's own rail (VPWR for the n-well, VGND
    for the p-well). A channel end on an internal node is given by the node's name.
    """
    inside = internal_nodes(devices, inputs, state, well)
    if not inside:
        return None
    level = levels(devices, inputs, state)
    weak = set(weak_nodes(devices, inputs, state))

    # count the junctions on each internal node, and sum their widths for the depletion charge
    tally = Counter()
    widths = Counter()
    for junction in well_junctions(devices, level, well):
        if junction.node in inside:
            key = (junction.node, junction.transistor.model)
            tally[key] += 1
            widths[key] += Decimal(str(junction.transistor.w))
    junctions = [{"node": node, "device": model, "count": count,
                  "width": float(widths[(node, model)])}
                 for (node, model), count in sorted(tally.items())]

    # take every channel with an end inside
    channels = []
    for group in device_groups(devices, well):
        if group.node_a not in inside and group.node_b not in inside:
            continue
        where = f"state {state}, {well}-well group {group.name}"

        # A gate away from its rail would put the channel at the wrong bias, so a weak or
        # floating gate is refused on either well.
        if group.gate in weak or level.get(group.gate) is None:
            raise NodeError(f"{where}: gate {group.gate} is weakly driven or floating")
        ends = []
        for node in (group.node_a, group.node_b):
            if node in inside:
                ends.append(node)
            elif level.get(node) is None:
                raise NodeError(f"{where}: end {node} has no logic level")
            else:
                ends.append(mirrored(level[node], well))
        channels.append({"group": group.name, "device": group.model,
                         "gate": mirrored(level[group.gate], well), "width": group.width,
                         "device_widths": sorted(device.w for device in group.devices),
                         "ends": ends})
    return {"nodes": inside, "junctions": junctions, "channels": channels}

# Island netlist
import math
import time as clock
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gatebiasnet import spice
from gatebiasnet.island import tree as trees
from gatebiasnet.kit import get_kit
from gatebiasnet.wells import model

GROUND = "0"
SUPPLY = "vpwr"
NETS = ("n", "p")

# ngspice settings of every island run; the own solver uses the same gmin on each junction
GMIN = 1e-15
OPTIONS = "gmin=1e-15 abstol=1e-15 vntol=1e-7 chgtol=1e-16 reltol=1e-5 method=trap"

RS_FLOOR = 1e-6

# run length in estimated time constants of the tree and of the slowest internal pole
RUN_TAUS = 15.0
POLE_TAUS = 12.0
STEP_DIVISIONS = 200

# biases from zero to the FBB at which the internal poles and gains are taken
POLE_POINTS = 11
GAIN_POINTS = 5

# output grid: time zero, then logarithmic from a tenth of the generator's rise to the end
POINTS_PER_DECADE = 100
FIRST_OUTPUT = 0.1

# The depletion charge of an internal node's junctions is SPICE's, with the reverse side of
# the device law and its knee this far above zero bias.
KNEE = 5e-6


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Diode:
    """A `D` element at the tree's temperature: RS sits on the anode side, as in ngspice."""

    name: str
    anode: str
    cathode: str
    IS: float
    N: float
    RS: float = 0.0
    TT: float = 0.0
    CJO: float = 0.0
    VJ: float = 1.0
    M: float = 0.5
    FC: float = 0.5


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    r: float


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    c: float


@dataclass(frozen=True)
class Source:
    """A DC current i that flows from a through the source into b."""

    name: str
    a: str
    b: str
    i: float


@dataclass(frozen=True)
class Generator:
    """The bias generator of one net: a ramp from v0 to v1 over rise, behind rth."""

    net: str
    node: str
    root: str
    v0: float
    v1: float
    rise: float
    rth: float

    def value(self, time):
        return self.v0 + (self.v1 - self.v0) * np.clip(np.asarray(time) / self.rise, 0.0, 1.0)


@dataclass(frozen=True)
class Channel:
    """A channel group of an internal node block as a B source: its current, into end a in the
    element's mirrored frame, flows from b into a. Each end is a node of the netlist; fixed is
    the mirrored potential of an end on a rail, or None on a node.

    The mirrored voltage of a node is sense (V - rail), so that sense is 1 on the p-well and
    -1 on the n-well, whose rail is VPWR, and every current in the mirrored frame is sense
    times the current in the netlist.
    """

    name: str
    a: str
    b: str
    well: str
    sense: float
    rail: float
    fixed: tuple
    specific: float
    vt: float
    gate: float
    threshold: float
    GAMMA: float
    PHI: float
    SIGMA: float
    NSUB: float


@dataclass(frozen=True)
class Gidl:
    """GIDL of the device ends on one internal node, from the node into the well in the
    mirrored frame."""

    name: str
    node: str
    well: str
    sense: float
    rail: float
    amplitude: float
    gate: float
    EGIDL: float
    BG: float
    CG: float


@dataclass(frozen=True)
class Block:
    """The internal nodes of one load's element, which touch the tree only at its well node."""

    load: str
    net: str
    well: str
    nodes: tuple
    element: object
    temp: float


@dataclass
class Netlist:
    name: str
    temp: float
    vdd: float
    fbb: float
    generators: dict
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    sources: list = field(default_factory=list)
    diodes: list = field(default_factory=list)
    channels: list = field(default_factory=list)
    gidl: list = field(default_factory=list)
    blocks: list = field(default_factory=list)
    loads: dict = field(default_factory=dict)
    order: list = field(default_factory=list)
    tstop: float = 0.0
    probes: list = field(default_factory=list)

    @property
    def vt(self):
        return model.K_OVER_Q * (self.temp + model.CELSIUS_TO_KELVIN)

    def fixed(self):
        """Nodes whose voltage the netlist sets, at time zero."""
        values = {GROUND: 0.0, SUPPLY: self.vdd}
        for generator in self.generators.values():
            values[generator.node] = generator.v0
        return values

    def load_nodes(self):
        return [node for net in NETS for node in self.loads[net]]

    def internal_nodes(self):
        return [node for block in self.blocks for node in block.nodes]

    def written_nodes(self):
        """Nodes whose voltage a run writes: the load nodes, then the probes."""
        return self.load_nodes() + list(self.probes)


def node_name(net, name):
    return f"{net}_{name}".lower()


def build(tree, elements, timed=True):
    """The netlist of a tree whose loads carry the given elements, one {n, p} pair per load.
    Without timed, the run length is left at zero for a netlist that only a DC solve reads."""
    if len(elements) != len(tree["loads"]):
        raise NetlistError(f"tree {tree['name']}: {len(tree['loads'])} loads but "
                           f"{len(elements)} element pairs")
    temp = float(tree["temp"])
    vdd = float(tree["vdd"])
    fbb = float(tree["generator"]["fbb"])
    generators = {
        "n": Generator("n", "gn", node_name("n", "root"), vdd, vdd - fbb,
                       float(tree["generator"]["rise"]), float(tree["generator"]["rth"])),
        "p": Generator("p", "gp", node_name("p", "root"), 0.0, fbb,
                       float(tree["generator"]["rise"]), float(tree["generator"]["rth"])),
    }
    netlist = Netlist(tree["name"], temp, vdd, fbb, generators)
    children = {}
    for load, pair in zip(tree["loads"], elements):
        children.setdefault(load["at"], []).append((load, pair))
    wire_nodes = trees.order(tree)
    clashes = sorted({load["name"] for load in tree["loads"]} & set(wire_nodes))
    if clashes:
        raise NetlistError(f"tree {tree['name']}: load {clashes[0]} has the name of a wire node")

    for net in NETS:
        generator = generators[net]
        netlist.resistors.append(Resistor(f"rth{net}", generator.node, generator.root,
                                          generator.rth))
        netlist.loads[net] = []

        # wires as pi segments to ground
        for index, wire in enumerate(tree["wires"]):
            a, b = node_name(net, wire["from"]), node_name(net, wire["to"])
            netlist.resistors.append(Resistor(f"rw{net}{index}", a, b, float(wire["r"])))
            netlist.capacitors.append(Capacitor(f"cw{net}{index}a", a, GROUND, wire["c"] / 2))
            netlist.capacitors.append(Capacitor(f"cw{net}{index}b", b, GROUND, wire["c"] / 2))

        # loads behind their taps, each load's own nodes ahead of its wire node
        for wire_node in wire_nodes:
            for load, pair in children.get(wire_node, []):
                node = node_name(net, load["name"])
                netlist.resistors.append(Resistor(f"rt{net}_{load['name']}",
                                                  node_name(net, wire_node), node,
                                                  float(load["tap"][net])))
                own = add_element(netlist, net, load["name"], node, pair[net], temp)
                netlist.order += own + [node]
                netlist.loads[net].append(node)
            netlist.order.append(node_name(net, wire_node))
    if timed:
        netlist.tstop = run_length(netlist)
    return netlist


def add_element(netlist, net, load, node, element, temp, count=1):
    """One well element between a load node and its rail; returns its own nodes, the internal
    ones first. count sums that many loads of the element into one: every current, charge and
    capacitance is scaled by it, and every series resistance divided by it."""
    if not isinstance(element, model.Element):
        raise NetlistError(f"load {load}: its {net}-well model is a state mean, not the element "
                           f"of one input state")
    p = element.at(temp)
    rail = SUPPLY if net == "n" else GROUND

    # main and second diode, forward from the rail into the n-well and from the p-well to VGND
    ends = (rail, node) if net == "n" else (node, rail)
    base = f"d{net}_{load}"
    netlist.diodes.append(Diode(f"{base}_m", *ends, IS=count * p["IS"], N=p["N"],
                                   RS=series(p["RS"]) / count, TT=p["TT"]))
    netlist.diodes.append(Diode(f"{base}_s", *ends, IS=count * p["IS2"], N=p["N2"],
                                   RS=series(p["RS2"]) / count, CJO=count * p["CJO"], VJ=p["VJ"],
                                   M=p["M"], FC=p["FC"]))
    inner = []
    for diode in netlist.diodes[-2:]:
        if diode.RS > 0:
            inner.append(internal_node(diode))

    # bias-free capacitor and leakage branch
    netlist.capacitors.append(Capacitor(f"c{net}_{load}", node, rail, count * p["C0"]))
    if p["IR"] > 0:
        netlist.resistors.append(Resistor(f"rl{net}_{load}", ends[0], ends[1],
                                          p["VR"] / (count * p["IR"])))
        netlist.sources.append(Source(f"il{net}_{load}", ends[1], ends[0], count * p["IR"]))
    if element.nodes is None:
        return inner
    return add_block(netlist, net, load, node, element, temp, count) + inner


def block_node(net, load, index):
    return node_name(net, f"{load}_i{index + 1}")


def add_block(netlist, net, load, node, element, temp, count=1):
    """The internal nodes of an element: junctions as diodes, channels and GIDL as B sources
    that carry no charge, and the linear capacitances, each scaled by count."""
    block = element.nodes
    sense, rail_volts = (-1.0, netlist.vdd) if net == "n" else (1.0, 0.0)
    rail = SUPPLY if net == "n" else GROUND
    other = GROUND if net == "n" else SUPPLY
    names = {name: block_node(net, load, k) for k, name in enumerate(block.names)}

    def end(value, what):
        if isinstance(value, str):
            return names[value], None
        if value == 0.0:
            return rail, 0.0
        if value == netlist.vdd:
            return other, float(value)
        raise NetlistError(f"load {load}: {net}-well channel {what} ends at {value!r} V, which "
                           f"is neither rail")

    # junctions, forward from the well into the node in the mirrored frame
    for index, (name, device, junctions, width) in enumerate(block.junctions):
        law = block.laws[device]
        reverse = law.sides(temp)[0]
        ends = (node, names[name]) if net == "p" else (names[name], node)
        netlist.diodes.append(Diode(f"d{net}_{load}_j{index + 1}", *ends,
                                    IS=count * junctions * float(law.saturation(temp)), N=law.N,
                                    CJO=count * float(reverse) * width, VJ=law.VJR, M=law.MJR,
                                    FC=KNEE / law.VJR))

    # channels and the GIDL of their ends on a node
    gidl = {}
    for index, entry in enumerate(block.channels):
        c = entry.channel
        (a, fixed_a), (b, fixed_b) = (end(value, entry.group) for value in entry.ends)
        specific, vt, threshold = (float(value) for value in c.at(temp))
        netlist.channels.append(Channel(
            f"{net}_{load}_c{index + 1}", a, b, node, sense, rail_volts, (fixed_a, fixed_b),
            count * specific, vt, entry.gate, threshold, c.GAMMA, c.PHI, c.SIGMA, c.NSUB))
        law = block.laws[entry.device]
        amplitude = sum(width * float(law.amplitude(width)) for width in entry.device_widths)
        for value in entry.ends:
            if isinstance(value, str) and amplitude > 0:
                key = (value, entry.gate, entry.device)
                gidl[key] = gidl.get(key, 0.0) + amplitude
    for index, ((name, gate, device), amplitude) in enumerate(gidl.items()):
        law = block.laws[device]
        netlist.gidl.append(Gidl(f"{net}_{load}_g{index + 1}", names[name], node, sense,
                                 rail_volts, count * amplitude, gate, law.EGIDL, law.BG, law.CG))

    # linear capacitances to the rail, to the well and between nodes
    for k, name in enumerate(block.names):
        if block.ground[k] > 0:
            netlist.capacitors.append(Capacitor(f"c{net}_{load}_g{k + 1}", names[name], rail,
                                                count * block.ground[k]))
        if block.well[k] > 0:
            netlist.capacitors.append(Capacitor(f"c{net}_{load}_w{k + 1}", names[name], node,
                                                count * block.well[k]))
    for index, (first, second, value) in enumerate(block.between):
        if value > 0:
            netlist.capacitors.append(Capacitor(f"c{net}_{load}_b{index + 1}", names[first],
                                                names[second], count * value))
    ordered = tuple(names[name] for name in block.names)
    netlist.blocks.append(Block(load, net, node, ordered, element, temp))
    return list(ordered)


def series(resistance):
    """A fitted RS below RS_FLOOR is written as 0: its conductance would swamp every other
    entry of the matrix (nor2_1's p-well in state 01 fits 3.5e-36 ohm)."""
    return 0.0 if resistance < RS_FLOOR else resistance


def internal_node(diode):
    """The own solver's name for the node behind a diode's RS (ngspice names its own)."""
    return f"{diode.name[1:]}#"


def load_capacitance(netlist, node, diodes):
    """Fast capacitance of one load node at the generator's FBB, for the run length only."""
    total = sum(c.c for c in netlist.capacitors if node in (c.a, c.b) and c.b != GROUND)
    v = netlist.fbb
    vt = netlist.vt
    for diode in diodes:
        total += diode.TT * diode.IS * math.exp(min(v / (diode.N * vt), 60.0)) / (diode.N * vt)
        if diode.CJO > 0:
            vj = min(v, diode.FC * diode.VJ)
            total += diode.CJO * (1 - vj / diode.VJ) ** (-diode.M)
    return total


def slowest_pole(netlist):
    """Time constant of the slowest internal pole of any load, over the biases that its well
    passes from zero to the generator's FBB.

    The pole at the final bias alone is too fast: on nor3_4's n-well in state 100 at 125 C it is
    34 ns at 0.5 V and 1.1 us at zero bias, and the stack nodes take about a microsecond to
    settle after the step.
    """
    slowest = 0.0
    biases = np.linspace(0.0, netlist.fbb, POLE_POINTS)
    seen = set()
    for block in netlist.blocks:
        # loads of one cell and state share their element, and so its poles
        if id(block.element) in seen:
            continue
        seen.add(id(block.element))
        nodes = block.element.nodes
        try:
            linear = nodes.linearised(biases, block.temp)
        except model.ModelError as error:
            raise NetlistError(f"tree {netlist.name}: load {block.load}, {block.net}-well: "
                               f"{error}") from None
        matrix, _ = nodes.matrices(linear)

        # decay rates of the node equations with the well held
        rates = np.linalg.eigvals(np.linalg.solve(matrix, -linear.into_u))
        if not np.all(np.real(rates) > 0):
            raise NetlistError(f"tree {netlist.name}: load {block.load}, {block.net}-well: an "
                               f"internal pole does not decay between 0 and {netlist.fbb:g} V")
        slowest = max(slowest, float(1.0 / np.min(np.real(rates))))
    return slowest


def internal_gain(block, fbb, points=GAIN_POINTS):
    """Loop gain of a block's internal nodes without their junctions' companion conductance:
    the junction conductance of each node over the rest of its conductance, the largest over
    the node's DC solutions from zero to the generator's FBB."""
    nodes = block.element.nodes
    biases = np.linspace(0.0, fbb, points)
    linear = nodes.linearised(biases, block.temp)
    junction = np.zeros_like(linear.u)
    for name, device, count, _ in nodes.junctions:
        k = nodes.names.index(name)
        junction[:, k] += count * nodes.laws[device].junction(biases - linear.u[:, k],
                                                              block.temp)[1]
    total = -np.diagonal(linear.into_u, axis1=1, axis2=2)
    rest = total - junction
    if not np.all(rest > 0):
        return math.inf
    return float(np.max(junction / rest))


def internal_gains(tree, built):
    """The largest internal-node gain of each cell, state and well of the tree's loads that
    has internal nodes, from its netlist."""
    prefix = get_kit(tree["kit"]).library + "__"
    kind = {load["name"]: (load["cell"].removeprefix(prefix), load["state"])
            for load in tree["loads"]}
    gains = {}
    for block in built.blocks:
        key = kind[block.load] + (block.net,)
        if key not in gains:
            gains[key] = internal_gain(block, built.fbb)
    return gains


def run_length(netlist):
    """RUN_TAUS times the largest Elmore time constant of the tree without its conduction, or
    POLE_TAUS times the slowest internal pole, whichever is longer."""
    return max(RUN_TAUS * tree_delay(netlist), POLE_TAUS * slowest_pole(netlist))


def tree_delay(netlist):
    """The largest Elmore time constant of the tree without its conduction."""
    touching = defaultdict(list)
    for diode in netlist.diodes:
        touching[diode.anode].append(diode)
        touching[diode.cathode].append(diode)
    worst = 0.0
    for net in NETS:
        generator = netlist.generators[net]
        prefix = f"{net}_"

        # walk the resistor tree from the root
        edges = defaultdict(list)
        for r in netlist.resistors:
            if r.a.startswith(prefix) and r.b.startswith(prefix):
                edges[r.a].append((r.b, r.r))
        parent = {generator.root: None}
        resistance = {generator.root: generator.rth}
        order = []
        stack = [generator.root]
        while stack:
            node = stack.pop()
            order.append(node)
            for child, r in edges.get(node, []):
                if child not in parent:
                    parent[child] = node
                    resistance[child] = r
                    stack.append(child)

        # Elmore delay of every node from the capacitance below it
        below = defaultdict(float)
        for c in netlist.capacitors:
            if c.a in parent and c.b == GROUND:
                below[c.a] += c.c
        for node in netlist.loads[net]:
            below[node] += load_capacitance(netlist, node, touching[node])
        for node in reversed(order):
            if parent[node] is not None:
                below[parent[node]] += below[node]
        delay = {}
        for node in order:
            above = delay[parent[node]] if parent[node] is not None else 0.0
            delay[node] = above + resistance[node] * below[node]
        worst = max(worst, max(delay[node] for node in netlist.loads[net]))
    if not worst > 0:
        raise NetlistError(f"tree {netlist.name}: no time constant to set the run length")
    return worst


def output_times(netlist):
    """Time zero, then POINTS_PER_DECADE per decade from a tenth of the rise to the end."""
    first = FIRST_OUTPUT * min(g.rise for g in netlist.generators.values())
    if not netlist.tstop > first:
        raise NetlistError(f"tree {netlist.name}: the run ends before its first output time")
    decades = math.log10(netlist.tstop / first)
    count = int(math.ceil(decades * POINTS_PER_DECADE)) + 1
    return np.concatenate([[0.0], np.logspace(math.log10(first), math.log10(netlist.tstop),
                                              count)])


def max_step(netlist):
    return netlist.tstop / STEP_DIVISIONS


# ngspice deck
def number(value):
    return repr(float(value))


OPERATING_FILE = "island_op.dat"


def mirrored(node, sense, rail):
    """The mirrored voltage of a node as a B-source expression."""
    return f"v({node})" if sense > 0 else f"({number(rail)} - v({node}))"


def channel_line(channel):
    ends = [number(fixed) if fixed is not None else mirrored(node, channel.sense, channel.rail)
            for node, fixed in zip((channel.a, channel.b), channel.fixed)]
    args = ", ".join(number(x) for x in (channel.specific, channel.vt, channel.gate,
                                         channel.threshold, channel.GAMMA, channel.PHI,
                                         channel.SIGMA, channel.NSUB))
    well = mirrored(channel.well, channel.sense, channel.rail)
    return (f"b{channel.name} {channel.b} {channel.a} i = {number(channel.sense)} * "
            f"channel({args}, {ends[0]}, {ends[1]}, {well})")


def gidl_line(gidl):
    node = mirrored(gidl.node, gidl.sense, gidl.rail)
    well = mirrored(gidl.well, gidl.sense, gidl.rail)
    return (f"b{gidl.name} {gidl.node} {gidl.well} i = {number(gidl.sense * gidl.amplitude)} * "
            f"gidl({node} - {number(gidl.gate + gidl.EGIDL)}, {node} - {well}, "
            f"{number(gidl.BG)}, {number(gidl.CG)})")


def deck(netlist, data_file="island.dat"):
    """The netlist as an ngspice deck that writes every load node and both island currents."""
    t = netlist.temp
    lines = [f"* Island {netlist.name}: both well nets at {t:g} C, FBB {netlist.fbb:g} V",
             f".option {OPTIONS}",
             f".temp {number(t)}",
             f"vpwr {SUPPLY} 0 dc {number(netlist.vdd)}"]
    if netlist.channels or netlist.gidl:
        lines.append(spice.render_template("node_laws.inc", floor=model.ROOT_FLOOR))
    for net in NETS:
        g = netlist.generators[net]
        # the transient starts from the ramp's first value, the closing op takes the dc one
        lines.append(f"v{g.node} {g.node} 0 dc {number(g.v1)} pwl(0 {number(g.v0)} "
                     f"{number(g.rise)} {number(g.v1)})")
    for r in netlist.resistors:
        lines.append(f"{r.name} {r.a} {r.b} {number(r.r)}")
    for c in netlist.capacitors:
        lines.append(f"{c.name} {c.a} {c.b} {number(c.c)}")
    for s in netlist.sources:
        lines.append(f"{s.name} {s.a} {s.b} dc {number(s.i)}")
    for index, d in enumerate(netlist.diodes):
        lines.append(f"{d.name} {d.anode} {d.cathode} dm{index}")
        lines.append(f".model dm{index} d (is={number(d.IS)} n={number(d.N)} rs={number(d.RS)} "
                     f"tt={number(d.TT)} cjo={number(d.CJO)} vj={number(d.VJ)} m={number(d.M)} "
                     f"fc={number(d.FC)} tnom={number(t)})")
    lines += [channel_line(channel) for channel in netlist.channels]
    lines += [gidl_line(gidl) for gidl in netlist.gidl]
    vectors = " ".join(f"v({node})" for node in netlist.written_nodes())
    currents = " ".join(f"i(v{netlist.generators[net].node})" for net in NETS)
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              f"tran {number(max_step(netlist))} {number(netlist.tstop)} 0 "
              f"{number(max_step(netlist))}",
              "rusage totiter",
              f"wrdata {data_file} {currents} {vectors}",
              "op",
              f"wrdata {OPERATING_FILE} {currents} {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Result:
    """Stored time points of one run: load-node voltages and the current each generator delivers."""

    time: np.ndarray
    voltages: dict
    currents: dict
    seconds: float = 0.0
    iterations: int = 0
    operating: dict = field(default_factory=dict)
    operating_currents: dict = field(default_factory=dict)


def run_ngspice(netlist, folder):
    """Run the deck in ngspice and read back its stored points."""
    folder = Path(folder)
    started = clock.perf_counter()
    output = spice.run_ngspice(deck(netlist), folder, name="island")
    seconds = clock.perf_counter() - started
    result = read_data(folder / "island.dat", netlist)
    result.operating, result.operating_currents = read_operating(folder / OPERATING_FILE,
                                                                 netlist)
    result.seconds = seconds
    for line in output.splitlines():
        if "iterations" in line.lower() and "=" in line:
            try:
                result.iterations = int(float(line.split("=")[-1]))
            except ValueError:
                pass
    return result


def read_data(path, netlist):
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise spice.SimulationError(f"{path} holds no time points")
    header = lines[0].split()
    expected = (["time"] + [f"i(v{netlist.generators[net].node})" for net in NETS]
                + [f"v({node})" for node in netlist.written_nodes()])
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise spice.SimulationError(f"{path}: unexpected columns {header[:4]}...")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise spice.SimulationError(f"{path}: unreadable value ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{path}: garbled or non-finite data")
    time = data[:, 0]
    # the source current is positive into its + terminal, so the delivered current is its negative
    currents = {net: -data[:, 1 + index] for index, net in enumerate(NETS)}
    voltages = {node: data[:, 3 + index] for index, node in enumerate(netlist.written_nodes())}
    return Result(time, voltages, currents)


def read_operating(path, netlist):
    """Both island currents and the load-node voltages of the closing operating point, with
    every generator at its end."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    nodes = netlist.written_nodes()
    names = ([f"i(v{netlist.generators[net].node})" for net in NETS]
             + [f"v({node})" for node in nodes])

    # an operating point has no scale, so wrdata puts another vector first
    if len(lines) != 2 or [name.lower() for name in lines[0].split()[1:]] != names:
        raise spice.SimulationError(f"{path}: expected one row of both island currents and "
                                    f"{len(nodes)} node voltages")
    try:
        values = [float(word) for word in lines[1].split()[1:]]
    except ValueError as error:
        raise spice.SimulationError(f"{path}: unreadable value ({error})") from None
    if len(values) != len(names) or not all(math.isfinite(value) for value in values):
        raise spice.SimulationError(f"{path}: garbled or non-finite operating point")
    currents = {net: -values[index] for index, net in enumerate(NETS)}
    return dict(zip(nodes, values[len(NETS):])), currents

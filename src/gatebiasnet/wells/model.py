# Junction element of one well
import math
from dataclasses import dataclass, field, fields

import numpy as np
from scipy.special import wrightomega

# ngspice's constants, so that both simulators see the same thermal voltage
CHARGE = 1.6021766208e-19
BOLTZMANN = 1.38064852e-23
CELSIUS_TO_KELVIN = 273.15
K_OVER_Q = BOLTZMANN / CHARGE

TNOM = 25.0

CURRENT_REL = 0.05
CURRENT_ABS = 1e-12
CAP_REL = 0.05
CAP_ABS = 0.05e-15


class ModelError(ValueError):
    pass


class Part:
    """A group of an element's parameters, read from and written to a model file as a table."""

    WHAT = "part"

    @classmethod
    def from_dict(cls, values):
        part = cls(**checked(cls, values, cls.WHAT))
        part.validate()
        return part

    def to_dict(self):
        return {f.name: getattr(self, f.name) for f in fields(self)}


# Internal nodes: the PMOS stack nodes of an n-well, the NMOS ones of a p-well, in mirrored
# coordinates where u is a node's distance from the well's own rail and the well sits at its FBB
VDD = 1.8

# DC solution of the node block
NODE_STEP = 0.1
NODE_ITERATIONS = 200
NODE_SETTLED = 1e-9
NODE_RANGE = (-0.5, VDD + 0.5)

# the body-effect root stays real a little below PHI
ROOT_FLOOR = 1e-3

# a mode this slow against the ramp counts as r^2 / 3
RAMP_SLOW = 1e-4


def softplus(x):
    return np.logaddexp(0.0, x)


def logistic(x):
    return 0.5 * (1 + np.tanh(0.5 * x))


@dataclass
class Channel(Part):
    """One group of parallel devices that share a gate, in EKV's pinch-off form.

    With the well (the bulk) at V and both ends at ua and ub,
    I = IS_T (F((VP - ua + V) / VT) - F((VP - ub + V) / VT)), F(x) = ln(1 + e^(x/2))^2, and
    VP = (g - V - VTO_T - GAMMA (sqrt(PHI - V) - sqrt(PHI)) + SIGMA |ub - ua|) / NSUB.
    The specific current follows an Arrhenius law (EAI) and the threshold a linear one (TCV).
    I is the current into end a.
    """

    ISP: float
    EAI: float
    VTO: float
    TCV: float
    GAMMA: float
    PHI: float
    NSUB: float
    SIGMA: float

    WHAT = "channel"

    def validate(self):
        if self.ISP <= 0 or self.NSUB < 1 or self.PHI <= 0 or self.GAMMA < 0 or self.SIGMA < 0:
            raise ModelError("channel ISP and PHI must be positive, NSUB at least 1, GAMMA and "
                             "SIGMA not negative")

    def at(self, temp):
        """Specific current, thermal voltage and threshold at a temperature."""
        kelvin = np.asarray(temp, dtype=float) + CELSIUS_TO_KELVIN
        return (arrhenius(self.ISP, self.EAI, kelvin), K_OVER_Q * kelvin,
                self.VTO - self.TCV * (kelvin - CELSIUS_TO_KELVIN - TNOM))

    def current(self, ua, ub, gate, v, temp):
        """Current into end a and its derivatives in ua, ub, gate and V."""
        specific, vt, threshold = self.at(temp)
        return ekv_current(specific, vt, gate, threshold, self.GAMMA, self.PHI, self.SIGMA,
                           self.NSUB, ua, ub, v)

    def measured_form(self, ua, ub, gate, v, temp):
        """Channel current and BSIM4's gm, gds and gmbs, with the source at the lower end."""
        current, d_a, d_b, d_gate, d_v = self.current(ua, ub, gate, v, temp)
        forward = ua <= ub
        sign = np.where(forward, 1.0, -1.0)
        gds = np.where(forward, d_b, -d_a)
        return sign * current, sign * d_gate, gds, sign * d_v


def ekv_current(specific, vt, gate, threshold, gamma, phi, sigma, nsub, ua, ub, v):
    """A channel's current into end a and its derivatives in ua, ub, gate and V, for
    parameters at one temperature; every argument may be an array."""
    root = np.sqrt(np.maximum(phi - v, ROOT_FLOOR))
    sense = np.sign(ub - ua)
    vp = (gate - v - threshold - gamma * (root - np.sqrt(phi)) + sigma * np.abs(ub - ua)) / nsub
    xa = (vp - ua + v) / vt
    xb = (vp - ub + v) / vt
    la = softplus(0.5 * xa)
    lb = softplus(0.5 * xb)
    fa = la * logistic(0.5 * xa) * specific / vt
    fb = lb * logistic(0.5 * xb) * specific / vt
    current = specific * (la * la - lb * lb)

    # derivatives through VP and the ends
    vp_a = -sigma * sense / nsub
    vp_v = (-1 + gamma / (2 * root)) / nsub
    d_a = fa * (vp_a - 1) - fb * vp_a
    d_b = -fa * vp_a - fb * (-vp_a - 1)
    d_gate = (fa - fb) / nsub
    d_v = (fa - fb) * (vp_v + 1)
    return current, d_a, d_b, d_gate, d_v


@dataclass
class NodeBlock:
    """The internal nodes of one state and well, joined as the cell joins them.

    Each node carries its junctions to the well (the device law's conduction times their
    count, its charge times their width), linear
    capacitances to AC ground and to the well, and the ends of the channels that tie it to its
    neighbours and rails. An end is a node name or a fixed distance from the well's rail. GIDL
    of every device end on a node flows from the node into the well.
    """

    names: tuple
    junctions: tuple
    channels: tuple
    ground: tuple
    well: tuple
    between: tuple = ()
    laws: dict = field(default=None, repr=False, compare=False)

    @classmethod
    def from_dict(cls, values, laws=None):
        if not isinstance(values, dict):
            raise ModelError(f"internal nodes are not a table: {values!r}")
        known = {"names", "junctions", "channels", "ground_fF", "well_fF", "between"}
        missing = sorted(known - set(values))
        unknown = sorted(set(values) - known)
        if missing or unknown:
            raise ModelError(f"internal nodes: missing {missing}, unknown {unknown}")
        names = values["names"]
        if (not isinstance(names, list) or not names or len(set(names)) != len(names)
                or not all(isinstance(name, str) for name in names)):
            raise ModelError("internal nodes: names is not a list of distinct node names")
        if laws is None:
            from gatebiasnet.wells import devices
            try:
                laws = devices.read_laws()
            except ValueError as error:
                raise ModelError(f"internal nodes: {error}") from None

        def end(value, what):
            if isinstance(value, str):
                if value not in names:
                    raise ModelError(f"internal nodes: {what} names unknown node {value!r}")
                return value
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise ModelError(f"internal nodes: {what} is neither a node nor a potential")
            return float(value)

        junctions = []
        for entry in values["junctions"]:
            if (not isinstance(entry, dict) or set(entry) != {"node", "device", "count", "width"}
                    or entry["node"] not in names or entry["device"] not in laws
                    or not isinstance(entry["count"], int) or entry["count"] <= 0
                    or isinstance(entry["width"], bool)
                    or not isinstance(entry["width"], (int, float))
                    or not math.isfinite(entry["width"]) or entry["width"] <= 0):
                raise ModelError(f"internal nodes: unreadable junction entry {entry!r}")
            junctions.append((entry["node"], entry["device"], entry["count"],
                              float(entry["width"])))
        channels = []
        for entry in values["channels"]:
            keys = {"group", "device", "gate", "width", "device_widths", "ends", "parameters"}
            if not isinstance(entry, dict) or set(entry) != keys:
                raise ModelError(f"internal nodes: unreadable channel entry {entry!r}")
            if entry["device"] not in laws:
                raise ModelError(f"internal nodes: channel {entry['group']} has unknown device "
                                 f"{entry['device']!r}")
            ends = entry["ends"]
            if not isinstance(ends, list) or len(ends) != 2:
                raise ModelError(f"internal nodes: channel {entry['group']} needs two ends")
            width = entry["width"]
            gate = entry["gate"]
            if not all(isinstance(x, (int, float)) and not isinstance(x, bool)
                       and math.isfinite(x) for x in (width, gate)) or width <= 0:
                raise ModelError(f"internal nodes: channel {entry['group']} has no valid gate "
                                 f"and width")
            widths = entry["device_widths"]
            if (not isinstance(widths, list) or not widths
                    or not all(isinstance(x, (int, float)) and not isinstance(x, bool)
                               and math.isfinite(x) and x > 0 for x in widths)):
                raise ModelError(f"internal nodes: channel {entry['group']} has no device widths")
            channels.append(ChannelEntry(str(entry["group"]), entry["device"], float(gate),
                                         float(width),
                                         tuple(end(x, f"channel {entry['group']}") for x in ends),
                                         Channel.from_dict(entry["parameters"]),
                                         tuple(float(x) for x in widths)))
        caps = []
        for key in ("ground_fF", "well_fF"):
            row = values[key]
            if (not isinstance(row, list) or len(row) != len(names)
                    or not all(isinstance(x, (int, float)) and not isinstance(x, bool)
                               and math.isfinite(x) and x >= 0 for x in row)):
                raise ModelError(f"internal nodes: {key} is not one capacitance per node")
            caps.append(tuple(float(x) * 1e-15 for x in row))
        between = []
        for entry in values["between"]:
            if (not isinstance(entry, dict) or set(entry) != {"ends", "fF"}
                    or not isinstance(entry["ends"], list) or len(entry["ends"]) != 2
                    or not all(x in names for x in entry["ends"])
                    or entry["ends"][0] == entry["ends"][1]
                    or not isinstance(entry["fF"], (int, float)) or entry["fF"] < 0):
                raise ModelError(f"internal nodes: unreadable capacitance entry {entry!r}")
            between.append((entry["ends"][0], entry["ends"][1], float(entry["fF"]) * 1e-15))
        block = cls(tuple(names), tuple(junctions), tuple(channels), caps[0], caps[1],
                    tuple(between), laws)
        block.validate()
        return block

    def to_dict(self):
        return {
            "names": list(self.names),
            "junctions": [{"node": node, "device": device, "count": count, "width": width}
                          for node, device, count, width in self.junctions],
            "channels": [{"group": entry.group, "device": entry.device, "gate": entry.gate,
                          "width": entry.width, "device_widths": list(entry.device_widths),
                          "ends": list(entry.ends),
                          "parameters": entry.channel.to_dict()} for entry in self.channels],
            "ground_fF": [value * 1e15 for value in self.ground],
            "well_fF": [value * 1e15 for value in self.well],
            "between": [{"ends": [a, b], "fF": value * 1e15} for a, b, value in self.between],
        }

    def validate(self):
        if len(self.ground) != len(self.names) or len(self.well) != len(self.names):
            raise ModelError("internal nodes: one ground and one well capacitance per node")
        if min(self.ground + self.well + tuple(c for _, _, c in self.between) or (0.0,)) < 0:
            raise ModelError("internal nodes: a capacitance is negative")
        for entry in self.channels:
            entry.channel.validate()
        reached = {end for entry in self.channels for end in entry.ends if isinstance(end, str)}
        lone = [name for name in self.names if name not in reached]
        if lone:
            raise ModelError(f"internal nodes: node {lone[0]} is reached by no channel")

    def with_caps(self, ground, well, between):
        """The same block with other linear capacitances, in farads."""
        pairs = tuple((a, b, c) for (a, b, _), c in zip(self.between, between))
        return NodeBlock(self.names, self.junctions, self.channels, tuple(ground), tuple(well),
                         pairs, self.laws)

    # node equations
    def index(self, end):
        return self.names.index(end) if isinstance(end, str) else None

    def equations(self, u, v, temp):
        """Currents into each node and into the pin (forward), their derivatives, and the GIDL
        share of the pin current.

        u has one row per point and one column per node; v and temp give one value per point.
        """
        points, count = u.shape
        into = np.zeros((points, count))
        into_u = np.zeros((points, count, count))
        into_v = np.zeros((points, count))
        pin = np.zeros(points)
        pin_u = np.zeros((points, count))
        pin_v = np.zeros(points)

        # junctions, forward from the well into the node
        gidl = np.zeros(points)
        for node, device, number, _ in self.junctions:
            k = self.names.index(node)
            current, conductance = self.laws[device].junction(v - u[:, k], temp)
            into[:, k] += number * current
            into_u[:, k, k] -= number * conductance
            into_v[:, k] += number * conductance
            pin += number * current
            pin_u[:, k] -= number * conductance
            pin_v += number * conductance

        for entry in self.channels:
            a, b = (self.index(end) for end in entry.ends)
            ua = u[:, a] if a is not None else np.full(points, entry.ends[0])
            ub = u[:, b] if b is not None else np.full(points, entry.ends[1])

            # channel current, into a and out of b
            current, d_a, d_b, _, d_v = entry.channel.current(ua, ub, entry.gate, v, temp)
            for k, sign in ((a, 1.0), (b, -1.0)):
                if k is None:
                    continue
                into[:, k] += sign * current
                into_v[:, k] += sign * d_v
                if a is not None:
                    into_u[:, k, a] += sign * d_a
                if b is not None:
                    into_u[:, k, b] += sign * d_b

            # GIDL of each device end on a node, from the node into the well; the law holds
            # one amplitude per device width, since the kit bins GIDL by width
            for k, uk in ((a, ua), (b, ub)):
                if k is None:
                    continue
                leak = d_gate = d_bulk = 0.0
                for width in entry.device_widths:
                    values = self.laws[entry.device].gidl(uk - entry.gate, uk - v, width)
                    leak, d_gate, d_bulk = (leak + values[0], d_gate + values[1],
                                            d_bulk + values[2])
                into[:, k] -= leak
                into_u[:, k, k] -= d_gate + d_bulk
                into_v[:, k] += d_bulk
                gidl -= leak
                pin -= leak
                pin_u[:, k] -= d_gate + d_bulk
                pin_v += d_bulk
        return into, into_u, into_v, pin, pin_u, pin_v, gidl

    def start(self, v):
        """Every node at the well's FBB, where its junctions would pull it."""
        return np.repeat(np.asarray(v, dtype=float)[:, None], len(self.names), axis=1)

    def solve(self, fbb, temp, start=None):
        """DC solution of every node, with steps limited to NODE_STEP.

        Each step is limited per node, so a node that starts a whole FBB from where it settles
        needs a few tens of steps, and no exponential sees more than one step's change.
        """
        v = np.atleast_1d(np.asarray(fbb, dtype=float))
        temps = np.broadcast_to(np.asarray(temp, dtype=float), v.shape)
        u = self.start(v) if start is None else np.array(start, dtype=float)
        for _ in range(NODE_ITERATIONS):
            into, into_u = self.equations(u, v, temps)[:2]
            try:
                step = -np.linalg.solve(into_u, into[..., None])[..., 0]
            except np.linalg.LinAlgError:
                raise ModelError("internal nodes: the node equations are singular") from None
            if not np.all(np.isfinite(step)):
                raise ModelError("internal nodes: a Newton step is not finite")
            step = np.clip(step, -NODE_STEP, NODE_STEP)
            u = np.clip(u + step, *NODE_RANGE)
            if np.max(np.abs(step)) < NODE_SETTLED:
                return u
        raise ModelError(f"internal nodes: the DC solution did not settle in {NODE_ITERATIONS} "
                         f"steps")

    def linearised(self, fbb, temp):
        """The DC solution and the node equations' small-signal terms at each point."""
        v = np.atleast_1d(np.asarray(fbb, dtype=float))
        temps = np.broadcast_to(np.asarray(temp, dtype=float), v.shape)
        u = self.solve(v, temps)
        _, into_u, into_v, pin, pin_u, pin_v, gidl = self.equations(u, v, temps)
        junction = np.zeros_like(u)
        for node, device, _, width in self.junctions:
            k = self.names.index(node)
            junction[:, k] += self.laws[device].capacitance(v - u[:, k], temps, width)
        return Linear(u, into_u, into_v, pin, pin_u, pin_v, junction, gidl)

    def matrices(self, linear):
        """Capacitance matrix of the nodes and each node's capacitance to the well."""
        count = len(self.names)
        well = linear.junction + np.array(self.well)
        matrix = np.zeros(linear.u.shape + (count,))
        for k in range(count):
            matrix[:, k, k] = well[:, k] + self.ground[k]
        for a, b, value in self.between:
            i, j = self.names.index(a), self.names.index(b)
            matrix[:, i, i] += value
            matrix[:, j, j] += value
            matrix[:, i, j] -= value
            matrix[:, j, i] -= value
        return matrix, well

    def admittance(self, linear, omega, index=None):
        """Small-signal admittance of the block seen from the pin, at each point's omega.

        index picks the linearisation of each point, so that a sweep reuses one DC solution
        per bias.
        """
        matrix, well = self.matrices(linear)
        pick = slice(None) if index is None else index
        s = 1j * np.asarray(omega, dtype=float)
        system = s[:, None, None] * matrix[pick] - linear.into_u[pick]
        drive = linear.into_v[pick] + s[:, None] * well[pick]
        response = np.linalg.solve(system, drive[..., None])[..., 0]
        return (linear.pin_v[pick] + s * well[pick].sum(axis=1)
                + np.sum((linear.pin_u[pick] - s[:, None] * well[pick]) * response, axis=1))

    def instant_capacitance(self, linear):
        """Capacitance of the block at the pin above its poles: the nodes move with the well
        only through their capacitive division, sum(w) - w' M^-1 w."""
        matrix, well = self.matrices(linear)
        shares = np.linalg.solve(matrix, well[..., None])[..., 0]
        return well.sum(axis=1) - np.sum(well * shares, axis=1)

    def ramp_capacitance(self, linear, ramp):
        """What a charge difference over two ramps of ramp seconds sees of the block.

        Each mode of the node equations lags the well with its own time constant, so its
        charge counts as a branch of that time constant would (see ramp_share).
        """
        matrix, well = self.matrices(linear)
        rate = np.linalg.solve(matrix, -linear.into_u)
        poles, vectors = np.linalg.eig(rate)
        inverse = np.linalg.inv(vectors)
        scaled = np.linalg.solve(matrix, np.stack([linear.into_v, well], axis=-1))
        c0 = np.einsum("pmk,pk->pm", inverse, scaled[..., 0])
        c1 = np.einsum("pmk,pk->pm", inverse, scaled[..., 1])
        a0 = np.einsum("pk,pkm->pm", linear.pin_u, vectors)
        a1 = np.einsum("pk,pkm->pm", -well, vectors)
        fast = well.sum(axis=1) + np.sum(a1 * c1, axis=1)
        remainder = a0 * c0 - poles * (a0 * c1 + a1 * c0) + a1 * c1 * poles ** 2
        step = -remainder / poles ** 2
        total = fast + np.sum(step * ramp_share(ramp * poles), axis=1)
        return np.real(total)


def ramp_share(ratio):
    """Share of a mode's charge that a charge difference sees at ramp over time constant ratio.

    Over a symmetric triangle the charge in the up ramp less that in the down ramp, over twice
    the window, is 1 - (1 - e^-r) (3 - e^-r) / (2 r), which falls as r^2 / 3 for a slow mode.
    """
    ratio = np.asarray(ratio)
    small = np.abs(ratio) < RAMP_SLOW
    safe = np.where(small, 1.0, ratio)
    lag = -np.expm1(-safe)
    share = 1 - lag * (3 - np.exp(-safe)) / (2 * safe)
    return np.where(small, ratio ** 2 / 3, share)


@dataclass(frozen=True)
class ChannelEntry:
    group: str
    device: str
    gate: float
    width: float
    ends: tuple
    channel: Channel
    device_widths: tuple = ()


@dataclass
class Linear:
    u: np.ndarray
    into_u: np.ndarray
    into_v: np.ndarray
    pin: np.ndarray
    pin_u: np.ndarray
    pin_v: np.ndarray
    junction: np.ndarray
    gidl: np.ndarray = None


def checked(kind, values, what, skip=()):
    """Every field of a dataclass as a finite float, with no field missing or unknown."""
    names = [f.name for f in fields(kind) if f.name not in skip]
    if not isinstance(values, dict):
        raise ModelError(f"{what} is not a table of parameters: {values!r}")
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{what} parameters missing: {', '.join(missing)}")
    unknown = sorted(set(values) - set(names))
    if unknown:
        raise ModelError(f"unknown {what} parameters: {', '.join(unknown)}")
    parsed = {}
    for name in names:
        value = values[name]
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value)):
            raise ModelError(f"{what} parameter {name} is not a finite number: {value!r}")
        parsed[name] = float(value)
    return parsed


def arrhenius(value, energy, kelvin):
    nominal = TNOM + CELSIUS_TO_KELVIN
    exponent = -energy / K_OVER_Q * (1 / kelvin - 1 / nominal)
    return value * (math.exp(exponent) if np.ndim(exponent) == 0 else np.exp(exponent))


@dataclass
class Element:
    """Two diodes in parallel, a bias-free capacitor, a reverse-leakage branch and the state's
    internal nodes, if it has any.

    V is the well's FBB and every current is the forward current, so both wells share it.
    The main diode (IS, N, RS, EG, XTI) carries the junctions on driven nodes and the diffusion
    charge TT. The second diode (IS2, N2, RS2, EG2, XTI2) carries the depletion charge
    (CJO, VJ, M, FC), so that its own series resistance sets where the well capacitance
    rolls off, apart from the RS that the current needs. IS follows SPICE's diode law.
    CJO and VJ follow SPICE's linear law (tlevc=1: CTA, TPB) and C0 a linear coefficient
    TC0, because the plain view's well capacitance falls with temperature, which the
    default law (tlevc=0) cannot give. The node block carries the junctions on floating and
    weakly driven stack nodes, with the channels and GIDL that set their level.
    """

    IS: float
    N: float
    RS: float
    CJO: float
    VJ: float
    M: float
    FC: float
    EG: float
    XTI: float
    TT: float
    IS2: float
    N2: float
    RS2: float
    EG2: float
    XTI2: float
    CTA: float
    TPB: float
    C0: float
    TC0: float
    IR: float
    EA: float
    VR: float
    nodes: object = None

    @classmethod
    def from_dict(cls, values, laws=None):
        if not isinstance(values, dict):
            raise ModelError(f"model parameters are not a table: {values!r}")
        old = sorted({"stack", "slow"} & set(values))
        if old:
            raise ModelError(f"model parameters carry {' and '.join(old)}, the stack path and slow "
                             f"branch of the old model format, which internal nodes replace; fit "
                             f"the cell again with `gatebiasnet fit`")
        values = dict(values)
        if "nodes" not in values:
            raise ModelError("model parameters missing: nodes")
        block = values.pop("nodes")
        block = None if block is None else NodeBlock.from_dict(block, laws)
        element = cls(**checked(cls, values, "model", skip=("nodes",)), nodes=block)
        element.validate()
        return element

    def to_dict(self):
        values = {f.name: getattr(self, f.name) for f in fields(self) if f.name != "nodes"}
        values["nodes"] = None if self.nodes is None else self.nodes.to_dict()
        return values

    def validate(self):
        if self.IS <= 0 or self.N <= 0 or self.RS < 0 or self.VR <= 0 or self.IR < 0:
            raise ModelError("IS, N and VR must be positive, RS and IR not negative")
        if self.IS2 <= 0 or self.N2 <= 0 or self.RS2 < 0 or self.TT < 0:
            raise ModelError("IS2 and N2 must be positive, RS2 and TT not negative")
        if not 0 < self.M < 1 or not 0 < self.FC < 1 or self.VJ <= 0 or self.CJO < 0:
            raise ModelError("M and FC must lie in (0, 1), VJ positive and CJO not negative")
        if self.nodes is not None:
            self.nodes.validate()

    # temperature laws
    def at(self, temp):
        """Parameters at one temperature, for a netlist whose TNOM equals that temperature."""
        kelvin = temp + CELSIUS_TO_KELVIN
        nominal = TNOM + CELSIUS_TO_KELVIN
        delta = temp - TNOM
        leakage = self.IR * math.exp(-self.EA / K_OVER_Q * (1 / kelvin - 1 / nominal))
        return {
            "IS": saturation(self.IS, self.N, self.EG, self.XTI, kelvin),
            "N": self.N,
            "RS": self.RS,
            "TT": self.TT,
            "IS2": saturation(self.IS2, self.N2, self.EG2, self.XTI2, kelvin),
            "N2": self.N2,
            "RS2": self.RS2,
            "CJO": self.CJO * (1 + self.CTA * delta),
            "VJ": self.VJ - self.TPB * delta,
            "M": self.M,
            "FC": self.FC,
            "C0": self.C0 * (1 + self.TC0 * delta),
            "IR": leakage,
            "VR": self.VR,
            "VT": K_OVER_Q * kelvin,
        }

    def junctions(self, fbb, temp):
        """Junction voltage, current and conductance of the main and the second diode."""
        p = self.at(temp)
        v = np.asarray(fbb, dtype=float)
        main = branch(v, p["IS"], p["N"] * p["VT"], p["RS"])
        second = branch(v, p["IS2"], p["N2"] * p["VT"], p["RS2"])
        return main, second, p

    def fast_current(self, fbb, temp):
        """Both diodes less the leakage branch, without the internal nodes."""
        v = np.asarray(fbb, dtype=float)
        main, second, p = self.junctions(v, temp)
        return main[1] + second[1] - p["IR"] * (1 - v / p["VR"])

    def current(self, fbb, temp):
        total = self.fast_current(fbb, temp)
        if self.nodes is not None:
            v = np.asarray(fbb, dtype=float)
            pin = self.nodes.linearised(v.ravel(), temp).pin
            total = total + pin.reshape(v.shape)
        return total

    def capacitance(self, fbb, temp):
        """Terminal capacitance of the fast parts: each diode's charge seen through its own RS,
        plus C0."""
        main, second, p = self.junctions(fbb, temp)
        diffusion = p["TT"] * main[2] / (1 + p["RS"] * main[2]) ** 2
        junction = depletion(second[0], p) / (1 + p["RS2"] * second[2]) ** 2
        return diffusion + junction + p["C0"]

    def operating(self, fbb, temp):
        """Current, DC conductance dI/dV and capacitance above the internal poles at the well's
        FBB, with one DC solution of the internal nodes. Each diode conducts through its own RS
        beside the leakage branch; above their poles the internal nodes take charge only
        through their capacitive division."""
        v = np.asarray(fbb, dtype=float)
        main, second, p = self.junctions(v, temp)
        current = self.fast_current(v, temp)
        conductance = (main[2] / (1 + p["RS"] * main[2]) + second[2] / (1 + p["RS2"] * second[2])
                       + p["IR"] / p["VR"])
        capacitance = self.capacitance(v, temp)
        if self.nodes is not None:
            linear = self.nodes.linearised(v.ravel(), temp)
            current = current + linear.pin.reshape(v.shape)
            conductance = conductance + self.nodes.admittance(
                linear, np.zeros(v.size)).real.reshape(v.shape)
            capacitance = capacitance + self.nodes.instant_capacitance(linear).reshape(v.shape)
        return current, conductance, capacitance

    def ramp_capacitance(self, fbb, temp, ramp, linear=None):
        """What a charge difference over ramps of ramp seconds sees: the fast capacitance and
        the share of each internal mode that keeps up."""
        total = self.capacitance(fbb, temp)
        if self.nodes is not None:
            v = np.atleast_1d(np.asarray(fbb, dtype=float))
            linear = linear or self.nodes.linearised(window_centre(v), temp)
            total = total + self.nodes.ramp_capacitance(linear, ramp)
        return total

    def capacitance_at(self, fbb, temp, frequency, linear=None):
        """C(f) = Im(Y) / (2 pi f) of the small-signal admittance at the well's FBB.

        Each diode is its junction conductance and charge behind its own RS, so the fast part
        rolls off where w C RS nears one. The internal nodes add their charge through the
        linearised node equations, one small complex solve per point. Bias and frequency
        broadcast together.
        """
        v, f = np.broadcast_arrays(np.asarray(fbb, dtype=float),
                                   np.asarray(frequency, dtype=float))
        omega = 2 * np.pi * f

        # junctions and nodes once per bias, since a sweep repeats each bias at every frequency
        biases, index = np.unique(v, return_inverse=True)
        index = index.reshape(v.shape)
        main, second, p = self.junctions(biases, temp)
        diffusion = (p["TT"] * main[2])[index]
        junction = depletion(second[0], p)[index]
        admittance = 1j * omega * p["C0"]
        for conductance, charge, resistance in ((main[2][index], diffusion, p["RS"]),
                                                 (second[2][index], junction, p["RS2"])):
            inner = conductance + 1j * omega * charge
            admittance = admittance + inner / (1 + resistance * inner)
        if self.nodes is not None:
            linear = linear or self.nodes.linearised(biases, temp)
            flat = self.nodes.admittance(linear, omega.ravel(), index.ravel())
            admittance = admittance + flat.reshape(v.shape)
        return admittance.imag / omega


def window_centre(fbb):
    """Bias at the centre of a charge difference's window, which starts at 0 V at zero FBB."""
    v = np.asarray(fbb, dtype=float)
    return np.where(v <= 0, 0.5 * WINDOW, v)


# the charge difference's window, as the measurement takes it
WINDOW = 0.01


@dataclass(frozen=True)
class Average:
    """A state mean: every state's element at 1 / states, so that each one's parts stay as built."""

    members: tuple

    def __post_init__(self):
        if not self.members:
            raise ModelError("a state mean needs at least one element")

    def current(self, fbb, temp):
        return sum(member.current(fbb, temp) for member in self.members) / len(self.members)

    def capacitance(self, fbb, temp):
        return sum(member.capacitance(fbb, temp) for member in self.members) / len(self.members)

    def ramp_capacitance(self, fbb, temp, ramp):
        return sum(member.ramp_capacitance(fbb, temp, ramp)
                   for member in self.members) / len(self.members)

    def capacitance_at(self, fbb, temp, frequency):
        return sum(member.capacitance_at(fbb, temp, frequency)
                   for member in self.members) / len(self.members)

    @property
    def nodes(self):
        """The first member's internal nodes, so that a mean with any is refused where an
        element with internal nodes is."""
        return next((member.nodes for member in self.members if member.nodes is not None), None)


def element_of(elements, name):
    """The element of one state, or the state mean built from the states it names."""
    if name not in elements:
        raise ModelError(f"no element {name!r}")
    entry = elements[name]
    if "parameters" in entry:
        return Element.from_dict(entry["parameters"])
    if "average_of" in entry:
        states = entry["average_of"]
        if (not isinstance(states, list) or not states
                or not all(isinstance(state, str) for state in states)):
            raise ModelError(f"element {name!r}: average_of is not a list of states")
        if len(set(states)) != len(states):
            raise ModelError(f"element {name!r}: average_of names a state twice")
        missing = [state for state in states
                   if state == name or "parameters" not in elements.get(state, {})]
        if missing:
            raise ModelError(f"element {name!r} averages state {missing[0]!r}, which has no "
                             f"parameters")
        return Average(tuple(Element.from_dict(elements[state]["parameters"]) for state in states))
    raise ModelError(f"element {name!r} has neither parameters nor average_of")


def saturation(current, emission, gap, exponent, kelvin):
    """SPICE's IS at one temperature."""
    ratio = kelvin / (TNOM + CELSIUS_TO_KELVIN)
    nvt = emission * K_OVER_Q * kelvin
    power = (ratio - 1) * gap / nvt
    scale = math.exp(power) if np.ndim(power) == 0 else np.exp(power)
    return current * scale * ratio ** (exponent / emission)


def branch(v, saturation_current, nvt, resistance):
    """Junction voltage, current and conductance of a diode behind its series resistance."""
    if resistance == 0:
        diode = saturation_current * np.expm1(v / nvt)
        return v, diode, (diode + saturation_current) / nvt
    scale = saturation_current * resistance / nvt
    omega = wrightomega(np.log(scale) + (v + saturation_current * resistance) / nvt).real
    diode = omega * nvt / resistance - saturation_current
    return v - diode * resistance, diode, (diode + saturation_current) / nvt


def depletion(vj, p):
    """SPICE's depletion capacitance, linear above FC VJ."""
    vj = np.asarray(vj, dtype=float)
    knee = p["FC"] * p["VJ"]
    below = np.minimum(vj, knee)
    lower = p["CJO"] * (1 - below / p["VJ"]) ** (-p["M"])
    upper = p["CJO"] / (1 - p["FC"]) ** (1 + p["M"]) * (1 - p["FC"] * (1 + p["M"]) + p["M"] * vj / p["VJ"])
    return np.where(vj < knee, lower, upper)


def current_allowance(measured):
    return CURRENT_REL * np.abs(measured) + CURRENT_ABS


def cap_allowance(measured):
    return CAP_REL * np.abs(measured) + CAP_ABS


def excess(model, measured, allowance):
    """Error over its allowance; at most 1 passes."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.shape != measured.shape:
        raise ModelError("model and measurement differ in length")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(measured)):
        raise ModelError("a model or measured value is not finite")
    return np.abs(model - measured) / allowance(measured)


def worst(ratios, labels):
    """The largest ratio and its label."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size == 0:
        raise ModelError("no points to judge")
    if len(labels) != ratios.size:
        raise ModelError("labels and ratios differ in length")
    if not np.all(np.isfinite(ratios)):
        raise ModelError("a ratio to judge is not finite")
    index = int(np.argmax(ratios))
    return float(ratios[index]), labels[index]

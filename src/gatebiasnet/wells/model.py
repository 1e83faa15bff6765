# Junction element of one well
import math
from dataclasses import dataclass, fields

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


# stack node solution in volts from the well's rail: halvings of the bracket, then Newton
# steps inside it until the node moves by a few rounding units of itself
STACK_SPAN = 2.0
STACK_HALVINGS = 12
STACK_STEPS = 50
STACK_BISECTION = 64
STACK_REL = 4 * np.finfo(float).eps
STACK_ABS = 1e-20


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


@dataclass
class StackPath(Part):
    """A floating node of a transistor stack, in the coordinates of its well.

    u is the node's distance from the well's own rail and V the well's FBB. The off
    transistors on the rail's side feed the node, IF exp(V / (NF VT)) (1 - exp(-u / VT)),
    so the feed grows as the body effect lowers their threshold. Those on the far side
    drain it, ID exp((V / ND - u / NU) / VT). The node's junctions conduct to the well,
    ISJ (exp((V - u) / (NJ VT)) - 1), and that is all the pin sees. IF and ID follow an
    Arrhenius law (EAF, EAD) and ISJ SPICE's diode law (EGJ, XTIJ).
    """

    IF: float
    NF: float
    EAF: float
    ID: float
    ND: float
    NU: float
    EAD: float
    ISJ: float
    NJ: float
    EGJ: float
    XTIJ: float

    WHAT = "stack path"

    def validate(self):
        if min(self.IF, self.ID, self.ISJ) <= 0:
            raise ModelError("stack path IF, ID and ISJ must be positive")
        if min(self.NF, self.ND, self.NU, self.NJ) <= 0:
            raise ModelError("stack path NF, ND, NU and NJ must be positive")

    def at(self, temp):
        """Parameters at one temperature, or at one per point for an array."""
        kelvin = temp + CELSIUS_TO_KELVIN
        return {
            "IF": arrhenius(self.IF, self.EAF, kelvin),
            "NF": self.NF,
            "ID": arrhenius(self.ID, self.EAD, kelvin),
            "ND": self.ND,
            "NU": self.NU,
            "ISJ": saturation(self.ISJ, self.NJ, self.EGJ, self.XTIJ, kelvin),
            "NJ": self.NJ,
            "VT": K_OVER_Q * kelvin,
        }

    def balance(self, u, v, p):
        """Feed less drain less junction current at the node, and its slope in u (positive)."""
        vt = p["VT"]
        feed = p["IF"] * np.exp(v / (p["NF"] * vt))
        drain = p["ID"] * np.exp((v / p["ND"] - u / p["NU"]) / vt)
        junction = p["ISJ"] * np.exp((v - u) / (p["NJ"] * vt))
        value = feed * -np.expm1(-u / vt) - drain - (junction - p["ISJ"])
        slope = feed * np.exp(-u / vt) / vt + drain / (p["NU"] * vt) + junction / (p["NJ"] * vt)
        return value, slope

    def node(self, fbb, temp):
        """Distance of the node from the rail where its currents balance.

        temp may be one temperature or one per bias point. The balance rises with u, so the
        bracket [0, STACK_SPAN] is halved first and Newton steps that would leave it are
        replaced by halvings. Where the steps do not settle, the bracket is halved to the end
        instead, as the fit's early trials can ask for.
        """
        temps = np.asarray(temp, dtype=float)
        v = np.asarray(fbb, dtype=float)
        p = self.at(temps)
        low = np.zeros(np.broadcast(v, temps).shape)
        high = np.full_like(low, STACK_SPAN)
        low, high = self.halve(low, high, v, p, STACK_HALVINGS)
        u = 0.5 * (low + high)
        for _ in range(STACK_STEPS):
            value, slope = self.balance(u, v, p)
            low = np.where(value < 0, u, low)
            high = np.where(value > 0, u, high)
            step = u - value / slope
            inside = (step >= low) & (step <= high)
            moved = np.where(value == 0, u, np.where(inside, step, 0.5 * (low + high)))
            settled = np.all(np.abs(moved - u) <= STACK_REL * np.abs(u) + STACK_ABS)
            u = moved
            if settled:
                return u
        low = np.zeros_like(u)
        high = np.full_like(u, STACK_SPAN)
        low, high = self.halve(low, high, v, p, STACK_BISECTION)
        return 0.5 * (low + high)

    def halve(self, low, high, v, p, count):
        """The bracket of the node after count halvings."""
        for _ in range(count):
            middle = 0.5 * (low + high)
            rising = self.balance(middle, v, p)[0] < 0
            low = np.where(rising, middle, low)
            high = np.where(rising, high, middle)
        return low, high

    def current(self, fbb, temp):
        """Forward current of the node's junctions into the well."""
        p = self.at(temp)
        v = np.asarray(fbb, dtype=float)
        u = self.node(v, temp)
        return p["ISJ"] * np.expm1((v - u) / (p["NJ"] * p["VT"]))


# the slow branch's depletion law is linear above this fraction of VJS, as SPICE's FC
SLOW_FC = 0.5


@dataclass
class SlowBranch(Part):
    """Charge of weakly driven internal nodes, which follows the well through a subthreshold
    channel.

    A depletion charge sits on a node of its own, with SPICE's linear temperature laws
    (CJO = CS (1 + TCS (T - TNOM)), VJ = VJS - TPS (T - TNOM), M = MS, FC = SLOW_FC). It is
    reached from the well through GS = GS1 A(EAS1) + GS2 A(EAS2) exp(V / (NS VT (1 + TNS
    (T - TNOM)))), with A an Arrhenius factor about TNOM. The second term is the subthreshold
    channel whose threshold the FBB lowers, which takes over when hot. Its slope in FBB is not
    that of a fixed emission coefficient (nor3_4 n-well, state 100: 75 mV per e-fold at 25 C,
    118 mV at 85 C and 141 mV at 125 C), hence TNS. The first term holds the conductance cold,
    where it barely moves with FBB (same state, -40 C: 3.7 pS at 0 V and 3.5 pS at 0.55 V).
    No current flows through the branch at DC, so its node rests at the well's FBB and its
    small-signal admittance is j w CS GS / (GS + j w CS).
    """

    CS: float
    VJS: float
    MS: float
    TCS: float
    TPS: float
    GS1: float
    EAS1: float
    GS2: float
    EAS2: float
    NS: float
    TNS: float

    WHAT = "slow branch"

    def validate(self):
        if self.CS < 0 or self.VJS <= 0 or not 0 < self.MS < 1:
            raise ModelError("slow branch CS must not be negative, VJS must be positive and MS "
                             "lie in (0, 1)")
        if self.GS1 <= 0 or self.GS2 < 0 or self.NS <= 0:
            raise ModelError("slow branch GS1 and NS must be positive and GS2 not negative")

    def at(self, temp):
        kelvin = np.asarray(temp, dtype=float) + CELSIUS_TO_KELVIN
        delta = np.asarray(temp, dtype=float) - TNOM
        return {
            "CJO": self.CS * (1 + self.TCS * delta),
            "VJ": self.VJS - self.TPS * delta,
            "M": self.MS,
            "FC": SLOW_FC,
            "G1": arrhenius(self.GS1, self.EAS1, kelvin),
            "G2": arrhenius(self.GS2, self.EAS2, kelvin),
            "SLOPE": self.NS * K_OVER_Q * kelvin * (1 + self.TNS * delta),
        }

    def charge_capacitance(self, fbb, temp):
        """Small-signal capacitance of the branch's charge at the well's FBB."""
        return depletion(fbb, self.at(temp))

    def conductance(self, fbb, temp):
        p = self.at(temp)
        return p["G1"] + p["G2"] * np.exp(np.asarray(fbb, dtype=float) / p["SLOPE"])

    def admittance(self, fbb, temp, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        capacitance = self.charge_capacitance(fbb, temp)
        conductance = self.conductance(fbb, temp)
        return 1j * omega * capacitance * conductance / (conductance + 1j * omega * capacitance)

    def ramp_share(self, fbb, temp, ramp):
        """Capacitance that a charge difference over an up and a down ramp of ramp seconds
        each sees of the branch.

        The branch lags the well by tau = C / G. Over a symmetric triangle its charge in the
        up ramp less that in the down ramp, over twice the window, is
        C (1 - (1 - e^-r) (3 - e^-r) / (2 r)) with r = ramp / tau, which falls as r^2 / 3
        when the branch is slow.
        """
        capacitance = self.charge_capacitance(fbb, temp)
        ratio = ramp * self.conductance(fbb, temp) / np.maximum(capacitance, 1e-30)
        lag = -np.expm1(-ratio)
        share = np.where(ratio < 1e-4, np.minimum(ratio, 1e-4) ** 2 / 3,
                         1 - lag * (3 - np.exp(-ratio)) / (2 * np.maximum(ratio, 1e-300)))
        return capacitance * share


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
    """Two diodes in parallel, a bias-free capacitor, a reverse-leakage branch and the stack
    paths of the state's floating nodes, if it has any.

    V is the well's FBB and every current is the forward current, so both wells share it.
    The main diode (IS, N, RS, EG, XTI) carries the junctions on driven nodes and the diffusion
    charge TT. The second diode (IS2, N2, RS2, EG2, XTI2) carries the depletion charge
    (CJO, VJ, M, FC), so that its own series resistance sets where the well capacitance
    rolls off, apart from the RS that the current needs. IS follows SPICE's diode law.
    CJO and VJ follow SPICE's linear law (tlevc=1: CTA, TPB) and C0 a linear coefficient
    TC0, because the plain view's well capacitance falls with temperature, which the
    default law (tlevc=0) cannot give.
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
    stack: tuple = ()
    slow: tuple = ()

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise ModelError(f"model parameters are not a table: {values!r}")
        values = dict(values)
        parts = {}
        for name, kind in (("stack", StackPath), ("slow", SlowBranch)):
            if name not in values:
                raise ModelError(f"model parameters missing: {name}")
            entries = values.pop(name)
            if not isinstance(entries, list):
                raise ModelError(f"model parameter {name} is not a list: {entries!r}")
            parts[name] = tuple(kind.from_dict(entry) for entry in entries)
        if len(parts["slow"]) > 1:
            raise ModelError("an element carries at most one slow branch")
        parsed = checked(cls, values, "model", skip=("stack", "slow"))
        element = cls(**parsed, **parts)
        element.validate()
        return element

    def to_dict(self):
        values = {f.name: getattr(self, f.name) for f in fields(self)
                  if f.name not in ("stack", "slow")}
        values["stack"] = [path.to_dict() for path in self.stack]
        values["slow"] = [branch.to_dict() for branch in self.slow]
        return values

    def validate(self):
        if self.IS <= 0 or self.N <= 0 or self.RS < 0 or self.VR <= 0 or self.IR < 0:
            raise ModelError("IS, N and VR must be positive, RS and IR not negative")
        if self.IS2 <= 0 or self.N2 <= 0 or self.RS2 < 0 or self.TT < 0:
            raise ModelError("IS2 and N2 must be positive, RS2 and TT not negative")
        if not 0 < self.M < 1 or not 0 < self.FC < 1 or self.VJ <= 0 or self.CJO < 0:
            raise ModelError("M and FC must lie in (0, 1), VJ positive and CJO not negative")
        for path in self.stack:
            path.validate()
        for branch in self.slow:
            branch.validate()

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

    def current(self, fbb, temp):
        v = np.asarray(fbb, dtype=float)
        main, second, p = self.junctions(v, temp)
        total = main[1] + second[1] - p["IR"] * (1 - v / p["VR"])
        for path in self.stack:
            total = total + path.current(v, temp)
        return total

    def capacitance(self, fbb, temp):
        """Terminal capacitance: each diode's charge seen through its own RS, plus C0."""
        main, second, p = self.junctions(fbb, temp)
        diffusion = p["TT"] * main[2] / (1 + p["RS"] * main[2]) ** 2
        junction = depletion(second[0], p) / (1 + p["RS2"] * second[2]) ** 2
        return diffusion + junction + p["C0"]

    def ramp_capacitance(self, fbb, temp, ramp):
        """What a charge difference over ramps of ramp seconds sees: the fast capacitance and
        the share of the slow branch that keeps up."""
        total = self.capacitance(fbb, temp)
        for slow in self.slow:
            total = total + slow.ramp_share(fbb, temp, ramp)
        return total

    def capacitance_at(self, fbb, temp, frequency):
        """C(f) = Im(Y) / (2 pi f) of the small-signal admittance at the well's FBB.

        Each diode is its junction conductance and charge behind its own RS, so the fast part
        rolls off where w C RS nears one, and tends to capacitance() at low frequency. The
        slow branch adds its charge below its step. Bias and frequency broadcast together.
        """
        v, f = np.broadcast_arrays(np.asarray(fbb, dtype=float),
                                   np.asarray(frequency, dtype=float))
        omega = 2 * np.pi * f

        # junctions once per bias, since a sweep repeats each bias at every frequency
        biases, index = np.unique(v, return_inverse=True)
        main, second, p = self.junctions(biases, temp)
        diffusion = (p["TT"] * main[2])[index]
        junction = depletion(second[0], p)[index]
        admittance = 1j * omega * p["C0"]
        for conductance, charge, resistance in ((main[2][index], diffusion, p["RS"]),
                                                 (second[2][index], junction, p["RS2"])):
            inner = conductance + 1j * omega * charge
            admittance = admittance + inner / (1 + resistance * inner)
        for slow in self.slow:
            admittance = admittance + slow.admittance(v, temp, f)
        return admittance.imag / omega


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

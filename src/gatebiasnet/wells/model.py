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


@dataclass
class Element:
    """Two diodes in parallel, a bias-free capacitor and a reverse-leakage branch.

    V is the well's FBB and every current is the forward current, so both wells share it.
    The main diode (IS, N, RS, EG, XTI) carries most of the conduction and the diffusion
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

    @classmethod
    def from_dict(cls, values):
        names = [f.name for f in fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise ModelError(f"model parameters missing: {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"unknown model parameters: {', '.join(unknown)}")
        parsed = {}
        for name in names:
            value = values[name]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"model parameter {name} is not a finite number: {value!r}")
            parsed[name] = float(value)
        element = cls(**parsed)
        element.validate()
        return element

    def to_dict(self):
        return {f.name: getattr(self, f.name) for f in fields(self)}

    def validate(self):
        if self.IS <= 0 or self.N <= 0 or self.RS < 0 or self.VR <= 0 or self.IR < 0:
            raise ModelError("IS, N and VR must be positive, RS and IR not negative")
        if self.IS2 <= 0 or self.N2 <= 0 or self.RS2 < 0 or self.TT < 0:
            raise ModelError("IS2 and N2 must be positive, RS2 and TT not negative")
        if not 0 < self.M < 1 or not 0 < self.FC < 1 or self.VJ <= 0 or self.CJO < 0:
            raise ModelError("M and FC must lie in (0, 1), VJ positive and CJO not negative")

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
        return main[1] + second[1] - p["IR"] * (1 - v / p["VR"])

    def capacitance(self, fbb, temp):
        """Terminal capacitance: each diode's charge seen through its own RS, plus C0."""
        main, second, p = self.junctions(fbb, temp)
        diffusion = p["TT"] * main[2] / (1 + p["RS"] * main[2]) ** 2
        junction = depletion(second[0], p) / (1 + p["RS2"] * second[2]) ** 2
        return diffusion + junction + p["C0"]


def saturation(current, emission, gap, exponent, kelvin):
    """SPICE's IS at one temperature."""
    ratio = kelvin / (TNOM + CELSIUS_TO_KELVIN)
    nvt = emission * K_OVER_Q * kelvin
    return current * math.exp((ratio - 1) * gap / nvt) * ratio ** (exponent / emission)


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
    index = int(np.argmax(ratios))
    return float(ratios[index]), labels[index]

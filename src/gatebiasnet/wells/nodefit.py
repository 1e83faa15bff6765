# Channel fits and the node block of one state
import numpy as np
from scipy.optimize import least_squares

from gatebiasnet.wells.model import Channel, ModelError, NodeBlock
from gatebiasnet.wells.nodes import VDD

# channel parameters as fitted: log10 of ISP, then the rest as they are
CHANNEL_NAMES = ("log_ISP", "EAI", "VTO", "TCV", "GAMMA", "PHI", "NSUB", "SIGMA")
CHANNEL_BOUNDS = {
    "log_ISP": (-16.0, -2.0),
    "EAI": (-1.5, 2.0),
    "VTO": (-1.0, 2.5),
    "TCV": (-0.01, 0.01),
    "GAMMA": (0.0, 2.0),
    "PHI": (0.7, 3.0),
    "NSUB": (1.0, 4.0),
    "SIGMA": (0.0, 0.5),
}
CHANNEL_STARTS = (0.3, 0.7, 1.1)
QUANTITIES = ("i", "gm", "gds", "gmbs")

# Each quantity is fitted relative to its size, 5% per unit, down to a floor far below any
# pin current, because a node's level is set by the balance of currents of 1e-20 A when cold.
CHANNEL_REL = 0.05
CHANNEL_FLOORS = {"i": 1e-22, "gm": 1e-21, "gds": 1e-21, "gmbs": 1e-21}

# every channel fit ends on its tolerance within this many evaluations
CHANNEL_TOLERANCE = 1e-10
CHANNEL_EVALUATIONS = 20000

# starting linear capacitances per device end on a node, in fF
GROUND_START = 0.1
WELL_START = 0.02
BETWEEN_START = 0.02
CAP_BOUND = (0.0, 200.0)


class NodeFitError(RuntimeError):
    pass


def mirrored(voltage, well):
    """A node's distance from the well's own rail."""
    voltage = np.asarray(voltage, dtype=float)
    return VDD - voltage if well == "n" else voltage


def channel_of(x):
    values = dict(zip(CHANNEL_NAMES, x))
    values["ISP"] = 10 ** values.pop("log_ISP")
    return Channel(**values)


def group_data(rows, well, group):
    """The measured points of one group, in mirrored volts."""
    mine = [row for row in rows if row["well"] == well and row["group"] == group]
    if not mine:
        raise NodeFitError(f"group {group} of the {well}-well has no measured points")
    table = {
        "ua": mirrored([row["v_a"] for row in mine], well),
        "ub": mirrored([row["v_b"] for row in mine], well),
        "v": np.array([row["fbb_n"] if well == "n" else row["fbb_p"] for row in mine]),
        "temp": np.array([row["temp"] for row in mine]),
    }
    for name in QUANTITIES + ("gidl_a", "gidl_b"):
        table[name] = np.array([row[name] for row in mine], dtype=float)

    # the table signs the current by the ends' order; the fit takes its size
    table["i"] = np.abs(table["i"])
    return table


def channel_residuals(x, data, gate):
    channel = channel_of(x)
    model = channel.measured_form(data["ua"], data["ub"], gate, data["v"], data["temp"])
    parts = []
    for name, value in zip(QUANTITIES, model):
        measured = data[name]
        parts.append((value - measured) / (CHANNEL_REL * np.maximum(np.abs(measured),
                                                                     CHANNEL_FLOORS[name])))
    result = np.concatenate(parts)
    if not np.all(np.isfinite(result)):
        return np.full_like(result, 1e6)
    return result


def fit_channel(data, gate, what):
    """EKV parameters of one group from its current, gm, gds and gmbs at every fit point.

    Each threshold start sets the specific current from the median ratio of the measured
    current to the model's, and the lowest cost that meets its tolerance is kept.
    """
    low = np.array([CHANNEL_BOUNDS[name][0] for name in CHANNEL_NAMES])
    high = np.array([CHANNEL_BOUNDS[name][1] for name in CHANNEL_NAMES])
    best = None
    failures = []
    for threshold in CHANNEL_STARTS:
        x = np.array([-8.0, 0.0, threshold, 0.0, 0.3, 0.8, 1.4, 0.05])
        unit = channel_of(x).measured_form(data["ua"], data["ub"], gate, data["v"], data["temp"])[0]
        usable = (unit > 0) & (data["i"] > 0)
        if usable.any():
            ratio = np.median(np.log10(data["i"][usable] / unit[usable]))
            x[0] = float(np.clip(x[0] + ratio, low[0] + 0.1, high[0] - 0.1))
        result = least_squares(channel_residuals, x, bounds=(low, high), args=(data, gate),
                               x_scale="jac", ftol=CHANNEL_TOLERANCE, xtol=CHANNEL_TOLERANCE,
                               gtol=CHANNEL_TOLERANCE, max_nfev=CHANNEL_EVALUATIONS)
        if not result.success or result.nfev >= CHANNEL_EVALUATIONS:
            failures.append(f"start VTO {threshold:g} V: {result.message}")
            continue
        if best is None or result.cost < best.cost:
            best = result
    if best is None:
        raise NodeFitError(f"{what}: no start of the channel fit met its tolerance "
                           f"({failures[0]})")
    channel = channel_of(best.x)
    model = channel.measured_form(data["ua"], data["ub"], gate, data["v"], data["temp"])
    errors = {}
    for name, value in zip(QUANTITIES, model):
        scale = np.maximum(np.abs(data[name]), CHANNEL_FLOORS[name])
        errors[name] = float(np.max(np.abs(value - data[name]) / scale))
    return channel, errors


def build_block(skeleton, group_rows, well, laws=None, what="state"):
    """The node block of one state: every channel fitted, linear capacitances at their starts.

    Returns the block and each channel's worst relative error per quantity.
    """
    ends = {name: 0 for name in skeleton["nodes"]}
    entries = []
    errors = {}
    for entry in skeleton["channels"]:
        data = group_data(group_rows, well, entry["group"])
        channel, errors[entry["group"]] = fit_channel(data, entry["gate"],
                                                      f"{what}, channel {entry['group']}")
        entries.append({"group": entry["group"], "device": entry["device"],
                        "gate": entry["gate"], "width": entry["width"],
                        "device_widths": list(entry["device_widths"]),
                        "ends": list(entry["ends"]), "parameters": channel.to_dict()})
        for end in entry["ends"]:
            if isinstance(end, str):
                ends[end] += 1
    pairs = sorted({tuple(sorted(end for end in entry["ends"]))
                    for entry in skeleton["channels"]
                    if all(isinstance(end, str) for end in entry["ends"])})
    values = {
        "names": list(skeleton["nodes"]),
        "junctions": [dict(item) for item in skeleton["junctions"]],
        "channels": entries,
        "ground_fF": [GROUND_START * max(ends[name], 1) for name in skeleton["nodes"]],
        "well_fF": [WELL_START * max(ends[name], 1) for name in skeleton["nodes"]],
        "between": [{"ends": list(pair), "fF": BETWEEN_START} for pair in pairs],
    }
    try:
        block = NodeBlock.from_dict(values, laws)
    except ModelError as error:
        raise NodeFitError(f"{what}: {error}") from None
    return block, errors


def cap_names(block):
    """Fit parameter names of the block's linear capacitances, in fF."""
    count = len(block.names)
    return ([f"NG{k}_fF" for k in range(count)] + [f"NW{k}_fF" for k in range(count)]
            + [f"NB{k}_fF" for k in range(len(block.between))])


def cap_values(block):
    values = [c * 1e15 for c in block.ground] + [c * 1e15 for c in block.well]
    return dict(zip(cap_names(block), values + [c * 1e15 for _, _, c in block.between]))


def with_caps(block, values):
    """The block with the capacitances of a fit's parameter values, in fF."""
    count = len(block.names)
    ground = [values[f"NG{k}_fF"] * 1e-15 for k in range(count)]
    well = [values[f"NW{k}_fF"] * 1e-15 for k in range(count)]
    between = [values[f"NB{k}_fF"] * 1e-15 for k in range(len(block.between))]
    return block.with_caps(ground, well, between)


def node_errors(block, group_rows, well):
    """Worst distance in volts between each node's DC solution and its measured voltage."""
    measured = {}
    for row in group_rows:
        if row["well"] != well:
            continue
        fbb = row["fbb_n"] if well == "n" else row["fbb_p"]
        for side in ("a", "b"):
            node = row[f"node_{side}"]
            if node in block.names:
                measured[(row["temp"], fbb, node)] = float(mirrored(row[f"v_{side}"], well))
    worst = {}
    for temp in sorted({key[0] for key in measured}):
        biases = sorted({key[1] for key in measured if key[0] == temp})
        solution = block.solve(np.array(biases), temp)
        for row, fbb in enumerate(biases):
            for k, node in enumerate(block.names):
                if (temp, fbb, node) in measured:
                    error = abs(solution[row, k] - measured[(temp, fbb, node)])
                    if node not in worst or error > worst[node][0]:
                        worst[node] = (float(error), f"{temp:g} C, {fbb:g} V")
    return worst


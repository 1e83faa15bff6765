# Well current and capacitance measurement
import csv
import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from gatebiasnet import spice
from gatebiasnet.kit import get_kit
from gatebiasnet.wells import paths

FIT_TEMPS = (-40.0, 25.0, 125.0)
HELD_TEMPS = (0.0, 85.0)
FBB_MAX = 0.55
CURRENT_STEP = 0.025
CAP_STEP = 0.05
SINGLE_WELL = (0.25, 0.55)
CAP_DV = 0.01
RAMP = 2e-9
RAMP_START = 0.1e-9
RAMP_STEP = 20e-12
AC_FREQUENCY = 1e6

# AC sweep at every capacitance point: five points per decade from 1 Hz to 10 GHz at the fit
# points, and the geometric midpoints between them at the held-out points. C(f) is judged up
# to 1 GHz; above it the kit's body network rolls the capacitance off and the sweep is reported.
PER_DECADE = 5
SWEEP_DECADES = (0, 10)
JUDGED_MAX = 1e9
# a printed frequency matches its grid point within this fraction
FREQUENCY_MATCH = 1e-6
WELLS = ("n", "p")
SOURCES = {"n": "vnw", "p": "vpw"}

PATH_FIELDS = ["direct_n", "reverse_n", "internal_n", "node_n",
               "direct_p", "reverse_p", "internal_p", "node_p"]
ROW_FIELDS = ["purpose", "kind", "state", "temp", "well", "fbb_n", "fbb_p",
              "i_vpb", "i_vnb", "c"] + PATH_FIELDS
SWEEP_FIELDS = ["purpose", "state", "temp", "well", "fbb_n", "fbb_p", "frequency", "c"]
RAW_FIELDS = ["state", "temp", "fbb_n", "fbb_p", "well", "device", "quantity", "node", "class",
              "value"]
GROUP_FIELDS = ["state", "temp", "well", "fbb_n", "fbb_p", "group", "node_a", "node_b",
                "v_a", "v_b", "i", "gm", "gds", "gmbs", "gidl_a", "gidl_b"]
GROUP_VALUES = ["v_a", "v_b", "i", "gm", "gds", "gmbs", "gidl_a", "gidl_b"]


class MeasurementError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    kind: str
    fbb_n: float
    fbb_p: float
    well: str = ""
    purpose: str = "fit"

    @property
    def fbb(self):
        return self.fbb_n if self.well == "n" else self.fbb_p

    def key(self, state):
        return (self.kind, state, self.well, f"{self.fbb_n:.4f}", f"{self.fbb_p:.4f}")

    @property
    def split(self):
        """Fit currents are split by conduction path; held-out points keep the pin current."""
        return self.kind == "dc" and self.purpose == "fit"


def steps(step, start=0.0, stop=FBB_MAX):
    count = round((stop - start) / step)
    return [round(start + index * step, 6) for index in range(count + 1)]


def midpoints(step):
    grid = steps(step)
    return [round((a + b) / 2, 6) for a, b in zip(grid, grid[1:])]


def fit_points(temp):
    if temp not in FIT_TEMPS:
        return []
    points = [Point("dc", v, v) for v in steps(CURRENT_STEP)]
    points += [Point("cap", v, v, well) for well in WELLS for v in steps(CAP_STEP)]
    return with_sweeps(points)


def with_sweeps(points):
    """The points, each capacitance point followed by an AC sweep at the same bias.

    The kit's body charge steps at zero bias, and an AC analysis at exactly 0 V falls on its
    reverse side (nor3_4 n-well, state 100, 125 C, 1 GHz: 6.13 fF at 0 V, 5.85 fF at 50 mV).
    A sweep at 0 V therefore runs at the centre of the charge difference's window, 5 mV,
    on both wells where both sit at 0 V.
    """
    result = []
    for point in points:
        result.append(point)
        if point.kind == "cap":
            fbb_n, fbb_p = (sweep_bias(point.fbb_n), sweep_bias(point.fbb_p))
            if point.fbb > 0:
                fbb_n, fbb_p = point.fbb_n, point.fbb_p
            result.append(Point("sweep", fbb_n, fbb_p, point.well, point.purpose))
    return result


def sweep_bias(fbb):
    return round(CAP_DV / 2, 6) if fbb == 0 else fbb


def frequencies(purpose):
    """Sweep frequencies of a point: the fit grid, or the midpoints between its points."""
    low, high = SWEEP_DECADES
    if purpose == "fit":
        return [10.0 ** (low + k / PER_DECADE) for k in range((high - low) * PER_DECADE + 1)]
    return [10.0 ** (low + (k + 0.5) / PER_DECADE) for k in range((high - low) * PER_DECADE)]


def held_points(temp):
    """Points never used by the fit: bias midpoints, the two held temperatures, single wells."""
    if temp in FIT_TEMPS:
        currents = midpoints(CURRENT_STEP)
        caps = midpoints(CAP_STEP)
    else:
        currents = steps(CURRENT_STEP / 2)
        caps = steps(CAP_STEP / 2)
    points = [Point("dc", v, v, purpose="held") for v in currents]
    points += [Point("cap", v, v, well, purpose="held") for well in WELLS for v in caps]

    # one well at a time, the other at zero FBB
    for v in SINGLE_WELL:
        points.append(Point("dc", v, 0.0, purpose="single"))
        points.append(Point("dc", 0.0, v, purpose="single"))
        points.append(Point("cap", v, 0.0, "n", purpose="single"))
        points.append(Point("cap", 0.0, v, "p", purpose="single"))
    return with_sweeps(points)


def states(inputs):
    """Every input vector, as a string of 0 and 1 in input order."""
    return ["".join(bits) for bits in itertools.product("01", repeat=len(inputs))]


def fragment(cell, kit, vdd=paths.VDD):
    inputs = kit.inputs(cell)
    ports = kit.ports(cell)
    sources = "\n".join(f"v_{pin} {pin} 0 dc 0" for pin in inputs)
    return spice.render_template("bias.inc", vdd=vdd, input_sources=sources,
                                 ports=" ".join(ports), cell=kit.full_name(cell))


def state_step(inputs, state, vdd=paths.VDD):
    lines = [f"* input state {state}"]
    lines += [f"alter v_{pin} dc = {vdd if bit == '1' else 0}" for pin, bit in zip(inputs, state)]
    return "\n".join(lines)


def cap_window(fbb):
    """Ramp limits around one bias, kept on the forward side of zero.

    The kit's body charge steps at zero bias (buf_8 n-well at 25 C: 9.44 fF just below,
    8.15 fF just above), so a window centred on 0 V would average the two sides.
    """
    low = max(0.0, fbb - CAP_DV / 2)
    return round(low, 6), round(low + CAP_DV, 6)


def point_step(point, state, probes=None):
    if point.kind == "dc":
        lines, names = probes if point.split and probes else ([], [])
        if lines:
            lines = ["* junction currents, channel values and node voltages"] + lines
        return spice.render_template("dc_point.ctl", state=state, fbb_n=point.fbb_n,
                                     fbb_p=point.fbb_p, probes="\n".join(lines),
                                     probe_names="".join(" " + name for name in names))
    held = "p" if point.well == "n" else "n"
    fbb_held = point.fbb_p if point.well == "n" else point.fbb_n
    if point.kind == "sweep":
        grid = frequencies(point.purpose)
        # ngspice spaces the points evenly in log between start and stop, printed first by
        # `print` as the sweep's scale
        return spice.render_template("sweep_point.ctl", state=state, well=point.well,
                                     fbb_n=point.fbb_n, fbb_p=point.fbb_p,
                                     source=SOURCES[point.well], per_decade=PER_DECADE,
                                     start=repr(grid[0]), stop=repr(grid[-1]))
    if point.kind == "ac":
        return spice.render_template("ac_point.ctl", state=state, well=point.well,
                                     fbb_n=point.fbb_n, fbb_p=point.fbb_p,
                                     source=SOURCES[point.well], frequency=AC_FREQUENCY)
    low, high = cap_window(point.fbb)
    return spice.render_template(
        "cap_point.ctl", state=state, well=point.well, fbb_n=point.fbb_n, fbb_p=point.fbb_p,
        source=SOURCES[point.well], held=SOURCES[held], fbb_held=fbb_held, low=low, high=high,
        t_start=RAMP_START, t_top=RAMP_START + RAMP, t_end=RAMP_START + 2 * RAMP,
        step=RAMP_STEP)


def cell_paths(cell, kit, state_list, netlist=None):
    text = Path(netlist).read_text() if netlist else kit.subckt(cell)
    return paths.cell_paths(kit.full_name(cell), text, kit.inputs(cell), kit.ports(cell),
                            state_list, kit.scale())


def probe_lines(plan, kit, cell):
    """Deck lines and vector names of every instance value and node voltage of a cell."""
    instances = {}
    for model in sorted({probe.model for probe in plan.probes}):
        instances[model] = kit.device_instance(model)
    inner = {probe.device: instances[probe.model] for probe in plan.probes}
    return plan.deck_lines(inner, kit.ports(cell))


def session_deck(cell, kit, temp, points, state_list, models, netlist, fragment_path,
                 vdd=paths.VDD, probes=None):
    inputs = kit.inputs(cell)
    lines = []
    for state in state_list:
        lines.append(state_step(inputs, state, vdd))
        lines += [point_step(point, state, probes) for point in points]
    return spice.render_template("wells.sp", cell=kit.full_name(cell), temp=temp, models=models,
                                 netlist=netlist, fragment=fragment_path,
                                 steps="\n".join(lines))


def run_session(cell, temp, points, folder, kit=None, models=None, netlist=None, state_list=None,
                vdd=paths.VDD):
    """One ngspice session: the models load once, then every state and point is run."""
    kit = kit or get_kit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        netlist = folder / "cell.spice"
        netlist.write_text(kit.subckt(cell))
    fragment_path = folder / "bias.inc"
    fragment_path.write_text(fragment(cell, kit, vdd))
    state_list = state_list or states(kit.inputs(cell))
    plan = probes = None
    if any(point.split for point in points):
        try:
            plan = cell_paths(cell, kit, state_list, netlist)
            probes = probe_lines(plan, kit, cell)
        except (paths.PathError, paths.nodes.NodeError) as error:
            raise MeasurementError(f"{cell}: {error}") from None
    deck = session_deck(cell, kit, temp, points, state_list, models or kit.models_line(),
                        Path(netlist).resolve(), fragment_path.name, vdd, probes)
    try:
        output = spice.run_ngspice(deck, folder, name="wells")
    except spice.SimulationError as error:
        raise MeasurementError(f"{cell} at {temp} C: {error}") from None
    raw = []
    rows = collect(cell, temp, points, state_list, output, plan, raw, vdd)
    if raw:
        write_table(raw, RAW_FIELDS, folder / "junctions.csv")
    return rows


def collect(cell, temp, points, state_list, output, plan=None, raw=None, vdd=paths.VDD):
    """Rows of every point, each split point followed by the rows of its channel groups."""
    records = {}
    for record in spice.parse_records(output):
        kind = record["kind"]
        keys = record["keys"]
        if kind == "dc" and len(keys) == 3:
            key = ("dc", keys[0], "", f"{float(keys[1]):.4f}", f"{float(keys[2]):.4f}")
        elif kind in ("cap", "ac", "sweep") and len(keys) == 4:
            key = (kind, keys[0], keys[1], f"{float(keys[2]):.4f}", f"{float(keys[3]):.4f}")
        else:
            raise MeasurementError(f"{cell} at {temp} C: unreadable record @{kind} {' '.join(keys)}")
        if key in records:
            raise MeasurementError(f"{cell} at {temp} C: record {key} printed twice")
        records[key] = record["table"] if kind == "sweep" else record["values"]

    expected = {"dc": ("i_vpb", "i_vnb"), "cap": ("q_up", "q_down"), "ac": ("c_ac",)}
    rows = []
    for state in state_list:
        for point in points:
            values = records.pop(point.key(state), None)
            where = (f"{cell}, state {state}, {point.kind} at FBB n={point.fbb_n} "
                     f"p={point.fbb_p} V, {temp} C")
            if values is None:
                raise MeasurementError(f"{where}: no result in the ngspice output")
            if point.kind == "sweep":
                rows += sweep_rows(point, state, temp, values, where)
                continue
            missing = [name for name in expected[point.kind] if name not in values]
            if missing:
                raise MeasurementError(f"{where}: {', '.join(missing)} missing from the output")
            row = {"purpose": point.purpose, "kind": point.kind, "state": state, "temp": temp,
                   "well": point.well, "fbb_n": point.fbb_n, "fbb_p": point.fbb_p,
                   "i_vpb": "", "i_vnb": "", "c": ""}
            row.update({name: None for name in PATH_FIELDS})
            if point.kind == "dc":
                row["i_vpb"] = values["i_vpb"]
                row["i_vnb"] = values["i_vnb"]
            elif point.kind == "cap":
                # forward charge is -integ i(source), so C = -(q_up - q_down) / (2 dV)
                row["c"] = -(values["q_up"] - values["q_down"]) / (2 * CAP_DV)
            else:
                row["c"] = values["c_ac"]
            groups = []
            if point.split and plan is not None:
                try:
                    row.update(plan.sums(state, values, where))
                    groups = plan.group_values(state, values, where, vdd)
                except paths.PathError as error:
                    raise MeasurementError(str(error)) from None
                if raw is not None:
                    raw += [dict(item, state=state, temp=temp, fbb_n=point.fbb_n,
                                 fbb_p=point.fbb_p) for item in plan.raw(state, values)]
            rows.append(row)
            rows += [dict(entry, purpose=point.purpose, kind="group", state=state, temp=temp,
                          fbb_n=point.fbb_n, fbb_p=point.fbb_p) for entry in groups]
    if records:
        raise MeasurementError(f"{cell} at {temp} C: unexpected records {sorted(records)[:3]}")
    return rows


def sweep_rows(point, state, temp, table, where):
    """One row per frequency of a sweep; every grid frequency must be printed, once."""
    grid = frequencies(point.purpose)
    if len(table) != len(grid):
        raise MeasurementError(f"{where}: the sweep printed {len(table)} frequencies, "
                               f"the grid has {len(grid)}")
    rows = []
    for expected, entry in zip(grid, table):
        if len(entry) != 2:
            raise MeasurementError(f"{where}: a sweep row holds {len(entry)} numbers, not a "
                                   f"frequency and a capacitance")
        frequency, capacitance = entry
        if abs(frequency - expected) > FREQUENCY_MATCH * expected:
            raise MeasurementError(f"{where}: the sweep printed {frequency:g} Hz where the grid "
                                   f"has {expected:g} Hz")
        rows.append({"purpose": point.purpose, "kind": "sweep", "state": state, "temp": temp,
                     "well": point.well, "fbb_n": point.fbb_n, "fbb_p": point.fbb_p,
                     "frequency": expected, "c": capacitance})
    return rows


def characterise(cell, folder, temps=FIT_TEMPS + HELD_TEMPS, kit=None, models=None,
                 netlist=None, held=True):
    """All fit and held-out points of one cell, one session per temperature in a pool."""
    kit = kit or get_kit()
    folder = Path(folder)

    def job(temp):
        points = fit_points(temp) + (held_points(temp) if held else [])
        return run_session(cell, temp, points, folder / f"t{temp:+.0f}", kit=kit,
                           models=models, netlist=netlist)

    rows = []
    for part in spice.pool_map(job, temps):
        rows += part
    return rows


def sweep_path(path):
    """The sweep table beside a measurement file."""
    path = Path(path)
    return path.with_name(path.stem + ".sweep.csv")


def groups_path(path):
    """The channel group table beside a measurement file."""
    path = Path(path)
    return path.with_name(path.stem + ".groups.csv")


def write_rows(rows, path):
    """Points to the measurement file, the AC sweep rows and the channel group rows to the
    tables beside it."""
    write_table([row for row in rows if row["kind"] not in ("sweep", "group")], ROW_FIELDS, path)
    sweep = [{name: row[name] for name in SWEEP_FIELDS} for row in rows if row["kind"] == "sweep"]
    write_table(sweep, SWEEP_FIELDS, sweep_path(path))
    groups = [{name: row[name] for name in GROUP_FIELDS} for row in rows if row["kind"] == "group"]
    write_table(groups, GROUP_FIELDS, groups_path(path))


def write_table(rows, fields, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)


def read_rows(path, sweep=True):
    """The points of a measurement file, and with sweep the rows of the sweep and channel group
    tables beside it, both of which must be there."""
    rows = read_points(path)
    if sweep:
        rows += read_sweep(sweep_path(path))
        rows += read_groups(groups_path(path))
    return rows


def read_groups(path):
    def parse(row):
        for name in ["temp", "fbb_n", "fbb_p"] + GROUP_VALUES:
            row[name] = float(row[name])
        if (not all(math.isfinite(row[name]) for name in GROUP_VALUES)
                or row["well"] not in WELLS
                or not all(row[name] for name in ("state", "group", "node_a", "node_b"))):
            raise ValueError("not a group row")
        row["purpose"] = "fit"
        row["kind"] = "group"

    return read_table(path, GROUP_FIELDS, "group table", parse)


def read_sweep(path):
    def parse(row):
        for name in ("temp", "fbb_n", "fbb_p", "frequency", "c"):
            row[name] = float(row[name])
        if (not all(math.isfinite(row[name]) for name in ("frequency", "c"))
                or row["frequency"] <= 0 or row["well"] not in WELLS):
            raise ValueError("not a sweep row")
        row["kind"] = "sweep"

    return read_table(path, SWEEP_FIELDS, "sweep table", parse)


def read_points(path):
    def parse(row):
        for name in ("temp", "fbb_n", "fbb_p"):
            row[name] = float(row[name])
        for name in ["i_vpb", "i_vnb", "c"] + PATH_FIELDS:
            row[name] = float(row[name]) if row[name] != "" else None

    return read_table(path, ROW_FIELDS, "measurement file", parse)


def read_table(path, fields, what, parse):
    """Rows of a CSV file with exactly these columns, each converted in place by parse."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{what} {path} is missing")
    rows = []
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != fields:
            raise MeasurementError(f"{path}: columns {reader.fieldnames} are not {fields}")
        for number, row in enumerate(reader, 2):
            try:
                parse(row)
            except (ValueError, TypeError):
                raise MeasurementError(f"{path}:{number}: unreadable row") from None
            rows.append(row)
    return rows

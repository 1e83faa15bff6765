# Kit access
import os
import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")

# island routing and well layers
WIRE_LAYERS = ("met1", "met2")
MAGIC_WELLS = {"n": "(nwell)/well", "p": "(rpw)/well"}
LEF_PICOFARAD = Decimal("1e-12")
LEF_WIRE = {"rpersq": ("RESISTANCE", "RPERSQ"), "cpersq": ("CAPACITANCE", "CPERSQDIST"),
            "edge": ("EDGECAPACITANCE",)}


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    library: str
    models_rel: str
    netlist_rel: str
    liberty_rel: str
    techlef_rel: str
    magic_rel: str

    @property
    def root(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit cannot be found")
        path = Path(root) / self.pdk
        if not path.is_dir():
            raise KitError(f"kit {self.name}: {path} does not exist")
        return path

    @property
    def models(self):
        return self._existing(self.models_rel)

    @property
    def netlist(self):
        return self._existing(self.netlist_rel)

    @property
    def liberty(self):
        return self._existing(self.liberty_rel)

    @property
    def techlef(self):
        return self._existing(self.techlef_rel)

    @property
    def magic(self):
        return self._existing(self.magic_rel)

    def _existing(self, rel):
        path = self.root / rel
        if not path.is_file():
            raise KitError(f"kit {self.name}: {path} is missing")
        return path

    def models_line(self, corner="tt"):
        return f'.lib "{self.models}" {corner}'

    def full_name(self, cell):
        prefix = self.library + "__"
        return cell if cell.startswith(prefix) else prefix + cell

    def subckt(self, cell):
        name = self.full_name(cell)
        text = self.netlist.read_text()
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise KitError(f"kit {self.name}: no subcircuit {name} in {self.netlist}")
        return match.group(0)

    def ports(self, cell):
        return subckt_ports(self.subckt(cell))

    def liberty_cell(self, cell):
        """The one cell group of a cell in the Liberty file, parsed."""
        group = liberty_cell_group(self.liberty.read_text(), self.full_name(cell))
        groups = parse_liberty("library (slice) {\n" + group + "\n}\n").get_groups("cell")
        if len(groups) != 1:
            raise KitError(f"kit {self.name}: {cell} has {len(groups)} cell groups")
        return groups[0]

    def pins(self, cell):
        """Pin name to Liberty direction, for the signal pins of one cell."""
        directions = {}
        for pin in self.liberty_cell(cell).get_groups("pin"):
            directions[str(pin.args[0]).strip('"')] = str(pin["direction"]).strip('"')
        if not directions:
            raise KitError(f"kit {self.name}: cell {cell} has no pins in {self.liberty}")
        return directions

    def area(self, cell):
        """Cell area in square micrometres, from the Liberty file."""
        value = self.liberty_cell(cell)["area"]
        try:
            area = float(value)
        except (TypeError, ValueError):
            raise KitError(f"kit {self.name}: {cell} area {value!r} is not a number") from None
        if not area > 0:
            raise KitError(f"kit {self.name}: {cell} area {area} is not positive")
        return area

    def inputs(self, cell):
        ports = self.ports(cell)
        directions = self.pins(cell)
        inputs = [p for p in ports if directions.get(p) == "input"]
        missing = [p for p in ports if p not in POWER_PINS and p not in directions]
        if missing:
            raise KitError(f"kit {self.name}: {cell} ports {missing} are not in the Liberty file")
        return inputs

    def model_files(self, corner="tt"):
        return section_files(self.models, corner)

    def scale(self, corner="tt"):
        """The .option scale that the corner's model files set, as a Decimal."""
        values = {}
        for path in self.model_files(corner):
            for statement in file_statements(path):
                words = statement.lower().replace("=", " = ").split()
                if not words[0].startswith(".option"):
                    continue
                for index, word in enumerate(words[:-2]):
                    if word == "scale" and words[index + 1] == "=":
                        values.setdefault(spice_number(words[index + 2]), []).append(path)
        if None in values:
            raise KitError(f"kit {self.name}: unreadable .option scale in {values[None][0]}")
        if len(values) != 1:
            found = ", ".join(str(value) for value in values) or "none"
            raise KitError(f"kit {self.name}: corner {corner} sets no single scale ({found})")
        return next(iter(values)).normalize()

    def junction(self, device, w, l, corner="tt"):
        return read_junction(self.model_files(corner), device, w, l)

    def device_instance(self, device, corner="tt"):
        """Name of the one MOSFET line inside a device subcircuit."""
        return device_instance(self.model_files(corner), device)

    def wire_layers(self, layers=WIRE_LAYERS):
        """Sheet resistance (ohm), area (F/um^2) and edge (F/um) capacitance of routing layers."""
        path = self.techlef
        return {layer: lef_wire(path, read_lef_layer(path, layer), layer) for layer in layers}

    def well_sheets(self):
        """Typical sheet resistance of the n-well and p-well in ohm per square."""
        path = self.magic
        text = path.read_text(errors="replace")
        sheets = {}
        for well, layer in MAGIC_WELLS.items():
            # Take the first line, the typical corner, because the variants below it repeat
            # the line with corner values.
            match = re.search(rf"^\s*resist\s+{re.escape(layer)}\s+(\S+)", text, re.MULTILINE)
            if not match:
                raise KitError(f"kit {self.name}: no 'resist {layer}' line in {path}")
            try:
                milliohm = float(match.group(1))
            except ValueError:
                raise KitError(f"kit {self.name}: 'resist {layer}' value {match.group(1)!r} "
                               f"in {path} is not a number") from None
            if not milliohm > 0:
                raise KitError(f"kit {self.name}: 'resist {layer}' in {path} is not positive")
            sheets[well] = milliohm / 1000
        return sheets


KITS = {
    "sky130hd": Kit(
        name="sky130hd",
        pdk="sky130A",
        library="sky130_fd_sc_hd",
        models_rel="libs.tech/combined/sky130.lib.spice",
        netlist_rel="libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        liberty_rel="libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
        techlef_rel="libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
        magic_rel="libs.tech/magic/sky130A.tech",
    ),
}


def get_kit(name="sky130hd"):
    try:
        return KITS[name]
    except KeyError:
        raise KitError(f"unknown kit {name!r}; known: {', '.join(sorted(KITS))}") from None


def subckt_ports(text):
    lines = []
    for line in text.splitlines():
        if lines and not line.startswith("+"):
            break
        if line.lower().startswith(".subckt") or lines:
            lines.append(line.lstrip("+"))
    words = " ".join(lines).split()
    if len(words) < 3:
        raise KitError("subcircuit header has no ports")
    return [w for w in words[2:] if "=" not in w]


def liberty_cell_group(text, name):
    match = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
    if not match:
        raise KitError(f"no cell {name} in the Liberty file")
    depth = 0
    for index in range(match.end() - 1, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():index + 1]
    raise KitError(f"cell {name} is not closed in the Liberty file")


def read_lef_layer(path, layer):
    """Statements of one LAYER block of a LEF file, comments dropped."""
    text = Path(path).read_text(errors="replace")
    match = re.search(rf"^\s*LAYER\s+{re.escape(layer)}\s*$(.*?)^\s*END\s+{re.escape(layer)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"{path}: no LAYER {layer} block")
    body = "\n".join(line.split("#")[0] for line in match.group(1).splitlines())
    return [statement.split() for statement in body.split(";") if statement.strip()]


def lef_wire(path, statements, layer):
    values = {}
    for key, keyword in LEF_WIRE.items():
        found = [words[len(keyword)] for words in statements
                 if tuple(words[:len(keyword)]) == keyword and len(words) == len(keyword) + 1]
        name = " ".join(keyword)
        if len(found) != 1:
            raise KitError(f"{path}: LAYER {layer} has {len(found) or 'no'} {name} lines, not one")
        try:
            value = Decimal(found[0])
        except InvalidOperation:
            raise KitError(f"{path}: LAYER {layer} {name} {found[0]!r} is not a number") from None
        if not value.is_finite() or not value > 0:
            raise KitError(f"{path}: LAYER {layer} {name} {found[0]} is not positive")
        values[key] = value
    values["cpersq"] *= LEF_PICOFARAD
    values["edge"] *= LEF_PICOFARAD
    return {key: float(value) for key, value in values.items()}


# SPICE numbers and model files
SUFFIXES = {"t": Decimal("1e12"), "g": Decimal("1e9"), "meg": Decimal("1e6"),
            "k": Decimal("1e3"), "mil": Decimal("25.4e-6"), "m": Decimal("1e-3"),
            "u": Decimal("1e-6"), "n": Decimal("1e-9"), "p": Decimal("1e-12"),
            "f": Decimal("1e-15")}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")
BSIM4_LEVELS = (Decimal(14), Decimal(54))


def spice_number(text):
    """A plain SPICE number with an optional scale suffix, as an exact Decimal, else None."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    suffix = match.group(2).lower()
    if suffix and suffix not in SUFFIXES:
        return None
    try:
        value = Decimal(match.group(1))
    except InvalidOperation:
        return None
    return value * SUFFIXES[suffix] if suffix else value


def statements(text):
    """Logical lines: comment lines dropped, continuation lines joined to their statement."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


@lru_cache(maxsize=256)
def _cached_statements(path, size, mtime):
    return tuple(statements(Path(path).read_text(errors="replace")))


def file_statements(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"model file {path} is missing")
    status = path.stat()
    return _cached_statements(str(path.resolve()), status.st_size, status.st_mtime_ns)


def lib_section(path, section):
    """Statements between `.lib SECTION` and its `.endl` in one file."""
    body = None
    for statement in file_statements(path):
        words = statement.split()
        keyword = words[0].lower()
        if body is None:
            if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                body = []
        elif keyword == ".endl":
            return body
        else:
            body.append(statement)
    if body is None:
        raise KitError(f"{path}: no section .lib {section}")
    raise KitError(f"{path}: section .lib {section} has no .endl")


def section_files(path, section):
    """Every file that one .lib section loads, following .include and .lib, in load order."""
    files = []

    def visit(where, lines):
        for statement in lines:
            words = statement.split()
            keyword = words[0].lower()
            if keyword in (".include", ".inc") and len(words) >= 2:
                target = (where.parent / words[1].strip("\"'")).resolve()
                if not target.is_file():
                    raise KitError(f"{where}: included file {target} is missing")
                if target not in files:
                    files.append(target)
                    visit(target, file_statements(target))
            elif keyword == ".lib" and len(words) >= 3:
                target = (where.parent / words[1].strip("\"'")).resolve()
                visit(target, lib_section(target, words[2]))

    path = Path(path).resolve()
    visit(path, lib_section(path, section))
    return files


@dataclass(frozen=True)
class JunctionModel:
    """Source/drain junction parameters of one device size, from its BSIM4 bin."""

    device: str
    model: str
    njs: float
    jss: float
    jsws: float
    jswgs_set: bool


def device_body(files, device):
    """Statements inside the one `.subckt DEVICE` of the model files, and its file."""
    found = []
    for path in files:
        path = Path(path)
        lines = file_statements(path)
        for index, statement in enumerate(lines):
            words = statement.split()
            if words[0].lower() != ".subckt" or len(words) < 2 or words[1].lower() != device.lower():
                continue
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    break
                body.append(inner)
            else:
                raise KitError(f"{path}: subcircuit {device} has no .ends")
            found.append((path, body))
    if not found:
        raise KitError(f"no subcircuit {device} in the model files")
    if len(found) > 1:
        raise KitError(f"subcircuit {device} is defined {len(found)} times "
                       f"({found[0][0]}, {found[1][0]})")
    return found[0]


def model_parameters(statement):
    return {name.lower(): value for name, value in PARAMETER.findall(statement)}


def device_line(files, device):
    """The file, the body and the words of the one MOSFET line of a device subcircuit."""
    path, body = device_body(files, device)
    instances = [statement.split() for statement in body if statement[0] in "mM"]
    if len(instances) != 1 or len(instances[0]) < 6:
        raise KitError(f"{path}: subcircuit {device} has {len(instances)} MOSFET lines, not one")
    return path, body, instances[0]


def device_instance(files, device):
    return device_line(files, device)[2][0]


def read_junction(files, device, w, l):
    """Junction parameters of the bin that holds one W and L (metres) of a device subcircuit.

    The bin is picked by BSIM's rule lmin <= L < lmax and wmin <= W < wmax. Sizes and limits
    are compared as exact decimals, so that a size on a bin edge (W = 1 um) lands in one bin.
    """
    path, body, line = device_line(files, device)
    model = line[5]
    width = Decimal(str(w))
    length = Decimal(str(l))

    bins = []
    for statement in body:
        words = statement.split()
        if words[0].lower() != ".model" or len(words) < 2:
            continue
        name = words[1]
        if name.lower() != model.lower() and not name.lower().startswith(model.lower() + "."):
            continue
        parameters = model_parameters(statement)
        limits = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            limits[key] = spice_number(parameters.get(key, ""))
            if limits[key] is None:
                raise KitError(f"{path}: bin {name} has no numeric {key}")
        if (limits["lmin"] <= length < limits["lmax"]
                and limits["wmin"] <= width < limits["wmax"]):
            bins.append((name, parameters))

    size = f"W={float(w) * 1e6:g} um L={float(l) * 1e6:g} um"
    if not bins:
        raise KitError(f"{path}: no bin of {model} in {device} holds {size}")
    if len(bins) > 1:
        raise KitError(f"{path}: bins {bins[0][0]} and {bins[1][0]} of {device} both hold {size}")
    name, parameters = bins[0]

    # check the bin is BSIM4
    level = spice_number(parameters.get("level", ""))
    if level not in BSIM4_LEVELS:
        raise KitError(f"{path}: bin {name} is not a BSIM4 model (level {parameters.get('level')})")

    # read the junction values
    values = {}
    for key in ("njs", "jss", "jsws"):
        value = spice_number(parameters.get(key, ""))
        if value is None:
            raise KitError(f"{path}: bin {name} has no numeric {key} "
                           f"({parameters.get(key, 'missing')})")
        values[key] = float(value)

    # Drain junctions take njd, which defaults to njs, so a different njd is refused.
    if "njd" in parameters and spice_number(parameters["njd"]) != spice_number(parameters["njs"]):
        raise KitError(f"{path}: bin {name} sets njd {parameters['njd']} apart from "
                       f"njs {parameters['njs']}")
    return JunctionModel(device=device, model=name, njs=values["njs"], jss=values["jss"],
                         jsws=values["jsws"], jswgs_set="jswgs" in parameters)

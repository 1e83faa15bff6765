# Kit access
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")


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

    def pins(self, cell):
        """Pin name to Liberty direction, for the signal pins of one cell."""
        group = liberty_cell_group(self.liberty.read_text(), self.full_name(cell))
        library = parse_liberty("library (slice) {\n" + group + "\n}\n")
        directions = {}
        for cell_group in library.get_groups("cell"):
            for pin in cell_group.get_groups("pin"):
                directions[str(pin.args[0]).strip('"')] = str(pin["direction"]).strip('"')
        if not directions:
            raise KitError(f"kit {self.name}: cell {cell} has no pins in {self.liberty}")
        return directions

    def inputs(self, cell):
        ports = self.ports(cell)
        directions = self.pins(cell)
        inputs = [p for p in ports if directions.get(p) == "input"]
        missing = [p for p in ports if p not in POWER_PINS and p not in directions]
        if missing:
            raise KitError(f"kit {self.name}: {cell} ports {missing} are not in the Liberty file")
        return inputs


KITS = {
    "sky130hd": Kit(
        name="sky130hd",
        pdk="sky130A",
        library="sky130_fd_sc_hd",
        models_rel="libs.tech/combined/sky130.lib.spice",
        netlist_rel="libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        liberty_rel="libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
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

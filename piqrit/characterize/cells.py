import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")
CELL_DIR = Path("cells/sky130")
ARC_KINDS = ("combinational", "enable")
SENSES = ("positive_unate", "negative_unate", "non_unate")


class CellError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    kind: str
    related: str
    output: str
    sense: str
    side: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Latch:
    enable: str
    data_in: str
    output: str
    state: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    netlist: str
    source: str
    ports: tuple
    area: float
    area_source: str
    inputs: tuple
    outputs: dict
    arcs: tuple
    latch: Latch | None
    leakage: tuple

    @property
    def signal_ports(self):
        return [port for port in self.ports if port not in SUPPLY_PORTS]


def _require(table, key, where):
    if key not in table:
        raise CellError(f"{where} has no {key}")
    return table[key]


def lef_area(cell_name):
    lef = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A") / \
        "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    if not lef.is_file():
        raise CellError(f"the kit's cell LEF {lef} is missing, so the area of {cell_name} is unknown")
    text = lef.read_text()
    match = re.search(rf"MACRO {cell_name}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.DOTALL)
    if match is None:
        raise CellError(f"no SIZE for {cell_name} in {lef}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def load_cell(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"cannot read cell description {path}: {error}") from None
    where = str(path)
    name = _require(data, "name", where)
    ports = tuple(_require(data, "ports", where))
    missing = [port for port in SUPPLY_PORTS if port not in ports]
    if missing:
        raise CellError(f"{where} lacks the supply ports {missing}")
    pins = _require(data, "pins", where)
    inputs = tuple(pin for pin, entry in pins.items() if entry.get("direction") == "input")
    outputs = {pin: entry.get("function") for pin, entry in pins.items() if entry.get("direction") == "output"}
    unknown = [pin for pin in pins if pin not in ports]
    if unknown or set(inputs) | set(outputs) != set(port for port in ports if port not in SUPPLY_PORTS):
        raise CellError(f"{where}: pins {sorted(pins)} do not match the signal ports of {ports}")
    if any(function is None for function in outputs.values()):
        raise CellError(f"{where}: every output needs a function")

    arcs = []
    for entry in data.get("arc", []):
        arc = Arc(kind=_require(entry, "kind", where), related=_require(entry, "related", where),
                  output=_require(entry, "output", where), sense=_require(entry, "sense", where),
                  side=dict(entry.get("side", {})))
        if arc.kind not in ARC_KINDS or arc.sense not in SENSES:
            raise CellError(f"{where}: arc {arc} has an unknown kind or sense")
        if arc.related not in inputs or arc.output not in outputs:
            raise CellError(f"{where}: arc {arc.related} to {arc.output} names an unknown pin")
        arcs.append(arc)
    if not arcs:
        raise CellError(f"{where} lists no timing arc")

    latch = None
    if "latch" in data:
        entry = data["latch"]
        latch = Latch(enable=_require(entry, "enable", where), data_in=_require(entry, "data_in", where),
                      output=_require(entry, "output", where), state=tuple(entry.get("state", ("IQ", "IQ_N"))))
        if latch.enable not in inputs or latch.data_in not in inputs or latch.output not in outputs:
            raise CellError(f"{where}: the latch names an unknown pin")

    if "area" in data:
        area, area_source = float(data["area"]), _require(data, "area_source", where)
    else:
        area, area_source = lef_area(name), "the kit's LEF"
    netlist = _require(data, "netlist", where)
    source = _require(data, "source", where)
    if source not in ("schematic", "extracted"):
        raise CellError(f"{where}: source must be schematic or extracted")
    leakage = tuple(_require(data, "leakage", where))
    return Cell(name=name, netlist=netlist, source=source, ports=ports, area=area, area_source=area_source,
                inputs=inputs, outputs=outputs, arcs=tuple(arcs), latch=latch, leakage=leakage)


def find_cell(name, folder=CELL_DIR):
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        known = sorted(entry.stem for entry in Path(folder).glob("*.toml"))
        raise CellError(f"no cell description {path}; known cells: {', '.join(known)}")
    return load_cell(path)


def parse_state(text, cell):
    """A leakage state as Liberty writes it, e.g. 'D&!GATE&Q', into pin levels."""
    levels = {}
    for term in text.split("&"):
        term = term.strip()
        value = 0 if term.startswith("!") else 1
        pin = term.lstrip("!")
        if pin not in cell.inputs and pin not in cell.outputs:
            raise CellError(f"leakage state {text} of {cell.name} names an unknown pin {pin}")
        levels[pin] = value
    if set(cell.inputs) - set(levels):
        raise CellError(f"leakage state {text} of {cell.name} leaves an input open")
    return levels

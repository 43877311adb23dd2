import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")
CELL_DIR = Path("cells/sky130")
ARC_KINDS = ("combinational", "enable")
SENSES = ("positive_unate", "negative_unate", "non_unate")
NODE_COUNTS = {"b": 2, "c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2, "j": 3, "l": 2, "m": 4, "q": 3,
               "r": 2, "s": 4, "v": 2, "w": 2, "z": 3}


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
class InputPower:
    pin: str
    when: str


@dataclass(frozen=True)
class Latch:
    enable: str
    data_in: str
    output: str
    state: tuple
    storage: tuple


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
    input_power: tuple = ()

    @property
    def signal_ports(self):
        return [port for port in self.ports if port not in SUPPLY_PORTS]


def _require(table, key, where):
    if key not in table:
        raise CellError(f"{where} has no {key}")
    return table[key]


def _text(table, key, where):
    value = _require(table, key, where)
    if not isinstance(value, str):
        raise CellError(f"{where}: {key} = {value!r} is not a string")
    return value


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
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"cannot read cell description {path}: {error}") from None
    where = str(path)
    name = _text(data, "name", where)
    ports = _require(data, "ports", where)
    if not isinstance(ports, list) or not all(isinstance(port, str) for port in ports):
        raise CellError(f"{where}: ports = {ports!r} is not a list of names")
    ports = tuple(ports)

    # spice names are case-insensitive, so A and a would be one node of the netlist
    folded = [port.upper() for port in ports]
    repeated = sorted({port for port in ports if folded.count(port.upper()) > 1})
    if repeated:
        raise CellError(f"{where}: ports name {', '.join(repeated)} more than once in {list(ports)}")
    missing = [port for port in SUPPLY_PORTS if port not in ports]
    if missing:
        raise CellError(f"{where} lacks the supply ports {missing}")
    pins = _require(data, "pins", where)
    if not isinstance(pins, dict) or not all(isinstance(entry, dict) for entry in pins.values()):
        raise CellError(f"{where}: pins = {pins!r} is not a table of pin tables")
    inputs = tuple(pin for pin, entry in pins.items() if entry.get("direction") == "input")
    outputs = {pin: entry.get("function") for pin, entry in pins.items() if entry.get("direction") == "output"}
    unknown = [pin for pin in pins if pin not in ports]
    if unknown or set(inputs) | set(outputs) != set(port for port in ports if port not in SUPPLY_PORTS):
        raise CellError(f"{where}: pins {sorted(pins)} do not match the signal ports of {ports}")
    if any(function is None for function in outputs.values()):
        raise CellError(f"{where}: every output needs a function")

    arcs = []
    entries = data.get("arc", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CellError(f"{where}: arc = {entries!r} is not a list of [[arc]] tables")
    for entry in entries:
        arc = Arc(kind=_text(entry, "kind", where), related=_text(entry, "related", where),
                  output=_text(entry, "output", where), sense=_text(entry, "sense", where),
                  side=_side_table(entry.get("side", {}), where))
        if arc.kind not in ARC_KINDS or arc.sense not in SENSES:
            raise CellError(f"{where}: arc {arc} has an unknown kind or sense")
        if arc.related not in inputs or arc.output not in outputs:
            raise CellError(f"{where}: arc {arc.related} to {arc.output} names an unknown pin")
        _check_side(arc, inputs, where)
        arcs.append(arc)
    if not arcs:
        raise CellError(f"{where} lists no timing arc")

    latch = None
    if "latch" in data:
        entry = data["latch"]
        if not isinstance(entry, dict):
            raise CellError(f"{where}: latch = {entry!r} is not a table")
        state = entry.get("state", ["IQ", "IQ_N"])
        if not isinstance(state, list) or len(state) != 2 or not all(isinstance(word, str) for word in state):
            raise CellError(f"{where}: latch state = {state!r} is not a pair of names")
        storage = _require(entry, "storage", f"{where}: latch")
        if not isinstance(storage, list) or len(storage) != 2 or not all(isinstance(node, str) and node
                                                                          for node in storage):
            raise CellError(f"{where}: latch storage = {storage!r} is not a pair of node names")
        if storage[0].lower() == storage[1].lower():
            raise CellError(f"{where}: latch storage names {storage[0]} twice")
        latch = Latch(enable=_text(entry, "enable", where), data_in=_text(entry, "data_in", where),
                      output=_text(entry, "output", where), state=tuple(state), storage=tuple(storage))
        if latch.enable not in inputs or latch.data_in not in inputs or latch.output not in outputs:
            raise CellError(f"{where}: the latch names an unknown pin")

    if "area" in data:
        area, area_source = data["area"], _require(data, "area_source", where)
        if isinstance(area, bool) or not isinstance(area, (int, float)) or not 0 < area < math.inf:
            raise CellError(f"{where}: area = {area!r} is not a positive number")
        area = float(area)
    else:
        area, area_source = lef_area(name), "the kit's LEF"
    netlist = _text(data, "netlist", where)
    source = _require(data, "source", where)
    if source not in ("schematic", "extracted"):
        raise CellError(f"{where}: source must be schematic or extracted")
    leakage = _require(data, "leakage", where)
    if not isinstance(leakage, list) or not leakage or not all(isinstance(state, str) for state in leakage):
        raise CellError(f"{where}: leakage = {leakage!r} is not a list of one or more states")
    entries = data.get("input_power", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CellError(f"{where}: input_power = {entries!r} is not a list of [[input_power]] tables")
    input_power = tuple(InputPower(pin=_text(entry, "pin", where), when=_text(entry, "when", where))
                        for entry in entries)
    cell = Cell(name=name, netlist=netlist, source=source, ports=ports, area=area, area_source=area_source,
                inputs=inputs, outputs=outputs, arcs=tuple(arcs), latch=latch, leakage=tuple(leakage),
                input_power=input_power)
    _check_leakage(cell, where)
    if latch is not None:
        try:
            _check_storage(cell)
        except CellError as error:
            raise CellError(f"{where}: {error}") from None
    for entry in cell.input_power:
        try:
            parse_when(entry, cell)
        except CellError as error:
            raise CellError(f"{where}: {error}") from None
    return cell


def _side_table(side, where):
    if not isinstance(side, dict):
        raise CellError(f"{where}: side = {side!r} is not a table of pin levels")
    return dict(side)


def _check_side(arc, inputs, where):
    for pin, value in arc.side.items():
        if pin == arc.related:
            raise CellError(f"{where}: arc {arc.related} to {arc.output} holds its own related pin {pin} in side")
        if pin not in inputs:
            raise CellError(f"{where}: arc {arc.related} to {arc.output} has side pin {pin}, which is not an "
                            f"input of the cell")
        if isinstance(value, bool) or not isinstance(value, int) or value not in (0, 1):
            raise CellError(f"{where}: arc {arc.related} to {arc.output} has side {pin} = {value!r}, which is "
                            f"not 0 or 1")


def _check_leakage(cell, where):
    seen = {}
    for state in cell.leakage:
        try:
            levels = parse_state(state, cell)
        except CellError as error:
            raise CellError(f"{where}: {error}") from None
        latch = cell.latch
        if latch is not None and latch.output not in levels:
            raise CellError(f"{where}: leakage state {state} does not give the stored level of {latch.output}")
        if latch is not None and levels[latch.enable] == 1 and levels[latch.data_in] != levels[latch.output]:
            raise CellError(f"{where}: leakage state {state} cannot hold, since the open latch passes "
                            f"{latch.data_in} to {latch.output}")
        key = tuple(sorted(levels.items()))
        if key in seen:
            raise CellError(f"{where}: leakage state {state} repeats {seen[key]}")
        seen[key] = state


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"(\s\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _subckt(path, name):
    """Ports and internal nodes of subcircuit name in the netlist at path, or None when it has no such
    subcircuit."""
    ports = None
    nodes = set()
    for line in _logical_lines(Path(path).read_text(errors="replace")):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        keyword = tokens[0].lower()
        if ports is None:
            if len(tokens) >= 2 and keyword == ".subckt" and tokens[1].lower() == name.lower():
                ports = _positional(tokens[2:])
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("."):
            continue
        positional = _positional(tokens[1:])
        nodes.update(node.lower() for node in (positional[:-1] if keyword[0] == "x" else
                                               positional[:NODE_COUNTS.get(keyword[0], 2)]))
    if ports is None:
        return None
    return ports, nodes - {port.lower() for port in ports}


def _positional(tokens):
    names = []
    for token in tokens:
        if "=" in token or token.lower() == "params:":
            break
        names.append(token)
    return names


def _read_subckt(cell):
    path = Path(cell.netlist)
    if not path.is_file():
        raise CellError(f"the netlist {path} of {cell.name} is missing")
    try:
        found = _subckt(path, cell.name)
    except OSError as error:
        raise CellError(f"cannot read the netlist {path} of {cell.name}: {error}") from None
    if found is None:
        raise CellError(f"{path} has no subcircuit {cell.name}")
    return found


def _check_storage(cell):
    # the bench reads the pair as xdut.NODE, which ngspice knows only for nodes inside the subcircuit
    _, nodes = _read_subckt(cell)
    unknown = [node for node in cell.latch.storage if node.lower() not in nodes]
    if unknown:
        raise CellError(f"latch storage {', '.join(unknown)} is not an internal node of {cell.name} in "
                        f"{cell.netlist}")


def check_netlist(cell):
    ports, _ = _read_subckt(cell)

    # the deck connects the cell by position, so a swapped pair such as VPB and VNB biases the wrong well
    if [port.upper() for port in ports] != [port.upper() for port in cell.ports]:
        raise CellError(f"{Path(cell.netlist)}: subcircuit {cell.name} has the ports {' '.join(ports)}, but its "
                        f"description lists {' '.join(cell.ports)}")
    if cell.latch is not None:
        _check_storage(cell)


def find_cell(name, folder=CELL_DIR):
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        known = sorted(entry.stem for entry in Path(folder).glob("*.toml"))
        raise CellError(f"no cell description {path}; known cells: {', '.join(known)}")
    return load_cell(path)


def parse_when(entry, cell):
    """The levels that an input_power entry's when condition holds, checked to keep every output still."""
    what = f"input_power of {entry.pin} when {entry.when}"
    if entry.pin not in cell.inputs:
        raise CellError(f"{what}: {entry.pin} is not an input of {cell.name}")
    levels = _terms(entry.when, cell, what)
    others = set(cell.inputs) - {entry.pin}
    if entry.pin in levels or set(levels) & others != others:
        raise CellError(f"{what}: the condition must set every other input and not {entry.pin} itself")
    latch = cell.latch
    if latch is None:
        if set(levels) - others:
            raise CellError(f"{what}: a combinational cell's condition names inputs only")
        return levels
    if set(levels) - others != {latch.output}:
        raise CellError(f"{what}: a latch's condition names the other inputs and the stored {latch.output}")
    if entry.pin == latch.enable and levels[latch.data_in] != levels[latch.output]:
        raise CellError(f"{what}: opening the latch would pass {latch.data_in} to {latch.output}")
    if entry.pin == latch.data_in and levels[latch.enable] != 0:
        raise CellError(f"{what}: {entry.pin} reaches {latch.output} while {latch.enable} is high")
    if entry.pin not in (latch.enable, latch.data_in):
        raise CellError(f"{what}: the latch bench knows only {latch.enable} and {latch.data_in}")
    return levels


def parse_state(text, cell):
    """A leakage state as Liberty writes it, e.g. 'D&!GATE&Q', into pin levels."""
    levels = _terms(text, cell, f"leakage state {text}")
    if set(cell.inputs) - set(levels):
        raise CellError(f"leakage state {text} of {cell.name} leaves an input open")
    return levels


def _terms(text, cell, what):
    levels = {}
    for term in text.split("&"):
        term = term.strip()
        value = 0 if term.startswith("!") else 1
        pin = term[1:].strip() if term.startswith("!") else term
        if pin not in cell.inputs and pin not in cell.outputs:
            raise CellError(f"{what} of {cell.name} names an unknown pin {pin}")
        if pin in levels:
            raise CellError(f"{what} of {cell.name} names {pin} twice")
        levels[pin] = value
    return levels

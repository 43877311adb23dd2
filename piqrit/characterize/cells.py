import dataclasses
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")
CELL_DIR = Path("cells/sky130")
ARC_KINDS = ("combinational", "enable", "preset", "clear")
SENSES = ("positive_unate", "negative_unate", "non_unate")
LATCH_KEYS = ("enable", "data_in", "preset", "clear", "output", "state", "storage")
# the capacitance of a sense stage, the most that a cell whose outputs are its own storage nodes may drive (pF)
SENSE_LOAD_PF = 0.010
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
    output: str
    state: tuple
    storage: tuple
    enable: str | None = None
    data_in: str | None = None
    preset: str | None = None
    clear: str | None = None

    @property
    def gated(self):
        return self.enable is not None

    @property
    def set_reset(self):
        return self.preset is not None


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
    complements: dict = field(default_factory=dict)
    rest: dict = field(default_factory=dict)
    loads_pf: tuple | None = None

    @property
    def signal_ports(self):
        return [port for port in self.ports if port not in SUPPLY_PORTS]

    @property
    def storage_outputs(self):
        """Whether the latch's storage nodes are the cell's own output ports, as in a 6t cell."""
        if self.latch is None:
            return False
        outputs = {pin.lower() for pin in self.outputs}
        return all(node.lower() in outputs for node in self.latch.storage)

    def arc(self, related, output):
        for arc in self.arcs:
            if (arc.related, arc.output) == (related, output):
                return arc
        raise CellError(f"{self.name} has no arc from {related} to {output}")

    def partners(self, pin):
        """The pin and its complement, where it has one."""
        return (pin, self.complements[pin]) if pin in self.complements else (pin,)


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
    complements = _complements(pins, inputs, where)

    latch = None
    if "latch" in data:
        entry = data["latch"]
        if not isinstance(entry, dict):
            raise CellError(f"{where}: latch = {entry!r} is not a table")
        state = entry.get("state", ["IQ", "IQ_N"])
        if not isinstance(state, list) or len(state) != 2 or not all(isinstance(word, str) for word in state):
            raise CellError(f"{where}: latch state = {state!r} is not a pair of names")
        unknown = sorted(set(entry) - set(LATCH_KEYS))
        if unknown:
            raise CellError(f"{where}: latch has unknown keys {unknown}")
        storage = _require(entry, "storage", f"{where}: latch")
        if not isinstance(storage, list) or len(storage) != 2 or not all(isinstance(node, str) and node
                                                                          for node in storage):
            raise CellError(f"{where}: latch storage = {storage!r} is not a pair of node names")
        if storage[0].lower() == storage[1].lower():
            raise CellError(f"{where}: latch storage names {storage[0]} twice")
        latch = Latch(output=_text(entry, "output", where), state=tuple(state), storage=tuple(storage),
                      **{key: _text(entry, key, where) for key in ("enable", "data_in", "preset", "clear")
                         if key in entry})
        _check_latch(latch, inputs, outputs, where)
        paired = [pin for pin in (latch.enable, latch.preset, latch.clear) if pin in complements]
        if paired:
            raise CellError(f"{where}: the latch's {paired[0]} has a complement pin, which only a data pin may have")
    if complements and (latch is None or not latch.gated or latch.data_in not in complements):
        raise CellError(f"{where}: a complement pin must pair with the data_in of a latch with an enable")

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
        if complements.get(arc.related) in arc.side:
            raise CellError(f"{where}: arc {arc.related} to {arc.output} holds {complements[arc.related]} in side, "
                            f"which follows {arc.related} as its complement")
        _check_arc_kind(arc, latch, outputs, where)
        arcs.append(arc)
    if not arcs:
        raise CellError(f"{where} lists no timing arc")

    # an edge of preset or clear switches every output, and each output's arc carries a share of its energy
    if latch is not None and latch.set_reset:
        listed = {(arc.related, arc.output) for arc in arcs}
        missing = [f"{pin} to {output}" for pin in (latch.preset, latch.clear) for output in outputs
                   if (pin, output) not in listed]
        if missing:
            raise CellError(f"{where}: a set-reset latch needs an arc from {latch.preset} and from {latch.clear} "
                            f"to every output, and lacks {', '.join(missing)}")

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
    rest = _rest(data.get("rest", {}), inputs, where)
    cell = Cell(name=name, netlist=netlist, source=source, ports=ports, area=area, area_source=area_source,
                inputs=inputs, outputs=outputs, arcs=tuple(arcs), latch=latch, leakage=tuple(leakage),
                input_power=input_power, complements=complements, rest=rest)
    cell = dataclasses.replace(cell, loads_pf=_loads(data, cell, where))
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


def _check_latch(latch, inputs, outputs, where):
    if (latch.enable is None) != (latch.data_in is None) or (latch.preset is None) != (latch.clear is None):
        raise CellError(f"{where}: a latch names enable with data_in, and preset with clear")
    if latch.gated == latch.set_reset:
        raise CellError(f"{where}: the benches know a latch with enable and data_in, or one with preset and "
                        "clear, not both or neither")
    pins = [pin for pin in (latch.enable, latch.data_in, latch.preset, latch.clear) if pin is not None]
    if any(pin not in inputs for pin in pins) or len(set(pins)) != len(pins) or latch.output not in outputs:
        raise CellError(f"{where}: the latch names an unknown or repeated pin")
    if outputs[latch.output] != latch.state[0]:
        raise CellError(f"{where}: the latch output {latch.output} has the function {outputs[latch.output]}, "
                        f"not {latch.state[0]}")
    for pin, function in outputs.items():
        if function not in latch.state:
            raise CellError(f"{where}: output {pin} of a latch must give {latch.state[0]} or {latch.state[1]}, "
                            f"not {function}")


def _complements(pins, inputs, where):
    """Pairs of input pins that always carry opposite levels, each pin mapped to its complement."""
    complements = {}
    for pin, entry in pins.items():
        if "complement" not in entry:
            continue
        other = entry["complement"]
        if pin not in inputs or other not in inputs or other == pin:
            raise CellError(f"{where}: pin {pin} has complement = {other!r}, but a complement pairs two inputs")
        if pin in complements or other in complements:
            raise CellError(f"{where}: pin {pin} and {other} pair more than once")
        complements[pin], complements[other] = other, pin
    return complements


def _rest(rest, inputs, where):
    if not isinstance(rest, dict):
        raise CellError(f"{where}: rest = {rest!r} is not a table of pin levels")
    for pin, value in rest.items():
        if pin not in inputs:
            raise CellError(f"{where}: rest names {pin}, which is not an input of the cell")
        if isinstance(value, bool) or not isinstance(value, int) or value not in (0, 1):
            raise CellError(f"{where}: rest gives {pin} = {value!r}, which is not 0 or 1")
    return dict(rest)


def _loads(data, cell, where):
    """The cell's own load index (pF), which replaces the corner's; a cell whose outputs are its storage nodes
    must give one, within SENSE_LOAD_PF."""
    if "load_pf" not in data:
        if cell.storage_outputs:
            raise CellError(f"{where}: the outputs are the storage nodes, so the description must give load_pf, "
                            f"at most {SENSE_LOAD_PF} pF")
        return None
    loads = data["load_pf"]
    if (not isinstance(loads, list) or len(loads) < 2 or
            any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in loads)):
        raise CellError(f"{where}: load_pf = {loads!r} is not a list of two or more numbers")
    if not all(0 < value < math.inf for value in loads) or any(b <= a for a, b in zip(loads, loads[1:])):
        raise CellError(f"{where}: load_pf = {loads!r} is not positive and increasing")
    if cell.storage_outputs and loads[-1] > SENSE_LOAD_PF:
        raise CellError(f"{where}: load_pf reaches {loads[-1]} pF, past the {SENSE_LOAD_PF} pF of a sense stage "
                        f"that the storage nodes {' and '.join(cell.latch.storage)} may drive")
    return tuple(float(value) for value in loads)


def complemented(cell, levels):
    """The levels with the complement of every paired pin whose partner they leave open."""
    levels = dict(levels)
    for pin, other in cell.complements.items():
        if pin in levels and other not in levels:
            levels[other] = 1 - levels[pin]
    return levels


def implied(cell, levels):
    """The levels with those that they imply: the complement of every paired pin, and a latch's stored value
    where they give it on another output."""
    levels = complemented(cell, levels)
    latch = cell.latch
    if latch is not None and latch.output not in levels:
        for pin, function in cell.outputs.items():
            if pin in levels:
                levels[latch.output] = levels[pin] if function == latch.state[0] else 1 - levels[pin]
                break
    return levels


def writes_storage(cell, pin):
    """Whether the pin is a data pin of a cell whose outputs are its storage nodes, which drives the write's
    current through an open pass gate. Its capacitance is taken with the enable low, from its first input pin
    power entry, and not on its arcs."""
    latch = cell.latch
    return cell.storage_outputs and latch.gated and pin in cell.partners(latch.data_in)


def other_output(cell, output):
    """The other storage node of a cell whose outputs are its storage nodes, or None."""
    if not cell.storage_outputs:
        return None
    return next(pin for pin in cell.outputs if pin != output)


def arc_effect(latch, outputs, related, output):
    """Kind and sense of the arc from a preset or clear pin to an output, as Liberty names them: a preset
    arc drives its output to 1 and a clear arc drives it to 0."""
    drives_high = (related == latch.preset) == (outputs[output] == latch.state[0])
    return ("preset", "positive_unate") if drives_high else ("clear", "negative_unate")


def arc_tables(arc):
    """The delay, transition and energy tables of an arc; a preset or clear arc has its one output edge."""
    if arc.kind == "preset":
        return ("cell_rise", "rise_transition", "rise_power")
    if arc.kind == "clear":
        return ("cell_fall", "fall_transition", "fall_power")
    return ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def _check_arc_kind(arc, latch, outputs, where):
    what = f"{where}: arc {arc.related} to {arc.output}"
    if arc.kind == "enable" and (latch is None or not latch.gated or arc.related != latch.enable):
        raise CellError(f"{what} is an enable arc, but {arc.related} is not the enable of a latch")
    if arc.kind in ("preset", "clear"):
        if latch is None or not latch.set_reset or arc.related not in (latch.preset, latch.clear):
            raise CellError(f"{what} is a {arc.kind} arc, but {arc.related} is not the preset or clear of a latch")
        expected = arc_effect(latch, outputs, arc.related, arc.output)
        if (arc.kind, arc.sense) != expected:
            raise CellError(f"{what} must be {expected[0]} and {expected[1]}, not {arc.kind} and {arc.sense}")
        if arc.side:
            raise CellError(f"{what}: a {arc.kind} arc holds the other of preset and clear low, so it takes no side")
    if latch is not None and latch.set_reset and arc.kind not in ("preset", "clear"):
        raise CellError(f"{what}: a set-reset latch has only preset and clear arcs")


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
        if cell.latch is not None:
            try:
                _check_latch_state(cell, state_levels(state, cell), f"leakage state {state}")
            except CellError as error:
                raise CellError(f"{where}: {error}") from None
        key = tuple(sorted(levels.items()))
        if key in seen:
            raise CellError(f"{where}: leakage state {state} repeats {seen[key]}")
        seen[key] = state


def _check_latch_state(cell, levels, what):
    """A latch state must give the stored value and be one that the latch can hold."""
    latch = cell.latch
    if latch.output not in levels:
        raise CellError(f"{what} does not give the stored level of {latch.output}")
    stored = levels[latch.output]
    for pin, function in cell.outputs.items():
        if pin in levels and levels[pin] != (stored if function == latch.state[0] else 1 - stored):
            raise CellError(f"{what} gives {pin}={levels[pin]}, which its function {function} does not allow "
                            f"beside {latch.output}={stored}")
    if latch.gated and levels[latch.enable] == 1 and levels[latch.data_in] != stored:
        raise CellError(f"{what} cannot hold, since the open latch passes {latch.data_in} to {latch.output}")
    if latch.set_reset:
        if levels[latch.preset] == 1 and levels[latch.clear] == 1:
            raise CellError(f"{what} has {latch.preset} and {latch.clear} both high, which the cell never sees")
        for pin, value in ((latch.preset, 1), (latch.clear, 0)):
            if levels[pin] == 1 and stored != value:
                raise CellError(f"{what} cannot hold, since {pin} high drives {latch.output} to {value}")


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
    # the bench reads the pair as xdut.NODE, which ngspice knows only for nodes inside the subcircuit, or as
    # the output ports themselves where the outputs are the storage nodes
    if cell.storage_outputs:
        return
    _, nodes = _read_subckt(cell)
    unknown = [node for node in cell.latch.storage if node.lower() not in nodes]
    if unknown:
        raise CellError(f"latch storage {', '.join(unknown)} is not an internal node of {cell.name} in "
                        f"{cell.netlist} nor both of its outputs")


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
    own = set(cell.partners(entry.pin))
    others = set(cell.inputs) - own
    if own & set(levels) or set(levels) & others != others:
        named = f"{entry.pin} itself" if len(own) == 1 else \
            f"{entry.pin} or its complement {cell.complements[entry.pin]}"
        raise CellError(f"{what}: the condition must set every other input and not {named}")
    latch = cell.latch
    if latch is None:
        if set(levels) - others:
            raise CellError(f"{what}: a combinational cell's condition names inputs only")
        return levels
    if set(levels) - others != {latch.output}:
        raise CellError(f"{what}: a latch's condition names the other inputs and the stored {latch.output}")
    if latch.gated:
        if entry.pin == latch.enable and levels[latch.data_in] != levels[latch.output]:
            raise CellError(f"{what}: opening the latch would pass {latch.data_in} to {latch.output}")
        data = cell.partners(latch.data_in)
        if entry.pin in data and levels[latch.enable] != 0:
            raise CellError(f"{what}: {entry.pin} reaches {latch.output} while {latch.enable} is high")
        if entry.pin != latch.enable and entry.pin not in data:
            raise CellError(f"{what}: the latch bench knows only {latch.enable} and {' and '.join(data)}")
        return levels

    # both levels of the pin must be states the latch holds, so its edges only confirm the stored value
    if entry.pin not in (latch.preset, latch.clear):
        raise CellError(f"{what}: the latch bench knows only {latch.preset} and {latch.clear}")
    for level in (0, 1):
        _check_latch_state(cell, dict(levels, **{entry.pin: level}), what)
    return levels


def parse_state(text, cell):
    """A leakage state as Liberty writes it, e.g. 'D&!GATE&Q', into pin levels. An input that the cell gives a
    rest level may be left open."""
    levels = _terms(text, cell, f"leakage state {text}")
    if set(cell.inputs) - set(levels) - set(cell.rest):
        raise CellError(f"leakage state {text} of {cell.name} leaves an input open")
    return levels


def state_levels(text, cell):
    """The levels at which the bench holds a leakage state: its own, the complement of a paired pin that it
    names, and the rest level of every other input that it leaves open."""
    return dict(cell.rest, **complemented(cell, parse_state(text, cell)))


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
    for pin, other in sorted(cell.complements.items()):
        if pin in levels and other in levels and levels[pin] == levels[other]:
            raise CellError(f"{what} of {cell.name} gives {pin} and {other} one level, but they are a complement "
                            "pair")
    return levels

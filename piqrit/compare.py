import argparse
import math
from dataclasses import dataclass
from pathlib import Path

from piqrit.characterize.constraints import resolution
from piqrit.liberty import LibertyError, unit_scale
from piqrit.limits import LimitError, OUTPUT_DIRECTIONS, axis, bilinear, plain, quoted_rows, single
from piqrit.replay import ReplayError, name_of, number, parse_library

DELAY_PCT = 0.3
TRANSITION_PCT = 1.0
ENERGY_PCT = 1.0
CONSTRAINT_RESOLUTIONS = 2.0
BOUNDS = {"delay": DELAY_PCT, "transition": TRANSITION_PCT, "energy": ENERGY_PCT,
          "constraint": CONSTRAINT_RESOLUTIONS}
UNBOUNDED = ("capacitance", "leakage", "max_capacitance")
KINDS = tuple(BOUNDS) + UNBOUNDED

TIMING_TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
                 "fall_transition": "transition", "rise_constraint": "constraint", "fall_constraint": "constraint"}
POWER_TABLES = ("rise_power", "fall_power")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
PIN_GROUPS = ("timing", "internal_power")
CONSTRAINT_PREFIXES = ("setup_", "hold_")
PULSE_WIDTH = "min_pulse_width"

# internal energy is in voltage_unit times capacitive_load_unit, so both take part with time and leakage
UNITS = ("time_unit", "voltage_unit", "capacitive_load_unit", "leakage_power_unit")


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Place:
    cell: str
    pin: str
    related: str
    condition: str
    name: str

    def text(self):
        parts = [f"cell {self.cell}"]
        if self.pin:
            parts.append(f"pin {self.pin}")
        if self.related:
            parts.append(f"related_pin {self.related}")
        if self.condition:
            parts.append(self.condition)
        parts.append(self.name)
        return " ".join(parts)


@dataclass
class Entry:
    kind: str
    place: Place
    index_1: list | None
    index_2: list | None
    values: list

    def indices(self, row, column):
        if self.index_1 is None:
            return ""
        if self.index_2 is None:
            return f" [{column}]"
        return f" [{row}][{column}]"


@dataclass
class Arc:
    output: str
    function: str
    tables: dict


@dataclass
class Library:
    units: dict
    time: float
    entries: dict
    arcs: dict
    latch_states: dict
    problems: list


@dataclass
class Largest:
    difference: float = 0.0
    where: str = ""
    old: float = 0.0
    new: float = 0.0
    note: str = ""
    count: int = 0

    def offer(self, difference, where, old, new, note=""):
        self.count += 1
        if self.count == 1 or abs(difference) > abs(self.difference):
            self.difference, self.where, self.old, self.new, self.note = difference, where, old, new, note


def unit_text(library, key):
    value = single(library, key, "library")
    if isinstance(value, list):
        return ", ".join(str(plain(part)) for part in value)
    return str(plain(value))


def joined(group, key):
    return " ".join(str(plain(value)) for value in group.get_attributes(key))


def table_axis(table, template, key, where):
    if table.get_attributes(key):
        return axis(table, key, where)
    if template is not None and template.get_attributes(key):
        return axis(template, key, f"{where} template {plain(template.args[0])}")
    return None


def read_table(kind, place, table, templates, where):
    template = templates.get(plain(table.args[0])) if len(table.args) == 1 else None
    index_1 = table_axis(table, template, "index_1", where)
    if index_1 is None:
        raise LimitError(f"{where}: no index_1 in the table or its template")
    index_2 = table_axis(table, template, "index_2", where)
    values = quoted_rows(table, "values", where)
    rows, columns = (len(index_1), len(index_2)) if index_2 is not None else (1, len(index_1))
    if len(values) != rows or any(len(values_row) != columns for values_row in values):
        raise LimitError(f"{where}: values are not {rows} rows of {columns}")
    return Entry(kind, place, index_1, index_2, values)


class Reader:
    """Every compared entry of one library, with the problems found in it."""

    def __init__(self, templates):
        self.templates = templates
        self.entries = {}
        self.arcs = {}
        self.latch_states = {}
        self.problems = []

    def add(self, entry):
        if entry.place in self.entries:
            self.problems.append(f"{entry.place.text()} is given twice")
            return
        self.entries[entry.place] = entry

    def scalar(self, kind, place, group, key, where):
        try:
            value = number(group, key, where)
        except LimitError as error:
            self.problems.append(str(error))
            return
        self.add(Entry(kind, place, None, None, [[value]]))

    def table(self, kind, place, table, where):
        try:
            entry = read_table(kind, place, table, self.templates, where)
        except LimitError as error:
            self.problems.append(str(error))
            return None
        self.add(entry)
        return entry

    def cell(self, cell):
        cell_name = name_of(cell, "cell")
        where = f"cell {cell_name}"
        if cell.get_groups("bus") or cell.get_groups("bundle"):
            self.problems.append(f"{where}: bus and bundle pins are not compared")
        if cell.get_attributes("cell_leakage_power"):
            self.scalar("leakage", Place(cell_name, "", "", "", "cell_leakage_power"), cell, "cell_leakage_power",
                        where)
        for group in cell.get_groups("leakage_power"):
            when = joined(group, "when")
            condition = f"when {when}" if when else ""
            self.scalar("leakage", Place(cell_name, "", "", condition, "leakage_power value"), group, "value",
                        f"{where} leakage_power {condition}")
        latches = cell.get_groups("latch")
        if latches and latches[0].args:
            self.latch_states[cell_name] = str(plain(latches[0].args[0]))
        for pin in cell.get_groups("pin"):
            self.pin(cell_name, pin)

    def pin(self, cell_name, pin):
        pin_name = name_of(pin, f"cell {cell_name} pin")
        where = f"cell {cell_name} pin {pin_name}"
        direction = joined(pin, "direction")
        function = joined(pin, "function")
        for key in CAPACITANCES:
            if pin.get_attributes(key):
                self.scalar("capacitance", Place(cell_name, pin_name, "", "", key), pin, key, where)
        if pin.get_attributes("max_capacitance"):
            self.scalar("max_capacitance", Place(cell_name, pin_name, "", "", "max_capacitance"), pin,
                        "max_capacitance", where)
        for group in pin.groups:
            if group.group_name not in PIN_GROUPS:
                self.problems.append(f"{where}: its {group.group_name} group is not compared")
        for timing in pin.get_groups("timing"):
            related = joined(timing, "related_pin")
            timing_type = joined(timing, "timing_type")
            condition = f"timing_type {timing_type}" if timing_type else ""
            arc = Arc(pin_name, function, {})
            for table in timing.groups:
                name = table.group_name
                place = Place(cell_name, pin_name, related, condition, name)
                kind = TIMING_TABLES.get(name)
                if kind is None:
                    self.problems.append(f"{place.text()}: this table is not compared")
                    continue
                if kind == "constraint" and not (timing_type.startswith(CONSTRAINT_PREFIXES)
                                                 or timing_type == PULSE_WIDTH):
                    self.problems.append(f"{place.text()}: a constraint of this timing_type is not compared")
                    continue
                entry = self.table(kind, place, table, place.text())
                if entry is not None and kind == "delay":
                    arc.tables[name] = entry
            if direction in OUTPUT_DIRECTIONS and arc.tables:
                self.arcs.setdefault((cell_name, related), []).append(arc)
        for power in pin.get_groups("internal_power"):
            related = joined(power, "related_pin")
            when = joined(power, "when")
            condition = f"when {when}" if when else ""
            for table in power.groups:
                place = Place(cell_name, pin_name, related, condition, table.group_name)
                if table.group_name not in POWER_TABLES:
                    self.problems.append(f"{place.text()}: this table is not compared")
                    continue
                self.table("energy", place, table, place.text())


def read_library(path):
    try:
        library = parse_library(path)
    except ReplayError as error:
        raise CompareError(str(error)) from None
    try:
        units = {key: unit_text(library, key) for key in UNITS}
        time = unit_scale(units["time_unit"], "s")
        templates = {plain(group.args[0]): group for name in ("lu_table_template", "power_lut_template")
                     for group in library.get_groups(name) if group.args}
        cells = library.get_groups("cell")
        if not cells:
            raise CompareError("no cell group")
        reader = Reader(templates)
        for cell in cells:
            reader.cell(cell)
    except (LimitError, LibertyError) as error:
        raise CompareError(str(error)) from None
    return Library(units, time, reader.entries, reader.arcs, reader.latch_states, reader.problems)


def pulse_width(place):
    return place.condition == f"timing_type {PULSE_WIDTH}"


def reference_arc(library, entry):
    """The old library's delay table that gave the bench its relaxed delay for a constraint entry."""
    place = entry.place
    name = "cell_rise"
    if place.name == "fall_constraint" and not pulse_width(place):
        name = "cell_fall"
    found = [arc for arc in library.arcs.get((place.cell, place.pin), []) if name in arc.tables]
    if len(found) > 1:
        state = library.latch_states.get(place.cell)
        found = [arc for arc in found if arc.function == state] or found
    if not found:
        raise CompareError(f"{place.text()}: the old library has no {name} table from {place.pin} to an output, "
                           f"which gives its reference delay")
    if len(found) > 1:
        outputs = ", ".join(arc.output for arc in found)
        raise CompareError(f"{place.text()}: the old library has {name} tables from {place.pin} to {outputs}, "
                           f"and none alone carries the latch state")
    table = found[0].tables[name]
    if table.index_2 is None:
        raise CompareError(f"{table.place.text()}: no load index to take the reference delay at")
    return table


def constraint_slew(entry, row, column):
    if pulse_width(entry.place):
        return entry.index_1[row] if entry.index_2 is not None else entry.index_1[column]
    if entry.index_2 is None:
        raise CompareError(f"{entry.place.text()}: no index_2 with the constrained pin's slew")
    return entry.index_2[column]


def resolutions(entry, library):
    """The bench's bisection resolution for each value of a constraint entry, in library time units, and a note
    on where it comes from."""
    arc = reference_arc(library, entry)
    steps = []
    for row, values_row in enumerate(entry.values):
        steps.append([])
        for column in range(len(values_row)):
            slew = constraint_slew(entry, row, column)
            delay = bilinear(arc.index_1, arc.index_2, arc.values, slew, arc.index_2[0])
            step = resolution(delay * library.time, values_row[column] * library.time) / library.time
            note = (f"resolution {step * library.time * 1e12:.4g} ps from the reference {arc.place.name} of "
                    f"{delay * library.time * 1e12:.7g} ps at slew {slew * library.time * 1e12:.7g} ps")
            steps[row].append((step, note))
    return steps


def relative_pct(old, new):
    if old == 0:
        return 0.0 if new == 0 else math.copysign(math.inf, new)
    return 100 * (new - old) / abs(old)


def compare_entries(name, old_entry, new_entry, old_library, largest, failures):
    where = f"{name} {old_entry.place.text()}"
    for key in ("index_1", "index_2"):
        old_axis, new_axis = getattr(old_entry, key), getattr(new_entry, key)
        if old_axis != new_axis:
            failures.append(f"{where}: {key} differs, old {old_axis} new {new_axis}")
            return
    if [len(values_row) for values_row in old_entry.values] != [len(values_row) for values_row in new_entry.values]:
        failures.append(f"{where}: the values have another shape")
        return
    steps = None
    if old_entry.kind == "constraint":
        try:
            steps = resolutions(old_entry, old_library)
        except CompareError as error:
            failures.append(f"{name} {error}")
            return

    kind = largest[old_entry.kind]
    for row, (old_row, new_row) in enumerate(zip(old_entry.values, new_entry.values)):
        for column, (old, new) in enumerate(zip(old_row, new_row)):
            at = where + old_entry.indices(row, column)
            if steps is None:
                kind.offer(relative_pct(old, new), at, old, new)
            else:
                step, note = steps[row][column]
                kind.offer((new - old) / step, at, old, new, note)


def compare_pair(name, old_path, new_path, largest, failures):
    libraries = []
    for path in (old_path, new_path):
        try:
            libraries.append(read_library(path))
        except CompareError as error:
            failures.append(f"{path}: {error}")
    if len(libraries) < 2:
        return
    old, new = libraries

    mismatched = [f"{key} {old.units[key]!r} against {new.units[key]!r}" for key in UNITS
                  if old.units[key] != new.units[key]]
    if mismatched:
        failures.append(f"{name}: the units differ, {', '.join(mismatched)}")
        return
    for path, library in ((old_path, old), (new_path, new)):
        failures += [f"{path}: {problem}" for problem in library.problems]

    for place, old_entry in old.entries.items():
        new_entry = new.entries.get(place)
        if new_entry is None:
            failures.append(f"{name} {place.text()}: only in the old library")
            continue
        compare_entries(name, old_entry, new_entry, old, largest, failures)
    for place in new.entries:
        if place not in old.entries:
            failures.append(f"{name} {place.text()}: only in the new library")


def library_pairs(old, new):
    """(name, old file, new file) of every library on both sides, and a failure for each one on one side."""
    old, new = Path(old), Path(new)
    missing = [f"{path}: no such file or folder" for path in (old, new) if not path.exists()]
    if missing:
        return [], missing
    if old.is_dir() != new.is_dir():
        return [], [f"{old} and {new}: one is a folder and the other is not"]
    if not old.is_dir():
        return [(str(old), old, new)], []

    sides = [{file.relative_to(root) for file in root.rglob("*.lib") if file.is_file()} for root in (old, new)]
    failures = [f"{relative}: only in {root}" for root, own, other in ((old, *sides), (new, *sides[::-1]))
                for relative in sorted(own - other)]
    both = sorted(sides[0] & sides[1])
    if not both and not failures:
        failures.append(f"{old} and {new}: no .lib file under either")
    return [(str(relative), old / relative, new / relative) for relative in both], failures


def compare(old, new):
    """The largest difference of each kind over the libraries under old and new, and the failures."""
    largest = {kind: Largest() for kind in KINDS}
    pairs, failures = library_pairs(old, new)
    for name, old_path, new_path in pairs:
        compare_pair(name, old_path, new_path, largest, failures)
    return largest, failures, len(pairs)


def within(kind, largest):
    return abs(largest.difference) <= BOUNDS[kind]


def count_text(count, noun, plural=None):
    return f"{count} {noun if count == 1 else plural or noun + 's'}"


def kind_line(kind, largest):
    if not largest.count:
        return f"{kind}: no values compared"
    if kind == "constraint":
        size = f"{largest.difference:+.4f} resolutions (bound {CONSTRAINT_RESOLUTIONS:g} resolutions)"
    elif kind in BOUNDS:
        size = f"{largest.difference:+.4f} % of the old value (bound {BOUNDS[kind]:g} %)"
    else:
        size = f"{largest.difference:+.4f} % of the old value"
    verdict = "no bound" if kind not in BOUNDS else "pass" if within(kind, largest) else "FAIL"
    note = f", {largest.note}" if largest.note else ""
    return (f"{kind}: {verdict}, largest difference {size} over {count_text(largest.count, 'value')} at "
            f"{largest.where}, old {largest.old:.7g} new {largest.new:.7g}{note}")


def report(largest, failures, pairs):
    lines = [f"FAIL {failure}" for failure in failures]
    lines += [kind_line(kind, largest[kind]) for kind in KINDS]
    lines.append(f"{', '.join(UNBOUNDED[:-1])} and {UNBOUNDED[-1]} have no bound and take no part in the verdict")
    past = [kind for kind in BOUNDS if largest[kind].count and not within(kind, largest[kind])]
    libraries = count_text(pairs, "library", "libraries")
    if failures or past:
        parts = [count_text(len(failures), "failure")] if failures else []
        parts += [f"{kind} past its bound" for kind in past]
        lines.append(f"compare: FAIL over {libraries}, {', '.join(parts)}")
        return lines, False
    lines.append(f"compare: pass, every bounded kind within its bound over {libraries}")
    return lines, True


def compare_main(argv=None):
    parser = argparse.ArgumentParser(
        prog="piqrit compare",
        description="compare two Liberty libraries, or two folders of them matched by CORNER/CELL.lib, entry by "
                    f"entry, and fail where delay moves by more than {DELAY_PCT:g} %, transition by more than "
                    f"{TRANSITION_PCT:g} %, energy by more than {ENERGY_PCT:g} % of the old value or a constraint "
                    f"by more than {CONSTRAINT_RESOLUTIONS:g} bisection resolutions")
    parser.add_argument("old", metavar="OLD", help="the old .lib file or folder")
    parser.add_argument("new", metavar="NEW", help="the new .lib file or folder")
    arguments = parser.parse_args(argv)
    print(f"compare {arguments.old} with {arguments.new}")
    lines, passed = report(*compare(arguments.old, arguments.new))
    print("\n".join(lines))
    return 0 if passed else 1

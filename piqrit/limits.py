import argparse
import bisect
import math
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from piqrit.liberty import LibertyError, lookup_bound, reads_within, unit_scale

TRANSITION_TABLES = ("rise_transition", "fall_transition")
OUTPUT_DIRECTIONS = ("output", "inout")
DIRECTIONS = ("input", "internal") + OUTPUT_DIRECTIONS
TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


class LimitError(RuntimeError):
    pass


def segment(axis, value):
    """Lower and upper index of the interval that holds value, and its weight; the end intervals extend
    past the axis."""
    if len(axis) == 1:
        return 0, 0, 0.0
    low = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return low, low + 1, (value - axis[low]) / (axis[low + 1] - axis[low])


def bilinear(index_1, index_2, values, x, y):
    """Table lookup at (x, y), linear in each index and extrapolated from the end intervals."""
    row_low, row_high, row_weight = segment(index_1, x)
    column_low, column_high, column_weight = segment(index_2, y)

    def along(row):
        return (1 - column_weight) * values[row][column_low] + column_weight * values[row][column_high]

    return (1 - row_weight) * along(row_low) + row_weight * along(row_high)


def plain(value):
    return value.value if isinstance(value, EscapedString) else value


def single(group, key, where):
    found = group.get_attributes(key)
    if not found:
        raise LimitError(f"{where}: no {key}")
    if len(found) > 1:
        raise LimitError(f"{where}: {key} is given {len(found)} times")
    return found[0]


def positive(group, key, where):
    value = single(group, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise LimitError(f"{where}: {key} {value} is not a positive number")
    return float(value)


def numbers(text, where):
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        raise LimitError(f"{where}: {text!r} is not a list of numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise LimitError(f"{where}: {text!r} holds a value that is not finite")
    return values


def quoted_rows(table, key, where):
    found = single(table, key, where)
    if not isinstance(found, list) or not found or not all(isinstance(item, EscapedString) for item in found):
        raise LimitError(f"{where}: {key} is not a list of quoted rows")
    return [numbers(item.value, f"{where} {key}") for item in found]


def axis(table, key, where):
    rows = quoted_rows(table, key, where)
    if len(rows) != 1:
        raise LimitError(f"{where}: {key} holds {len(rows)} quoted rows, not one")
    values = rows[0]
    if any(high <= low for low, high in zip(values, values[1:])):
        raise LimitError(f"{where}: {key} does not increase")
    return values


def read_table(table, templates, where):
    name = plain(table.args[0]) if len(table.args) == 1 else None
    template = templates.get(name)
    if template is None:
        raise LimitError(f"{where}: no lu_table_template {name}")
    variables = tuple(plain(single(template, key, f"template {name}")) for key in ("variable_1", "variable_2"))
    if variables != TABLE_VARIABLES:
        raise LimitError(f"{where}: template {name} is indexed by {variables}, not {TABLE_VARIABLES}")
    index_1 = axis(table, "index_1", where)
    index_2 = axis(table, "index_2", where)
    values = quoted_rows(table, "values", where)
    if len(values) != len(index_1) or any(len(values_row) != len(index_2) for values_row in values):
        raise LimitError(f"{where}: values are not {len(index_1)} rows of {len(index_2)}")
    return index_1, index_2, values


def check_pin(pin, templates, unit, where):
    """Share of its limit that the slowest transition at max_capacitance takes with its room for a
    single-precision lookup, for each set of the pin's transition tables on one load index, and the misses as
    (share, text)."""
    capacitance = positive(pin, "max_capacitance", where)
    max_transition = positive(pin, "max_transition", where)
    timings = pin.get_groups("timing")
    by_index, misses = {}, []
    if not reads_within(capacitance, unit):
        misses.append((math.inf, f"{where}: a load of exactly max_capacitance {capacitance:.7g}, read in single "
                                 f"precision, lies past the limit as read"))
    for timing in timings:
        related = " ".join(str(plain(value)) for value in timing.get_attributes("related_pin")) or "?"
        for name in TRANSITION_TABLES:
            for table in timing.get_groups(name):
                table_where = f"{where} {name} from {related}"
                index_1, index_2, values = read_table(table, templates, table_where)
                if capacitance > index_2[-1]:
                    misses.append((math.inf, f"{table_where}: max_capacitance {capacitance:.7g} lies past the "
                                             f"last index_2 {index_2[-1]:.7g}"))
                limit = (index_1[-1], "the last index_1")
                if max_transition < index_1[-1]:
                    limit = (max_transition, "max_transition")
                for slew, values_row in zip(index_1, values):
                    transition = bilinear(index_1, index_2, values, slew, capacitance)
                    by_index.setdefault(tuple(index_2), []).append(
                        (transition, values_row, f"{table_where} at slew {slew:.7g}", limit))
    if timings and not by_index:
        raise LimitError(f"{where}: timing groups without a rise_transition or fall_transition table")

    # the same bound as the writer's, over every row on one load index against the smallest limit among them
    shares = []
    for index_2, entries in by_index.items():
        limit, limit_name = min(entry[3] for entry in entries)
        value, room = lookup_bound([entry[1] for entry in entries], list(index_2), capacitance, limit)
        share = (value + room) / limit
        shares.append(share)
        if share > 1:
            slowest = max(entries, key=lambda entry: entry[0])
            misses.append((share, f"{slowest[2]}: transition {value:.9g} at max_capacitance {capacitance:.7g}, "
                                  f"with {room:.2g} of room for single-precision lookup, lies past {limit_name} "
                                  f"{limit:.7g}"))
    return shares, misses


def check_library(path):
    """Greatest share of its limit that a transition takes at max_capacitance with its room for a
    single-precision lookup; LimitError names a miss."""
    try:
        library = parse_liberty(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise LimitError(f"cannot read it: {error}") from None
    except Exception as error:
        raise LimitError(f"does not parse: {error}") from None
    if library.group_name != "library":
        raise LimitError(f"the top group is {library.group_name}, not library")
    load_unit = single(library, "capacitive_load_unit", "library")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise LimitError(f"capacitive_load_unit {load_unit} is not a number and a unit")
    try:
        unit = unit_scale(f"{load_unit[0]}{plain(load_unit[1])}", "f")
    except LibertyError as error:
        raise LimitError(str(error)) from None
    templates = {plain(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    cells = library.get_groups("cell")
    if not cells:
        raise LimitError("no cell group")

    shares, misses = [], []
    for cell in cells:
        cell_name = plain(cell.args[0]) if cell.args else "?"
        if cell.get_groups("bus") or cell.get_groups("bundle"):
            raise LimitError(f"cell {cell_name}: bus and bundle pins are not read by this check")
        for pin in cell.get_groups("pin"):
            where = f"cell {cell_name} pin {', '.join(str(plain(arg)) for arg in pin.args)}"
            direction = plain(single(pin, "direction", where))
            if direction not in DIRECTIONS:
                raise LimitError(f"{where}: direction {direction} is not one of {', '.join(DIRECTIONS)}")
            if direction in OUTPUT_DIRECTIONS:
                pin_shares, pin_misses = check_pin(pin, templates, unit, where)
                shares += pin_shares
                misses += pin_misses
    if not shares:
        raise LimitError("no output pin with a transition table")
    if misses:
        misses.sort(key=lambda miss: -miss[0])
        more = f" (and {len(misses) - 1} more)" if len(misses) > 1 else ""
        raise LimitError(misses[0][1] + more)
    return max(shares)


def library_files(path):
    path = Path(path)
    if path.is_dir():
        files = sorted(file for file in path.rglob("*.lib") if file.is_file())
        if not files:
            raise LimitError("no .lib file under it")
        return files
    if path.is_file():
        if path.suffix != ".lib":
            raise LimitError("not a .lib file")
        return [path]
    raise LimitError("no such file or folder")


def limits_main(argv=None):
    parser = argparse.ArgumentParser(
        prog="piqrit limits",
        description="check that every output's transition at its max_capacitance, with room for a "
                    "single-precision lookup, stays within the last slew index and its max_transition, in every "
                    ".lib file under the given paths")
    parser.add_argument("paths", nargs="+", metavar="PATH", help="a .lib file or a folder searched for them")
    arguments = parser.parse_args(argv)
    libraries, failed, empty = 0, 0, 0
    for given in dict.fromkeys(arguments.paths):
        try:
            files = library_files(given)
        except LimitError as error:
            print(f"FAIL {given}: {error}")
            empty += 1
            continue
        for file in files:
            libraries += 1
            try:
                share = check_library(file)
            except LimitError as error:
                print(f"FAIL {file}: {error}")
                failed += 1
                continue
            print(f"pass {file}: the slowest transition at max_capacitance with its room for single-precision "
                  f"lookup is {100 * share:.4f} % of its limit")
    if failed or empty:
        verdict = f"limits: FAIL, {failed} of {libraries} checked fail"
        print(verdict + (f", {empty} of the given paths hold no library" if empty else ""))
        return 1
    print(f"limits: pass, {libraries} checked")
    return 0

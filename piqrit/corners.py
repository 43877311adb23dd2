import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from piqrit import kit

CORNER_FILE = Path("corners/sky130.toml")
TEMPERATURE_RANGE = (-40.0, 125.0)
GRID_POINTS = 7


class CornerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    tau_rise: float
    tau_fall: float
    qcrit_window: float
    use: str
    slews_ns: tuple
    loads_pf: tuple
    max_step_ps: float
    shipped: bool


def _field(entry, key, where):
    if not isinstance(entry, dict) or key not in entry:
        raise CornerError(f"{where} has no {key}")
    return entry[key]


def _table(value, key, where):
    if not isinstance(value, dict):
        raise CornerError(f"{where}: {key} = {value!r} is not a table")
    return value


def _text(value, key, where):
    if not isinstance(value, str):
        raise CornerError(f"{where}: {key} = {value!r} is not a string")
    return value


def _number(value, key, where):
    # a TOML true or false arrives as a Python bool, which is also an int
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CornerError(f"{where}: {key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise CornerError(f"{where}: {key} = {value!r} is not a finite number")
    return float(value)


def _grid(values, key, where):
    if not isinstance(values, list) or len(values) != GRID_POINTS:
        raise CornerError(f"{where}: {key} must hold {GRID_POINTS} values, not {values!r}")
    numbers = [_number(value, f"{key}[{index}]", where) for index, value in enumerate(values)]
    if numbers[0] <= 0 or any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise CornerError(f"{where}: {key} must be positive and strictly increasing, not {values!r}")
    return tuple(numbers)


def _corner(entry, index, grids, path, shipped):
    name = entry.get("name")
    where = f"{path} corner {name if isinstance(name, str) else index + 1}"
    name = _text(_field(entry, "name", where), "name", where)
    params = _table(_field(entry, "params", where), "params", where)
    grid = _table(_field(grids, name, f"{path} grid"), f"grid.{name}", f"{path} grid")
    return Corner(
        name=name,
        process=_text(_field(entry, "process", where), "process", where),
        vdd=_number(_field(entry, "vdd", where), "vdd", where),
        temp=_number(_field(entry, "temp", where), "temp", where),
        tau_rise=_number(_field(params, "tau_rise", where), "params.tau_rise", where),
        tau_fall=_number(_field(params, "tau_fall", where), "params.tau_fall", where),
        qcrit_window=_number(_field(params, "qcrit_window", where), "params.qcrit_window", where),
        use=_text(_field(entry, "use", where), "use", where),
        slews_ns=_grid(_field(grid, "slew_ns", where), "slew_ns", where),
        loads_pf=_grid(_field(grid, "load_pf", where), "load_pf", where),
        max_step_ps=_number(_field(grid, "max_step_ps", where), "max_step_ps", where),
        shipped=name in shipped)


def load_corners(path, headers):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read corner file {path}: {error}") from None
    entries = _field(data, "corner", str(path))
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise CornerError(f"{path}: corner = {entries!r} is not a list of [[corner]] tables")
    grids = _table(data.get("grid", {}), "grid", str(path))
    shipped = {header.corner for header in headers}
    corners = [_corner(entry, index, grids, path, shipped) for index, entry in enumerate(entries)]
    validate(corners, headers, path)
    return corners


def validate(corners, headers, path=None):
    lowest = kit.lowest_shipped_supply(headers)
    by_name = {header.corner: header for header in headers}
    seen = set()
    for corner in corners:
        where = f"{path} corner {corner.name}" if path is not None else f"corner {corner.name}"
        if corner.name in seen:
            raise CornerError(f"{where} is defined twice")
        seen.add(corner.name)
        if corner.process not in kit.PROCESSES:
            raise CornerError(f"{where}: process {corner.process} is not one of {', '.join(kit.PROCESSES)}")

        # written as not-greater so that a nan is refused as well
        if not corner.vdd > 0:
            raise CornerError(f"{where}: vdd = {corner.vdd:g} is not positive")
        if not (0 < corner.tau_rise < corner.tau_fall):
            raise CornerError(f"{where}: tau_rise must be positive and shorter than tau_fall, not "
                              f"{corner.tau_rise:g} and {corner.tau_fall:g}")
        if not corner.max_step_ps > 0:
            raise CornerError(f"{where}: max_step_ps = {corner.max_step_ps:g} is not positive")
        if not corner.qcrit_window > 0:
            raise CornerError(f"{where}: qcrit_window = {corner.qcrit_window:g} is not positive")

        if corner.shipped:
            header = by_name[corner.name]
            own = (corner.process, corner.vdd, corner.temp)
            theirs = (header.process, header.voltage, header.temperature)
            if own != theirs:
                raise CornerError(f"{where} differs from its shipped header {header.path}, with process, vdd "
                                  f"and temp {own} against {theirs}")
        elif corner.vdd >= lowest.voltage:
            raise CornerError(f"{where}: low-voltage corner at vdd = {corner.vdd:g} V is not below the lowest "
                              f"shipped supply, {lowest.voltage:g} V of {lowest.corner}")


def temperature_flag(temperature):
    low, high = TEMPERATURE_RANGE
    if temperature < low or temperature > high:
        return f"temperature {temperature:g} C outside {low:g} to {high:g} C"
    return ""


def get_corner(name, path=CORNER_FILE, headers=None):
    headers = headers if headers is not None else kit.shipped_headers()
    for corner in load_corners(path, headers):
        if corner.name == name:
            return corner
    raise CornerError(f"no corner {name} in {path}")


def corner_report(corners, headers):
    rows = [("corner", "source", "process", "VDD (V)", "temperature (C)", "flag")]
    for header in headers:
        rows.append((header.corner, "shipped", header.process, f"{header.voltage:.2f}",
                     f"{header.temperature:g}", temperature_flag(header.temperature)))
    for corner in corners:
        source = "project, shipped" if corner.shipped else "project"
        rows.append((corner.name, source, corner.process, f"{corner.vdd:.2f}", f"{corner.temp:g}",
                     temperature_flag(corner.temp)))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lowest = kit.lowest_shipped_supply(headers)
    lines.append(f"lowest shipped supply: {lowest.voltage:g} V ({lowest.corner}, read from "
                 f"{Path(lowest.path).name})")
    return "\n".join(lines)


def corners_main(argv=None):
    parser = argparse.ArgumentParser(prog="piqrit corners",
                                     description="List the shipped and project corners, with temperatures "
                                                 "outside the kit's range flagged.")
    parser.add_argument("--spec", default=str(CORNER_FILE), help=f"corner file (default: {CORNER_FILE})")
    arguments = parser.parse_args(argv)
    try:
        headers = kit.shipped_headers()
        corners = load_corners(arguments.spec, headers)
    except (kit.KitError, CornerError) as error:
        print(f"piqrit corners: {error}", file=sys.stderr)
        return 1
    print(corner_report(corners, headers))
    return 0

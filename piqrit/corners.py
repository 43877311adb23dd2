import argparse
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


def _grid(values, key, where):
    if not isinstance(values, list) or len(values) != GRID_POINTS:
        raise CornerError(f"{where}: {key} must hold {GRID_POINTS} values")
    numbers = [float(value) for value in values]
    if numbers[0] <= 0 or any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise CornerError(f"{where}: {key} must be positive and strictly increasing")
    return tuple(numbers)


def load_corners(path, headers):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read corner file {path}: {error}") from None
    shipped = {header.corner for header in headers}
    grids = data.get("grid", {})
    corners = []
    for index, entry in enumerate(_field(data, "corner", str(path))):
        where = f"{path} corner {entry.get('name', index + 1)}"
        params = _field(entry, "params", where)
        name = _field(entry, "name", where)
        grid = _field(grids, name, f"{path} grid")
        corners.append(Corner(
            name=name, process=_field(entry, "process", where), vdd=float(_field(entry, "vdd", where)),
            temp=float(_field(entry, "temp", where)), tau_rise=float(_field(params, "tau_rise", where)),
            tau_fall=float(_field(params, "tau_fall", where)),
            qcrit_window=float(_field(params, "qcrit_window", where)), use=_field(entry, "use", where),
            slews_ns=_grid(_field(grid, "slew_ns", where), "slew_ns", where),
            loads_pf=_grid(_field(grid, "load_pf", where), "load_pf", where),
            max_step_ps=float(_field(grid, "max_step_ps", where)), shipped=name in shipped))
    validate(corners, headers)
    return corners


def validate(corners, headers):
    lowest = kit.lowest_shipped_supply(headers)
    by_name = {header.corner: header for header in headers}
    seen = set()
    for corner in corners:
        if corner.name in seen:
            raise CornerError(f"corner {corner.name} is defined twice")
        seen.add(corner.name)
        if corner.process not in kit.PROCESSES:
            raise CornerError(f"corner {corner.name}: process {corner.process} is not one of "
                              f"{', '.join(kit.PROCESSES)}")
        if not (0 < corner.tau_rise < corner.tau_fall):
            raise CornerError(f"corner {corner.name}: tau_rise must be positive and shorter than tau_fall")
        if corner.max_step_ps <= 0:
            raise CornerError(f"corner {corner.name}: max_step_ps must be positive")
        if corner.qcrit_window <= 0:
            raise CornerError(f"corner {corner.name}: qcrit_window must be positive")
        if corner.shipped:
            header = by_name[corner.name]
            if (corner.process, corner.vdd, corner.temp) != (header.process, header.voltage, header.temperature):
                raise CornerError(f"corner {corner.name} differs from its shipped header {header.path}")
        elif corner.vdd >= lowest.voltage:
            raise CornerError(f"low-voltage corner {corner.name} at {corner.vdd} V is not below the lowest "
                              f"shipped supply, {lowest.voltage} V of {lowest.corner}")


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
    parser = argparse.ArgumentParser(prog="piqrit corners")
    parser.add_argument("--spec", default=str(CORNER_FILE))
    arguments = parser.parse_args(argv)
    try:
        headers = kit.shipped_headers()
        corners = load_corners(arguments.spec, headers)
    except (kit.KitError, CornerError) as error:
        print(f"piqrit corners: {error}", file=sys.stderr)
        return 1
    print(corner_report(corners, headers))
    return 0

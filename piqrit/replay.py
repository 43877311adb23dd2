import argparse
import math
import signal
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from liberty.parser import parse_liberty

from piqrit import kit
from piqrit.accuracy import TOLERANCE_FLOOR, TOLERANCE_SHARE, agrees, tolerance
from piqrit.characterize.cells import CELL_DIR, CellError, check_netlist, find_cell
from piqrit.characterize.run import (RUNS_ROOT, CharacterizeError, Job, conditions_for, job_folder_name,
                                     new_run_folder, run_job)
from piqrit.corners import CORNER_FILE, CornerError, load_corners
from piqrit.liberty import ARC_TABLES, TIMING_TYPES, LibertyError, unit_scale
from piqrit.limits import LimitError, plain, positive, read_table, single
from piqrit.pool import Interrupted, JobError, run_jobs, worker_count

# libraries print 7 significant digits, so their voltage and temperature match the corner's this closely
STATED_SLACK = 1e-6

class ReplayError(RuntimeError):
    pass


def replay_index(axis):
    """The one entry of an index axis that is replayed, the middle one (entry 3, counted from 0, of the 7 that
    piqrit writes)."""
    return len(axis) // 2


@dataclass(frozen=True)
class Point:
    table: str
    row: int
    column: int
    slew: float
    load: float
    value: float


@dataclass
class Timing:
    related: str
    output: str
    timing_type: str
    points: list = field(default_factory=list)


@dataclass
class Library:
    path: Path
    cell: str
    corner: str
    voltage: float
    temperature: float
    thresholds: dict
    leakage: dict
    timings: list


def number(group, key, where):
    value = single(group, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitError(f"{where}: {key} {value} is not a finite number")
    return float(value)


def name_of(group, where):
    if len(group.args) != 1:
        raise LimitError(f"{where}: {group.group_name} has {len(group.args)} names, not one")
    return str(plain(group.args[0]))


def read_units(library):
    time = unit_scale(str(plain(single(library, "time_unit", "library"))), "s")
    leakage = unit_scale(str(plain(single(library, "leakage_power_unit", "library"))), "W")
    load_unit = single(library, "capacitive_load_unit", "library")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise LimitError(f"library: capacitive_load_unit {load_unit} is not a number and a unit")
    capacitance = unit_scale(f"{load_unit[0]}{plain(load_unit[1])}", "f")
    return time, capacitance, leakage


def read_timing(timing, output, templates, time, capacitance, where):
    related = " ".join(str(plain(value)) for value in timing.get_attributes("related_pin"))
    where = f"{where} timing from {related or '?'}"
    found = Timing(related, output, str(plain(single(timing, "timing_type", where))))
    for name in ARC_TABLES:
        tables = timing.get_groups(name)
        if len(tables) > 1:
            raise LimitError(f"{where}: {name} is given {len(tables)} times")
        for table in tables:
            index_1, index_2, values = read_table(table, templates, f"{where} {name}")
            row, column = replay_index(index_1), replay_index(index_2)
            found.points.append(Point(name, row, column, index_1[row] * time, index_2[column] * capacitance,
                                      values[row][column] * time))
    return found


def parse_library(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReplayError(f"cannot read it: {error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise ReplayError(f"does not parse: {error}") from None
    if library.group_name != "library":
        raise ReplayError(f"the top group is {library.group_name}, not library")
    return library


def read_library(path):
    """The corner, cell, thresholds, leakage and replay points of a library that piqrit wrote."""
    library = parse_library(path)
    try:
        return read_groups(Path(path), library)
    except (LimitError, LibertyError) as error:
        raise ReplayError(str(error)) from None


def read_groups(path, library):
    library_name = name_of(library, "library")
    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise ReplayError(f"it has {len(conditions)} operating_conditions groups, not one")
    corner = name_of(conditions[0], "operating_conditions")
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise ReplayError(f"it has {len(cells)} cell groups, not the one that piqrit writes")
    cell = cells[0]
    cell_name = name_of(cell, "cell")
    if library_name != f"piqrit_{cell_name}_{corner}":
        raise ReplayError(f"library {library_name} does not match piqrit_CELL_CORNER for cell {cell_name} "
                          f"at operating conditions {corner}")

    time, capacitance, leakage_unit = read_units(library)
    thresholds = {key: positive(library, key, "library") for key in kit.THRESHOLDS}
    leakage = {}
    for group in cell.get_groups("leakage_power"):
        state = str(plain(single(group, "when", f"cell {cell_name} leakage_power")))
        leakage[state] = number(group, "value", f"cell {cell_name} leakage_power when {state}") * leakage_unit

    templates = {plain(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    timings = []
    for pin in cell.get_groups("pin"):
        output = name_of(pin, f"cell {cell_name} pin")
        for timing in pin.get_groups("timing"):
            found = read_timing(timing, output, templates, time, capacitance, f"cell {cell_name} pin {output}")
            if found.points:
                timings.append(found)
    if not timings:
        raise ReplayError(f"cell {cell_name} has no delay or transition table "
                          f"({', '.join(ARC_TABLES)})")
    return Library(path=path, cell=cell_name, corner=corner,
                   voltage=number(conditions[0], "voltage", f"operating_conditions {corner}"),
                   temperature=number(conditions[0], "temperature", f"operating_conditions {corner}"),
                   thresholds=thresholds, leakage=leakage, timings=timings)


def close_to(stated, expected):
    return abs(stated - expected) <= STATED_SLACK * max(1.0, abs(expected))


def check_against(library, corner, cell):
    """Refuse a library whose supply, temperature, arcs or leakage states differ from its corner and cell."""
    if not close_to(library.voltage, corner.vdd) or not close_to(library.temperature, corner.temp):
        raise ReplayError(f"it states {library.voltage:g} V and {library.temperature:g} C, but corner "
                          f"{corner.name} is {corner.vdd:g} V and {corner.temp:g} C")
    arcs = {(arc.related, arc.output): arc for arc in cell.arcs}
    seen = set()
    for timing in library.timings:
        key = (timing.related, timing.output)
        arc = arcs.get(key)
        if arc is None:
            raise ReplayError(f"its timing from {timing.related} to {timing.output} is no arc of the cell "
                              f"description of {cell.name}")
        if key in seen:
            raise ReplayError(f"it has more than one timing group from {timing.related} to {timing.output}")
        seen.add(key)
        if timing.timing_type != TIMING_TYPES[arc.kind]:
            raise ReplayError(f"its timing from {timing.related} to {timing.output} is {timing.timing_type}, "
                              f"but the cell description makes it a {arc.kind} arc")
    missing = [f"{related} to {output}" for related, output in arcs if (related, output) not in seen]
    if missing:
        raise ReplayError(f"it has no delay table for the arcs {', '.join(missing)} of the cell description")
    missing = [state for state in cell.leakage if state not in library.leakage]
    if missing:
        raise ReplayError(f"it gives no leakage for the states {', '.join(missing)}, which the arc benches "
                          f"take off their energy figures")


@dataclass
class Replay:
    library: Library
    timing: Timing
    points: list
    job: Job


def plan(library, corner, cell, model_set, folder):
    """One bench run for each arc and index point; the run gives all four tables of the arc at that point."""
    # the library's own thresholds define what its values measure
    base = conditions_for(corner, library.thresholds, model_set)
    replays = []
    for timing in library.timings:
        by_point = {}
        for point in timing.points:
            by_point.setdefault((point.slew, point.load), []).append(point)
        table = f"arc:{timing.related}:{timing.output}"
        for ordinal, ((slew, load), points) in enumerate(by_point.items()):
            conditions = replace(base, slews=(slew,), loads=(load,))
            job_folder = folder / f"{job_folder_name(table)}_{ordinal}"
            job = Job(cell, corner.name, table, conditions, job_folder, library.leakage)
            replays.append(Replay(library, timing, points, job))
    return replays


def where_of(item):
    return f"{item.library.path} {item.library.cell} {item.timing.related} to {item.timing.output}"


def point_line(item, point, measured):
    # adding 0.0 turns a rounded -0.0 into 0.0, so that a difference below the last digit prints as +0.0000
    difference = round((point.value - measured) * 1e12, 4) + 0.0
    verdict = "pass" if agrees(point.value, measured) else "FAIL"
    return (f"{verdict} {where_of(item)} {point.table} index ({point.row}, {point.column}) "
            f"slew {point.slew * 1e9:.7g} ns load {point.load * 1e12:.7g} pF library {point.value * 1e12:.4f} ps "
            f"ngspice {measured * 1e12:.4f} ps difference {difference:+.4f} ps "
            f"(limit {tolerance(measured) * 1e12:.4f} ps)"), verdict == "pass"


def measured_value(result, point):
    try:
        value = result["tables"][point.table][0][0]
    except (KeyError, IndexError, TypeError):
        value = None
    if value is None:
        raise ReplayError(f"the bench gave no {point.table}")
    return float(value)


def prepare(paths, corners, cells_folder, out):
    """The library, corner and cell of every library that can be set up for a replay, and the count of
    those that cannot."""
    prepared, refused = [], 0
    for path in paths:
        try:
            library = read_library(path)
            corner = corners.get(library.corner)
            if corner is None:
                raise ReplayError(f"its corner {library.corner} is not in the corner file; it defines "
                                  f"{', '.join(sorted(corners))}")
            try:
                cell = find_cell(library.cell, cells_folder)
                check_netlist(cell)
            except CellError as error:
                raise ReplayError(str(error)) from None
            check_against(library, corner, cell)
            prepared.append((library, corner, cell))
        except ReplayError as error:
            print(f"FAIL {path}: {error}", file=out)
            refused += 1
    return prepared, refused


def replay(paths, corners, cells_folder, model_set, workers, runs_root, out=None, stream=None):
    """Replay one point of each delay and transition table; returns the counts of points that agree, that
    miss or were not replayed, and of libraries that could not be replayed."""
    out = sys.stdout if out is None else out
    stream = sys.stderr if stream is None else stream
    prepared, refused = prepare(paths, corners, cells_folder, out)
    replays = []
    if prepared:
        run_folder = new_run_folder(runs_root)
        print(f"run folder {run_folder}", file=stream)
        for ordinal, (library, corner, cell) in enumerate(prepared, start=1):
            folder = run_folder / f"{ordinal}-{library.cell}-{library.corner}"
            replays += plan(library, corner, cell, model_set, folder)
    outcomes = run_jobs(run_job, [item.job for item in replays], workers, stream=stream,
                        label=lambda job: f"{job.cell.name} {job.corner} {job.table}")

    agreed = missed = not_replayed = 0
    for item, (result, error) in zip(replays, outcomes):
        if error is None:
            try:
                measured = [measured_value(result, point) for point in item.points]
            except ReplayError as problem:
                error = str(problem)
        if error is not None:
            slews = item.job.conditions.slews[0] * 1e9
            loads = item.job.conditions.loads[0] * 1e12
            print(f"FAIL {where_of(item)} at slew {slews:.7g} ns load {loads:.7g} pF: {error}", file=out)
            not_replayed += len(item.points)
            continue
        for point, value in zip(item.points, measured):
            line, passed = point_line(item, point, value)
            print(line, file=out)
            if passed:
                agreed += 1
            else:
                missed += 1
    return agreed, missed, not_replayed, refused


def libraries_text(count):
    return f"{count} {'library' if count == 1 else 'libraries'}"


def summary(agreed, missed, not_replayed, refused, libraries):
    total = agreed + missed + not_replayed
    if missed or not_replayed or refused or not agreed:
        parts = [f"{agreed} of {total} table points agree"]
        if missed:
            parts.append(f"{missed} miss")
        if not_replayed:
            parts.append(f"{not_replayed} were not replayed")
        if refused:
            parts.append(f"{refused} of {libraries_text(libraries)} could not be replayed")
        return "replay: FAIL, " + ", ".join(parts), False
    return f"replay: pass, {agreed} table points of {libraries_text(libraries)} agree", True


def library_parser(prog, description):
    """The arguments of a command that runs benches on written libraries."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("libraries", nargs="+", metavar="LIB", help="a Liberty file written by piqrit")
    parser.add_argument("--models", default="combined",
                        help=f"device model set, one of {', '.join(kit.MODEL_SETS)} (default: combined)")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: nproc)")
    parser.add_argument("--spec", default=str(CORNER_FILE), help=f"corner file (default: {CORNER_FILE})")
    parser.add_argument("--cells", default=str(CELL_DIR), help=f"folder of cell descriptions (default: {CELL_DIR})")
    parser.add_argument("--runs", default=str(RUNS_ROOT),
                        help=f"folder that receives this run's own run folder (default: {RUNS_ROOT})")
    return parser


def run_on_libraries(name, arguments, run, summary):
    """run(paths, corners, cells, models, workers, runs) on the libraries given, then the summary of its
    counts; the command's exit status."""
    paths = list(dict.fromkeys(arguments.libraries))
    try:
        workers = worker_count(arguments.jobs)
        kit.model_library(arguments.models)
        headers = kit.shipped_headers()
        corners = {corner.name: corner for corner in load_corners(arguments.spec, headers)}
        counts = run(paths, corners, arguments.cells, arguments.models, workers, arguments.runs)
    except Interrupted as error:
        print(f"piqrit {name}: {error}", file=sys.stderr)
        return 128 + error.signal_number
    except KeyboardInterrupt:
        print(f"piqrit {name}: interrupted", file=sys.stderr)
        return 128 + signal.SIGINT
    except (kit.KitError, CornerError, CharacterizeError, JobError, OSError) as error:
        print(f"piqrit {name}: {error}", file=sys.stderr)
        return 1
    line, passed = summary(*counts, len(paths))
    print(line)
    return 0 if passed else 1


def replay_main(argv=None):
    parser = library_parser(
        "piqrit replay",
        "simulate the middle index point of every delay and transition table of each library on the given "
        f"model set and fail where the library misses ngspice by more than {TOLERANCE_SHARE * 100:g} % or "
        f"{TOLERANCE_FLOOR * 1e12:g} ps, whichever is larger")
    return run_on_libraries("replay", parser.parse_args(argv), replay, summary)

import json
import math
import sys
from dataclasses import dataclass, replace

from piqrit.characterize.run import Job, cell_conditions, conditions_for, job_folder_name, new_run_folder, run_job
from piqrit.liberty import ARC_TABLES, LibertyError, pulse_kind, pulse_result
from piqrit.limits import LimitError, axis, bilinear, plain, quoted_rows, single
from piqrit.pool import run_jobs
from piqrit.accuracy import agrees, tolerance
from piqrit.replay import (STATED_SLACK, ReplayError, library_parser, name_of, parse_library, prepare, read_units,
                           run_on_libraries)

CONSTRAINT_TYPES = {"setup_falling": "setup", "hold_falling": "hold"}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
PULSE_TYPE = "min_pulse_width"
ARC_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
PULSE_VARIABLES = ("related_pin_transition",)

# the test points of a table: both coordinates between grid points (the centre of every grid cell), and
# one between grid points with the other on a grid line, along each axis
POINT_SETS = ("centres", "along_index_1", "along_index_2")


@dataclass(frozen=True)
class Table:
    """One table of a library, in seconds and farads, and the bench table and result key that measure it."""
    pin: str
    related: str
    timing_type: str
    name: str
    bench: str
    key: str
    kind: str
    index_1: tuple
    index_2: tuple | None
    values: tuple

    def at(self, x, y=None):
        if self.index_2 is None:
            return bilinear(self.index_1, (0.0,), [[value] for value in self.values], x, 0.0)
        return bilinear(self.index_1, self.index_2, self.values, x, y)

    def text(self):
        return f"{self.pin} {self.timing_type} {self.name} from {self.related}"


@dataclass
class Probe:
    """One bench run at a product grid of test points, and the library tables that it answers."""
    library: object
    tables: list
    points_1: tuple
    points_2: tuple | None
    point_set: str
    job: Job


def midpoints(values):
    """The geometric midpoint of every interval of an index axis, the last one included."""
    return tuple(math.sqrt(low * high) for low, high in zip(values, values[1:]))


def point_grids(index_1, index_2):
    """The product grids of test points of a table, by point set; a one-axis table has its midpoints only."""
    if index_2 is None:
        return {"centres": (midpoints(index_1), None)}
    return {"centres": (midpoints(index_1), midpoints(index_2)),
            "along_index_1": (midpoints(index_1), tuple(index_2)),
            "along_index_2": (tuple(index_1), midpoints(index_2))}


def template_variables(templates, table, where):
    name = plain(table.args[0]) if len(table.args) == 1 else None
    template = templates.get(name)
    if template is None:
        raise LimitError(f"{where}: no lu_table_template {name}")
    variables = []
    for key in ("variable_1", "variable_2"):
        if template.get_attributes(key):
            variables.append(plain(single(template, key, f"template {name}")))
    return tuple(variables)


def read_values(table, templates, variables, time, scales, where):
    found = template_variables(templates, table, where)
    if found != variables:
        raise LimitError(f"{where}: the template is indexed by {found}, not {variables}")
    index_1 = tuple(value * scales[0] for value in axis(table, "index_1", where))
    rows = quoted_rows(table, "values", where)
    if len(variables) == 1:
        if len(rows) != 1 or len(rows[0]) != len(index_1):
            raise LimitError(f"{where}: values are not one row of {len(index_1)}")
        return index_1, None, tuple(value * time for value in rows[0])
    index_2 = tuple(value * scales[1] for value in axis(table, "index_2", where))
    if len(rows) != len(index_1) or any(len(values_row) != len(index_2) for values_row in rows):
        raise LimitError(f"{where}: values are not {len(index_1)} rows of {len(index_2)}")
    return index_1, index_2, tuple(tuple(value * time for value in values_row) for values_row in rows)


def bench_of_constraint(cell, pin, kind, name, where):
    latch = cell.latch
    if latch is None or not latch.gated or pin not in cell.partners(latch.data_in):
        raise ReplayError(f"{where}: {pin} is not the data pin of a latch with an enable, or its complement")
    edge = name.split("_")[0]
    if pin != latch.data_in:
        edge = {"rise": "fall", "fall": "rise"}[edge]
    return f"{kind}:{edge}", f"{kind}_{edge}"


def bench_of_pulse(cell, pin, where):
    bench = pulse_kind(cell, pin)
    if bench is None:
        raise ReplayError(f"{where}: {pin} has a min_pulse_width but is no enable, preset or clear of a latch")
    return bench, pulse_result(bench)


def read_tables(path, cell):
    """Every delay, transition, setup, hold and pulse-width table of a library that piqrit wrote."""
    library = parse_library(path)
    try:
        time, capacitance, _ = read_units(library)
        templates = {plain(group.args[0]): group for group in library.get_groups("lu_table_template")
                     if group.args}
        [cell_group] = library.get_groups("cell")
        tables = []
        for pin_group in cell_group.get_groups("pin"):
            pin = name_of(pin_group, f"cell {cell.name} pin")
            for timing in pin_group.get_groups("timing"):
                related = " ".join(str(plain(value)) for value in timing.get_attributes("related_pin"))
                where = f"cell {cell.name} pin {pin} timing from {related or '?'}"
                timing_type = str(plain(single(timing, "timing_type", where)))
                if timing_type in CONSTRAINT_TYPES:
                    names, variables, scales = CONSTRAINT_TABLES, CONSTRAINT_VARIABLES, (time, time)
                elif timing_type == PULSE_TYPE:
                    names, variables, scales = ("rise_constraint",), PULSE_VARIABLES, (time,)
                else:
                    names, variables, scales = ARC_TABLES, ARC_VARIABLES, (time, capacitance)
                for name in names:
                    groups = timing.get_groups(name)
                    if len(groups) > 1:
                        raise ReplayError(f"{where}: {name} is given {len(groups)} times")
                    for group in groups:
                        index_1, index_2, values = read_values(group, templates, variables, time, scales,
                                                               f"{where} {name}")
                        if timing_type in CONSTRAINT_TYPES:
                            kind = CONSTRAINT_TYPES[timing_type]
                            bench, key = bench_of_constraint(cell, pin, kind, name, where)
                        elif timing_type == PULSE_TYPE:
                            kind = "pulse"
                            bench, key = bench_of_pulse(cell, pin, where)
                        else:
                            kind = "delay" if name.startswith("cell_") else "transition"
                            bench, key = f"arc:{related}:{pin}", name
                        tables.append(Table(pin, related, timing_type, name, bench, key, kind, index_1, index_2,
                                            values))
    except (LimitError, LibertyError, ValueError) as error:
        raise ReplayError(str(error)) from None
    return tables


def same_axis(found, expected):
    return len(found) == len(expected) and all(
        abs(a - b) <= STATED_SLACK * abs(b) for a, b in zip(found, expected))


def index_fields(kind):
    """The fields of the bench's conditions that hold a table kind's index_1 and index_2."""
    if kind in ("delay", "transition"):
        return "slews", "loads"
    if kind == "pulse":
        return "pulse_slews", None
    return "constraint_slews", "data_slews"


def check_indices(tables, conditions):
    """Refuse tables whose index is not the one that the corner file gives the cell, since the bench would
    probe a grid of another corner file."""
    for table in tables:
        first, second = index_fields(table.kind)
        if not same_axis(table.index_1, getattr(conditions, first)) or (
                second is not None and not same_axis(table.index_2, getattr(conditions, second))):
            raise ReplayError(f"{table.text()} has an index other than the one that corner {conditions.corner} "
                              f"of the corner file gives this cell")


def plan(library, corner, cell, tables, model_set, folder, point_sets=POINT_SETS):
    """One bench run for each bench table and point set; a run answers every table that its bench gives."""
    base = cell_conditions(conditions_for(corner, library.thresholds, model_set), cell)
    check_indices(tables, base)
    grouped = {}
    for table in tables:
        grouped.setdefault(table.bench, []).append(table)
    probes = []
    for bench, members in grouped.items():
        first = members[0]
        for point_set, (points_1, points_2) in point_grids(first.index_1, first.index_2).items():
            if point_set not in point_sets:
                continue
            first_field, second_field = index_fields(first.kind)
            fields = {first_field: points_1}
            if second_field is not None:
                fields[second_field] = points_2
            conditions = replace(base, **fields)
            job_folder = folder / f"{job_folder_name(bench)}_{point_set}"
            job = Job(cell, corner.name, bench, conditions, job_folder, library.leakage)
            probes.append(Probe(library, members, points_1, points_2, point_set, job))
    return probes


@dataclass(frozen=True)
class Outcome:
    library: str
    cell: str
    corner: str
    table: str
    kind: str
    x: float
    y: float | None
    library_value: float
    ngspice: float
    resolution: float | None
    job_folder: str

    @property
    def difference(self):
        return self.library_value - self.ngspice

    @property
    def passed(self):
        return agrees(self.library_value, self.ngspice)

    @property
    def sense(self):
        return "optimistic" if self.difference < 0 else "pessimistic"


def measured_points(probe, table, result):
    """Each test point of a table with the bench's value there, and the bisection's width for a constraint."""
    try:
        values = result["tables"][table.key]
    except (KeyError, TypeError):
        raise ReplayError(f"the bench gave no {table.key}") from None
    brackets = result.get("brackets")
    found = []
    if probe.points_2 is None:
        for i, x in enumerate(probe.points_1):
            bracket = brackets[i] if brackets else None
            found.append((x, None, values[i], bracket))
        return found
    for i, x in enumerate(probe.points_1):
        for j, y in enumerate(probe.points_2):
            bracket = brackets[i][j] if brackets else None
            found.append((x, y, values[i][j], bracket))
    return found


def bracket_width(bracket):
    if not bracket or bracket[1] is None:
        return None
    return abs(bracket[0] - bracket[1])


def outcomes_of(probe, result):
    library = probe.library
    found = []
    for table in probe.tables:
        for x, y, value, bracket in measured_points(probe, table, result):
            if value is None:
                raise ReplayError(f"the bench left {table.key} empty at {x:.7g}, {y}")
            found.append(Outcome(str(library.path), library.cell, library.corner, table.text(), table.kind, x, y,
                                 table.at(x, y), float(value), bracket_width(bracket), str(probe.job.folder)))
    return found


def where_text(outcome):
    x = f"{outcome.x * 1e9:.7g} ns"
    if outcome.y is None:
        return x
    if outcome.kind in ("setup", "hold"):
        return f"{x}, {outcome.y * 1e9:.7g} ns"
    return f"{x}, {outcome.y * 1e12:.7g} pF"


def outcome_line(outcome):
    verdict = "pass" if outcome.passed else "FAIL"
    resolution = "" if outcome.resolution is None else f", resolution {outcome.resolution * 1e12:.4f} ps"
    return (f"{verdict} {outcome.library} {outcome.table} at {where_text(outcome)}: library "
            f"{outcome.library_value * 1e12:.4f} ps, ngspice {outcome.ngspice * 1e12:.4f} ps, difference "
            f"{outcome.difference * 1e12:+.4f} ps {outcome.sense} (limit {tolerance(outcome.ngspice) * 1e12:.4f} "
            f"ps{resolution})")


def share_text(outcome):
    return f"{outcome.difference / tolerance(outcome.ngspice):+.2f} of its limit"


def worst_lines(outcomes):
    """The point of each library table whose difference takes the largest share of its limit."""
    worst = {}
    for outcome in outcomes:
        key = (outcome.library, outcome.table)
        share = abs(outcome.difference) / tolerance(outcome.ngspice)
        if key not in worst or share > worst[key][0]:
            worst[key] = (share, outcome)
    return [f"worst {outcome.library} {outcome.table} at {where_text(outcome)}: {share_text(outcome)}, "
            f"{outcome.difference * 1e12:+.4f} ps {outcome.sense}" for _, outcome in worst.values()]


def between(paths, corners, cells_folder, model_set, workers, runs_root, out=None, stream=None,
            point_sets=POINT_SETS):
    """Run every table of each library at its test points; returns the outcomes, the count of points that were
    not measured and of libraries that could not be checked, and the run folder."""
    out = sys.stdout if out is None else out
    stream = sys.stderr if stream is None else stream
    prepared, refused = prepare(paths, corners, cells_folder, out)
    probes = []
    run_folder = None
    if prepared:
        run_folder = new_run_folder(runs_root)
        print(f"run folder {run_folder}", file=stream)
        for ordinal, (library, corner, cell) in enumerate(prepared, start=1):
            folder = run_folder / f"{ordinal}-{library.cell}-{library.corner}"
            try:
                tables = read_tables(library.path, cell)
                probes += plan(library, corner, cell, tables, model_set, folder, point_sets)
            except ReplayError as error:
                print(f"FAIL {library.path}: {error}", file=out)
                refused += 1
    results = run_jobs(run_job, [probe.job for probe in probes], workers, stream=stream,
                       label=lambda job: f"{job.cell.name} {job.corner} {job.table} {job.folder.name}")

    outcomes, not_measured = [], 0
    for probe, (result, error) in zip(probes, results):
        if error is None:
            try:
                found = outcomes_of(probe, result)
            except ReplayError as problem:
                error = str(problem)
        if error is not None:
            count = len(probe.points_1) * (1 if probe.points_2 is None else len(probe.points_2))
            not_measured += count * len(probe.tables)
            print(f"FAIL {probe.library.path} {probe.job.table} {probe.point_set}: {error}", file=out)
            continue
        for outcome in found:
            print(outcome_line(outcome), file=out)
        outcomes += found
    for line in worst_lines(outcomes):
        print(line, file=out)
    if run_folder is not None:
        (run_folder / "between.json").write_text(json.dumps(
            [dict(vars(outcome), passed=outcome.passed) for outcome in outcomes], indent=1))
    return outcomes, not_measured, refused, run_folder


def summary(outcomes, not_measured, refused, libraries):
    missed = sum(not outcome.passed for outcome in outcomes)
    agreed = len(outcomes) - missed
    total = len(outcomes) + not_measured
    count = f"{libraries} {'library' if libraries == 1 else 'libraries'}"
    if missed or not_measured or refused or not agreed:
        parts = [f"{agreed} of {total} points between grid points agree"]
        if missed:
            parts.append(f"{missed} miss")
        if not_measured:
            parts.append(f"{not_measured} were not measured")
        if refused:
            parts.append(f"{refused} of {count} could not be checked")
        return "between: FAIL, " + ", ".join(parts), False
    return f"between: pass, {agreed} points between grid points of {count} agree", True


def between_main(argv=None):
    parser = library_parser(
        "piqrit between",
        "run every delay, transition, setup, hold and pulse-width table of each library in ngspice at points "
        "between its grid points, with the benches that wrote it, and fail where the table, interpolated as STA "
        "reads it, misses the bench by more than 5 % or 2 ps, whichever is larger")
    parser.add_argument("--centres", action="store_true",
                        help="only the centre of every grid cell, which still holds the midpoint of every interval "
                             "of each index (default: also the midpoints along each grid line)")
    arguments = parser.parse_args(argv)
    point_sets = ("centres",) if arguments.centres else POINT_SETS

    def run(*values):
        outcomes, not_measured, refused, _ = between(*values, point_sets=point_sets)
        return outcomes, not_measured, refused

    return run_on_libraries("between", arguments, run, summary)

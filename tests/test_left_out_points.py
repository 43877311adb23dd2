import importlib.util
import io
import re
import tomllib
from dataclasses import replace

import pytest

from piqrit.between import bench_of_constraint, bench_of_pulse, bracket_width, index_fields, read_tables
from piqrit.characterize.cells import check_netlist, find_cell
from piqrit.characterize.run import Job, cell_conditions, conditions_for, job_folder_name, kit_thresholds, run_job
from piqrit.corners import get_corner
from piqrit.pending import read_pending
from piqrit.pool import run_jobs, worker_count
from piqrit.accuracy import agrees, tolerance
from piqrit.replay import ReplayError, check_against, read_library
from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("left_out_worst_points",
                                              ROOT / "scripts" / "left_out_worst_points.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)

POINTS = CASES / "left_out_worst_points.toml"
PENDING = ROOT / "signoff" / "pending"
CORNERS = ROOT / "corners" / "sky130.toml"
LIBRARIES = ROOT / "liberty" / "sky130"

ENTRIES = tomllib.loads(POINTS.read_text())["point"]
STANDING = {key for key, _ in read_pending(PENDING) if key.startswith(generator.PREFIX)}


name_of = generator.name_of


def where_of(point):
    where = f"{point['related_slew_ns']} ns"
    if "constrained_slew_ns" in point:
        where += f", {point['constrained_slew_ns']} ns"
    return where


def case(point):
    row = generator.PREFIX + name_of(point)
    marks = ()
    if row in STANDING:
        marks = pytest.mark.xfail(
            strict=True, raises=AssertionError,
            reason=f"the {point['kind']} tables are left out of liberty/sky130/{point['corner']}/{point['cell']}.lib "
                   f"while {row} stands in signoff/pending, and the written {point['timing_type']} "
                   f"{point['table']} misses the bench at {where_of(point)}")
    return pytest.param(point, marks=marks, id=name_of(point))


def bench_of(point, cell):
    """The pin, bench table and result key of a point: the latch's data pin, or its enable for the pulse width."""
    where = f"{cell.name} {point['timing_type']} {point['table']}"
    if generator.TIMING_TYPES.get(point["kind"]) != point["timing_type"]:
        raise ReplayError(f"{where}: a {point['kind']} point needs a {generator.TIMING_TYPES.get(point['kind'])}")
    latch = cell.latch
    if latch is None:
        raise ReplayError(f"{where}: {cell.name} is no latch")
    if point["kind"] == "pulse":
        return (latch.enable, *bench_of_pulse(cell, latch.enable, where))
    return (latch.data_in, *bench_of_constraint(cell, latch.data_in, point["kind"], point["table"], where))


def point_job(point, headers, thresholds, folder):
    """The table job of piqrit between with a one-point index at the worst point."""
    cell = find_cell(point["cell"])
    check_netlist(cell)
    corner = get_corner(point["corner"], CORNERS, headers)
    _, bench, _ = bench_of(point, cell)
    base = cell_conditions(conditions_for(corner, thresholds), cell)
    first, second = index_fields(point["kind"])
    fields = {first: (point["related_slew_ns"] * 1e-9,)}
    if second is not None:
        fields[second] = (point["constrained_slew_ns"] * 1e-9,)
    return Job(cell, corner.name, bench, replace(base, **fields), folder / job_folder_name(bench))


@pytest.fixture(scope="module")
def bench_runs(request, headers, tmp_path_factory):
    """The job and bench result of every point that this session runs, one job to a core."""
    chosen = [item.callspec.params["point"] for item in request.session.items
              if item.module is request.module and item.originalname == "test_worst_point_agrees"]
    thresholds = kit_thresholds(headers)
    jobs, failed = {}, {}

    # module fixtures come before the autouse chdir, and the cells name their netlists from the project root
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        for point in chosen:
            folder = tmp_path_factory.mktemp(name_of(point).replace("/", "-"))
            # a point that cannot be set up fails its own test and leaves the others to run
            try:
                jobs[name_of(point)] = point_job(point, headers, thresholds, folder)
            except Exception as error:
                failed[name_of(point)] = (None, None, f"{type(error).__name__}: {error}")
        results = run_jobs(run_job, list(jobs.values()), worker_count(), stream=io.StringIO())
    return failed | {name: (job, result, error) for (name, job), (result, error) in zip(jobs.items(), results)}


def bench_value(point, key, job, result):
    """The bench's value at the point and the width of its final bisection bracket."""
    pulse = point["kind"] == "pulse"
    try:
        value = result["tables"][key][0] if pulse else result["tables"][key][0][0]
    except (KeyError, IndexError, TypeError):
        value = None
    if value is None:
        pytest.fail(f"the bench gave no {key} in {job.folder}")
    brackets = result.get("brackets")
    bracket = (brackets[0] if pulse else brackets[0][0]) if brackets else None
    return float(value), bracket_width(bracket)


def library_value(point, job, pin, headers):
    """The library's table at the point, interpolated as STA reads it."""
    path = LIBRARIES / point["corner"] / f"{point['cell']}.lib"
    cell = job.cell
    try:
        library = read_library(path)
        check_against(library, get_corner(point["corner"], CORNERS, headers), cell)
        tables = read_tables(path, cell)
    except ReplayError as error:
        pytest.fail(f"{path}: {error}")
    if library.thresholds != job.conditions.thresholds:
        pytest.fail(f"{path} states thresholds {library.thresholds}, the bench ran at {job.conditions.thresholds}")
    related = pin if point["kind"] == "pulse" else cell.latch.enable
    found = [table for table in tables if (table.pin, table.related, table.timing_type, table.name)
             == (pin, related, point["timing_type"], point["table"])]
    if len(found) != 1:
        pytest.fail(f"{path} has {len(found)} {point['timing_type']} {point['table']} tables of {pin} from {related}")
    y = point.get("constrained_slew_ns")
    return found[0].at(point["related_slew_ns"] * 1e-9, None if y is None else y * 1e-9), f"{path} reads"


@pytest.mark.parametrize("point", [case(point) for point in ENTRIES])
def test_worst_point_agrees(point, bench_runs, headers):
    name = name_of(point)
    row = generator.PREFIX + name
    job, result, error = bench_runs[name]
    if error is not None:
        pytest.fail(f"{name}: {error}")
    pin, _, key = bench_of(point, job.cell)
    measured, width = bench_value(point, key, job, result)

    if row in STANDING:
        library, source = point["written_ps"] * 1e-12, "the left-out table was written as"
    else:
        library, source = library_value(point, job, pin, headers)

    bracket = "" if width is None else f", bracket {width * 1e12:.2f} ps"
    assert agrees(library, measured), (
        f"{row} {point['timing_type']} {point['table']} at {where_of(point)}: {source} {library * 1e12:.1f} ps "
        f"against ngspice {measured * 1e12:.1f} ps, {(library - measured) * 1e12:+.1f} ps with a limit of "
        f"{tolerance(measured) * 1e12:.1f} ps{bracket}; job folder {job.folder}, where ngspice -p deck.sp "
        f"< commands.cir runs the bisection again")


def test_every_left_out_row_has_its_point():
    # the points stay as they were recorded after their rows go, so a row's worst point may have moved since
    assert POINTS.read_text().startswith(f"# generated by {generator.SCRIPT} from signoff/pending at ")
    names = [name_of(point) for point in ENTRIES]
    assert names and len(set(names)) == len(names)
    missing = [key for key in STANDING if key[len(generator.PREFIX):] not in names]
    assert not missing, f"{POINTS.name} has no point of {', '.join(missing)}"


# the generator

HOLD_ROW = ("piqrit:left_out:sky130_fd_sc_hd__dlxtp_1/sensor_coldstart/hold",
            "left out: 22 of 522 points between grid points miss 5 % or 2 ps, worst hold_falling rise_constraint "
            "at GATE 7.179 ns, D 0.03 ns, -1197.4 ps written against -837.0 ps (-360.4 ps optimistic, 8.6 times "
            "its limit; make left-out at 1a80c76)")
PULSE_ROW = ("piqrit:left_out:tg_latch/sensor_burst/pulse",
             "left out: 1 of 12 points between grid points miss 5 % or 2 ps, worst min_pulse_width rise_constraint "
             "at 0.1695 ns, 313.6 ps written against 296.9 ps (+16.7 ps pessimistic, 1.1 times its limit; make "
             "left-out at 1a80c76)")


def test_hold_row_gives_both_slews():
    assert generator.numbers(generator.worst_point(*HOLD_ROW)) == {
        "cell": "sky130_fd_sc_hd__dlxtp_1", "corner": "sensor_coldstart", "kind": "hold",
        "timing_type": "hold_falling", "table": "rise_constraint", "related_slew_ns": 7.179,
        "constrained_slew_ns": 0.03, "written_ps": -1197.4, "measured_ps": -837.0}


def test_pulse_row_gives_the_enable_slew_alone():
    assert generator.numbers(generator.worst_point(*PULSE_ROW)) == {
        "cell": "tg_latch", "corner": "sensor_burst", "kind": "pulse", "timing_type": "min_pulse_width",
        "table": "rise_constraint", "related_slew_ns": 0.1695, "written_ps": 313.6, "measured_ps": 296.9}


@pytest.mark.parametrize("key, reason, message", [
    (HOLD_ROW[0], "left out: 22 of 522 points between grid points miss 5 % or 2 ps", "names 0 worst points"),
    (HOLD_ROW[0], HOLD_ROW[1].replace(", D 0.03 ns", ""), "a hold point takes two slews"),
    (HOLD_ROW[0], HOLD_ROW[1].replace("hold_falling", "setup_falling"), "is a setup_falling, not a hold_falling"),
    (HOLD_ROW[0], HOLD_ROW[1].replace("rise_constraint", "cell_rise"), "cell_rise is no table"),
    (HOLD_ROW[0], HOLD_ROW[1] + "; " + HOLD_ROW[1], "names 2 worst points"),
    (PULSE_ROW[0], PULSE_ROW[1].replace("at 0.1695 ns", "at GATE 0.1695 ns, D 0.03 ns"),
     "a pulse point takes one slew"),
    ("piqrit:left_out:tg_latch/sensor_burst", PULSE_ROW[1], "is not piqrit:left_out:CELL/CORNER/KIND"),
    ("piqrit:left_out:tg_latch/sensor_burst/recovery", PULSE_ROW[1], "kind recovery is none of"),
])
def test_garbled_row_fails(key, reason, message):
    with pytest.raises(generator.RowError, match=re.escape(message)):
        generator.worst_point(key, reason)


def test_written_cases_read_back_as_the_rows_give_them():
    points = [generator.worst_point(*HOLD_ROW), generator.worst_point(*PULSE_ROW)]
    text = generator.toml_text(points, "signoff/pending at 1a80c76")
    assert text.startswith(f"# generated by {generator.SCRIPT} from signoff/pending at 1a80c76\n")
    assert tomllib.loads(text)["point"] == [generator.numbers(point) for point in points]


def test_list_without_left_out_rows_keeps_the_cases(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("piqrit:variability  not built yet\n")
    out = tmp_path / "points.toml"
    out.write_text("kept\n")
    assert generator.main(["--pending", str(pending), "--out", str(out)]) == 1
    assert out.read_text() == "kept\n"
    assert "holds no piqrit:left_out: row" in capsys.readouterr().err


def test_a_standing_row_takes_its_own_point_and_a_gone_row_keeps_the_recorded_one():
    hold = generator.worst_point(*HOLD_ROW)
    older = dict(generator.numbers(hold), related_slew_ns=67.47, written_ps=-59.7)
    gone = generator.numbers(generator.worst_point(*PULSE_ROW))
    assert generator.merged([hold], [older, gone]) == [hold, gone]
    assert generator.merged([hold], []) == [hold]


def test_recorded_points_read_back(tmp_path):
    out = tmp_path / "points.toml"
    assert generator.recorded_points(out) == []
    points = [generator.worst_point(*HOLD_ROW), generator.worst_point(*PULSE_ROW)]
    out.write_text(generator.toml_text(points, "signoff/pending at 1a80c76"))
    assert generator.recorded_points(out) == [generator.numbers(point) for point in points]


@pytest.mark.parametrize("text", ["[[point]]\ncell = \"tg_latch\"\ncorner = \"sensor_burst\"\n", "point = 3\n",
                                  "[[point]\n", "cell = \"tg_latch\"\n"])
def test_garbled_cases_file_fails(tmp_path, text):
    out = tmp_path / "points.toml"
    out.write_text(text)
    with pytest.raises(generator.RowError, match="is no list of"):
        generator.recorded_points(out)

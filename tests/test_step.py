import json
import math
import subprocess
import sys

import pytest

from piqrit import spice
from piqrit.characterize import arcs, leakage, measure, testbench
from piqrit.characterize.cells import load_cell
from piqrit.characterize.waveform import Pwl
from piqrit.characterize.testbench import STEP_RATIO, BenchError, edge_step, guessed_step, referenced, stepped
from conftest import CASES, ROOT
from test_benches import THRESHOLDS

FLOOR = 1e-12


def near(value, rel=1e-9):
    """pytest.approx without its absolute slack of 1e-12, which is as large as the steps compared here."""
    return pytest.approx(value, rel=rel, abs=0)


def conditions(step_rule="edge", slews=(1e-9,), loads=(20e-15,), floor=FLOOR, wait=1e-9):
    return testbench.Conditions(
        corner="test", section="tt", vdd=1.8, temp=25, thresholds=THRESHOLDS, slews=slews, loads=loads,
        max_step=floor, wait=wait, models=str(CASES / "models_empty.lib"), step_rule=step_rule)


# the rule

def test_slow_input_into_fast_output_takes_the_output_step():
    assert edge_step(conditions(), [11.81e-9, 250e-12]) == near(250e-12 / STEP_RATIO)


@pytest.mark.parametrize("edges", [[300e-12, 200e-12], [200e-12, 300e-12]])
def test_shorter_of_two_unequal_edges_in_either_order(edges):
    assert edge_step(conditions(), edges) == near(200e-12 / STEP_RATIO)


def test_corner_step_is_the_floor():
    just_under = STEP_RATIO * FLOOR * (1 - 1e-9)
    just_over = STEP_RATIO * FLOOR * (1 + 1e-6)
    assert edge_step(conditions(), [just_under]) == FLOOR
    assert edge_step(conditions(), [just_over]) == near(FLOOR * (1 + 1e-6))
    assert edge_step(conditions(), [just_over]) > FLOOR


def test_corner_rule_keeps_the_corner_step():
    assert edge_step(conditions("corner"), [11.81e-9, 250e-12]) == FLOOR


@pytest.mark.parametrize("edges", [[], [math.nan], [-1e-12], [0.0], [math.inf], ["1e-12"], [True], [None],
                                   [250e-12, None]])
def test_missing_or_garbled_edge_fails(edges):
    with pytest.raises(BenchError):
        edge_step(conditions(), edges)


def test_unknown_rule_fails():
    with pytest.raises(BenchError, match="unknown step rule"):
        edge_step(conditions("half"), [1e-9])


def test_first_point_has_no_guess_and_takes_the_corner_step():
    assert guessed_step(conditions(), [1e-9, None]) == FLOOR
    assert guessed_step(conditions(), [1e-9, 120e-12]) == near(120e-12 / STEP_RATIO)


def test_guess_that_was_too_long_is_run_again_at_the_measured_step():
    calls = []

    def run(step):
        calls.append(step)
        return len(calls), [1e-9, 60e-12, 120e-12]

    needed = 60e-12 / STEP_RATIO
    assert stepped(run, 2 * needed, conditions()) == (2, near(needed))
    assert calls == [2 * needed, near(needed)]


def test_guess_short_enough_runs_once():
    calls = []

    def run(step):
        calls.append(step)
        return "result", [1e-9, 120e-12]

    allowed = 120e-12 / STEP_RATIO
    assert stepped(run, allowed, conditions()) == ("result", allowed)
    assert stepped(run, 0.9 * allowed, conditions()) == ("result", 0.9 * allowed)
    assert calls == [allowed, 0.9 * allowed]


def test_run_that_measured_nothing_is_not_run_again():
    calls = []

    def run(step):
        calls.append(step)
        return "unsettled", None

    assert stepped(run, 20e-12, conditions()) == ("unsettled", 20e-12)
    assert calls == [20e-12]


# a probe point's step from its relaxed reference run

def recorder(edges):
    calls = []

    def run(step):
        calls.append(step)
        return len(calls), list(edges)
    return run, calls


def test_first_probe_point_runs_its_reference_again_at_the_longer_step():
    run, calls = recorder([1e-9, 240e-12])
    assert referenced(run, conditions(), [1e-9], None) == (2, near(240e-12 / STEP_RATIO))
    assert calls == [FLOOR, near(240e-12 / STEP_RATIO)]


def test_first_probe_point_at_the_floor_runs_once():
    run, calls = recorder([1e-9, 0.5 * STEP_RATIO * FLOOR])
    assert referenced(run, conditions(), [1e-9], None) == (1, FLOOR)
    assert calls == [FLOOR]


def test_probe_guess_that_was_too_long_is_run_again_shorter():
    run, calls = recorder([1e-9, 120e-12])
    assert referenced(run, conditions(), [1e-9], 240e-12) == (2, near(120e-12 / STEP_RATIO))
    assert calls == [near(240e-12 / STEP_RATIO), near(120e-12 / STEP_RATIO)]


def test_probe_guess_shorter_than_needed_runs_once_at_the_guess():
    run, calls = recorder([1e-9, 240e-12])
    assert referenced(run, conditions(), [1e-9], 200e-12) == (1, near(200e-12 / STEP_RATIO))
    assert calls == [near(200e-12 / STEP_RATIO)]


@pytest.mark.parametrize("known", [[100e-12], [1e-9]])
def test_probe_step_takes_the_timed_input_ramp_where_it_is_faster(known):
    run, calls = recorder(known + [240e-12])
    _, step = referenced(run, conditions(), known, 240e-12)
    assert step == near(min(known[0], 240e-12) / STEP_RATIO)


@pytest.mark.parametrize("edges", [[1e-9, None], [1e-9, math.nan], [1e-9, -1e-12], []])
def test_probe_reference_with_a_missing_or_garbled_edge_fails(edges):
    run, _ = recorder(edges)
    with pytest.raises(BenchError):
        referenced(run, conditions(), [1e-9], None)


# expected output edge from the points already measured

LOADS = (1e-15, 2e-15, 4e-15, 8e-15)


def test_expected_edge_of_the_first_point_is_none():
    assert arcs.expected_edge([[None] * 4, [None] * 4], 0, 0, LOADS) is None


def test_expected_edge_takes_the_faster_slew_at_the_same_load():
    measured = [[10.0, 20.0, 40.0, 80.0], [None] * 4]
    assert arcs.expected_edge(measured, 1, 2, LOADS) == 40.0


def test_expected_edge_extrapolates_along_the_first_row():
    measured = [[10.0, 14.0, None, None]]
    assert arcs.expected_edge(measured, 0, 1, LOADS) == 10.0
    # 14 + (14 - 10) / 1 fF * 2 fF
    assert arcs.expected_edge(measured, 0, 2, LOADS) == pytest.approx(22.0)


def test_expected_edge_never_falls_below_the_last_point():
    measured = [[14.0, 10.0, None, None]]
    assert arcs.expected_edge(measured, 0, 2, LOADS) == 10.0


@pytest.mark.parametrize("measured, i, j", [
    ([[None] * 4, [None] * 4], 1, 0),
    ([[10.0, None, None, None]], 0, 2),
    ([[None, None, None, None]], 0, 1),
])
def test_expected_edge_with_a_missing_neighbour_fails(measured, i, j):
    with pytest.raises(BenchError):
        arcs.expected_edge(measured, i, j, LOADS)


# ideal switch cell: a 1 k switch into the load, so the output's 20 to 80 % time is 1 k C ln 4 at any input slew

SWITCH_FLOOR = 0.1e-12


def switch_table(folder, slews, loads):
    cell = load_cell(CASES / "energy_cell.toml")
    # a wait of 20 time constants at the largest load, so that no point needs a second run to settle
    bench = testbench.Bench(cell, conditions(slews=slews, loads=loads, floor=SWITCH_FLOOR, wait=4e-9), folder)
    try:
        states = leakage.leakage_states(bench)["leakage"]
        before = bench.transients
        result = arcs.combinational_table(bench, cell.arcs[0], states)
        return result, bench.transients - before
    finally:
        bench.close()


def rc_edge(load):
    return 1e3 * load * math.log(4)


def test_slow_input_into_the_switch_cell_takes_the_output_step(tmp_path):
    result, transients = switch_table(tmp_path, (1e-9,), (100e-15, 200e-15))
    steps = result["max_step"][0]
    assert steps[0] == SWITCH_FLOOR
    assert steps[1] == near(rc_edge(100e-15) / STEP_RATIO, rel=0.03)
    assert transients == 2


def test_switch_cell_guess_too_long_is_run_again(tmp_path):
    # walked toward the smaller load, the second point's guess is the first point's slower edge
    result, transients = switch_table(tmp_path, (1e-9,), (200e-15, 100e-15))
    steps = result["max_step"][0]
    assert steps[1] == near(rc_edge(100e-15) / STEP_RATIO, rel=0.03)
    assert transients == 3


# the deck's truncation control and the count of time points

def test_deck_carries_the_truncation_options(tmp_path):
    cell = load_cell(CASES / "energy_cell.toml")
    bench = testbench.Bench(cell, conditions(), tmp_path)
    bench.close()
    option = next(line for line in (tmp_path / "deck.sp").read_text().splitlines() if line.startswith(".option"))
    for name, value in testbench.TRUNCATION.items():
        assert f" {name}={value}" in option


def test_time_points_are_the_rows_that_ngspice_wrote(tmp_path):
    # a second count of the same figure: the data rows of the waveform file
    cell = load_cell(CASES / "energy_cell.toml")
    bench = testbench.Bench(cell, conditions(), tmp_path)
    try:
        source = Pwl(0.0)
        source.ramp_at(1e-9, 0.5e-9, 1.8)
        bench.run({"A": source}, {"X": 100e-15}, 4e-9, 20e-12)
        rows = len((tmp_path / "wave.txt").read_text().splitlines()) - 1
    finally:
        bench.close()
    assert bench.points == rows
    assert rows > 4e-9 / 20e-12


@pytest.mark.parametrize("lines", [[], ["No. of Data Rows : 12", "No. of Data Rows : 12"],
                                   ["No. of Data Rows : twelve"], ["No. of Data Rows : 1"]])
def test_missing_or_garbled_count_of_time_points_fails(lines):
    with pytest.raises(spice.SpiceError, match="counts of data rows"):
        spice.time_points(lines, "deck.sp")


# a probe deck replayed by ngspice alone runs at the step the bench used and gives the same figures

def test_replayed_probe_deck_gives_the_same_figures(tmp_path):
    cell = load_cell(CASES / "energy_cell.toml")
    bench = testbench.Bench(cell, conditions(slews=(1e-9,), loads=(100e-15, 200e-15), floor=SWITCH_FLOOR, wait=4e-9),
                            tmp_path)
    try:
        states = leakage.leakage_states(bench)["leakage"]
        result = arcs.combinational_table(bench, cell.arcs[0], states)
        deck = bench.session.write_probe()
    finally:
        bench.close()
    step = result["max_step"][0][1]
    assert step > SWITCH_FLOOR
    assert f"tran {step:.6g} " in deck.read_text()

    replay = subprocess.run(["ngspice", deck.name], cwd=deck.parent, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True, timeout=120)
    assert replay.returncode == 0, replay.stdout
    replayed = spice.read_waveforms(deck.parent / spice.PROBE_WAVE, bench.vectors)
    lower, upper = 0.2 * 1.8, 0.8 * 1.8
    start = replayed["time"][0]
    transition = measure.transition(replayed["time"], replayed["v(x)"], lower, upper, "rise", after=start,
                                    what="replayed X")
    assert transition == near(result["tables"]["rise_transition"][0][1], rel=1e-6)


# the rule on the command line

def characterize(tmp_path, *options):
    arguments = [sys.executable, "-m", "piqrit.cli", "characterize", "--cells", "tests/cases", "--cell",
                 "energy_cell", "--corner", "sensor_sleep", "--out", tmp_path / "out", "--runs", tmp_path / "runs",
                 *options]
    return subprocess.run([str(argument) for argument in arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=300)


@pytest.mark.parametrize("rule", testbench.STEP_RULES)
def test_step_rule_is_named_in_the_library_and_its_steps_counted(tmp_path, rule):
    result = characterize(tmp_path, "--step-rule", rule)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out" / "sensor_sleep" / "energy_cell.lib").read_text()
    assert ("--step-rule corner" in text.splitlines()[0]) == (rule == "corner")
    written = json.loads((tmp_path / "out" / "run_summary.json").read_text())["written"]["energy_cell/sensor_sleep"]
    assert written["steps"] > 0 and written["transients"] > 0


def test_unknown_step_rule_is_refused(tmp_path):
    result = characterize(tmp_path, "--step-rule", "half")
    assert result.returncode == 2
    assert "invalid choice: 'half'" in result.stderr
    assert not (tmp_path / "runs").exists()

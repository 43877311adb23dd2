import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from piqrit.characterize import arcs, constraints, energy, input_power, leakage, measure, testbench
from piqrit.characterize.cells import CellError, InputPower, find_cell, load_cell, parse_when
from piqrit.characterize.run import conditions_for, kit_thresholds
from piqrit.characterize.waveform import Pwl
from piqrit.corners import get_corner
from conftest import CASES
from test_benches import THRESHOLDS

VDD = 1.8
LOAD = 20e-15


class FakeWaves:
    """Supply current and output voltage on a time grid, read the way the benches read a run."""

    def __init__(self, time, current, output):
        self.time = np.asarray(time, dtype=float)
        self.current = np.asarray(current, dtype=float)
        self.output = np.asarray(output, dtype=float)
        self.vdd = VDD

    def energy(self, start, stop):
        inside = (self.time >= start) & (self.time <= stop)
        return VDD * float(np.trapezoid(self.current[inside], self.time[inside]))

    def at(self, pin, when):
        return float(np.interp(when, self.time, self.output))


def test_window_closes_within_one_percent():
    assert energy.window_closed(1.0 * (1 - 0.01 * (1 - 1e-6)), 1.0)
    assert energy.window_closed(1.0 * (1 + 0.01 * (1 - 1e-6)), 1.0)
    assert not energy.window_closed(1.0 * (1 - 0.01 * (1 + 1e-6)), 1.0)
    assert not energy.window_closed(1.0 * (1 + 0.01 * (1 + 1e-6)), 1.0)


def test_window_floor_for_energies_near_zero():
    floor = energy.ENERGY_FLOOR
    assert energy.window_closed(0.0, floor * (1 - 1e-6))
    assert not energy.window_closed(0.0, floor * 1.5)
    assert not energy.window_closed(floor * 1.5, 0.0)


def test_leakage_before_and_after_the_midpoint():
    # constant 1 uA for 10 ns, midpoint at 2 ns: the before-state pays 2 ns and the after-state 8 ns
    time = np.linspace(0.0, 10e-9, 101)
    waves = FakeWaves(time, np.full_like(time, 1e-6), np.zeros_like(time))
    supply = VDD * 1e-6 * 10e-9
    for before, after in ((1e-6, 3e-6), (3e-6, 1e-6)):
        value = energy.window_energy(waves, "X", 0.0, 2e-9, 10e-9, before, after, 0.0, False)
        assert value == pytest.approx(supply - before * 2e-9 - after * 8e-9, rel=1e-9)


def test_load_share_on_rising_output_only():
    time = np.linspace(0.0, 10e-9, 101)
    output = np.clip(time / 5e-9, 0.0, 0.98) * VDD
    waves = FakeWaves(time, np.zeros_like(time), output)
    share = LOAD * VDD * 0.98 * VDD
    assert energy.window_energy(waves, "X", 0.0, 1e-9, 10e-9, 0.0, 0.0, LOAD, True) == pytest.approx(-share)
    assert energy.window_energy(waves, "X", 0.0, 1e-9, 10e-9, 0.0, 0.0, LOAD, False) == 0.0


def test_window_shorter_than_its_midpoint_is_open():
    time = np.linspace(0.0, 10e-9, 11)
    waves = FakeWaves(time, np.zeros_like(time), np.zeros_like(time))
    assert energy.settled_energy(waves, "X", 0.0, 6e-9, 10e-9, 0.0, 0.0, 0.0, False) == (None, False)


@pytest.fixture(scope="module")
def tail_cell():
    return load_cell(CASES / "tail_cell.toml")


def test_state_power_picks_the_one_matching_state(tail_cell):
    powers = {"!A": 1e-9, "A": 2e-9}
    assert energy.state_power(tail_cell, powers, {"A": 0, "X": 0}) == 1e-9
    assert energy.state_power(tail_cell, powers, {"A": 1, "X": 1}) == 2e-9


@pytest.mark.parametrize("powers, levels, message", [
    ({"!A": 1e-9}, {"A": 1}, "no leakage was measured"),
    ({"!A": 1e-9, "A": float("nan")}, {"A": 1}, "is nan"),
    ({"!A": 1e-9, "A": 2e-9}, {"A": 2}, "found none"),
])
def test_state_power_refuses_a_missing_or_garbled_state(tail_cell, powers, levels, message):
    with pytest.raises(testbench.BenchError, match=message):
        energy.state_power(tail_cell, powers, levels)


def test_state_power_needs_the_stored_level_of_a_latch():
    cell = load_cell("cells/sky130/sky130_fd_sc_hd__dlxtp_1.toml")
    powers = {state: 1e-9 for state in cell.leakage}
    assert energy.state_power(cell, dict(powers, **{"D&!GATE&Q": 2e-9}), {"D": 1, "GATE": 0, "Q": 1}) == 2e-9
    with pytest.raises(testbench.BenchError, match="found none"):
        energy.state_power(cell, powers, {"D": 1, "GATE": 0})


def switch_conditions(slews=(20e-12,)):
    return testbench.Conditions(
        corner="test", section="tt", vdd=VDD, temp=25, thresholds=THRESHOLDS, slews=slews, loads=(LOAD,),
        max_step=1e-12, wait=1e-9, models=str(CASES / "models_empty.lib"))


def test_slow_rc_tail_against_hand_calculation(tail_cell, tmp_path):
    # the tail's supply energy is C V^2 of its 20f, which the 1 ns first wait would cut short
    bench = testbench.Bench(tail_cell, switch_conditions(), tmp_path)
    try:
        states = leakage.leakage_states(bench)["leakage"]
        result = arcs.combinational_table(bench, tail_cell.arcs[0], states)
    finally:
        bench.close()
    tail = 20e-15 * VDD ** 2
    assert result["tables"]["rise_power"][0][0] == pytest.approx(tail, rel=0.02)
    assert abs(result["tables"]["fall_power"][0][0]) <= 0.01 * tail
    assert result["waits"][0] >= 8e-9


def tail_run(tail_cell, folder, step):
    bench = testbench.Bench(tail_cell, switch_conditions(), folder)
    try:
        source = Pwl(0.0)
        source.ramp_at(1e-9, 20e-12, VDD)
        return bench.run({"A": source}, {"X": LOAD}, 10e-9, step)
    finally:
        bench.close()


def test_integrated_supply_charge_starts_at_zero_and_agrees_with_the_sampled_current(tail_cell, tmp_path):
    # the tail cell draws VDD / 1 M from the first instant, so an integrator that counted the operating
    # point's current, or half of it, would start far from zero
    waves = tail_run(tail_cell, tmp_path, 1e-12)
    assert waves.drawn("vpwr", 0.0) == 0.0
    for stop in (0.5e-9, 2e-9, 10e-9):
        sampled = VDD * measure.integral(waves.time, waves.supply_current(), 0.0, stop)
        assert waves.energy(0.0, stop) == pytest.approx(sampled, rel=1e-3)
    # C V^2 of the 20f branch and of the load, and the leak's V^2 / R over 10 ns
    assert waves.energy(0.0, 10e-9) == pytest.approx((20e-15 + LOAD) * VDD ** 2 + VDD ** 2 / 1e6 * 10e-9,
                                                     rel=0.02)


def test_integrated_supply_energy_holds_at_a_long_step(tail_cell, tmp_path):
    short = tail_run(tail_cell, tmp_path / "short", 1e-12)
    long = tail_run(tail_cell, tmp_path / "long", 200e-12)
    assert long.energy(0.0, 10e-9) == pytest.approx(short.energy(0.0, 10e-9), rel=2e-3)


def test_input_power_of_a_known_capacitor(tmp_path):
    cell = load_cell(CASES / "input_power_cell.toml")
    bench = testbench.Bench(cell, switch_conditions(slews=(20e-12, 200e-12)), tmp_path)
    try:
        states = leakage.leakage_states(bench)["leakage"]
        results = [input_power.input_power_table(bench, entry, states)["input_power"] for entry in cell.input_power]
    finally:
        bench.close()
    inner = 30e-15 * VDD ** 2
    assert [result["when"] for result in results] == ["B", "!B"]
    for result in results:
        assert result["pin"] == "A"
        for value in result["tables"]["rise_power"]:
            assert value == pytest.approx(inner, rel=0.02)
        for value in result["tables"]["fall_power"]:
            assert abs(value) <= 0.01 * inner


def test_input_power_stops_when_the_output_switches(tmp_path):
    cell = load_cell(CASES / "input_power_cell.toml")
    wrong = dataclasses.replace(cell, arcs=(), input_power=(InputPower(pin="B", when="!A"),))
    bench = testbench.Bench(wrong, switch_conditions(), tmp_path)
    try:
        states = leakage.leakage_states(bench)["leakage"]
        with pytest.raises(testbench.BenchError, match="does not hold the outputs still"):
            input_power.input_power_table(bench, wrong.input_power[0], states)
    finally:
        bench.close()


@pytest.mark.parametrize("pin, when, message", [
    ("A", "B&A", "not A itself"),
    ("A", "", "unknown pin"),
    ("C", "B", "not an input"),
    ("A", "B&X", "inputs only"),
])
def test_when_condition_is_checked(pin, when, message):
    cell = load_cell(CASES / "input_power_cell.toml")
    with pytest.raises(CellError, match=message):
        parse_when(InputPower(pin=pin, when=when), cell)


@pytest.mark.parametrize("pin, when, message", [
    ("GATE", "D&!Q", "would pass D"),
    ("D", "GATE&Q", "while GATE is high"),
    ("D", "!GATE", "the stored Q"),
])
def test_latch_when_condition_is_checked(pin, when, message):
    cell = load_cell("cells/sky130/sky130_fd_sc_hd__dlxtp_1.toml")
    with pytest.raises(CellError, match=message):
        parse_when(InputPower(pin=pin, when=when), cell)


def settled_and_long(cell_name, corner_name, arc_index, folder):
    """One point at the fastest slew and largest load, then again with four times the wait it settled at."""
    from piqrit import kit
    from piqrit.characterize.cells import find_cell
    headers = kit.shipped_headers()
    base = conditions_for(get_corner(corner_name, headers=headers), kit_thresholds(headers))
    cell = find_cell(cell_name)
    arc = cell.arcs[arc_index]
    table = arcs.enable_table if arc.kind == "enable" else arcs.combinational_table
    conditions = dataclasses.replace(base, slews=base.slews[:1], loads=base.loads[-1:])
    bench = testbench.Bench(cell, conditions, folder / "settled")
    try:
        states = leakage.leakage_states(bench)["leakage"]
        settled = table(bench, arc, states)
    finally:
        bench.close()
    long_conditions = dataclasses.replace(conditions, wait=4 * settled["waits"][0])
    bench = testbench.Bench(cell, long_conditions, folder / "long")
    try:
        long = table(bench, arc, states)
    finally:
        bench.close()
    return settled["tables"], long["tables"]


@pytest.mark.parametrize("cell_name, corner_name, arc_index, edges", [
    ("clock_buffer", "tt_025C_1v80", 0, ("rise", "fall")),
    ("sky130_fd_sc_hd__dlxtp_1", "sensor_sleep", 0, ("rise", "fall")),
    ("sky130_fd_sc_hd__dlxtp_1", "sensor_sleep", 1, ("rise",)),
])
def test_heavy_load_energy_matches_a_long_window(cell_name, corner_name, arc_index, edges, tmp_path):
    settled, long = settled_and_long(cell_name, corner_name, arc_index, tmp_path)
    for edge in edges:
        value = settled[f"{edge}_power"][0][0]
        assert value > 0
        assert value == pytest.approx(long[f"{edge}_power"][0][0], rel=0.02)


def energy_tables(path, direction):
    """Each internal_power group's rise_power and fall_power values, flattened, on pins of the direction."""
    from liberty.parser import parse_liberty
    library = parse_liberty(path.read_text())
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]).strip('"') != direction:
                continue
            for group in pin.get_groups("internal_power"):
                tables = {}
                for name in ("rise_power", "fall_power"):
                    for table in group.get_groups(name):
                        tables[name] = [float(value) for values_row in table["values"]
                                        for value in str(values_row).strip('"').split(",")]
                yield tables


def output_energy_floors(path, count):
    """The least energy that each of count flattened entries of an output table may hold: zero, or on a cell
    whose outputs are its storage nodes minus half of the entry's load times VDD squared."""
    if not find_cell(path.stem).storage_outputs:
        return [0.0] * count
    text = path.read_text()
    vdd = float(re.search(r"nom_voltage : ([^;]+);", text).group(1))
    template = re.search(r'power_lut_template \("energy_\d+x\d+"\) \{(.*?)\}', text, re.S).group(1)
    loads = [float(value) for value in re.search(r'index_2 \("([^"]*)"\)', template).group(1).split(",")]
    return [-loads[number % len(loads)] * vdd ** 2 / 2 for number in range(count)]


def test_committed_libraries_have_no_negative_energy():
    # an input edge can return charge to VPWR through a p device's gate, so only its rise and fall together
    # must not fall below zero by more than ENERGY_FLOOR. A storage cell's bit line charges part of the
    # rising node's load through the pass gate, so its arcs can lie below zero, but never below half the
    # load's C VDD^2 (each node carries half of the write), because VPWR gives no energy back over a write
    libraries = sorted(Path("liberty/sky130").glob("*/*.lib"))
    assert libraries
    for path in libraries:
        # energies are in pF times V squared, that is pJ
        assert 'capacitive_load_unit (1, "pf");' in path.read_text(), path
        for tables in energy_tables(path, "output"):
            for table in tables.values():
                floors = output_energy_floors(path, len(table))
                assert table and all(value > floor for value, floor in zip(table, floors, strict=True)), path
        for tables in energy_tables(path, "input"):
            cycle = [rise + fall for rise, fall in zip(tables["rise_power"], tables["fall_power"], strict=True)]
            assert min(cycle) * 1e-12 >= -energy.ENERGY_FLOOR, path


def test_storage_energy_floor_is_half_the_load_times_vdd_squared():
    path = Path("liberty/sky130/sensor_burst/storage_6t.lib")
    floors = output_energy_floors(path, 14)
    loads = find_cell("storage_6t").loads_pf
    assert floors[6] == pytest.approx(-loads[-1] * 1.2 ** 2 / 2) and floors[7] == pytest.approx(-loads[0] * 0.72)
    assert output_energy_floors(Path("liberty/sky130/sensor_burst/tg_latch.lib"), 3) == [0.0, 0.0, 0.0]


class HeldWaves:
    def __init__(self, time, value):
        self.time = np.asarray(time, dtype=float)
        self.value = np.asarray(value, dtype=float)

    def v(self, pin):
        return self.value

    def at(self, pin, when):
        return float(np.interp(when, self.time, self.value))


class HeldBench:
    vdd = VDD
    cell = dataclasses.make_dataclass("OneOutput", ["outputs"])(outputs={"X": "A"})


@pytest.mark.parametrize("rail", [0.0, VDD])
@pytest.mark.parametrize("scale, held", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_held_output_may_glitch_up_to_the_hold_excursion(rail, scale, held):
    glitch = rail + (1 if rail == 0 else -1) * constraints.HOLD_EXCURSION * VDD * scale
    waves = HeldWaves([0.0, 1e-9, 2e-9, 3e-9], [rail, rail, glitch, rail])
    reason = input_power.still_outputs(HeldBench(), waves, 0.5e-9)
    assert (reason is None) == held
    if not held:
        assert reason.startswith("X moves")


@pytest.mark.parametrize("rail", [0.0, VDD])
@pytest.mark.parametrize("scale, held", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_held_output_must_end_within_the_settled_band(rail, scale, held):
    end = rail + (1 if rail == 0 else -1) * testbench.SETTLED * VDD * scale
    waves = HeldWaves([0.0, 1e-9, 2e-9], [rail, rail, end])
    reason = input_power.still_outputs(HeldBench(), waves, 0.5e-9)
    assert (reason is None) == held
    if not held:
        assert reason.startswith("X ends the run")

import numpy as np
import pytest

from piqrit.characterize import constraints, measure, testbench
from piqrit.characterize.cells import find_cell
from piqrit.characterize.run import cell_conditions, conditions_for, kit_thresholds
from piqrit.characterize.waveform import Pwl
from piqrit.compare import Place, read_library
from piqrit.corners import get_corner
from piqrit.limits import bilinear

CORNERS = ("sensor_sleep", "sensor_burst", "sensor_coldstart", "tt_025C_1v80", "ss_n40C_1v28", "ff_n40C_1v95")


@pytest.fixture(scope="module")
def write_bench(tmp_path_factory, headers):
    cell = find_cell("storage_6t")
    corner = get_corner("sensor_sleep", headers=headers)
    conditions = cell_conditions(conditions_for(corner, kit_thresholds(headers)), cell)
    bench = testbench.Bench(cell, conditions, tmp_path_factory.mktemp("storage_write"))
    yield bench
    bench.close()


def write(bench, value):
    """A write through the open WL on the steepest slew with the sense load on both nodes, from the other value."""
    ramp = bench.ramp(bench.conditions.slews[0])
    start = 1e-9
    bit_line = Pwl((1 - value) * bench.vdd)
    middle = bit_line.ramp_at(start + ramp / 2, ramp, value * bench.vdd)
    stop = start + 20e-9
    load = bench.conditions.loads[-1]
    waves = bench.run({"WL": Pwl(bench.vdd), "BL": bit_line}, bench.output_loads("Q", load), stop)
    return waves, start, middle, stop


def crossing(waves, pin, edge, after):
    found = measure.crossing(waves.time, waves.v(pin), waves.vdd / 2, edge, after=after)
    assert found is not None, f"{pin} never crosses VDD/2 ({edge})"
    return found


def test_a_one_is_written_through_the_pull_up_after_q_n_falls(write_bench):
    # the pass gate passes a 0 strongly and a 1 only to VDD less its threshold, so Q_N falls through its pass
    # gate first and Q then rises through its pull-up, with most of its charge from VPWR
    waves, start, middle, stop = write(write_bench, 1)
    assert crossing(waves, "Q_N", "fall", start) < crossing(waves, "Q", "rise", start)
    low = measure.crossing(waves.time, waves.v("Q_N"), 0.1 * waves.vdd, "fall", after=start)
    assert low is not None and waves.at("Q", low) < waves.vdd / 2
    assert waves.drawn("vpwr", stop) > 2 * waves.charge("BL", start, stop) > 0


def test_a_zero_is_written_through_the_pass_gate_before_q_n_rises(write_bench):
    waves, start, _, _ = write(write_bench, 0)
    assert crossing(waves, "Q", "fall", start) < crossing(waves, "Q_N", "rise", start)


def test_bit_line_settled_first_gives_a_faster_write(write_bench):
    # BL_N falls first and both nodes sink towards ground through the open pass gates, so BL then lifts Q
    # from there; signoff drives the pair together, and this shorter delay lies outside its 5 % bound
    bench = write_bench
    ramp = bench.ramp(bench.conditions.slews[0])
    first, later = 1e-9, 6e-9
    complement, bit_line = Pwl(bench.vdd), Pwl(0.0)
    complement.ramp_at(first + ramp / 2, ramp, 0.0)
    middle = bit_line.ramp_at(later + ramp / 2, ramp, bench.vdd)
    load = bench.conditions.loads[-1]
    settled_first = bench.run({"WL": Pwl(bench.vdd), "BL": bit_line, "BL_N": complement},
                              bench.output_loads("Q", load), later + 20e-9)
    assert settled_first.at("Q", later) < 0.1 * bench.vdd and settled_first.at("Q_N", later) < 0.1 * bench.vdd
    early = crossing(settled_first, "Q", "rise", later) - middle

    waves, start, together, _ = write(bench, 1)
    joint = crossing(waves, "Q", "rise", start) - together
    assert early < (1 - 0.05) * joint, (early, joint)


def test_complement_pin_follows_the_driven_bit_line(write_bench):
    waves, start, middle, stop = write(write_bench, 1)
    bit_lines = waves.v("BL") + waves.v("BL_N")
    assert np.allclose(bit_lines, write_bench.vdd, atol=1e-6)


def bit_line_delays(path):
    entries = read_library(path).entries
    return tuple(np.array(entries[Place("storage_6t", "Q", "BL", "timing_type combinational", name)].values)
                 for name in ("cell_rise", "cell_fall"))


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_write_of_a_one_is_the_slower_edge(corner):
    rise, fall = bit_line_delays(f"liberty/sky130/{corner}/storage_6t.lib")
    assert rise.shape == fall.shape and rise.size >= 49
    assert np.all(rise > fall)


def write_setups(path):
    """BL's setup rise_constraint and fall_constraint, and the bisection resolution of each entry, from the
    relaxed write's delay: BL to Q cell_rise at the entry's BL slew and the sense load, read as STA reads it."""
    library = read_library(path)
    entries, time = library.entries, library.time
    setup = {name: entries[Place("storage_6t", "BL", "WL", "timing_type setup_falling", name)]
             for name in ("rise_constraint", "fall_constraint")}
    arc = entries[Place("storage_6t", "Q", "BL", "timing_type combinational", "cell_rise")]
    rise, fall = (np.array(setup[name].values) for name in ("rise_constraint", "fall_constraint"))
    steps = [[constraints.resolution(time * bilinear(arc.index_1, arc.index_2, arc.values, slew, arc.index_2[-1]),
                                     time * min(abs(rise[row][column]), abs(fall[row][column]))) / time
              for column, slew in enumerate(setup["rise_constraint"].index_2)] for row in range(len(rise))]
    return rise, fall, np.array(steps)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_write_of_a_zero_needs_the_setup_of_a_one(corner):
    # the cell is symmetric, so a write of 0, which Q_N finishes, needs the setup of a write of 1, which Q
    # finishes; each bisection ends within its resolution of the same boundary
    rise, fall, steps = write_setups(f"liberty/sky130/{corner}/storage_6t.lib")
    assert rise.shape == fall.shape == steps.shape and rise.size >= 49
    assert np.all(np.abs(fall - rise) <= 2 * steps), np.max(np.abs(fall - rise) / steps)


# loads of the storage cell's runs

def test_storage_outputs_carry_the_load_together(write_bench):
    assert write_bench.output_loads("Q_N", 3e-15) == {"Q": 3e-15, "Q_N": 3e-15}


class LoadBench:
    def __init__(self, cell, loads):
        self.cell = cell
        self.conditions = type("Conditions", (), {"loads": loads})


@pytest.mark.parametrize("kind, expected", [("setup", {"Q": 10e-15, "Q_N": 10e-15}),
                                            ("pulse", {"Q": 10e-15, "Q_N": 10e-15}), ("hold", {})])
def test_storage_probes_take_the_sense_load_or_none(kind, expected):
    bench = LoadBench(find_cell("storage_6t"), (0.5e-15, 2e-15, 10e-15))
    assert constraints.probe_loads(bench, kind) == expected


@pytest.mark.parametrize("kind", ["setup", "pulse", "hold"])
def test_other_latches_load_their_output_with_the_first_load(kind):
    bench = LoadBench(find_cell("tg_latch"), (0.5e-15, 2e-15, 10e-15))
    assert constraints.probe_loads(bench, kind) == {"Q": 0.5e-15}


def test_complement_wave_swaps_the_rails():
    wave = Pwl(0.0)
    wave.ramp_at(1e-9, 100e-12, 1.2)
    wave.ramp_at(3e-9, 200e-12, 0.3)
    complement = wave.complement(1.2)
    assert complement.points == [(time, pytest.approx(1.2 - level)) for time, level in wave.points]
    assert complement.level == pytest.approx(0.9) and wave.level == 0.3

import pytest

from piqrit import kit
from piqrit.characterize import constraints, testbench
from piqrit.characterize.cells import find_cell
from piqrit.characterize.run import conditions_for, kit_thresholds
from piqrit.corners import get_corner

LATCH = "sky130_fd_sc_hd__dlxtp_1"


def latch_bench(corner, folder):
    headers = kit.shipped_headers()
    conditions = conditions_for(get_corner(corner, headers=headers), kit_thresholds(headers))
    return testbench.Bench(find_cell(LATCH), conditions, folder)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    bench = latch_bench("tt_025C_1v80", tmp_path_factory.mktemp("latch"))
    yield bench
    bench.close()


@pytest.fixture(scope="module")
def sleep_bench(tmp_path_factory):
    bench = latch_bench("sensor_sleep", tmp_path_factory.mktemp("latch_sleep"))
    yield bench
    bench.close()


def probe(bench, edge):
    steep = bench.conditions.slews[0]
    return constraints.LatchProbe(bench, edge, steep, steep)


def test_data_taken_before_close_fails_hold(bench):
    # D falls 200 ps before GATE closes, so the latch stores the new 0 and the hold probe must fail
    assert not probe(bench, "fall").hold_passes(-200e-12)
    assert probe(bench, "fall").hold_passes(1e-9)


def test_late_data_on_open_latch_passes_setup(bench):
    # GATE has been open for the whole run, so only the D to Q delay may count as push-out
    latch = probe(bench, "rise")
    _, reference_delay = latch.reference()
    assert latch.setup_passes(-1e-9, reference_delay)
    assert not latch.setup_passes(200e-12, reference_delay)


def test_slow_resolution_at_sleep_fails_hold(sleep_bench):
    # hold_rise[0][0] was once written as -2287.7 ps: one wait after the close Q was still at 0.07 V and
    # rising, and a longer run shows it reaching VDD, so the latch took the new data
    offset = -2287.7e-12
    latch = probe(sleep_bench, "rise")
    wait = sleep_bench.conditions.wait
    time, output, _ = latch.simulate(offset, wait)
    assert constraints.hold_verdict(time, output, sleep_bench.vdd, wait, "rise") == constraints.UNDECIDED
    assert not latch.hold_passes(offset)
    assert latch.undecided == 0


def test_output_passing_through_the_band_fails_hold(sleep_bench):
    # one wait after the close Q lies 10 mV above ground, inside the decision band, but still rising to VDD
    offset = -2263.7e-12
    latch = probe(sleep_bench, "rise")
    wait = sleep_bench.conditions.wait
    time, output, _ = latch.simulate(offset, wait)
    assert abs(output[-1]) <= testbench.SETTLED * sleep_bench.vdd
    assert constraints.hold_verdict(time, output, sleep_bench.vdd, wait, "rise") == constraints.UNDECIDED
    assert not latch.hold_passes(offset)


def test_glitch_past_the_excursion_fails_hold(bench):
    # D rises just late enough for the latch to keep 0, but Q first swings to about a sixth of VDD
    offset = -195.5e-12
    latch = probe(bench, "rise")
    tail = 8 * bench.conditions.wait
    time, output, _ = latch.simulate(offset, tail)
    assert constraints.resolved_rail(time, output, bench.vdd, tail) == 0.0
    assert output.max() > constraints.HOLD_EXCURSION * bench.vdd
    assert not latch.hold_passes(offset)

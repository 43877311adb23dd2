import dataclasses
import math

import numpy as np
import pytest

from piqrit.characterize import constraints, testbench
from piqrit.characterize.bisect import Bracket
from piqrit.characterize.cells import load_cell
from piqrit.characterize.constraints import FAIL, PASS, UNDECIDED
from piqrit.characterize.testbench import RETRIES, SETTLED, BenchError
from conftest import CASES
from test_benches import THRESHOLDS

VDD = 1.0
STOP = 4e-9
TAIL = 1e-9
NEAR = 1e-6

# switch_latch.spice and its bench
SWITCH_VDD = 1.8
PASS_RESISTANCE = 5e3
STORE = 20e-15
LOAD = 20e-15
HYSTERESIS = 1e-3
TAU = PASS_RESISTANCE * (STORE + LOAD)
SLEWS = (10e-12, 100e-12)
# a constraint index whose points all differ
CONSTRAINT_SLEWS = (10e-12, 30e-12, 100e-12)


def wave(corners, stop=STOP, step=10e-12):
    """An output through the given (time, value) corners, sampled on a grid that holds every corner."""
    times, values = zip(*corners)
    time = np.union1d(np.arange(0.0, stop + step / 2, step), times)
    return time, np.interp(time, times, values)


def flat(level):
    return wave([(0.0, level), (STOP, level)])


def sensed(output):
    """A storage pair that follows the output exactly, as ideal buffers would."""
    return output, VDD - output


# decision band

@pytest.mark.parametrize("rail", [0.0, VDD])
@pytest.mark.parametrize("side", [-1, 1])
def test_decision_band_limit(rail, side):
    inside = rail + side * SETTLED * VDD * (1 - NEAR)
    outside = rail + side * SETTLED * VDD * (1 + NEAR)
    assert constraints.resolved_rail(*flat(inside), VDD, TAIL) == rail
    assert constraints.resolved_rail(*flat(outside), VDD, TAIL) is None


@pytest.mark.parametrize("rail", [0.0, VDD])
@pytest.mark.parametrize("side", [-1, 1])
def test_drift_limit(rail, side):
    since = STOP - TAIL / 2
    for drift, expected in ((constraints.DRIFT * VDD * (1 - NEAR), rail),
                            (constraints.DRIFT * VDD * (1 + NEAR), None)):
        time, output = wave([(0.0, rail), (since, rail), (STOP, rail + side * drift)])
        assert constraints.resolved_rail(time, output, VDD, TAIL) == expected


def test_output_passing_through_the_band_is_undecided():
    # Q still on its way from one rail to the other when the run stops
    time, output = wave([(0.0, -0.05 * VDD), (STOP, 0.01 * VDD)])
    assert constraints.resolved_rail(time, output, VDD, TAIL) is None


def test_motion_before_the_last_half_tail_does_not_count():
    time, output = wave([(0.0, 0.0), (1e-9, 0.5 * VDD), (STOP - TAIL / 2, 0.0), (STOP, 0.0)])
    assert constraints.resolved_rail(time, output, VDD, TAIL) == 0.0


# storage pair

def split_pair(split):
    """A pair centred on VDD / 2 whose first node lies split above the second."""
    time, first = flat(VDD / 2 + split / 2)
    return time, (first, flat(VDD / 2 - split / 2)[1])


def open_pair(output):
    return np.full_like(output, 0.55 * VDD), np.full_like(output, 0.45 * VDD)


@pytest.mark.parametrize("sign, stored", [(1, VDD), (-1, 0.0)])
def test_pair_resolution_limit(sign, stored):
    limit = constraints.PAIR_RESOLVED * VDD
    assert constraints.stored_rail(*split_pair(sign * limit * (1 + NEAR)), VDD) == stored
    assert constraints.stored_rail(*split_pair(sign * limit * (1 - NEAR)), VDD) is None


def test_pair_is_judged_at_the_end_of_the_run():
    time, output = wave([(0.0, 0.0), (STOP - 10e-12, 0.0), (STOP, VDD)])
    assert constraints.stored_rail(time, sensed(output), VDD) == VDD
    assert constraints.stored_rail(time, sensed(output[::-1]), VDD) == 0.0


@pytest.mark.parametrize("rail", [0.0, VDD])
def test_pair_that_disagrees_with_the_output_is_undecided(rail):
    time, output = flat(rail)
    assert constraints.resolved_rail(time, output, VDD, TAIL) == rail
    assert constraints.decided_rail(time, output, sensed(output), VDD, TAIL) == rail
    assert constraints.decided_rail(time, output, sensed(VDD - output), VDD, TAIL) is None


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_settled_output_on_an_open_pair_is_undecided(edge):
    # Q still at its old rail while the storage nodes sit near the middle, as in a latch closed near its hold
    time, output, _ = glitch(edge, 0.0)
    assert constraints.hold_verdict(time, output, open_pair(output), VDD, TAIL, edge) == UNDECIDED
    time, output, _, start = arrival(edge, 150e-12)
    pair = open_pair(output)
    assert constraints.arrival_verdict(time, output, pair, VDD, TAIL, edge, VDD / 2, start, 200e-12) == UNDECIDED


# setup and min_pulse_width

def arrival(edge, delay, end=None, start=1e-9, width=100e-12):
    old, new = constraints.rails(edge, VDD)
    crossed = start + delay
    end = new if end is None else end
    corners = [(0.0, old), (crossed - width / 2, old), (crossed + width / 2, new), (STOP - TAIL, end), (STOP, end)]
    time, output = wave(corners)
    return time, output, sensed(output), start


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_push_out_limit(edge):
    reference = 200e-12
    limit = (1 + constraints.PUSH_OUT) * reference
    for delay, expected in ((limit * (1 - NEAR), PASS), (limit * (1 + NEAR), FAIL)):
        time, output, pair, start = arrival(edge, delay)
        verdict = constraints.arrival_verdict(time, output, pair, VDD, TAIL, edge, VDD / 2, start, reference)
        assert verdict == expected


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_arrival_that_falls_back_fails(edge):
    old, _ = constraints.rails(edge, VDD)
    time, output, pair, start = arrival(edge, 150e-12, end=old)
    assert constraints.arrival_verdict(time, output, pair, VDD, TAIL, edge, VDD / 2, start, 200e-12) == FAIL


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_arrival_still_moving_is_undecided(edge):
    time, output, pair, start = arrival(edge, 150e-12, end=VDD / 2)
    assert constraints.arrival_verdict(time, output, pair, VDD, TAIL, edge, VDD / 2, start, 200e-12) == UNDECIDED


# a write that the other storage node finishes

FINISHING = 1


def two_node_arrival(edge, delay, other_delay, start=1e-9, width=100e-12):
    """Q crossing delay after start, and the other storage node crossing the other way other_delay after it,
    on one time grid that holds the corners of both."""
    def corners(edge, delay):
        old, new = constraints.rails(edge, VDD)
        crossed = start + delay
        return [(0.0, old), (crossed - width / 2, old), (crossed + width / 2, new), (STOP, new)]

    output_corners, other_corners = corners(edge, delay), corners(constraints.opposite(edge), other_delay)
    time, _ = wave(output_corners + other_corners[1:3])
    values = [np.interp(time, *zip(*points)) for points in (output_corners, other_corners)]
    return time, values[0], tuple(values), start


def finishing(edge):
    return FINISHING, constraints.opposite(edge), VDD / 2


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("late", ["output", "other"])
def test_push_out_limit_holds_the_later_node(edge, late):
    # either node arriving late fails the write, and the earlier one in time does not rescue it
    reference = 200e-12
    limit = (1 + constraints.PUSH_OUT) * reference
    for delay, expected in ((limit * (1 - NEAR), PASS), (limit * (1 + NEAR), FAIL)):
        delays = (delay, 100e-12) if late == "output" else (100e-12, delay)
        time, output, pair, start = two_node_arrival(edge, *delays)
        verdict = constraints.arrival_verdict(time, output, pair, VDD, TAIL, edge, VDD / 2, start, reference,
                                              finishing(edge))
        assert verdict == expected


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_output_alone_is_judged_without_a_finishing_node(edge):
    time, output, pair, start = two_node_arrival(edge, 100e-12, 300e-12)
    assert constraints.arrival_verdict(time, output, pair, VDD, TAIL, edge, VDD / 2, start, 200e-12) == PASS
    assert constraints.arrival_verdict(time, output, pair, VDD, TAIL, edge, VDD / 2, start, 200e-12,
                                       finishing(edge)) == FAIL


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("order", [(150e-12, 90e-12), (90e-12, 150e-12)])
def test_arrival_is_the_later_crossing(edge, order):
    time, output, pair, start = two_node_arrival(edge, *order)
    assert constraints.arrival(time, output, pair, VDD / 2, edge, start, finishing(edge)) - start == (
        pytest.approx(150e-12, abs=1e-15))
    assert constraints.arrival(time, output, pair, VDD / 2, edge, start) - start == (
        pytest.approx(order[0], abs=1e-15))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_finishing_node_that_never_crosses_is_undecided(edge):
    # the other node stays at its old rail, so the write never arrives and the pair ends unresolved
    time, output, _, start = arrival(edge, 100e-12)
    old, _ = constraints.rails(constraints.opposite(edge), VDD)
    pair = (output, np.full_like(output, old))
    assert constraints.arrival(time, output, pair, VDD / 2, edge, start, finishing(edge)) is None
    verdict = constraints.arrival_verdict(time, output, pair, VDD, TAIL, edge, VDD / 2, start, 200e-12,
                                          finishing(edge))
    assert verdict == UNDECIDED


def test_finishing_node_of_a_6t_cell_and_of_a_latch():
    bench = ScriptedBench(stuck)
    assert constraints.finishing_node(bench, "rise") is None
    bench.cell = load_cell(CASES / "switch_6t.toml")
    assert constraints.finishing_node(bench, "rise") == (1, "fall", VDD * THRESHOLDS["output_threshold_pct_fall"] / 100)
    assert constraints.finishing_node(bench, "fall")[:2] == (1, "rise")


def test_bad_edge_has_no_opposite():
    with pytest.raises(BenchError):
        constraints.opposite("up")


# hold

def glitch(edge, height, end=None):
    old, _ = constraints.rails(edge, VDD)
    peak = old + height if edge == "rise" else old - height
    end = old if end is None else end
    time, output = wave([(0.0, old), (1e-9, old), (1.2e-9, peak), (1.4e-9, old), (STOP - TAIL, end), (STOP, end)])
    return time, output, sensed(output)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hold_excursion_limit(edge):
    limit = constraints.HOLD_EXCURSION * VDD
    assert constraints.hold_verdict(*glitch(edge, limit * (1 - NEAR)), VDD, TAIL, edge) == PASS
    assert constraints.hold_verdict(*glitch(edge, limit * (1 + NEAR)), VDD, TAIL, edge) == FAIL


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hold_excursion_counts_either_side_of_the_old_rail(edge):
    # a kick beyond the old rail is as far from it as one towards the new rail
    limit = constraints.HOLD_EXCURSION * VDD
    assert constraints.hold_verdict(*glitch(edge, -limit * (1 - NEAR)), VDD, TAIL, edge) == PASS
    assert constraints.hold_verdict(*glitch(edge, -limit * (1 + NEAR)), VDD, TAIL, edge) == FAIL


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hold_ending_at_the_new_rail_fails(edge):
    _, new = constraints.rails(edge, VDD)
    assert constraints.hold_verdict(*glitch(edge, 0.0, end=new), VDD, TAIL, edge) == FAIL


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hold_still_moving_is_undecided(edge):
    old, new = constraints.rails(edge, VDD)
    end = old + 0.05 * (new - old)
    assert constraints.hold_verdict(*glitch(edge, 0.0, end=end), VDD, TAIL, edge) == UNDECIDED


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hold_excursion_fails_before_the_latch_resolves(edge):
    old, new = constraints.rails(edge, VDD)
    end = old + 0.3 * (new - old)
    assert constraints.hold_verdict(*glitch(edge, 0.0, end=end), VDD, TAIL, edge) == FAIL


# extended runs

def test_undecided_runs_end_undecided_after_the_count():
    tails = []

    def run(tail):
        tails.append(tail)
        return UNDECIDED

    assert constraints.extended(run, 1e-9) == UNDECIDED
    assert tails == [1e-9 * 2 ** count for count in range(RETRIES)]


@pytest.mark.parametrize("verdict", [PASS, FAIL])
def test_runs_stop_at_the_first_decision(verdict):
    tails = []

    def run(tail):
        tails.append(tail)
        return verdict if len(tails) == 3 else UNDECIDED

    assert constraints.extended(run, 1e-9) == verdict
    assert len(tails) == 3


@pytest.mark.parametrize("wait", [0.0, -1e-9, math.nan, math.inf])
def test_runs_need_a_positive_wait(wait):
    with pytest.raises(BenchError):
        constraints.extended(lambda tail: PASS, wait)


# garbled input

GOOD_TIME, GOOD_OUTPUT = flat(0.0)


@pytest.mark.parametrize("time, output", [
    ([], []),
    ([0.0], [0.0]),
    (GOOD_TIME, GOOD_OUTPUT[:-1]),
    (GOOD_TIME, np.where(GOOD_TIME > 1e-9, math.nan, GOOD_OUTPUT)),
    (np.where(GOOD_TIME > 1e-9, math.nan, GOOD_TIME), GOOD_OUTPUT),
    (GOOD_TIME[::-1], GOOD_OUTPUT),
    (np.stack([GOOD_TIME, GOOD_TIME]), np.stack([GOOD_OUTPUT, GOOD_OUTPUT])),
], ids=["empty", "one sample", "unequal", "nan output", "nan time", "time backwards", "two rows"])
def test_garbled_waveform_raises(time, output):
    with pytest.raises(BenchError):
        constraints.resolved_rail(time, output, VDD, TAIL)
    pair = sensed(GOOD_OUTPUT)
    with pytest.raises(BenchError):
        constraints.hold_verdict(time, output, pair, VDD, TAIL, "rise")
    with pytest.raises(BenchError):
        constraints.arrival_verdict(time, output, pair, VDD, TAIL, "rise", VDD / 2, 1e-9, 200e-12)


@pytest.mark.parametrize("pair", [
    [GOOD_OUTPUT],
    (GOOD_OUTPUT, GOOD_OUTPUT, GOOD_OUTPUT),
    (GOOD_OUTPUT, GOOD_OUTPUT[:-1]),
    (GOOD_OUTPUT, np.where(GOOD_TIME > 1e-9, math.nan, GOOD_OUTPUT)),
    (np.stack([GOOD_OUTPUT, GOOD_OUTPUT]), np.stack([GOOD_OUTPUT, GOOD_OUTPUT])),
    np.stack([GOOD_OUTPUT, VDD - GOOD_OUTPUT]),
    None,
], ids=["one node", "three nodes", "unequal", "nan", "two rows", "array", "none"])
def test_garbled_pair_raises(pair):
    with pytest.raises(BenchError):
        constraints.stored_rail(GOOD_TIME, pair, VDD)
    with pytest.raises(BenchError):
        constraints.hold_verdict(GOOD_TIME, GOOD_OUTPUT, pair, VDD, TAIL, "rise")
    with pytest.raises(BenchError):
        constraints.arrival_verdict(GOOD_TIME, GOOD_OUTPUT, pair, VDD, TAIL, "rise", VDD / 2, 1e-9, 200e-12)


@pytest.mark.parametrize("vdd", [0.0, -1.0, math.nan, math.inf, None, True])
def test_bad_vdd_raises(vdd):
    with pytest.raises(BenchError):
        constraints.resolved_rail(GOOD_TIME, GOOD_OUTPUT, vdd, TAIL)


@pytest.mark.parametrize("tail", [0.0, -TAIL, math.nan, 2 * STOP, None])
def test_bad_tail_raises(tail):
    with pytest.raises(BenchError):
        constraints.resolved_rail(GOOD_TIME, GOOD_OUTPUT, VDD, tail)


@pytest.mark.parametrize("edge, level, start, reference", [
    ("up", VDD / 2, 1e-9, 200e-12),
    ("rise", math.nan, 1e-9, 200e-12),
    ("rise", VDD / 2, math.nan, 200e-12),
    ("rise", VDD / 2, 1e-9, 0.0),
    ("rise", VDD / 2, 1e-9, math.nan),
    ("rise", VDD / 2, None, 200e-12),
])
def test_bad_arrival_arguments_raise(edge, level, start, reference):
    time, output, pair, _ = arrival("rise", 150e-12)
    with pytest.raises(BenchError):
        constraints.arrival_verdict(time, output, pair, VDD, TAIL, edge, level, start, reference)


def test_bad_hold_edge_raises():
    with pytest.raises(BenchError):
        constraints.hold_verdict(GOOD_TIME, GOOD_OUTPUT, sensed(GOOD_OUTPUT), VDD, TAIL, "up")


# probes on a scripted output

class Scripted:
    """The parts of a Waves that a probe reads."""

    def __init__(self, time, output, pair):
        self.time = time
        self.output = output
        self.pair = dict(zip(("sense", "sense_n"), pair))

    def v(self, pin):
        assert pin == "Q"
        return self.output

    def storage_pair(self):
        return self.pair["sense"], self.pair["sense_n"]


class ScriptedBench:
    """A bench whose output is a function of the data-to-close offset, so no simulator runs."""

    def __init__(self, respond, wait=1e-9, storage=sensed):
        self.cell = load_cell(CASES / "switch_latch.toml")
        self.vdd = VDD
        self.conditions = testbench.Conditions(
            corner="test", section="tt", vdd=VDD, temp=25, thresholds=THRESHOLDS, slews=(10e-12,),
            loads=(LOAD,), max_step=1e-12, wait=wait, models=str(CASES / "models_empty.lib"),
            constraint_slews=(10e-12,) * 3, data_slews=(10e-12,) * 3, pulse_slews=(10e-12,) * 3)
        self.respond = respond
        self.storage = storage
        self.stops = []

    def ramp(self, slew, edge="rise"):
        return testbench.full_ramp(slew, THRESHOLDS, edge)

    def level(self, kind, edge):
        return VDD * THRESHOLDS[f"{kind}_threshold_pct_{edge}"] / 100

    def slew_levels(self, edge):
        return (VDD * THRESHOLDS[f"slew_lower_threshold_pct_{edge}"] / 100,
                VDD * THRESHOLDS[f"slew_upper_threshold_pct_{edge}"] / 100)

    def run(self, waves, loads, stop, max_step=None):
        self.stops.append(stop)
        close = sum(time for time, _ in waves["GATE"].points[-2:]) / 2
        change = sum(time for time, _ in waves["D"].points[-2:]) / 2
        rising = waves["D"].level > 0
        time = np.linspace(0.0, stop, 2001)
        output = self.respond(time, change, change - close, rising)
        return Scripted(time, output, self.storage(output))


def stuck(time, change, offset, rising):
    # near the old rail of a rising edge, outside the decision band and inside the hold excursion
    return np.full_like(time, 0.05 * VDD)


def ideal_latch(boundary, window):
    """Takes the new data when it changes before boundary, never resolves within window of it."""
    def respond(time, change, offset, rising):
        old, new = (0.0, VDD) if rising else (VDD, 0.0)
        if abs(offset - boundary) < window:
            return np.full_like(time, old + 0.05 * (new - old))
        if offset < boundary:
            return np.where(time < change + 50e-12, old, new)
        return np.full_like(time, old)
    return respond


@pytest.mark.parametrize("rule", ["setup", "hold"])
def test_undecided_probe_fails_and_is_counted(rule):
    bench = ScriptedBench(stuck)
    probe = constraints.LatchProbe(bench, "rise", 10e-12, 10e-12)
    passed = probe.setup_passes(1e-9, 100e-12) if rule == "setup" else probe.hold_passes(1e-9)
    assert not passed
    assert probe.undecided == 1
    tails = np.diff(bench.stops)
    assert len(bench.stops) == RETRIES and np.allclose(tails[1:], 2 * tails[:-1])


@pytest.mark.parametrize("rule", ["setup", "hold"])
def test_settled_output_on_an_open_pair_fails_and_is_counted(rule):
    # Q settles at the rail that passes the rule, but the storage nodes never leave the middle
    bench = ScriptedBench(ideal_latch(boundary=0.0, window=0.0), storage=open_pair)
    probe = constraints.LatchProbe(bench, "rise", 10e-12, 10e-12)
    passed = probe.setup_passes(-1e-9, 100e-12) if rule == "setup" else probe.hold_passes(1e-9)
    assert not passed
    assert probe.undecided == 1
    assert len(bench.stops) == RETRIES


@pytest.mark.parametrize("respond, storage", [
    (stuck, sensed),
    (ideal_latch(boundary=-1.0, window=0.0), sensed),
    (ideal_latch(boundary=0.0, window=0.0), open_pair),
], ids=["never resolves", "keeps the old value", "storage never resolves"])
def test_relaxed_probe_that_misses_the_new_rail_stops_the_cell(respond, storage):
    probe = constraints.LatchProbe(ScriptedBench(respond, storage=storage), "rise", 10e-12, 10e-12)
    with pytest.raises(BenchError):
        probe.reference()


def test_relaxed_pulse_on_an_open_pair_stops_the_cell():
    bench = ScriptedBench(ideal_latch(boundary=0.0, window=0.0), storage=open_pair)
    with pytest.raises(BenchError, match="relaxed enable pulse"):
        constraints.pulse_width_table(bench)
    assert len(bench.stops) == RETRIES


def test_table_counts_undecided_probes():
    # probes within 5 ps of the boundary never resolve, so the passing end lies past the window
    bench = ScriptedBench(ideal_latch(boundary=-50e-12, window=5e-12))
    result = constraints.constraint_table(bench, "hold", "rise")
    assert result["points"] == 9
    assert result["undecided"] >= 9
    for row in result["tables"]["hold_rise"]:
        for value in row:
            assert -45e-12 <= value <= -45e-12 + 1e-12


# ideal-switch latch with answers worked by hand

def ramp_response(elapsed, ramp):
    """Q over VDD, elapsed after the start of a full-swing straight data ramp into the pass RC."""
    if elapsed <= 0:
        return 0.0
    if elapsed <= ramp:
        return (elapsed - TAU * (1 - math.exp(-elapsed / TAU))) / ramp
    return 1 - TAU / ramp * math.expm1(ramp / TAU) * math.exp(-elapsed / TAU)


def time_to_reach(fraction, ramp):
    low, high = 0.0, 20 * TAU
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if ramp_response(middle, ramp) < fraction else (low, middle)
    return (low + high) / 2


def switch_ramps(enable_slew, data_slew):
    enable = testbench.full_ramp(enable_slew, THRESHOLDS, "fall")
    data = testbench.full_ramp(data_slew, THRESHOLDS)
    # the switch opens once GATE is HYSTERESIS below VDD/2, a little after the closing midpoint
    return enable * HYSTERESIS / SWITCH_VDD, data


def expected_setup(enable_slew, data_slew):
    late, ramp = switch_ramps(enable_slew, data_slew)
    return time_to_reach(0.5 + HYSTERESIS / SWITCH_VDD, ramp) - ramp / 2 - late


def expected_hold(enable_slew, data_slew):
    late, ramp = switch_ramps(enable_slew, data_slew)
    return ramp / 2 + late - time_to_reach(constraints.HOLD_EXCURSION, ramp)


def expected_width():
    return TAU * math.log(1 / (0.5 - HYSTERESIS / SWITCH_VDD))


# 2 % of tau plus the bisection step; a halved tau or a hold taken as -tau ln 2 lies far outside
TOLERANCE = 0.02 * TAU + constraints.resolution(TAU * math.log(2))


def test_hand_values_reduce_to_the_steep_edge_forms():
    assert expected_setup(1e-15, 1e-15) == pytest.approx(TAU * math.log(2), abs=0.01 * TAU)
    assert expected_hold(1e-15, 1e-15) == pytest.approx(
        -TAU * math.log(1 / (1 - constraints.HOLD_EXCURSION)), abs=0.01 * TAU)
    assert expected_width() == pytest.approx(TAU * math.log(2), abs=0.01 * TAU)


def switch_conditions():
    return testbench.Conditions(
        corner="test", section="tt", vdd=SWITCH_VDD, temp=25, thresholds=THRESHOLDS, slews=SLEWS,
        loads=(LOAD,), max_step=1e-12, wait=1e-9, models=str(CASES / "models_empty.lib"),
        constraint_slews=CONSTRAINT_SLEWS, data_slews=CONSTRAINT_SLEWS, pulse_slews=CONSTRAINT_SLEWS)


@pytest.fixture(scope="module")
def switch_bench(tmp_path_factory):
    bench = testbench.Bench(load_cell(CASES / "switch_latch.toml"), switch_conditions(),
                            tmp_path_factory.mktemp("switch_latch"))
    yield bench
    bench.close()


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_switch_latch_constraints(switch_bench, kind, edge):
    result = constraints.constraint_table(switch_bench, kind, edge)
    expected = expected_setup if kind == "setup" else expected_hold
    slews = constraints.constraint_slews(switch_bench.conditions)
    assert result["points"] == 9 and result["undecided"] == 0
    table = result["tables"][f"{kind}_{edge}"]
    for i, enable_slew in enumerate(slews):
        for j, data_slew in enumerate(slews):
            assert table[i][j] == pytest.approx(expected(enable_slew, data_slew), abs=TOLERANCE), (i, j)


def test_switch_latch_pulse_width(switch_bench):
    result = constraints.pulse_width_table(switch_bench)
    assert result["undecided"] == 0
    for width in result["tables"]["min_pulse_width_high"]:
        assert width == pytest.approx(expected_width(), abs=TOLERANCE)


# the probe step follows the relaxed run's output edge: Q charges through the pass switch, so its 20 to 80 %
# time is tau ln 4 (200 ps ln 4 = 277 ps), and the step is the faster of that and the data slew over STEP_RATIO

def test_switch_latch_probe_step_follows_the_relaxed_output_edge(switch_bench):
    floor = switch_bench.conditions.max_step
    for data_slew in SLEWS:
        probe = constraints.LatchProbe(switch_bench, "rise", SLEWS[0], data_slew)
        probe.reference()
        assert probe.edge == pytest.approx(TAU * math.log(4), rel=0.02)
        assert probe.step == pytest.approx(max(floor, min(data_slew, probe.edge) / testbench.STEP_RATIO),
                                           rel=1e-9, abs=0)
        assert probe.step > floor


def test_switch_latch_table_steps_follow_the_data_slew(switch_bench):
    result = constraints.constraint_table(switch_bench, "setup", "fall")
    steps = result["max_step"]
    for row in steps:
        assert [step * testbench.STEP_RATIO for step in row] == pytest.approx(list(CONSTRAINT_SLEWS), rel=1e-9,
                                                                              abs=0)


def test_switch_latch_pulse_steps_follow_the_enable_slew(switch_bench):
    result = constraints.pulse_width_table(switch_bench)
    slews = constraints.pulse_slews(switch_bench.conditions)
    assert [step * testbench.STEP_RATIO for step in result["max_step"]] == pytest.approx(list(slews), rel=1e-9,
                                                                                         abs=0)


def test_switch_latch_glitch_past_the_excursion_fails_hold(switch_bench):
    # D rises tau ln(1/0.8) before the close, so Q reaches about 20 % of VDD and the keeper pulls it back
    steep = SLEWS[0]
    probe = constraints.LatchProbe(switch_bench, "rise", steep, steep)
    offset = -TAU * math.log(1 / 0.8)
    time, output, _, _ = probe.simulate(offset, switch_bench.conditions.wait)
    assert constraints.resolved_rail(time, output, SWITCH_VDD, switch_bench.conditions.wait) == 0.0
    assert 0.15 * SWITCH_VDD < output.max() < 0.25 * SWITCH_VDD
    assert not probe.hold_passes(offset)
    assert probe.hold_passes(-TAU * math.log(1 / 0.95))


def test_switch_latch_with_a_swapped_pair_stops_the_cell(tmp_path):
    # named the wrong way round, the pair stores the opposite of Q, so no relaxed probe is ever decided
    cell = load_cell(CASES / "switch_latch.toml")
    swapped = dataclasses.replace(cell, latch=dataclasses.replace(cell.latch, storage=cell.latch.storage[::-1]))
    bench = testbench.Bench(swapped, switch_conditions(), tmp_path)
    try:
        with pytest.raises(BenchError, match="storage pair settled at the new value"):
            constraints.LatchProbe(bench, "rise", SLEWS[0], SLEWS[0]).reference()
        assert bench.transients == RETRIES
    finally:
        bench.close()


# relaxed runs reused by the bisection

def test_setup_passing_end_reuses_the_relaxed_run():
    bench = ScriptedBench(ideal_latch(boundary=0.0, window=0.0))
    probe = constraints.LatchProbe(bench, "rise", 10e-12, 10e-12)
    relaxed, reference_delay = probe.reference()
    runs = len(bench.stops)
    assert probe.setup_passes(relaxed, reference_delay)
    assert len(bench.stops) == runs
    assert probe.setup_passes(relaxed / 2, reference_delay)
    assert len(bench.stops) == runs + 1


def test_probes_at_another_offset_run_again():
    bench = ScriptedBench(ideal_latch(boundary=0.0, window=0.0))
    probe = constraints.LatchProbe(bench, "rise", 10e-12, 10e-12)
    relaxed, reference_delay = probe.reference()
    runs = len(bench.stops)
    probe.kept.runs = {(offset * 2, tail): result for (offset, tail), result in probe.kept.runs.items()}
    assert probe.setup_passes(relaxed, reference_delay)
    assert len(bench.stops) == runs + 1


def test_pulse_passing_end_reuses_the_relaxed_run(tmp_path):
    bench = testbench.Bench(load_cell(CASES / "switch_latch.toml"), switch_conditions(), tmp_path)
    try:
        probe = constraints.PulseProbe(bench, SLEWS[1])
        relaxed, reference_delay = probe.reference()
        runs = bench.transients
        assert probe.passes(relaxed, reference_delay)
        assert bench.transients == runs
        assert not probe.passes(0.5 * expected_width(), reference_delay)
        assert bench.transients == runs + 1
    finally:
        bench.close()


def test_halvings_reach_the_longest_constraint_bracket():
    # tg_latch setup at sensor_coldstart: the relaxed data edge lies a closing enable ramp (86.55 ns / 0.6) and
    # two waits of 16 ns ahead, so the bracket spans 353 ns at a resolution of 2.484 ps, where 16 halvings left
    # 5.39 ps
    assert constraints.halvings(353e-9, 2.484e-12) == 18 <= constraints.MAX_HALVINGS


def test_halvings_stop_at_their_count():
    below = 2 ** (constraints.MAX_HALVINGS - 1) * (1 + 1e-9)
    past = 2 ** constraints.MAX_HALVINGS * (1 + 1e-9)
    assert constraints.halvings(below * 1e-12, 1e-12) == constraints.MAX_HALVINGS
    assert constraints.halvings(past * 1e-12, 1e-12) == constraints.MAX_HALVINGS
    assert constraints.halvings(3e-12, 1e-12) == 2
    assert constraints.halvings(0.5e-12, 1e-12) == 1


# the pulse width is the greater of loading a 1 and loading a 0

@pytest.mark.parametrize("widths, expected", [
    ({"rise": 300e-12, "fall": 410e-12}, (410e-12, "fall")),
    ({"rise": 410e-12, "fall": 300e-12}, (410e-12, "rise")),
    ({"fall": 300e-12, "rise": 410e-12}, (410e-12, "rise")),
])
def test_widest_takes_the_greater_width_in_either_order(widths, expected):
    assert constraints.widest(widths) == expected


@pytest.mark.parametrize("widths", [{"rise": 300e-12}, {"rise": 300e-12, "fall": None},
                                    {"rise": 300e-12, "fall": math.nan}, {"rise": 1e-10, "high": 2e-10}, {}])
def test_widest_refuses_a_missing_or_garbled_width(widths):
    with pytest.raises(BenchError):
        constraints.widest(widths)


def test_switch_latch_pulse_width_records_the_edge_that_set_it(switch_bench):
    result = constraints.pulse_width_table(switch_bench)
    assert len(result["set_by"]) == 3 and set(result["set_by"]) <= {"rise", "fall"}
    for slew, edge, width in zip(constraints.pulse_slews(switch_bench.conditions), result["set_by"],
                                 result["tables"]["min_pulse_width_high"]):
        other = "fall" if edge == "rise" else "rise"
        probe = constraints.PulseProbe(switch_bench, slew, other)
        _, delay = probe.reference()
        assert probe.passes(width, delay)


def test_narrowest_bisects_down_to_the_resolution():
    bracket = constraints.narrowest(lambda width: width >= 130e-12, 1e-9, 200e-12, "test")
    assert bracket[1] < 130e-12 <= bracket[0]
    assert bracket[0] - bracket[1] <= constraints.resolution(200e-12, bracket[1])


# bisection resolution

@pytest.mark.parametrize("reference, value, expected", [
    (1e-9, 0.0, 0.5e-12),
    (100e-12, 0.0, 0.5e-12),
    (1e-9, 1e-9, 5e-12),
    (10e-9, 200e-12, 2.5e-12),
    (10e-9, -200e-12, 2.5e-12),
    (100e-12, 1e-9, 1e-12),
], ids=["floor of the bound", "floor under 1 ps", "relaxed delay", "share of the bound", "negative value",
        "1 ps"])
def test_resolution_takes_the_finer_rule(reference, value, expected):
    assert constraints.resolution(reference, value) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("reference", [1e-12, 100e-12, 1e-6])
def test_the_finest_resolution_is_that_of_a_zero_constraint(reference):
    assert constraints.resolution(reference, 0.0) == pytest.approx(constraints.FINEST, rel=1e-9)
    assert constraints.FINEST == pytest.approx(0.5e-12, rel=1e-9)


def test_resolution_is_a_quarter_of_the_bound_on_either_side_of_its_corner():
    # the bound turns from 2 ps to 5 % at 40 ps
    for value, expected in ((40e-12 * (1 - NEAR), 0.5e-12), (40e-12 * (1 + NEAR), 0.5e-12 * (1 + NEAR))):
        assert constraints.resolution(1e-6, value) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("passing, failing", [(100e-12, 110e-12), (110e-12, 100e-12), (-100e-12, -110e-12),
                                              (-110e-12, -100e-12)])
def test_bracket_resolution_is_taken_at_the_end_nearer_zero(passing, failing):
    width = constraints.bracket_resolution(10e-9)
    assert width(Bracket(passing, failing)) == pytest.approx(constraints.resolution(10e-9, 100e-12), rel=1e-9)


@pytest.mark.parametrize("passing, failing", [(-1e-12, 300e-12), (300e-12, -1e-12)])
def test_bracket_resolution_over_zero_is_that_of_zero(passing, failing):
    assert constraints.bracket_resolution(10e-9)(Bracket(passing, failing)) == pytest.approx(0.5e-12, rel=1e-9)


def test_narrowest_gives_zero_where_a_zero_width_pulse_passes():
    asked = []

    def passes(width):
        asked.append(width)
        return True

    assert constraints.narrowest(passes, 1e-9, 200e-12, "test") == [0.0, None]
    assert asked == [1e-9, 0.0]


def test_narrowest_stops_when_the_relaxed_width_fails():
    with pytest.raises(BenchError, match="test: the relaxed width 1e-09 fails"):
        constraints.narrowest(lambda width: False, 1e-9, 200e-12, "test")


def test_narrowest_asks_each_width_once():
    asked = []

    def passes(width):
        asked.append(width)
        return width >= 0.3e-9

    constraints.narrowest(passes, 1e-9, 200e-12, "test")
    assert len(asked) == len(set(asked))

import numpy as np
import pytest

from piqrit.characterize import measure
from piqrit.characterize.bisect import Bracket, BisectionError, bisect, update
from piqrit.characterize.waveform import Pwl

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
RAMP = np.array([0.0, 0.0, 1.0, 1.0, 0.0])


def test_crossing_interpolates_both_edges():
    assert measure.crossing(TIME, RAMP, 0.25, "rise") == pytest.approx(1.25)
    assert measure.crossing(TIME, RAMP, 0.25, "fall") == pytest.approx(3.75)


def test_crossing_respects_window():
    assert measure.crossing(TIME, RAMP, 0.5, "rise", after=2.0) is None
    assert measure.crossing(TIME, RAMP, 0.5, "fall", before=3.0) is None


def test_missing_crossing_fails():
    with pytest.raises(measure.MeasureError, match="no rise crossing"):
        measure.require_crossing(TIME, RAMP, 2.0, "rise")


def test_garbled_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossing(TIME, RAMP, 0.5, "up")


def test_transition_and_delay_by_hand():
    assert measure.transition(TIME, RAMP, 0.2, 0.8, "rise", 0.0, "x") == pytest.approx(0.6)
    assert measure.transition(TIME, RAMP, 0.2, 0.8, "fall", 2.5, "x") == pytest.approx(0.6)
    late = np.array([0.0, 0.0, 0.0, 1.0, 1.0])
    assert measure.delay(TIME, RAMP, late, 0.5, 0.5, "rise", "rise", 0.0, None, "x") == pytest.approx(1.0)


def test_output_ahead_of_its_input_gives_a_negative_delay():
    early = np.array([0.0, 1.0, 1.0, 1.0, 1.0])
    assert measure.delay(TIME, RAMP, early, 0.5, 0.5, "rise", "rise", 0.0, None, "x") == pytest.approx(-1.0)


def test_delay_outside_its_window_fails():
    late = np.array([0.0, 0.0, 0.0, 1.0, 1.0])
    with pytest.raises(measure.MeasureError, match="x output"):
        measure.delay(TIME, RAMP, late, 0.5, 0.5, "rise", "rise", 0.0, 2.0, "x")


def test_integral_by_hand():
    assert measure.integral(TIME, RAMP, 0.0, 4.0) == pytest.approx(2.0)
    assert measure.integral(TIME, RAMP, 1.5, 2.5) == pytest.approx(0.375 + 0.5)


def test_integral_outside_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.integral(TIME, RAMP, 0.0, 5.0)
    with pytest.raises(measure.MeasureError):
        measure.integral(TIME, RAMP, 2.0, 2.0)


def test_value_at_end_tolerates_print_rounding_only():
    assert measure.value_at(TIME, RAMP, 4.0 + 1e-12) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.value_at(TIME, RAMP, 4.1)


@pytest.mark.parametrize("passing, failing", [(10.0, 0.0), (0.0, 10.0)])
def test_bracket_update_both_orders(passing, failing):
    bracket = Bracket(passing, failing)
    assert update(bracket, 5.0, True) == Bracket(5.0, failing)
    assert update(bracket, 5.0, False) == Bracket(passing, 5.0)
    assert update(update(bracket, 5.0, False), 7.5 if passing > failing else 2.5, True).width == 2.5


def test_bracket_rejects_probe_outside():
    with pytest.raises(BisectionError):
        update(Bracket(0.0, 1.0), 1.5, True)


@pytest.mark.parametrize("passing, failing", [(10.0, 0.0), (0.0, 10.0)])
def test_bisect_finds_boundary_from_either_side(passing, failing):
    boundary = 3.3
    passes = (lambda value: value >= boundary) if passing > failing else (lambda value: value <= boundary)
    bracket = bisect(passes, passing, failing, resolution=0.01, halvings=12)
    assert bracket.width <= 0.01
    assert passes(bracket.passing) and abs(bracket.passing - boundary) <= 0.01


@pytest.mark.parametrize("passing, failing", [(10.0, 0.0), (0.0, 10.0)])
def test_bisect_takes_a_resolution_that_follows_the_bracket(passing, failing):
    # coarse far from zero and fine near it, so a boundary near zero is found more closely
    def width(bracket):
        return 0.01 * min(abs(bracket.passing), abs(bracket.failing)) + 0.001

    for boundary in (0.2, 8.0):
        def passes(value):
            return value >= boundary if passing > failing else value <= boundary

        bracket = bisect(passes, passing, failing, resolution=width, halvings=20)
        assert bracket.width <= width(bracket) and min(bracket.passing, bracket.failing) <= boundary <= max(
            bracket.passing, bracket.failing)
        assert bracket.width > 0.001 if boundary > 1 else bracket.width <= 0.01


def test_bisect_refuses_a_resolution_that_is_not_positive():
    with pytest.raises(BisectionError):
        bisect(lambda value: value >= 3.3, 10.0, 0.0, lambda bracket: 0.0, 12)


def test_bisect_fails_without_boundary():
    with pytest.raises(BisectionError, match="failing end"):
        bisect(lambda value: True, 10.0, 0.0, 0.01, 12)
    with pytest.raises(BisectionError, match="passing end"):
        bisect(lambda value: False, 10.0, 0.0, 0.01, 12)


def test_bisect_fails_when_count_runs_out():
    with pytest.raises(BisectionError, match="still wider"):
        bisect(lambda value: value >= 3.3, 10.0, 0.0, 0.01, 3)


def test_pulse_width_at_half_swing():
    wide = Pwl(0.0)
    wide.pulse(2.0, 3.0, 1.0, 1.0, 0.0)
    narrow = Pwl(0.0)
    narrow.pulse(2.0, 0.5, 1.0, 1.0, 0.0)
    for source, width in ((wide, 3.0), (narrow, 0.5)):
        points = np.array(source.flat()).reshape(-1, 2)
        rise = measure.crossing(points[:, 0], points[:, 1], 0.5, "rise")
        fall = measure.crossing(points[:, 0], points[:, 1], 0.5, "fall")
        assert (rise, fall - rise) == pytest.approx((2.0, width))

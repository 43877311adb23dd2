import numpy as np


class MeasureError(RuntimeError):
    pass


def crossing(time, value, level, edge, after=None, before=None):
    """First time the waveform crosses level in the given edge direction, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start = 0 if after is None else int(np.searchsorted(time, after, side="left"))
    start = max(start - 1, 0)
    stop = len(time) if before is None else int(np.searchsorted(time, before, side="right"))
    segment_time = time[start:stop]
    segment_value = value[start:stop] - level
    if edge == "rise":
        hits = np.nonzero((segment_value[:-1] < 0) & (segment_value[1:] >= 0))[0]
    else:
        hits = np.nonzero((segment_value[:-1] > 0) & (segment_value[1:] <= 0))[0]
    for index in hits:
        t0, t1 = segment_time[index], segment_time[index + 1]
        v0, v1 = segment_value[index], segment_value[index + 1]
        when = t0 + (t1 - t0) * (-v0) / (v1 - v0)
        if (after is None or when >= after) and (before is None or when <= before):
            return float(when)
    return None


def require_crossing(time, value, level, edge, after=None, before=None, what="crossing"):
    when = crossing(time, value, level, edge, after, before)
    if when is None:
        raise MeasureError(f"no {edge} crossing of {level:.4g} V for {what}")
    return when


def delay(time, source, target, source_level, target_level, source_edge, target_edge, after, before, what):
    """Input to output crossing inside [after, before]; the output may cross first, giving a negative delay."""
    start = require_crossing(time, source, source_level, source_edge, after=after, before=before,
                             what=f"{what} input")
    end = require_crossing(time, target, target_level, target_edge, after=after, before=before,
                           what=f"{what} output")
    return end - start


def transition(time, value, lower, upper, edge, after, what):
    if edge == "rise":
        first = require_crossing(time, value, lower, "rise", after=after, what=f"{what} lower threshold")
        second = require_crossing(time, value, upper, "rise", after=first, what=f"{what} upper threshold")
    else:
        first = require_crossing(time, value, upper, "fall", after=after, what=f"{what} upper threshold")
        second = require_crossing(time, value, lower, "fall", after=first, what=f"{what} lower threshold")
    return second - first


def _inside(time, when):
    """The time, pulled onto the run's ends where it lies beyond them only by print rounding."""
    span = time[-1] - time[0]
    if time[0] - 1e-9 * span <= when < time[0]:
        return float(time[0])
    if time[-1] < when <= time[-1] + 1e-9 * span:
        return float(time[-1])
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when} lies outside the run")
    return when


def integral(time, value, start, stop):
    """Trapezoidal integral between two times, with the end points interpolated."""
    if not stop > start:
        raise MeasureError(f"empty integration window {start} to {stop}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start, stop = _inside(time, start), _inside(time, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points))


def average(time, value, start, stop):
    return integral(time, value, start, stop) / (stop - start)


def value_at(time, value, when):
    time = np.asarray(time, dtype=float)
    return float(np.interp(_inside(time, when), time, value))

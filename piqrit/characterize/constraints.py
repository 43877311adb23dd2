import math

from piqrit.characterize import measure
from piqrit.characterize.testbench import LEAD, BenchError, empty_table
from piqrit.characterize.bisect import BisectionError, bisect
from piqrit.characterize.waveform import Pwl

CAPTURED = 0.10
PUSH_OUT = 0.10
MAX_HALVINGS = 16


def on_time(delay, reference_delay):
    return delay is not None and delay <= (1 + PUSH_OUT) * reference_delay


def holds_value(level, target, vdd):
    return abs(level - target) <= CAPTURED * vdd


def constraint_slews(conditions):
    slews = conditions.slews
    return (slews[0], slews[len(slews) // 2], slews[-1])


def resolution(reference_delay):
    return max(1e-12, 0.005 * reference_delay)


def halvings(width, step):
    return min(MAX_HALVINGS, max(1, math.ceil(math.log2(width / step))))


class LatchProbe:
    """One data edge against the closing enable edge of a positive latch."""

    def __init__(self, bench, data_edge, enable_slew, data_slew):
        self.bench = bench
        self.latch = bench.cell.latch
        self.vdd = bench.vdd
        self.old = 0.0 if data_edge == "rise" else bench.vdd
        self.new = bench.vdd - self.old
        self.data_edge = data_edge
        self.enable_ramp = bench.ramp(enable_slew, "fall")
        self.data_ramp = bench.ramp(data_slew, data_edge)
        self.load = bench.conditions.loads[0]
        self.wait = bench.conditions.wait
        self.level = bench.level("output", data_edge)

    def simulate(self, offset):
        """offset is the data midpoint after the enable's closing midpoint (negative before it)."""
        span = (self.enable_ramp + self.data_ramp) / 2
        close = LEAD + span + max(-offset, 0.0)
        change = close + offset
        enable, data = Pwl(self.vdd), Pwl(self.old)
        enable.ramp_at(close, self.enable_ramp, 0.0)
        data.ramp_at(change, self.data_ramp, self.new)
        stop = max(close, change) + span + self.wait
        waves = self.bench.run({self.latch.enable: enable, self.latch.data_in: data},
                               {self.latch.output: self.load}, stop)
        return waves, change, stop

    def output_crossing(self, waves):
        return measure.crossing(waves.time, waves.v(self.latch.output), self.level, self.data_edge)

    def ends_at(self, waves, stop, value):
        return holds_value(waves.at(self.latch.output, stop), value, self.vdd)

    def reference(self):
        """Data to output delay with the latch transparent long enough."""
        offset = -(self.enable_ramp + self.data_ramp) - 2 * self.wait
        waves, change, stop = self.simulate(offset)
        crossed = self.output_crossing(waves)
        if crossed is None or not self.ends_at(waves, stop, self.new):
            raise BenchError(f"{self.bench.cell.name}: the relaxed {self.data_edge} data edge never reaches "
                             "the output")
        return offset, crossed - change

    def setup_passes(self, offset, reference_delay):
        waves, change, stop = self.simulate(offset)
        crossed = self.output_crossing(waves)
        delay = None if crossed is None else crossed - change
        return on_time(delay, reference_delay) and self.ends_at(waves, stop, self.new)

    def hold_passes(self, offset):
        waves, change, stop = self.simulate(offset)
        return self.output_crossing(waves) is None and self.ends_at(waves, stop, self.old)


def constraint_table(bench, kind, data_edge):
    """setup or hold of the data pin against the closing enable edge, by bisection on the offset."""
    conditions = bench.conditions
    slews = constraint_slews(conditions)
    table = empty_table(3, 3)
    probes = 0
    for i, enable_slew in enumerate(slews):
        for j, data_slew in enumerate(slews):
            probe = LatchProbe(bench, data_edge, enable_slew, data_slew)
            relaxed, reference_delay = probe.reference()
            step = resolution(reference_delay)
            far = abs(relaxed) + reference_delay
            try:
                if kind == "setup":
                    bracket = bisect(lambda offset: probe.setup_passes(-offset, reference_delay),
                                     passing=-relaxed, failing=-far, resolution=step,
                                     halvings=halvings(abs(relaxed) + far, step))
                    table[i][j] = bracket.passing
                else:
                    bracket = bisect(probe.hold_passes, passing=far, failing=relaxed, resolution=step,
                                     halvings=halvings(far - relaxed, step))
                    table[i][j] = bracket.passing
            except BisectionError as error:
                raise BenchError(f"{bench.cell.name} {kind} {data_edge} at enable slew {enable_slew} "
                                 f"data slew {data_slew}: {error}") from None
            probes += 1
    return {"tables": {f"{kind}_{data_edge}": table}, "points": probes}


def pulse_width_table(bench):
    """Shortest high pulse on the enable that still loads new data with at most the allowed push-out."""
    conditions = bench.conditions
    latch = bench.cell.latch
    steep = bench.ramp(conditions.slews[0])
    widths = []
    for slew in constraint_slews(conditions):
        ramp = bench.ramp(slew)
        wait = conditions.wait

        def simulate(width):
            enable, data = Pwl(bench.vdd), Pwl(0.0)
            close = LEAD + ramp
            enable.ramp_at(close, ramp, 0.0)
            change = close + ramp / 2 + wait + steep / 2
            data.ramp_at(change, steep, bench.vdd)
            opening = change + steep / 2 + wait + ramp / 2
            enable.pulse(opening, width, ramp, bench.vdd, 0.0)
            stop = opening + max(width, 0.0) + ramp + wait
            waves = bench.run({latch.enable: enable, latch.data_in: data}, {latch.output: conditions.loads[0]}, stop)
            crossed = measure.crossing(waves.time, waves.v(latch.output), bench.level("output", "rise"), "rise")
            captured = holds_value(waves.at(latch.output, stop), bench.vdd, bench.vdd)
            return (None if crossed is None else crossed - opening), captured

        relaxed = ramp + 2 * wait
        reference_delay, captured = simulate(relaxed)
        if reference_delay is None or not captured:
            raise BenchError(f"{bench.cell.name}: a relaxed enable pulse does not load the latch")
        step = resolution(reference_delay)

        def passes(width):
            delay, captured = simulate(width)
            return on_time(delay, reference_delay) and captured

        try:
            bracket = bisect(passes, passing=relaxed, failing=0.0, resolution=step,
                             halvings=halvings(relaxed, step))
        except BisectionError as error:
            raise BenchError(f"{bench.cell.name} pulse width at slew {slew}: {error}") from None
        widths.append(bracket.passing)
    return {"tables": {"min_pulse_width_high": widths}}



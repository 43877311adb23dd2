import math

import numpy as np

from piqrit.accuracy import TOLERANCE_FLOOR, tolerance
from piqrit.characterize import measure
from piqrit.characterize.cells import other_output
from piqrit.characterize.testbench import LEAD, RETRIES, SETTLED, BenchError, empty_table, referenced
from piqrit.characterize.bisect import BisectionError, bisect
from piqrit.characterize.waveform import Pwl

PUSH_OUT = 0.10
HOLD_EXCURSION = 0.10
PAIR_RESOLVED = 0.8
DRIFT = SETTLED / 10
MAX_HALVINGS = 20
# share of the 5 % or 2 ps bound that a bisection may leave open
BOUND_SHARE = 0.25
# the finest resolution, at a constraint of zero, from which a bisection's halvings are counted
FINEST = BOUND_SHARE * TOLERANCE_FLOOR
PASS, FAIL, UNDECIDED = "pass", "fail", "undecided"


def rails(edge, vdd):
    """Old and new level of the output for a data edge."""
    if edge == "rise":
        return 0.0, vdd
    if edge == "fall":
        return vdd, 0.0
    raise BenchError(f"edge must be rise or fall, not {edge!r}")


def opposite(edge):
    rails(edge, 1.0)
    return "fall" if edge == "rise" else "rise"


def checked_wave(time, value, vdd):
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 0 < vdd < math.inf:
        raise BenchError(f"VDD {vdd!r} is not a positive number")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise BenchError(f"a probe needs two or more samples of time and output, not {time.shape} and "
                         f"{value.shape}")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise BenchError("a probe waveform holds a non-finite value")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise BenchError("a probe waveform has a time that goes back")
    return time, value


def checked_time(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{name} {value!r} is not a finite number")
    return float(value)


def resolved_rail(time, value, vdd, tail):
    """The rail that the output has resolved to at the end of the run, or None.

    The output must end within SETTLED of VDD from the rail and move by no more than DRIFT of VDD over the
    second half of the tail.
    """
    time, value = checked_wave(time, value, vdd)
    tail = checked_time("tail", tail)
    if not 0 < tail <= time[-1] - time[0]:
        raise BenchError(f"tail {tail} does not lie inside the run of {time[-1] - time[0]} s")
    since = time[-1] - tail / 2
    late = np.append(value[time > since], np.interp(since, time, value))
    if np.ptp(late) > DRIFT * vdd:
        return None
    for rail in (0.0, vdd):
        if abs(value[-1] - rail) <= SETTLED * vdd:
            return rail
    return None


def stored_rail(time, pair, vdd):
    """The value that the storage pair holds at the end of the run, or None while it has not resolved.

    The first node carries the value that the output shows and the second its complement. They must end more
    than PAIR_RESOLVED of VDD apart, and the sign of the difference gives the value.
    """
    if not isinstance(pair, (tuple, list)) or len(pair) != 2:
        raise BenchError(f"a storage pair needs a waveform for each of its two nodes, not {pair!r:.60}")
    first, second = (checked_wave(time, node, vdd)[1] for node in pair)
    split = first[-1] - second[-1]
    if abs(split) <= PAIR_RESOLVED * vdd:
        return None
    return vdd if split > 0 else 0.0


def decided_rail(time, value, pair, vdd, tail):
    """The rail at which a probe is decided, or None until the output has resolved and the pair stores it."""
    rail = resolved_rail(time, value, vdd, tail)
    stored = stored_rail(time, pair, vdd)
    return rail if rail is not None and stored == rail else None


def finishing_node(bench, edge):
    """The node that finishes a write with the output, or None.

    Where the outputs are the storage nodes, the write is done only once the other node has crossed too, on
    the opposite edge. Returns its place in the storage pair, its edge and the level that it crosses.
    """
    cell = bench.cell
    other = other_output(cell, cell.latch.output)
    if other is None:
        return None
    storage = [node.lower() for node in cell.latch.storage]
    return storage.index(other.lower()), opposite(edge), bench.level("output", opposite(edge))


def arrival(time, value, pair, level, edge, start, finishing=None):
    """When the new value has arrived: the output's crossing after start, or the later of that and the
    finishing node's crossing (finishing_node). None while either has not crossed."""
    crossed = measure.crossing(time, value, checked_time("level", level), edge, after=start)
    if finishing is None or crossed is None:
        return crossed
    place, other_edge, other_level = finishing
    other = measure.crossing(time, pair[place], checked_time("level", other_level), other_edge, after=start)
    return None if other is None else max(crossed, other)


def arrival_verdict(time, value, pair, vdd, tail, edge, level, start, reference_delay, finishing=None):
    """setup and min_pulse_width: the new value arrives within PUSH_OUT of the relaxed delay and stays."""
    _, new = rails(edge, vdd)
    start = checked_time("start", start)
    reference_delay = checked_time("reference delay", reference_delay)
    if reference_delay <= 0:
        raise BenchError(f"reference delay {reference_delay} is not positive")
    rail = decided_rail(time, value, pair, vdd, tail)
    if rail is None:
        return UNDECIDED
    if rail != new:
        return FAIL
    crossed = arrival(time, value, pair, level, edge, start, finishing)
    if crossed is None or crossed - start > (1 + PUSH_OUT) * reference_delay:
        return FAIL
    return PASS


def hold_verdict(time, value, pair, vdd, tail, edge):
    """hold: the output ends at the old rail and never leaves it by more than HOLD_EXCURSION of VDD."""
    old, _ = rails(edge, vdd)
    rail = decided_rail(time, value, pair, vdd, tail)

    # an excursion past the limit fails the probe whether or not the latch has resolved yet
    if np.max(np.abs(np.asarray(value, dtype=float) - old)) > HOLD_EXCURSION * vdd:
        return FAIL
    if rail is None:
        return UNDECIDED
    return PASS if rail == old else FAIL


def extended(run, wait, runs=RETRIES):
    """Verdict of run(tail), with the tail after the last edge doubled while the probe is undecided."""
    tail = checked_time("wait", wait)
    if tail <= 0 or runs < 1:
        raise BenchError(f"a probe needs a positive wait and one or more runs, not {wait} and {runs}")
    for _ in range(runs):
        verdict = run(tail)
        if verdict != UNDECIDED:
            return verdict
        tail *= 2
    return UNDECIDED


def probe_loads(bench, kind):
    """Output loads of a constraint or pulse-width probe.

    Where the outputs are the storage nodes, setup and pulse width load both with the largest load of the
    index, because a loaded node is slowest to write, and hold leaves both unloaded, because an unloaded node
    flips soonest. Any other latch loads its output with the first load.
    """
    cell = bench.cell
    loads = bench.conditions.loads
    if cell.storage_outputs:
        return {} if kind == "hold" else {pin: loads[-1] for pin in cell.outputs}
    return {cell.latch.output: loads[0]}


def constraint_slews(conditions):
    """The related pin's slews of the setup and hold tables (index_1)."""
    if not conditions.constraint_slews:
        raise BenchError(f"corner {conditions.corner} gives no constraint index")
    return tuple(conditions.constraint_slews)


def pulse_slews(conditions):
    """The slews of the pulse-width tables."""
    if not conditions.pulse_slews:
        raise BenchError(f"corner {conditions.corner} gives no pulse-width index")
    return tuple(conditions.pulse_slews)


def data_slews(conditions):
    """The constrained pin's slews of the setup and hold tables (index_2)."""
    if not conditions.data_slews:
        raise BenchError(f"corner {conditions.corner} gives no constrained pin index")
    return tuple(conditions.data_slews)


def resolution(reference_delay, value=0.0):
    """Bracket width at which a bisection stops: 0.5 % of the relaxed delay and at least 1 ps, but never more
    than BOUND_SHARE of the bound that judges the constraint at its value, so that the written table and a
    second bisection of the same point cannot differ by a whole bound."""
    return min(max(1e-12, 0.005 * reference_delay), BOUND_SHARE * tolerance(value))


def bracket_resolution(reference_delay):
    """resolution at the end of a bracket nearer zero, or at zero where the bracket holds it."""
    def width(bracket):
        low, high = sorted((bracket.passing, bracket.failing))
        nearest = 0.0 if low <= 0.0 <= high else min(abs(low), abs(high))
        return resolution(reference_delay, nearest)
    return width


def halvings(width, step):
    return min(MAX_HALVINGS, max(1, math.ceil(math.log2(width / step))))


class LatchProbe:
    """One data edge against the closing enable edge of a positive latch."""

    def __init__(self, bench, data_edge, enable_slew, data_slew, guess=None, kind="setup"):
        self.bench = bench
        self.latch = bench.cell.latch
        self.vdd = bench.vdd
        self.old, self.new = rails(data_edge, bench.vdd)
        self.data_edge = data_edge
        self.data_slew = data_slew
        self.guess = guess
        self.edge = None
        self.enable_ramp = bench.ramp(enable_slew, "fall")
        self.data_ramp = bench.ramp(data_slew, data_edge)
        self.loads = probe_loads(bench, kind)
        self.wait = bench.conditions.wait
        self.level = bench.level("output", data_edge)
        self.finishing = finishing_node(bench, data_edge)
        self.step = bench.conditions.max_step
        self.kept = Kept()
        self.undecided = 0

    def simulate(self, offset, tail):
        """offset is the data midpoint after the enable's closing midpoint (negative before it)."""
        return self.kept.get((offset, tail), lambda: self.run(offset, tail))

    def run(self, offset, tail):
        span = (self.enable_ramp + self.data_ramp) / 2
        close = LEAD + span + max(-offset, 0.0)
        change = close + offset
        enable, data = Pwl(self.vdd), Pwl(self.old)
        enable.ramp_at(close, self.enable_ramp, 0.0)
        data.ramp_at(change, self.data_ramp, self.new)
        stop = max(close, change) + span + tail
        waves = self.bench.run({self.latch.enable: enable, self.latch.data_in: data}, self.loads, stop, self.step)
        return waves.time, waves.v(self.latch.output), waves.storage_pair(), change

    def passes(self, offset, judge):
        verdict = extended(judge_run(self.simulate, offset, judge), self.wait)
        if verdict == UNDECIDED:
            self.undecided += 1
        return verdict == PASS

    def reference(self):
        """Data to output delay with the latch transparent long enough, at the step that its edges set.

        The probes time the data edge, and the output's edge is guessed from the point before (guess), so
        the step follows the data ramp and the relaxed run's output transition; the steep closing enable
        only sets the state and is left to ngspice's breakpoints.
        """
        offset = -(self.enable_ramp + self.data_ramp) - 2 * self.wait
        delay = stepped_reference(self, offset, self.data_edge, self.data_slew,
                                  f"{self.bench.cell.name}: the relaxed {self.data_edge} data edge")
        return offset, delay

    def setup_passes(self, offset, reference_delay):
        def judge(time, output, pair, change, tail):
            return arrival_verdict(time, output, pair, self.vdd, tail, self.data_edge, self.level, change,
                                   reference_delay, self.finishing)
        return self.passes(offset, judge)

    def hold_passes(self, offset):
        def judge(time, output, pair, change, tail):
            return hold_verdict(time, output, pair, self.vdd, tail, self.data_edge)
        return self.passes(offset, judge)


class Kept:
    """Transients of a relaxed reference, which the bisection reuses where it asks for the same run."""

    def __init__(self):
        self.runs = {}
        self.keeping = False

    def __enter__(self):
        self.keeping = True
        return self

    def __exit__(self, *exc):
        self.keeping = False
        return False

    def get(self, key, run):
        if key in self.runs:
            return self.runs[key]
        result = run()
        if self.keeping:
            self.runs[key] = result
        return result


def judge_run(simulate, value, judge):
    return lambda tail: judge(*simulate(value, tail), tail)


def relaxed_delay(simulate, value, wait, vdd, level, levels, edge, what, finishing=None):
    """Delay (to the arrival, as arrival gives it) and output transition (20 to 80 % time, at the levels
    given) of a relaxed probe. It must be decided at the new rail, and anything else stops the cell."""
    _, new = rails(edge, vdd)
    last = {}

    def judge(time, output, pair, start, tail):
        last.update(time=time, output=output, pair=pair, start=start)
        rail = decided_rail(time, output, pair, vdd, tail)
        return UNDECIDED if rail is None else PASS if rail == new else FAIL

    verdict = extended(judge_run(simulate, value, judge), wait)
    crossed = None
    if verdict == PASS:
        crossed = arrival(last["time"], last["output"], last["pair"], level, edge, last["start"], finishing)
    if crossed is None:
        raise BenchError(f"{what} does not leave the output and the storage pair settled at the new value "
                         f"({verdict})")
    lower, upper = levels
    transition = measure.transition(last["time"], last["output"], lower, upper, edge, after=last["start"],
                                    what=what)
    return crossed - last["start"], transition


def stepped_reference(probe, value, edge, timed, what):
    """Delay of a probe's relaxed run at the step that the timed input slew and the run's own output edge
    set. The probe keeps that step, its output edge and the reference's transients for the bisection."""

    def run(step):
        probe.step, probe.kept = step, Kept()
        with probe.kept:
            delay, output_edge = relaxed_delay(probe.simulate, value, probe.wait, probe.vdd, probe.level,
                                               probe.bench.slew_levels(edge), edge, what, probe.finishing)
        return (delay, output_edge), [timed, output_edge]

    (delay, probe.edge), _ = referenced(run, probe.bench.conditions, [timed], probe.guess)
    return delay


def constraint_table(bench, kind, data_edge):
    """setup or hold of the data pin against the closing enable edge, by bisection on the offset."""
    conditions = bench.conditions
    enable_slews, data_index = constraint_slews(conditions), data_slews(conditions)
    shape = (len(enable_slews), len(data_index))
    table, steps, brackets = empty_table(*shape), empty_table(*shape), empty_table(*shape)
    probes = undecided = 0
    edge = None
    for i, enable_slew in enumerate(enable_slews):
        for j, data_slew in enumerate(data_index):
            probe = LatchProbe(bench, data_edge, enable_slew, data_slew, guess=edge, kind=kind)
            relaxed, reference_delay = probe.reference()
            edge = probe.edge
            step = bracket_resolution(reference_delay)
            far = abs(relaxed) + reference_delay
            try:
                if kind == "setup":
                    bracket = bisect(lambda offset: probe.setup_passes(-offset, reference_delay),
                                     passing=-relaxed, failing=-far, resolution=step,
                                     halvings=halvings(abs(relaxed) + far, FINEST))
                    table[i][j] = bracket.passing
                    brackets[i][j] = [-bracket.passing, -bracket.failing]
                else:
                    bracket = bisect(probe.hold_passes, passing=far, failing=relaxed, resolution=step,
                                     halvings=halvings(far - relaxed, FINEST))
                    table[i][j] = bracket.passing
                    brackets[i][j] = [bracket.passing, bracket.failing]
            except BisectionError as error:
                raise BenchError(f"{bench.cell.name} {kind} {data_edge} at enable slew {enable_slew} "
                                 f"data slew {data_slew}: {error}") from None
            probes += 1
            undecided += probe.undecided
            steps[i][j] = probe.step
    # brackets holds each point's final passing and failing offset of the data after the closing enable
    return {"tables": {f"{kind}_{data_edge}": table}, "points": probes, "undecided": undecided, "max_step": steps,
            "brackets": brackets}


class Pulse:
    """A high pulse on a latch pin, judged on Q by the arrival rule against a relaxed pulse. A subclass sets up
    the state and the pulse in run(width, tail)."""

    def __init__(self, bench, slew, output_edge, guess=None):
        self.bench = bench
        self.latch = bench.cell.latch
        self.vdd = bench.vdd
        self.slew = slew
        self.output_edge = output_edge
        self.guess = guess
        self.edge = None
        self.ramp = bench.ramp(slew)
        self.loads = probe_loads(bench, "pulse")
        self.wait = bench.conditions.wait
        self.level = bench.level("output", output_edge)
        self.finishing = finishing_node(bench, output_edge)
        self.step = bench.conditions.max_step
        self.kept = Kept()
        self.undecided = 0

    def simulate(self, width, tail):
        return self.kept.get((width, tail), lambda: self.run(width, tail))

    def relaxed(self, what):
        """A pulse wide enough to write the latch, and its delay to Q, at the step that the pulse's ramp and
        the relaxed run's output transition set; steep edges that only set the state are left to ngspice's
        breakpoints."""
        relaxed = self.ramp + 2 * self.wait
        return relaxed, stepped_reference(self, relaxed, self.output_edge, self.slew, what)

    def passes(self, width, reference_delay):
        def judge(time, output, pair, opening, tail):
            return arrival_verdict(time, output, pair, self.vdd, tail, self.output_edge, self.level, opening,
                                   reference_delay, self.finishing)

        verdict = extended(judge_run(self.simulate, width, judge), self.wait)
        if verdict == UNDECIDED:
            self.undecided += 1
        return verdict == PASS

    def bracket(self, what):
        """The final bracket of the width, from the relaxed pulse of reference() down to zero."""
        relaxed, reference_delay = self.reference()
        return narrowest(lambda width: self.passes(width, reference_delay), relaxed, reference_delay, what)


class PulseProbe(Pulse):
    """A high pulse on the enable of a positive latch that holds the other value than its data input."""

    def __init__(self, bench, slew, data_edge="rise", guess=None):
        super().__init__(bench, slew, data_edge, guess)
        self.old, self.new = rails(data_edge, bench.vdd)
        self.data_edge = data_edge
        self.steep = bench.ramp(bench.conditions.steep)

    def run(self, width, tail):
        enable, data = Pwl(self.vdd), Pwl(self.old)
        close = LEAD + self.ramp
        enable.ramp_at(close, self.ramp, 0.0)
        change = close + self.ramp / 2 + self.wait + self.steep / 2
        data.ramp_at(change, self.steep, self.new)
        opening = change + self.steep / 2 + self.wait + self.ramp / 2
        enable.pulse(opening, width, self.ramp, self.vdd, 0.0)
        stop = opening + max(width, 0.0) + self.ramp + tail
        waves = self.bench.run({self.latch.enable: enable, self.latch.data_in: data}, self.loads, stop, self.step)
        return waves.time, waves.v(self.latch.output), waves.storage_pair(), opening

    def reference(self):
        loading = "1" if self.data_edge == "rise" else "0"
        return self.relaxed(f"{self.bench.cell.name}: a relaxed enable pulse at slew {self.slew} loading {loading}")


def narrowest(passes, relaxed, reference_delay, what):
    """The final bracket [passing, failing] of a pulse-width bisection from the relaxed width down to zero.

    A pulse of zero width is a triangle that just reaches VDD/2. Where even that one passes, no narrower
    pulse of the slew exists, so the width is 0 and the bracket has no failing end (None).
    """
    verdicts = {}

    def probe(width):
        if width not in verdicts:
            verdicts[width] = passes(width)
        return verdicts[width]

    if not probe(relaxed):
        raise BenchError(f"{what}: the relaxed width {relaxed:.6g} fails")
    if probe(0.0):
        return [0.0, None]
    try:
        bracket = bisect(probe, passing=relaxed, failing=0.0, resolution=bracket_resolution(reference_delay),
                         halvings=halvings(relaxed, FINEST))
    except BisectionError as error:
        raise BenchError(f"{what}: {error}") from None
    return [bracket.passing, bracket.failing]


def widest(widths):
    """The greater of the widths that load a 1 and a 0 (by data edge), and the edge that set it."""
    if sorted(widths) != ["fall", "rise"]:
        raise BenchError(f"a pulse width needs a width for each data edge, not {sorted(widths)}")
    for edge, width in widths.items():
        checked_time(f"the {edge} pulse width", width)
    edge = max(("rise", "fall"), key=lambda name: widths[name])
    return widths[edge], edge


def pulse_width_table(bench):
    """Shortest high pulse on the enable that still loads new data with at most the allowed push-out, the
    greater of loading a 1 and loading a 0, since the latch must take either."""
    widths, steps, brackets, set_by = [], [], [], []
    undecided = 0
    guesses = {"rise": None, "fall": None}
    for slew in pulse_slews(bench.conditions):
        found = {}
        for data_edge in ("rise", "fall"):
            probe = PulseProbe(bench, slew, data_edge, guess=guesses[data_edge])
            bracket = probe.bracket(f"{bench.cell.name} pulse width loading {data_edge} data at slew {slew}")
            guesses[data_edge] = probe.edge
            found[data_edge] = (bracket, probe.step)
            undecided += probe.undecided
        width, edge = widest({name: bracket[0] for name, (bracket, _) in found.items()})
        bracket, step = found[edge]
        widths.append(width)
        brackets.append(bracket)
        steps.append(step)
        set_by.append(edge)

    # brackets, max_step and set_by are those of the data edge that set each width
    return {"tables": {"min_pulse_width_high": widths}, "undecided": undecided, "max_step": steps,
            "brackets": brackets, "set_by": set_by}

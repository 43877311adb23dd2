import math
from dataclasses import dataclass
from pathlib import Path

from piqrit import spice
from piqrit.characterize import measure
from piqrit.characterize.bisect import BisectionError, bisect
from piqrit.characterize.cells import SUPPLY_PORTS, parse_state
from piqrit.characterize.waveform import Pwl

LEAD = 20e-12
SETTLED = 0.02
CAPTURED = 0.10
PUSH_OUT = 0.10
RETRIES = 6
LEAKAGE_HOLD = 100e-6
LEAKAGE_DRIFT = 0.01
LEAKAGE_EXTENSIONS = 2
MAX_HALVINGS = 16


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Conditions:
    corner: str
    section: str
    vdd: float
    temp: float
    thresholds: dict
    slews: tuple
    loads: tuple
    max_step: float
    wait: float
    models: str


def full_ramp(slew, thresholds, edge="rise"):
    """Length of a straight ramp whose threshold-to-threshold time is the table index."""
    lower = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100
    upper = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100
    return slew * thresholds["slew_derate_from_library"] / (upper - lower)


def on_time(delay, reference_delay):
    return delay is not None and delay <= (1 + PUSH_OUT) * reference_delay


def holds_value(level, target, vdd):
    return abs(level - target) <= CAPTURED * vdd


def source_name(pin):
    return f"v_{pin.lower()}"


def load_name(pin):
    return f"cload_{pin.lower()}"


class Bench:
    def __init__(self, cell, conditions, folder):
        self.cell = cell
        self.conditions = conditions
        self.vdd = conditions.vdd
        self.thresholds = conditions.thresholds
        self.folder = Path(folder)
        netlist = Path(cell.netlist).resolve()
        if not netlist.is_file():
            raise BenchError(f"netlist {netlist} of {cell.name} is missing")
        nets = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
        sources = "\n".join(f"{source_name(pin)} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs)
        loads = "\n".join(f"{load_name(pin)} {pin.lower()} 0 1e-15" for pin in cell.outputs)
        ports = " ".join(nets.get(port, port.lower()) for port in cell.ports)
        deck = spice.render("cell.sp", {
            "cell": cell.name, "corner": conditions.corner, "models": conditions.models,
            "section": conditions.section, "netlist": netlist, "temp": conditions.temp,
            "vdd": conditions.vdd, "sources": sources, "loads": loads, "ports": ports})
        self.session = spice.Session(deck, self.folder)
        self.vectors = ([f"v({pin.lower()})" for pin in cell.signal_ports] + ["i(vpwr)"] +
                        [f"i({source_name(pin)})" for pin in cell.inputs])

    def close(self):
        self.session.close()

    @property
    def transients(self):
        return self.session.transients

    def ramp(self, slew, edge="rise"):
        return full_ramp(slew, self.thresholds, edge)

    def level(self, kind, edge):
        return self.vdd * self.thresholds[f"{kind}_threshold_pct_{edge}"] / 100

    def slew_levels(self, edge):
        return (self.vdd * self.thresholds[f"slew_lower_threshold_pct_{edge}"] / 100,
                self.vdd * self.thresholds[f"slew_upper_threshold_pct_{edge}"] / 100)

    def run(self, waves, loads, stop, max_step=None):
        sources = {}
        for pin in self.cell.inputs:
            if pin not in waves:
                raise BenchError(f"no waveform for input {pin}")
            points = waves[pin].flat()
            if points[-2] < stop:
                points += [stop * 1.01, points[-1]]
            sources[source_name(pin)] = points
        alters = [f"alter {load_name(pin)} = {loads.get(pin, 1e-18):.9g}" for pin in self.cell.outputs]
        step = max_step or self.conditions.max_step
        wave = self.session.transient(sources, stop, step, self.vectors, alters)
        return Waves(wave, self.vdd)


class Waves:
    def __init__(self, data, vdd):
        self.data = data
        self.vdd = vdd
        self.time = data["time"]

    def v(self, pin):
        return self.data[f"v({pin.lower()})"]

    def supply_current(self):
        return -self.data["i(vpwr)"]

    def input_current(self, pin):
        return -self.data[f"i({source_name(pin)})"]

    def at(self, pin, when):
        return measure.value_at(self.time, self.v(pin), when)

    def settled(self, pin, when, high):
        rail = self.vdd if high else 0.0
        return abs(self.at(pin, when) - rail) <= SETTLED * self.vdd

    def static_current(self, when):
        return measure.value_at(self.time, self.supply_current(), when)

    def energy(self, start, stop):
        return self.vdd * measure.integral(self.time, self.supply_current(), start, stop)

    def charge(self, pin, start, stop):
        return measure.integral(self.time, self.input_current(pin), start, stop)


def grid_points(conditions):
    return [(i, j, slew, load) for i, slew in enumerate(conditions.slews)
            for j, load in enumerate(conditions.loads)]


def empty_table(rows, columns):
    return [[None] * columns for _ in range(rows)]


def output_edges(sense):
    if sense == "positive_unate":
        return "rise", "fall"
    if sense == "negative_unate":
        return "fall", "rise"
    raise BenchError(f"a combinational bench needs a unate arc, not {sense}")


def edge_figures(bench, waves, related, output, in_edge, out_edge, start, stop, load, leak_before):
    """Delay, transition and internal energy of one output edge inside [start, stop]."""
    what = f"{related} to {output} ({out_edge})"
    in_level = bench.level("input", in_edge)
    out_level = bench.level("output", out_edge)
    t_in = measure.require_crossing(waves.time, waves.v(related), in_level, in_edge, after=start,
                                    what=f"{what} input")
    t_out = measure.require_crossing(waves.time, waves.v(output), out_level, out_edge, after=start,
                                     before=stop, what=f"{what} output")
    lower, upper = bench.slew_levels(out_edge)
    slew = measure.transition(waves.time, waves.v(output), lower, upper, out_edge, after=start, what=what)
    slew /= bench.thresholds["slew_derate_from_library"]
    leak_after = waves.static_current(stop)
    leakage = 0.5 * (leak_before + leak_after) * bench.vdd * (stop - start)
    energy = waves.energy(start, stop) - leakage
    if out_edge == "rise":
        energy -= load * bench.vdd ** 2
    return t_out - t_in, slew, energy


def combinational_table(bench, arc):
    conditions = bench.conditions
    rows, columns = len(conditions.slews), len(conditions.loads)
    first, second = output_edges(arc.sense)
    tables = {name: empty_table(rows, columns) for name in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    capacitance = {}
    waits = [conditions.wait] * columns
    for i, j, slew, load in grid_points(conditions):
        ramp_rise, ramp_fall = bench.ramp(slew, "rise"), bench.ramp(slew, "fall")
        wait = waits[j]
        for _ in range(RETRIES):
            related = Pwl(0.0)
            middle_rise = LEAD + ramp_rise
            related.ramp_at(middle_rise, ramp_rise, bench.vdd)
            middle_fall = middle_rise + ramp_rise / 2 + wait + ramp_fall / 2
            related.ramp_at(middle_fall, ramp_fall, 0.0)
            stop = middle_fall + ramp_fall / 2 + wait
            waves_in = {arc.related: related}
            for pin, value in arc.side.items():
                waves_in[pin] = Pwl(value * bench.vdd)
            waves = bench.run(waves_in, {arc.output: load}, stop)
            rise_start, fall_start = middle_rise - ramp_rise / 2, middle_fall - ramp_fall / 2
            if waves.settled(arc.output, fall_start, first == "rise") and \
                    waves.settled(arc.output, stop, second == "rise"):
                waits[j] = wait
                break
            wait *= 2
        else:
            raise BenchError(f"{arc.output} of {bench.cell.name} did not settle at slew {slew} load {load}")
        leak_start = waves.static_current(waves.time[0])
        for in_edge, out_edge, start, end in (("rise", first, rise_start, fall_start),
                                              ("fall", second, fall_start, stop)):
            delay, transition, energy = edge_figures(bench, waves, arc.related, arc.output, in_edge, out_edge,
                                                     start, end, load, leak_start)
            tables[f"cell_{out_edge}"][i][j] = delay
            tables[f"{out_edge}_transition"][i][j] = transition
            tables[f"{out_edge}_power"][i][j] = energy
            leak_start = waves.static_current(end)
        if i == rows // 2 and j == 0:
            capacitance = {"rise": waves.charge(arc.related, rise_start, fall_start) / bench.vdd,
                           "fall": -waves.charge(arc.related, fall_start, stop) / bench.vdd}
    return {"tables": tables, "capacitance": {arc.related: capacitance}}


def enable_table(bench, arc):
    """Latch enable to output: the enable opens on data already changed, in both directions."""
    conditions = bench.conditions
    latch = bench.cell.latch
    if latch is None or arc.related != latch.enable:
        raise BenchError(f"{bench.cell.name}: an enable arc needs a latch whose enable is {arc.related}")
    rows, columns = len(conditions.slews), len(conditions.loads)
    tables = {name: empty_table(rows, columns) for name in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    capacitance = {}
    steep = bench.ramp(conditions.slews[0])
    waits = [conditions.wait] * columns
    for i, j, slew, load in grid_points(conditions):
        ramp = bench.ramp(slew)
        wait = waits[j]
        for _ in range(RETRIES):
            # only the opening edges are measured, so the enable closes on the steepest slew
            enable, data = Pwl(bench.vdd), Pwl(0.0)
            close_first = LEAD + steep
            enable.ramp_at(close_first, steep, 0.0)
            data_rise = close_first + steep + wait
            data.ramp_at(data_rise, steep, bench.vdd)
            open_rise = data_rise + steep / 2 + wait + ramp / 2
            enable.ramp_at(open_rise, ramp, bench.vdd)
            close_second = open_rise + ramp / 2 + wait + steep / 2
            enable.ramp_at(close_second, steep, 0.0)
            data_fall = close_second + steep + wait
            data.ramp_at(data_fall, steep, 0.0)
            open_fall = data_fall + steep / 2 + wait + ramp / 2
            enable.ramp_at(open_fall, ramp, bench.vdd)
            stop = open_fall + ramp / 2 + wait
            waves = bench.run({latch.enable: enable, latch.data_in: data}, {arc.output: load}, stop)
            marks = {"rise": (open_rise - ramp / 2, close_second - steep / 2),
                     "fall": (open_fall - ramp / 2, stop)}
            if waves.settled(arc.output, data_rise - steep / 2, False) and \
                    waves.settled(arc.output, marks["rise"][1], True) and \
                    waves.settled(arc.output, stop, False):
                waits[j] = wait
                break
            wait *= 2
        else:
            raise BenchError(f"{arc.output} of {bench.cell.name} did not settle at slew {slew} load {load}")
        for out_edge, (start, end) in marks.items():
            delay, transition, energy = edge_figures(bench, waves, arc.related, arc.output, "rise", out_edge,
                                                     start, end, load, waves.static_current(start))
            tables[f"cell_{out_edge}"][i][j] = delay
            tables[f"{out_edge}_transition"][i][j] = transition
            tables[f"{out_edge}_power"][i][j] = energy
        if i == rows // 2 and j == 0:
            close_start = close_second - steep / 2
            capacitance = {"rise": waves.charge(arc.related, marks["rise"][0], close_start) / bench.vdd,
                           "fall": -waves.charge(arc.related, close_start, data_fall - steep / 2) / bench.vdd}
    return {"tables": tables, "capacitance": {arc.related: capacitance}}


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


def leakage_settled(early, late):
    return abs(late - early) <= LEAKAGE_DRIFT * abs(late)


def leakage_states(bench):
    """Supply power in each state, held until the slow subthreshold tails of the internal nodes have died."""
    cell = bench.cell
    settle = 20 * bench.conditions.wait
    results = {}
    steep = bench.ramp(bench.conditions.slews[0])
    for state in cell.leakage:
        levels = parse_state(state, cell)
        waves_in = {}
        if cell.latch is not None:
            latch = cell.latch
            stored = levels[latch.output]
            enable, data = Pwl(bench.vdd), Pwl(stored * bench.vdd)
            close = LEAD + steep + settle
            if levels[latch.enable] == 0:
                enable.ramp_at(close, steep, 0.0)
            data.ramp_at(close + steep + settle / 2, steep, levels[latch.data_in] * bench.vdd)
            waves_in = {latch.enable: enable, latch.data_in: data}
            start = close + 2 * steep + settle
        else:
            start = LEAD
        for pin in cell.inputs:
            waves_in.setdefault(pin, Pwl(levels[pin] * bench.vdd))
        hold = LEAKAGE_HOLD
        for _ in range(LEAKAGE_EXTENSIONS + 1):
            stop = start + hold
            waves = bench.run(waves_in, {}, stop, max_step=stop / 1000)
            early = waves.static_current(start + hold / 3)
            late = measure.average(waves.time, waves.supply_current(), stop - 0.05 * hold, stop)
            if leakage_settled(early, late):
                break
            hold *= 10
        else:
            raise BenchError(f"the supply current of {cell.name} in leakage state {state} still drifts after "
                             f"{hold / 10:g} s")
        for pin, value in levels.items():
            if pin in cell.outputs and not waves.settled(pin, stop, value == 1):
                raise BenchError(f"{cell.name} does not hold {pin}={value} in leakage state {state}")
        results[state] = late * bench.vdd
    return {"leakage": results}

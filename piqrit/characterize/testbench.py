from dataclasses import dataclass
from pathlib import Path

from piqrit import spice
from piqrit.characterize import measure

LEAD = 20e-12
SETTLED = 0.02
RETRIES = 6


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


def source_name(pin):
    return f"v_{pin.lower()}"


def load_name(pin):
    return f"cload_{pin.lower()}"


def internal_vector(node):
    return f"v(xdut.{node.lower()})"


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
        if cell.latch is not None:
            self.vectors += [internal_vector(node) for node in cell.latch.storage]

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

    def internal(self, node):
        return self.data[internal_vector(node)]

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


def run_settled(run, wait, where):
    """run(wait) gives a result and the reason the run was too short, or None; the wait doubles until it is
    long enough, in at most RETRIES runs."""
    for _ in range(RETRIES):
        result, reason = run(wait)
        if reason is None:
            return result, wait
        wait *= 2
    raise BenchError(f"{where}: {reason} after {RETRIES} runs")


def grid_points(conditions):
    return [(i, j, slew, load) for i, slew in enumerate(conditions.slews)
            for j, load in enumerate(conditions.loads)]


def empty_table(rows, columns):
    return [[None] * columns for _ in range(rows)]



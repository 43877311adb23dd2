import re
import subprocess
from dataclasses import dataclass

import numpy as np
import pytest

from piqrit import kit
from piqrit.characterize.cells import SENSE_LOAD_PF
from piqrit.characterize.constraints import PAIR_RESOLVED, PUSH_OUT
from piqrit.characterize.testbench import SETTLED, TRUNCATION
from piqrit.compare import CompareError, Place, read_library
from piqrit.corners import get_corner
from piqrit.limits import positive
from piqrit.replay import parse_library, read_units
from conftest import CASES, ROOT

CELL = "storage_6t"
CORNER = "sensor_sleep"
LIBRARY = ROOT / "liberty" / "sky130" / CORNER / f"{CELL}.lib"
NETLIST = ROOT / "cells" / "sky130" / f"{CELL}.spice"
CORNERS = ROOT / "corners" / "sky130.toml"
DECK = CASES / "sense_load_storage_6t.sp"

# every check is made where WL and BL are both at 0.5956 ns, entry [3][3] of the constraint tables, and the
# pulse width at the same WL slew, entry 6 of its index, apart from the write of a 0, which is checked at the
# steepest slews, entry [0][0]
ROW = COLUMN = 3
PULSE_COLUMN = 6
STEEPEST = (0, 0)

SETUP_RISE = Place(CELL, "BL", "WL", "timing_type setup_falling", "rise_constraint")
SETUP_FALL = Place(CELL, "BL", "WL", "timing_type setup_falling", "fall_constraint")
SETUP_RISE_N = Place(CELL, "BL_N", "WL", "timing_type setup_falling", "rise_constraint")
PULSE_WIDTH = Place(CELL, "WL", "WL", "timing_type min_pulse_width", "rise_constraint")
WRITE_DELAY = Place(CELL, "Q", "BL", "timing_type combinational", "cell_rise")
TABLES = (SETUP_RISE, SETUP_FALL, SETUP_RISE_N, PULSE_WIDTH, WRITE_DELAY)

# setup and pulse width must fail this far short of the table
SHORT = 0.10

# the relaxed write is done in 1.5 ns, long before WL closes
RELAXED = 10e-9

# timeline of the probes
SETUP_DATA_AT = 2e-9
PULSE_CLOSE_AT = 0.5e-9
PULSE_DATA_AT = 1.5e-9
PULSE_OPEN_AT = 3e-9

# every probe is judged at the end of the run, at least 30 ns after its last edge, so that a marginal write
# has time to resolve
STOP = 45e-9
STEP = 10e-12

RAILS = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}


@dataclass(frozen=True)
class Figures:
    tables: dict
    time: float
    capacitance: float
    thresholds: dict

    def value(self, place, at=(ROW, COLUMN)):
        entry = self.tables[place]
        if entry.index_2 is None:
            return entry.values[0][PULSE_COLUMN] * self.time
        return entry.values[at[0]][at[1]] * self.time

    def related_slew(self, place, at=(ROW, COLUMN)):
        entry = self.tables[place]
        return entry.index_1[at[0] if entry.index_2 is not None else PULSE_COLUMN] * self.time

    def constrained_slew(self, place, at=(ROW, COLUMN)):
        return self.tables[place].index_2[at[1]] * self.time

    def steep_slew(self, place):
        return self.tables[place].index_1[0] * self.time

    def ramp(self, slew, edge):
        lower = self.thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = self.thresholds[f"slew_upper_threshold_pct_{edge}"]
        return slew * self.thresholds["slew_derate_from_library"] * 100 / (upper - lower)

    def level(self, vdd, edge):
        return vdd * self.thresholds[f"output_threshold_pct_{edge}"] / 100


def read_figures(path):
    library = read_library(path)
    missing = [place.text() for place in TABLES if place not in library.entries]
    if missing:
        raise LookupError(f"{path} has no {'; no '.join(missing)}")
    header = parse_library(path)
    time, capacitance, _ = read_units(header)
    thresholds = {key: positive(header, key, "library") for key in kit.THRESHOLDS}
    return Figures({place: library.entries[place] for place in TABLES}, time, capacitance, thresholds)


class Wave:
    """Straight ramps between levels, placed by their midpoints."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def edge(self, middle, ramp, level):
        start = middle - ramp / 2
        if start <= self.points[-1][0]:
            raise ValueError(f"an edge at {middle:.4g} s overlaps the one before")
        self.points += [(start, self.points[-1][1]), (start + ramp, level)]
        return self

    def pulse(self, middle, width, ramp, high):
        """A pulse of the given 50 % width from the present level; narrower than its ramp it is a triangle."""
        low = self.points[-1][1]
        if width >= ramp:
            return self.edge(middle, ramp, high).edge(middle + width, ramp, low)
        peak = low + (high - low) * (0.5 + 0.5 * max(width, 0.0) / ramp)
        rise = ramp * (peak - low) / (high - low)
        start = middle - ramp / 2
        if start <= self.points[-1][0]:
            raise ValueError(f"a pulse at {middle:.4g} s overlaps the edge before")
        self.points += [(start, low), (start + rise, peak), (start + 2 * rise, low)]
        return self

    def complement(self, vdd):
        other = Wave(vdd - self.points[0][1])
        other.points = [(time, vdd - level) for time, level in self.points]
        return other

    def pwl(self):
        points = self.points + [(STOP * 1.01, self.points[-1][1])]
        return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


@dataclass
class Probe:
    enable: Wave
    data: Wave
    load: float
    timed_from: float
    old: float
    new: float


@dataclass
class Run:
    time: np.ndarray
    q: np.ndarray
    q_n: np.ndarray


def setup_probe(figures, vdd, offset, loading=1, at=(ROW, COLUMN)):
    """WL closing offset after the bit lines' midpoint, on a write of a 1 or a 0 into a cell holding the other
    value."""
    place = SETUP_RISE if loading else SETUP_FALL
    old, new = (0.0, vdd) if loading else (vdd, 0.0)
    enable_ramp = figures.ramp(figures.related_slew(place, at), "fall")
    data_ramp = figures.ramp(figures.constrained_slew(place, at), "rise" if loading else "fall")
    enable = Wave(vdd).edge(SETUP_DATA_AT + offset, enable_ramp, 0.0)
    data = Wave(old).edge(SETUP_DATA_AT, data_ramp, new)
    return Probe(enable, data, SENSE_LOAD_PF * 1e-12, SETUP_DATA_AT, old, new)


def pulse_probe(figures, vdd, width, loading):
    """A high pulse on WL of the given 50 % width that loads a 1 or a 0 into a cell holding the other value."""
    slew = figures.related_slew(PULSE_WIDTH)
    steep = figures.steep_slew(PULSE_WIDTH)
    old, new = (0.0, vdd) if loading else (vdd, 0.0)
    enable = Wave(vdd).edge(PULSE_CLOSE_AT, figures.ramp(steep, "fall"), 0.0)
    enable.pulse(PULSE_OPEN_AT, width, figures.ramp(slew, "rise"), vdd)
    data = Wave(old).edge(PULSE_DATA_AT, figures.ramp(steep, "rise" if loading else "fall"), new)
    return Probe(enable, data, SENSE_LOAD_PF * 1e-12, PULSE_OPEN_AT, old, new)


def subcircuit_ports(path, cell):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise LookupError(f"{path} has no subcircuit {cell}")


def probe_lines(name, probe, vdd, ports):
    nodes = [RAILS.get(port, f"{port.lower()}_{name}") for port in ports]
    lines = [f"v_wl_{name} wl_{name} 0 {probe.enable.pwl()}",
             f"v_bl_{name} bl_{name} 0 {probe.data.pwl()}",
             f"v_bl_n_{name} bl_n_{name} 0 {probe.data.complement(vdd).pwl()}",
             f"x_{name} {' '.join(nodes)} {CELL}"]
    if probe.load:
        lines += [f"c_q_{name} q_{name} 0 {probe.load:g}", f"c_q_n_{name} q_n_{name} 0 {probe.load:g}"]
    return lines


def simulate(probes, corner, folder):
    """Every probe as its own instance of the cell in one deck, so that the models load once."""
    ports = subcircuit_ports(NETLIST, CELL)
    lines = [line for name, probe in probes.items() for line in probe_lines(name, probe, corner.vdd, ports)]
    vectors = [f"v({node}_{name})" for name in probes for node in ("q", "q_n")]
    deck = DECK.read_text().format(
        corner=corner.name, models=kit.model_library(), section=corner.process, netlist=NETLIST,
        temp=corner.temp, vdd=corner.vdd, probes="\n".join(lines), step=STEP, stop=STOP,
        vectors=" ".join(vectors), **TRUNCATION)
    (folder / "deck.sp").write_text(deck)

    # ngspice reads .spiceinit from its working folder, and without the PDK's settings the pfets are wrong
    (folder / ".spiceinit").write_text("\n".join(kit.ngspice_init()) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    errors = [line for line in done.stdout.splitlines() + done.stderr.splitlines()
              if line.lower().startswith("error")]
    wave = folder / "wave.txt"
    if done.returncode != 0 or errors or not wave.is_file():
        raise RuntimeError(f"ngspice failed in {folder} (exit {done.returncode}): {errors[:3]}")

    names = wave.read_text().split("\n", 1)[0].split()
    columns = dict(zip(names, np.loadtxt(wave, skiprows=1).T))
    return {name: Run(columns["time"], columns[f"v(q_{name})"], columns[f"v(q_n_{name})"]) for name in probes}


def crossing(run, level, rising, after, node="q"):
    value = getattr(run, node) if rising else -getattr(run, node)
    level = level if rising else -level
    for index in np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]:
        t0, t1 = run.time[index], run.time[index + 1]
        when = t0 + (t1 - t0) * (level - value[index]) / (value[index + 1] - value[index])
        if when >= after:
            return when
    return None


def decided(run, vdd):
    """The value that Q and Q_N store at the end of the run, or None while they have not resolved."""
    split = run.q[-1] - run.q_n[-1]
    if abs(split) <= PAIR_RESOLVED * vdd:
        return None
    value = vdd if split > 0 else 0.0
    return value if abs(run.q[-1] - value) <= SETTLED * vdd else None


def write_delay(run, probe, figures, vdd, node="q"):
    """Delay to the crossing of Q, or of Q_N, which moves the other way."""
    rising = (probe.new > probe.old) == (node == "q")
    when = crossing(run, figures.level(vdd, "rise" if rising else "fall"), rising, probe.timed_from, node)
    return None if when is None else when - probe.timed_from


def write_verdict(run, probe, figures, vdd, reference, node="q"):
    """The setup and pulse-width verdict, and the write delay of the node that it rests on."""
    delay = write_delay(run, probe, figures, vdd, node)
    value = decided(run, vdd)
    if value is None:
        return "undecided", delay
    if value != probe.new or delay is None or delay > (1 + PUSH_OUT) * reference:
        return "fail", delay
    return "pass", delay


def relaxed_delay(runs, probes, name, figures, vdd, node="q"):
    run, probe = runs[name], probes[name]
    assert decided(run, vdd) == probe.new, f"the relaxed probe {name} does not store the new value"
    delay = write_delay(run, probe, figures, vdd, node)
    assert delay is not None and delay < RELAXED / 2, f"the relaxed probe {name} writes in {delay} s"
    return delay


@pytest.fixture(scope="module")
def figures():
    return read_figures(LIBRARY)


@pytest.fixture(scope="module")
def corner(headers):
    return get_corner(CORNER, CORNERS, headers)


@pytest.fixture(scope="module")
def probes(figures, corner):
    vdd = corner.vdd
    setup = figures.value(SETUP_RISE)
    width = figures.value(PULSE_WIDTH)
    found = {
        "setup_relaxed": setup_probe(figures, vdd, RELAXED),
        "setup_table": setup_probe(figures, vdd, setup),
        "setup_short": setup_probe(figures, vdd, setup * (1 - SHORT)),
    }
    setup_0 = figures.value(SETUP_FALL, STEEPEST)
    found["setup_0_relaxed"] = setup_probe(figures, vdd, RELAXED, 0, STEEPEST)
    found["setup_0_table"] = setup_probe(figures, vdd, setup_0, 0, STEEPEST)
    found["setup_0_short"] = setup_probe(figures, vdd, setup_0 * (1 - SHORT), 0, STEEPEST)
    for loading in (1, 0):
        found[f"pulse_{loading}_relaxed"] = pulse_probe(figures, vdd, RELAXED, loading)
        found[f"pulse_{loading}_table"] = pulse_probe(figures, vdd, width, loading)
        found[f"pulse_{loading}_short"] = pulse_probe(figures, vdd, width * (1 - SHORT), loading)
    return found


@pytest.fixture(scope="module")
def runs(probes, corner, tmp_path_factory):
    return simulate(probes, corner, tmp_path_factory.mktemp("sense_load"))


def test_sense_load_is_the_last_load_of_the_index(figures):
    last = figures.tables[WRITE_DELAY].index_2[-1] * figures.capacitance
    assert last == pytest.approx(SENSE_LOAD_PF * 1e-12, rel=1e-6)


def test_setup_rising_with_the_sense_load(figures, corner, probes, runs):
    # the probes at the table (1.418 ns at [3][3]) and 10 % short of it bracket the boundary, so a table off by a
    # factor of 2 either way falls outside the bracket
    vdd = corner.vdd
    reference = relaxed_delay(runs, probes, "setup_relaxed", figures, vdd)
    for name, expected in (("setup_table", "pass"), ("setup_short", "fail")):
        verdict, delay = write_verdict(runs[name], probes[name], figures, vdd, reference)
        assert verdict == expected, (f"{name}: {verdict}, write delay {delay} s against {reference:.4g} s "
                                     f"relaxed")


def test_setup_of_a_write_of_0_on_q_n(figures, corner, probes, runs):
    # a write of 0 is finished by the pull-up raising Q_N, which STA times by BL to Q_N, so BL's fall_constraint
    # must hold the push-out of Q_N, at the table and not 10 % short of it. Judged on Q, which the pass gate
    # pulls down in time at any offset, the table would lie where the pair only just resolves, 27 % lower here
    vdd = corner.vdd
    reference = relaxed_delay(runs, probes, "setup_0_relaxed", figures, vdd, "q_n")
    verdicts = {name: write_verdict(runs[name], probes[name], figures, vdd, reference, "q_n")
                for name in ("setup_0_table", "setup_0_short")}
    assert verdicts["setup_0_table"][0] == "pass" and verdicts["setup_0_short"][0] == "fail", (
        f"{verdicts}, Q_N against {reference:.4g} s relaxed")


def test_pulse_width_with_the_sense_load(figures, corner, probes, runs):
    vdd = corner.vdd
    verdicts = {}
    for loading in (1, 0):
        reference = relaxed_delay(runs, probes, f"pulse_{loading}_relaxed", figures, vdd)
        for size in ("table", "short"):
            name = f"pulse_{loading}_{size}"
            verdicts[name] = write_verdict(runs[name], probes[name], figures, vdd, reference)

    # the table holds the wider of the two writes, so both pass at it and at least one fails short of it
    assert verdicts["pulse_1_table"][0] == verdicts["pulse_0_table"][0] == "pass", verdicts
    assert "fail" in (verdicts["pulse_1_short"][0], verdicts["pulse_0_short"][0]), verdicts


def test_bit_lines_switch_together(figures):
    complement, falling = figures.value(SETUP_RISE_N), figures.value(SETUP_FALL)
    assert complement == falling


def test_missing_library_fails(tmp_path):
    with pytest.raises(CompareError):
        read_figures(tmp_path / f"{CELL}.lib")


def test_library_without_the_setup_table_fails(tmp_path):
    # the first setup group is the one of pin BL
    text = LIBRARY.read_text()
    start = text.index("rise_constraint", text.index('timing_type : "setup_falling"'))
    end = text.index("}", start) + 1
    path = tmp_path / f"{CELL}.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(LookupError, match=re.escape(SETUP_RISE.text())):
        read_figures(path)

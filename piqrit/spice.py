import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from piqrit.pool import die_with_parent

DECK_DIR = Path(__file__).parent / "decks"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
DATA_ROWS = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\d+)\s*$")
ERROR_LINE = re.compile(r"(^|\s)(error|fatal)\b|failed!|singular matrix|timestep too small", re.IGNORECASE)


STEP_RETRIES = 3
STEP_SHRINK = 0.97
SESSION_SETUP = ("set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12")
PROBE_DECK = "probe.sp"
PROBE_WAVE = "probe_wave.txt"


class SpiceError(RuntimeError):
    pass


def render(template, values):
    text = (DECK_DIR / template).read_text() if not isinstance(template, Path) else template.read_text()

    def fill(match):
        name = match.group(1)
        if name not in values:
            raise SpiceError(f"deck template {template} needs a value for {name}")
        return str(values[name])

    return PLACEHOLDER.sub(fill, text)


def check_output(lines, where):
    for line in lines:
        if ERROR_LINE.search(line):
            raise SpiceError(f"ngspice reported an error in {where}: {line.strip()}")


def time_points(lines, where):
    """The time points that ngspice computed in one transient, from the count that it prints at the end."""
    counts = [int(match.group(1)) for match in map(DATA_ROWS.match, lines) if match]
    if len(counts) != 1 or counts[0] < 2:
        raise SpiceError(f"ngspice printed {len(counts)} counts of data rows for one transient in {where}, "
                         f"not one of two or more: {counts}")
    return counts[0]


def read_waveforms(path, names):
    text = Path(path).read_text().splitlines()
    if not text:
        raise SpiceError(f"empty waveform file {path}")
    header = text[0].split()
    expected = ["time"] + list(names)
    if [column.lower() for column in header] != [name.lower() for name in expected]:
        raise SpiceError(f"waveform file {path} has columns {header}, expected {expected}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in text[1:]])
    except ValueError as error:
        raise SpiceError(f"garbled waveform file {path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(expected):
        raise SpiceError(f"waveform file {path} holds no usable rows")
    # ngspice can print a few points of one time where it cuts its step at a breakpoint
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0) or data[-1, 0] <= data[0, 0]:
        raise SpiceError(f"waveform file {path} has a non-finite value or a time that goes back")
    return {name: data[:, index] for index, name in enumerate(expected)}


def ngspice_path():
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on PATH; it is needed for every characterization run")
    return path


class Session:
    """ngspice in pipe mode, so that one model load serves every probe of a job."""

    def __init__(self, deck_text, folder, init=()):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

        # ngspice reads .spiceinit from its working folder before it parses the deck, so settings that change
        # how models are read go there, and a probe deck replayed in the folder gets them too
        if init:
            (self.folder / ".spiceinit").write_text("\n".join(init) + "\n")
        self.deck = self.folder / "deck.sp"
        self.deck_text = deck_text
        self.deck.write_text(deck_text)
        self.probe_lines = []
        self.commands = open(self.folder / "commands.cir", "w")
        self.transcript = open(self.folder / "ngspice.log", "w")
        self.count = 0
        self.transients = 0
        self.step_count = 0.0
        self.point_count = 0
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(
            [ngspice_path(), "-p", self.deck.name],
            cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1, env=environment, preexec_fn=die_with_parent)
        self.send(list(SESSION_SETUP))

    def send(self, lines):
        self.count += 1
        marker = f"@@piqrit {self.count}"
        for line in lines:
            self.commands.write(line + "\n")
            self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {marker}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.transcript.write("\n".join(output))
                raise SpiceError(f"ngspice stopped before finishing {self.deck}")
            if line.strip() == marker:
                break
            output.append(line.rstrip("\n"))
        self.transcript.write("\n".join(output) + "\n")
        self.transcript.flush()
        check_output(output, self.deck)
        return output

    def transient(self, sources, stop, max_step, vectors, alters=()):
        lines = [f"alter @{name}[pwl] = [ {' '.join(f'{value:.12g}' for value in pwl)} ]"
                 for name, pwl in sources.items()]
        lines += list(alters)
        wave = "wave.txt"
        # ngspice can stall at a PWL breakpoint that meets its step grid badly ("timestep too small");
        # a step 3 % shorter moves the grid off it, and the count of such retries is fixed
        for attempt in range(STEP_RETRIES + 1):
            step = max_step * STEP_SHRINK ** attempt
            run = lines + [f"tran {step:.6g} {stop:.12g} 0 {step:.6g}"]
            self.probe_lines = run + [f"wrdata {PROBE_WAVE} {' '.join(vectors)}"]
            self.step_count += stop / step
            try:
                output = self.send(run + [f"wrdata {wave} {' '.join(vectors)}", "destroy all"])
                break
            except SpiceError as error:
                if "timestep too small" not in str(error).lower() or attempt == STEP_RETRIES:
                    raise
        self.transients += 1
        self.point_count += time_points(output, self.deck)
        return read_waveforms(self.folder / wave, vectors)

    def write_probe(self):
        """The deck with the last transient in a control block, so that ngspice alone replays it."""
        body = self.deck_text.rstrip()
        if body.lower().endswith(".end"):
            body = body[:-4].rstrip()
        control = [".control", *SESSION_SETUP, *self.probe_lines, ".endc", ".end"]
        path = self.folder / PROBE_DECK
        path.write_text(body + "\n" + "\n".join(control) + "\n")
        return path

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.commands.close()
        self.transcript.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False

import math
import subprocess

import pytest

from piqrit import spice
from conftest import CASES


def test_failed_measure_fails():
    lines = ["Error: measure  delay  trig(TRIG) : out of interval",
             " meas tran delay trig v(a) val=0.9 rise=3 targ v(x) val=0.9 rise=1 failed!", "slew = 3e-11"]
    with pytest.raises(spice.SpiceError, match="error"):
        spice.check_output(lines, "deck")


def test_ngspice_error_line_fails():
    lines = ['doAnalyses: TRAN:  Timestep too small; time = 9.2e-09, timestep = 1.25e-24: trouble with node "q"',
             "delay = 1e-10"]
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.check_output(lines, "deck")


def test_clean_output_passes():
    spice.check_output(["delay = 1e-10", "Note: no errors"], "deck")


def test_render_needs_every_value():
    with pytest.raises(spice.SpiceError, match="needs a value for corner"):
        spice.render("cell.sp", {"cell": "x"})


def test_waveform_file_is_read(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 1.8\n")
    data = spice.read_waveforms(path, ["v(a)"])
    assert list(data["v(a)"]) == [0.0, 1.8]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(b)\n 0 0\n 1e-9 1\n", "columns"),
    (" time v(a)\n 0 0\n 1e-9 garbled\n", "garbled"),
    (" time v(a)\n 0 0\n 1e-9 1\n 0.5e-9 1\n", "goes back"),
    (" time v(a)\n 0 nan\n 1e-9 1\n", "non-finite"),
    (" time v(a)\n 0 0\n", "no usable rows"),
])
def test_bad_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_waveforms(path, ["v(a)"])


def test_session_reports_simulation_error(tmp_path):
    deck = f'* broken\n.lib "{CASES / "models_empty.lib"}" tt\nv1 a 0 1\nr1 a 0 1k\n.end\n'
    with spice.Session(deck, tmp_path) as session:
        with pytest.raises(spice.SpiceError):
            session.send(["tran 1p 1n", "meas tran x find v(nonexistent) at=0.5n"])


class ScriptedSession(spice.Session):
    """Session whose ngspice answers each transient with the next error of a list, then with a waveform."""

    def __init__(self, folder, errors):
        self.folder = folder
        self.deck = folder / "deck.sp"
        self.transients = 0
        self.errors = list(errors)
        self.steps = []
        self.step_count = 0.0
        self.point_count = 0

    def send(self, lines):
        command = next((line for line in lines if line.startswith("tran ")), None)
        if command is None:
            return []
        self.steps.append(float(command.split()[1]))
        if self.errors:
            raise spice.SpiceError(self.errors.pop(0))
        (self.folder / "wave.txt").write_text("time v(a)\n0 0\n1e-9 1\n")
        return ["No. of Data Rows : 2"]


TOO_SMALL = "doAnalyses: TRAN:  Timestep too small; time = 1e-08, timestep = 1.25e-24"


def test_short_step_retry_recovers(tmp_path):
    session = ScriptedSession(tmp_path, [TOO_SMALL] * spice.STEP_RETRIES)
    session.transient({}, 1e-9, 1e-12, ["v(a)"])
    assert session.transients == 1
    assert session.steps[-1] == pytest.approx(1e-12 * spice.STEP_SHRINK ** spice.STEP_RETRIES)

    # every attempt counts its steps, as its tran line in commands.cir does
    assert session.step_count == pytest.approx(sum(1e-9 / step for step in session.steps))
    assert session.step_count == pytest.approx(1000 * sum(spice.STEP_SHRINK ** -attempt
                                                         for attempt in range(spice.STEP_RETRIES + 1)))


def test_step_retries_end_after_their_count(tmp_path):
    session = ScriptedSession(tmp_path, [TOO_SMALL] * (spice.STEP_RETRIES + 1))
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        session.transient({}, 1e-9, 1e-12, ["v(a)"])
    assert len(session.steps) == spice.STEP_RETRIES + 1


def test_other_errors_are_not_retried(tmp_path):
    session = ScriptedSession(tmp_path, ["singular matrix"])
    with pytest.raises(spice.SpiceError, match="singular"):
        session.transient({}, 1e-9, 1e-12, ["v(a)"])
    assert len(session.steps) == 1


def test_probe_deck_replays_the_last_transient(tmp_path):
    deck = (f'* rc probe\n.lib "{CASES / "models_empty.lib"}" tt\nvin a 0 pwl(0 0 1 0)\nr1 a b 1k\n'
            "cload b 0 1p\n.end\n")
    with spice.Session(deck, tmp_path) as session:
        session.transient({"vin": [0, 0, 1e-9, 1.0]}, 2e-9, 1e-12, ["v(a)", "v(b)"], ["alter cload = 2e-12"])
        judged = session.transient({"vin": [0, 0, 0.5e-9, 0.8]}, 3e-9, 2e-12, ["v(a)", "v(b)"],
                                   ["alter cload = 0.5e-12"])
        probe = session.write_probe()
    replay = subprocess.run(["ngspice", probe.name], cwd=tmp_path, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=60)
    assert replay.returncode == 0, replay.stdout
    replayed = spice.read_waveforms(tmp_path / spice.PROBE_WAVE, ["v(a)", "v(b)"])
    assert replayed["time"] == pytest.approx(judged["time"], rel=1e-9)
    assert replayed["v(b)"] == pytest.approx(judged["v(b)"], rel=1e-9, abs=1e-12)
    # 1 kohm and the altered 0.5 pF: the ramp's lag of one time constant leaves 1 - 1/e, decaying 2.5 ns more
    assert judged["v(b)"][-1] == pytest.approx(0.8 * (1 - (1 - math.exp(-1)) * math.exp(-5)), rel=0.001)

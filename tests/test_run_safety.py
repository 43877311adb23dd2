import contextlib
import json
import os
import signal
import subprocess
import sys
import uuid

import pytest
from liberty.parser import parse_liberty

from piqrit import cli, spice
from piqrit.characterize import output
from piqrit.pending import pending_main
from conftest import CASES, ROOT
from processes import process_states, tagged_processes, wait_for

CLOCK_BUFFER = ["--cell", "clock_buffer", "--corner", "sensor_sleep"]


def command(*arguments):
    return [sys.executable, "-m", "piqrit.cli", "characterize", *map(str, arguments)]


def run(*arguments, **options):
    return subprocess.run(command(*arguments), cwd=ROOT, capture_output=True, text=True, **options)


def start(*arguments, **options):
    return subprocess.Popen(command(*arguments), cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True, **options)


def ngspice_running(tag):
    names = []
    for pid in tagged_processes(tag):
        try:
            names.append(open(f"/proc/{pid}/comm").read().strip())
        except OSError:
            continue
    return "ngspice" in names


def job_folders(runs, cell="clock_buffer", corner="sensor_sleep"):
    return sorted(runs.glob(f"*/{cell}/{corner}/*"))


# concurrent runs

def test_concurrent_runs_equal_a_lone_run(tmp_path):
    runs = tmp_path / "runs"
    lone = run(*CLOCK_BUFFER, "--jobs", 2, "--out", tmp_path / "lone", "--runs", runs)
    assert lone.returncode == 0, lone.stderr

    # the second run repeats its names, which must not start two jobs in one folder
    first = start(*CLOCK_BUFFER, "--jobs", 2, "--out", tmp_path / "first", "--runs", runs)
    second = start(*CLOCK_BUFFER, *CLOCK_BUFFER, "--jobs", 2, "--out", tmp_path / "second", "--runs", runs)
    for process in (first, second):
        _, error = process.communicate(timeout=600)
        assert process.returncode == 0, error

    expected = (tmp_path / "lone/sensor_sleep/clock_buffer.lib").read_bytes()
    assert b"--spec corners/sky130.toml" in expected.splitlines()[0]
    for out in ("first", "second"):
        assert (tmp_path / out / "sensor_sleep/clock_buffer.lib").read_bytes() == expected
        summary = json.loads((tmp_path / out / "run_summary.json").read_text())
        assert list(summary["written"]) == ["clock_buffer/sensor_sleep"] and summary["stopped"] == {}
    assert len(list(runs.iterdir())) == 3
    assert [folder.name for folder in job_folders(runs)] == ["arc_A_X", "leakage"] * 3


# interrupts

def states(tag):
    return {state for _, state in process_states(tag).values()}


@contextlib.contextmanager
def clock_buffer_run(tmp_path):
    """clock_buffer at sensor_sleep on one worker, tagged, from the moment its first ngspice runs."""
    tag = uuid.uuid4().hex
    runs = tmp_path / "runs"
    process = start(*CLOCK_BUFFER, "--jobs", 1, "--out", tmp_path / "out", "--runs", runs,
                    env=dict(os.environ, PIQRIT_TEST_TAG=tag))
    try:
        assert wait_for(lambda: job_folders(runs) and ngspice_running(tag), tries=600, pause=0.05)
        yield process, tag
    finally:
        if process.poll() is None:
            process.kill()
            process.communicate()


@pytest.mark.parametrize("signal_number", [signal.SIGINT, signal.SIGTERM, signal.SIGHUP, signal.SIGKILL])
def test_interrupt_ends_every_process_and_starts_no_job(tmp_path, signal_number):
    runs, out = tmp_path / "runs", tmp_path / "out"
    with clock_buffer_run(tmp_path) as (process, tag):
        os.kill(process.pid, signal_number)
        _, error = process.communicate(timeout=60)

    assert wait_for(lambda: not tagged_processes(tag), tries=200, pause=0.05), tagged_processes(tag)
    assert [folder.name for folder in job_folders(runs)] == ["leakage"]
    assert not (out / "sensor_sleep/clock_buffer.lib").exists()
    if signal_number == signal.SIGKILL:
        assert process.returncode == -signal.SIGKILL
        return

    # the leakage table was running and the arc table, of the later phase, never started
    name = signal.Signals(signal_number).name
    assert process.returncode == 128 + signal_number
    assert (f"piqrit characterize: interrupted by {name}: 1 running job ended, 1 job not started; "
            f"libraries finished before it were written whole, see {out / 'run_summary.json'}") in error
    summary = json.loads((out / "run_summary.json").read_text())
    assert summary["cause"] == f"interrupted by {name}"
    assert summary["written"] == {} and summary["stopped"] == {}
    assert summary["not_finished"] == {"clock_buffer/sensor_sleep": ["leakage", "arc:A:X"]}


def test_stop_reaches_the_jobs_and_continue_resumes_them(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "out"
    with clock_buffer_run(tmp_path) as (process, tag):
        # a terminal's Ctrl-Z reaches the foreground group, which holds piqrit alone
        os.kill(process.pid, signal.SIGTSTP)
        assert wait_for(lambda: states(tag) == {"T"}, tries=200, pause=0.05), process_states(tag)
        assert len(process_states(tag)) >= 3
        folders = job_folders(runs)
        assert not wait_for(lambda: states(tag) != {"T"} or job_folders(runs) != folders, tries=20, pause=0.05)

        os.kill(process.pid, signal.SIGCONT)
        assert wait_for(lambda: "T" not in states(tag), tries=200, pause=0.05), process_states(tag)
        _, error = process.communicate(timeout=600)
    assert process.returncode == 0, error
    summary = json.loads((out / "run_summary.json").read_text())
    assert list(summary["written"]) == ["clock_buffer/sensor_sleep"] and summary["cause"] is None


@pytest.mark.parametrize("module", ["piqrit.pool", "piqrit.characterize.command"])
def test_interrupt_while_starting_gives_the_message(tmp_path, module):
    script = f"""
import importlib.abc
import os
import signal
import sys


class Interrupt(importlib.abc.MetaPathFinder):
    def find_spec(self, name, path, target=None):
        if name == {module!r}:
            os.kill(os.getpid(), signal.SIGINT)
        return None


sys.meta_path.insert(0, Interrupt())
from piqrit import cli
sys.exit(cli.main(sys.argv[1:]))
"""
    # a shell's background job starts with SIGINT ignored, and Python then keeps it ignored until piqrit's own
    # handler is in place, so the child starts with the default action as it would from a terminal
    result = subprocess.run([sys.executable, "-c", script, "characterize", *CLOCK_BUFFER, "--out", tmp_path / "out",
                             "--runs", tmp_path / "runs"], cwd=ROOT, capture_output=True, text=True, timeout=120,
                            preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    assert result.returncode == 128 + signal.SIGINT
    assert result.stderr == "piqrit characterize: interrupted by SIGINT while starting\n"
    assert list(tmp_path.iterdir()) == []


# one run an output folder

def test_second_run_on_a_held_folder_stops_at_once(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "out"
    first = start("--cells", "tests/cases", "--cell", "energy_cell", "--corner", "sensor_sleep", "--out", out,
                  "--runs", runs)
    try:
        lock = out / output.LOCK
        assert wait_for(lambda: lock.exists() and f'"pid": {first.pid},' in lock.read_text()
                        and '"run_folder": null' not in lock.read_text(), tries=600, pause=0.05)
        second = run("--spec", CASES / "corner_sleep.toml", "--cells", "tests/cases", "--cell", "energy_cell",
                     "--corner", "sensor_sleep", "--out", out, "--runs", runs, timeout=120)
        _, error = first.communicate(timeout=300)
    finally:
        if first.poll() is None:
            first.kill()
            first.communicate()

    assert second.returncode == 1
    assert f"--out {out} is held by another run, pid {first.pid} started " in second.stderr
    assert "wait for it to end or choose another --out" in second.stderr and "Traceback" not in second.stderr
    assert first.returncode == 0, error
    assert len(list(runs.iterdir())) == 1
    summary = json.loads((out / "run_summary.json").read_text())
    assert list(summary["written"]) == ["energy_cell/sensor_sleep"]
    assert "--spec corners/sky130.toml" in (out / "sensor_sleep/energy_cell.lib").read_text().splitlines()[0]


# output that fails during the run

FULL_DISK = """
mount -t tmpfs -o size="$1" tmpfs "$2" || exit 90
"$3" -m piqrit.cli characterize --cells tests/cases --cell energy_cell --corner sensor_sleep --out "$2" \
    --runs "$4" 2>"$5"
echo "exit $?"
ls -A "$2/sensor_sleep"
echo "--"
cat "$2/run_summary.json" 2>/dev/null || echo "no summary"
"""


@pytest.mark.parametrize("size", ["8k", "4k"])
def test_full_file_system_names_the_library_and_its_cell_corner(tmp_path, size):
    out, errors = tmp_path / "out", tmp_path / "stderr.txt"
    out.mkdir()
    result = subprocess.run(["unshare", "--map-root-user", "--mount", "sh", "-c", FULL_DISK, "sh", size, out,
                             sys.executable, tmp_path / "runs", errors], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr

    # the exit status, then the corner folder, which holds no leftover
    head, _, summary_text = result.stdout.partition("--\n")
    assert head == "exit 1\n"
    library = out / "sensor_sleep/energy_cell.lib"
    cause = f"cannot write the library of energy_cell/sensor_sleep, {library}: No space left on device"
    stderr = errors.read_text()
    assert f"piqrit characterize: {cause}: 0 jobs not finished" in stderr and "Traceback" not in stderr
    if size == "4k":
        assert f"cannot write the run summary {out / 'run_summary.json'}: No space left on device" in stderr
        assert summary_text == "no summary\n"
        return
    summary = json.loads(summary_text)
    assert summary["cause"] == cause and summary["written"] == {} and summary["not_finished"] == {}
    assert summary["stopped"] == {"energy_cell/sensor_sleep": [f"cannot write {library}: No space left on device"]}


def test_closed_output_pipe_stops_the_run_and_the_summary_says_so(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "out"
    process = start("--cells", "tests/cases", "--cell", "energy_cell", "--corner", "sensor_sleep", "--out", out,
                    "--runs", runs)
    process.stdout.close()
    process.stderr.close()
    assert process.wait(timeout=300) == 1
    summary = json.loads((out / "run_summary.json").read_text())
    assert summary["cause"] == "its output stream was closed"
    assert summary["written"] == {} and summary["stopped"] == {}
    assert summary["not_finished"] == {"energy_cell/sensor_sleep": ["leakage", "arc:A:X"]}
    assert not (out / "sensor_sleep/energy_cell.lib").exists()


# libraries written whole

def test_file_where_a_corner_folder_belongs_stops_before_simulating(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "out"
    earlier = out / "tt_025C_1v80/clock_buffer.lib"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("earlier library\n")
    (out / "sensor_sleep").write_text("a plain file\n")

    result = run("--cell", "clock_buffer", "--corner", "tt_025C_1v80", "--corner", "sensor_sleep",
                 "--out", out, "--runs", runs)
    assert result.returncode == 1
    assert f"{out / 'sensor_sleep'} or a folder above it is a file" in result.stderr
    assert "Traceback" not in result.stderr
    assert earlier.read_text() == "earlier library\n"
    assert (out / "sensor_sleep").read_text() == "a plain file\n"
    assert not runs.exists()


def test_folder_where_a_library_belongs_stops_before_simulating(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "out"
    (out / "sensor_sleep/clock_buffer.lib").mkdir(parents=True)
    result = run(*CLOCK_BUFFER, "--out", out, "--runs", runs)
    assert result.returncode == 1
    assert "clock_buffer.lib exists and is not a file" in result.stderr
    assert not runs.exists()


def test_stopped_cell_corner_keeps_its_earlier_library(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "out"
    folder = out / "sensor_sleep"
    folder.mkdir(parents=True)
    (folder / "energy_cell.lib").write_text("earlier energy_cell\n")
    (folder / "stuck_cell.lib").write_text("earlier stuck_cell\n")

    result = run("--cells", "tests/cases", "--cell", "energy_cell", "--cell", "stuck_cell",
                 "--corner", "sensor_sleep", "--out", out, "--runs", runs)
    assert result.returncode == 1
    assert "stuck_cell/sensor_sleep stopped" in result.stderr
    assert "X is not within 2 % of its rail" in result.stderr
    assert (folder / "stuck_cell.lib").read_text() == "earlier stuck_cell\n"
    text = (folder / "energy_cell.lib").read_text()
    assert text.startswith("/* written by piqrit characterize --cell energy_cell --corner sensor_sleep")
    assert parse_liberty(text.split("*/", 1)[1]).get_groups("cell")[0].args[0] == "energy_cell"
    assert sorted(path.name for path in folder.iterdir()) == ["energy_cell.lib", "stuck_cell.lib"]
    summary = json.loads((out / "run_summary.json").read_text())
    assert list(summary["written"]) == ["energy_cell/sensor_sleep"]
    assert list(summary["stopped"]) == ["stuck_cell/sensor_sleep"]

    # the failing probe, replayed by ngspice alone, gives the waveform the bench judged
    probe_folder = job_folders(runs, "stuck_cell")[0]
    assert probe_folder.name == "arc_A_X" and str(probe_folder) in result.stderr
    replay = subprocess.run(["ngspice", spice.PROBE_DECK], cwd=probe_folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    assert replay.returncode == 0, replay.stdout
    vectors = ["v(a)", "v(x)", "i(vpwr)", "v(q_vpwr)", "v(q_v_a)"]
    judged = spice.read_waveforms(probe_folder / "wave.txt", vectors)
    replayed = spice.read_waveforms(probe_folder / spice.PROBE_WAVE, vectors)
    assert replayed["time"] == pytest.approx(judged["time"], rel=1e-9)
    assert replayed["v(x)"] == pytest.approx(judged["v(x)"], rel=1e-9, abs=1e-12)
    assert judged["v(x)"][-1] == pytest.approx(0.5, rel=0.01)


# input refused before simulating

@pytest.mark.parametrize("arguments, message", [
    (["--cell", "clock_buffer", "--corner", "nokit_025C_1v80"], "unknown corners ['nokit_025C_1v80']"),
    (["--cell", "no_such_cell", "--corner", "sensor_sleep"], "no cell description"),
    ([*CLOCK_BUFFER, "--jobs", "0"], "--jobs must be at least 1"),
    ([*CLOCK_BUFFER, "--spec", "tests/cases/no_such_corners.toml"], "cannot read corner file"),
])
def test_bad_arguments_fail_before_simulating(tmp_path, arguments, message):
    runs = tmp_path / "runs"
    result = run(*arguments, "--out", tmp_path / "out", "--runs", runs)
    assert result.returncode == 1
    assert message in result.stderr and "Traceback" not in result.stderr
    assert not runs.exists()


def test_characterize_prints_the_temperature_flag(tmp_path):
    plain_file = tmp_path / "out"
    plain_file.write_text("not a folder\n")
    result = run("--spec", CASES / "corner_hot.toml", "--cell", "clock_buffer", "--corner", "sensor_hot",
                 "--out", plain_file, "--runs", tmp_path / "runs")
    assert "corner sensor_hot: temperature 150 C outside -40 to 125 C" in result.stdout
    assert result.returncode == 1


# help

def test_top_level_help_lists_commands(capsys):
    assert cli.main(["--help"]) == 0
    text = capsys.readouterr().out
    assert all(name in text for name in ("corners", "characterize", "pending", "report"))
    assert cli.main([]) == 2


@pytest.mark.parametrize("name, option", [("characterize", "--runs"), ("corners", "--spec"),
                                          ("pending", "path"), ("report", "--reference")])
def test_each_command_prints_its_options(capsys, name, option):
    with pytest.raises(SystemExit) as stop:
        cli.main([name, "--help"])
    assert stop.value.code == 0
    assert option in capsys.readouterr().out


def test_pending_does_not_read_help_as_a_file(capsys):
    with pytest.raises(SystemExit):
        pending_main(["--help"])
    assert "cannot read" not in capsys.readouterr().err


def test_stopped_leakage_runs_no_other_table_of_its_cell_corner(tmp_path, monkeypatch):
    import io

    from piqrit.characterize import run as characterize_run
    from piqrit.characterize.cells import load_cell
    from piqrit.corners import get_corner

    started = tmp_path / "started"

    def job(item):
        with open(started, "a") as handle:
            handle.write(item.table + "\n")
        if item.table == "leakage":
            raise RuntimeError("leakage held on purpose")
        raise AssertionError(f"{item.table} must not start")

    # the pool forks, so the stand-in job is what each job process runs
    monkeypatch.setattr(characterize_run, "run_job", job)
    cell = load_cell(CASES / "energy_cell.toml")
    outcome = characterize_run.characterize([cell], [get_corner("sensor_sleep")], 1, tmp_path / "out",
                                            "corners/sky130.toml", runs_root=tmp_path / "runs",
                                            stream=io.StringIO())
    assert started.read_text().split() == ["leakage"]
    [errors] = outcome.stopped.values()
    assert "leakage held on purpose" in errors[0]
    assert errors[1] == "arc:A:X: not run, because the leakage table stopped"
    assert not (tmp_path / "out" / "sensor_sleep" / "energy_cell.lib").exists()


def test_signal_between_the_phases_counts_every_later_job(tmp_path, monkeypatch):
    import io

    from piqrit import pool
    from piqrit.characterize import run as characterize_run
    from piqrit.characterize.cells import load_cell
    from piqrit.corners import get_corner

    calls = []

    def job(item):
        return {"leakage": {"leakage": []}, "transients": 0, "steps": 0, "time_points": 0, "seconds": 0.0}

    def phases(*arguments, **options):
        calls.append(len(arguments[1]))
        if len(calls) == 2:
            raise pool.SignalReceived(signal.SIGHUP)
        return real_run_jobs(*arguments, **options)

    real_run_jobs = characterize_run.run_jobs
    monkeypatch.setattr(characterize_run, "run_job", job)
    monkeypatch.setattr(characterize_run, "run_jobs", phases)
    cell = load_cell(CASES / "energy_cell.toml")
    corners = [get_corner("sensor_sleep"), get_corner("sensor_burst")]
    with pytest.raises(characterize_run.RunStopped) as stopped:
        characterize_run.characterize([cell], corners, 1, tmp_path / "out", "corners/sky130.toml",
                                      runs_root=tmp_path / "runs", stream=io.StringIO())
    assert calls == [2, 2]
    assert (stopped.value.signal_number, stopped.value.ended, stopped.value.not_run) == (signal.SIGHUP, 0, 2)
    assert stopped.value.exit_code == 129
    summary = json.loads((tmp_path / "out" / "run_summary.json").read_text())
    assert summary["cause"] == "interrupted by SIGHUP"
    assert summary["not_finished"] == {"energy_cell/sensor_sleep": ["arc:A:X"], "energy_cell/sensor_burst": ["arc:A:X"]}


def test_stopped_cell_corner_lists_its_unfinished_tables_after_a_signal(tmp_path, monkeypatch):
    import io
    import time

    from piqrit.characterize import run as characterize_run
    from piqrit.characterize.cells import load_cell
    from piqrit.corners import get_corner

    def job(item):
        if item.table == "leakage":
            return {"leakage": {"leakage": []}, "transients": 0, "steps": 0, "time_points": 0, "seconds": 0.0}
        if item.table.startswith("arc:"):
            raise RuntimeError("arc held on purpose")
        os.kill(os.getppid(), signal.SIGTERM)
        time.sleep(600)

    monkeypatch.setattr(characterize_run, "run_job", job)
    cell = load_cell(CASES / "input_power_cell.toml")
    with pytest.raises(characterize_run.RunStopped) as stopped:
        characterize_run.characterize([cell], [get_corner("sensor_sleep")], 1, tmp_path / "out",
                                      "corners/sky130.toml", runs_root=tmp_path / "runs", stream=io.StringIO())
    assert (stopped.value.signal_number, stopped.value.ended, stopped.value.not_run) == (signal.SIGTERM, 1, 1)
    summary = json.loads((tmp_path / "out" / "run_summary.json").read_text())
    assert summary["not_finished"] == {}
    assert summary["stopped"] == {"input_power_cell/sensor_sleep": [
        "arc:B:X: arc held on purpose", "power:A:B: not finished, interrupted by SIGTERM",
        "power:A:!B: not finished, interrupted by SIGTERM"]}

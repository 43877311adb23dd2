import contextlib
import io
import os
import pickle
import re
import signal
import subprocess
import sys
import uuid

import pytest

from piqrit import pool
from conftest import ROOT
from processes import TAG_VARIABLE, kill_tagged, process_states, tagged_processes, wait_for

SLEEPERS = """
import subprocess
import sys
from pathlib import Path

from piqrit import pool

markers = Path(sys.argv[1])


def sleeper(number):
    (markers / f"started_{number}").write_text("")
    subprocess.run(["sleep", "600"], preexec_fn=pool.die_with_parent, check=True)
    return number


try:
    pool.run_jobs(sleeper, [1, 2, 3], 1, stream=sys.stdout)
except pool.Interrupted as error:
    print(error, flush=True)
    sys.exit(128 + error.signal_number)
"""

ORPHAN = """
import os
import sys
import time
from pathlib import Path

from piqrit import pool

markers = Path(sys.argv[1])
parent = os.getpid()
if os.fork() == 0:
    for _ in range(200):
        if os.getppid() != parent:
            break
        time.sleep(0.01)
    (markers / "orphaned").write_text(str(os.getppid() != parent))
    pool.die_with_parent()
    (markers / "survived").write_text("")
    os._exit(0)
"""


def tagged_environment(tag):
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    return dict(os.environ, PYTHONPATH=path, **{TAG_VARIABLE: tag})


@contextlib.contextmanager
def script_run(tmp_path, text):
    """The script in a session of its own, with a fresh tag, and nothing tagged left behind on a failure."""
    tag = str(uuid.uuid4())
    script = tmp_path / "script.py"
    script.write_text(text)
    markers = tmp_path / "markers"
    markers.mkdir()
    with open(tmp_path / "output.txt", "w") as output:
        process = subprocess.Popen([sys.executable, str(script), str(markers)], env=tagged_environment(tag),
                                   stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
    try:
        yield process, markers, tag
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        kill_tagged(tag)


def marker_names(markers):
    return sorted(path.name for path in markers.iterdir())


def send(process, signal_number, target):
    # the group is the script's session only, and each job leads a group of its own
    if target == "group":
        os.killpg(process.pid, signal_number)
    else:
        os.kill(process.pid, signal_number)


def stop_and_continue(process, tag, target, number=signal.SIGTSTP):
    send(process, number, target)
    assert wait_for(lambda: [state for _, state in process_states(tag).values()] == ["T"] * 3), \
        process_states(tag)

    # fg and bg continue the main process only
    os.kill(process.pid, signal.SIGCONT)
    assert wait_for(lambda: all(state != "T" for _, state in process_states(tag).values())), \
        process_states(tag)
    assert len(process_states(tag)) == 3


def assert_interrupted(tmp_path, process, tag, signal_number, counts):
    assert wait_for(lambda: process.poll() is not None)
    assert process.returncode == 128 + signal_number
    assert wait_for(lambda: not tagged_processes(tag)), tagged_processes(tag)
    output = (tmp_path / "output.txt").read_text()
    assert f"interrupted by {signal.Signals(signal_number).name}: {counts}" in output
    return output


@pytest.mark.parametrize("signal_number, target", [(signal.SIGINT, "process"), (signal.SIGTERM, "process"),
                                                   (signal.SIGHUP, "process"), (signal.SIGINT, "group")])
def test_signal_ends_the_running_job_and_starts_no_queued_job(tmp_path, signal_number, target):
    with script_run(tmp_path, SLEEPERS) as (process, markers, tag):
        # main process, job process and sleep
        assert wait_for(lambda: len(tagged_processes(tag)) == 3), tagged_processes(tag)
        assert marker_names(markers) == ["started_1"]

        send(process, signal_number, target)
        output = assert_interrupted(tmp_path, process, tag, signal_number,
                                    "1 running job ended, 2 queued jobs not started")
        assert marker_names(markers) == ["started_1"]
        assert "FAILED" not in output


def test_ignored_hangup_stays_ignored(tmp_path):
    text = "import signal\nsignal.signal(signal.SIGHUP, signal.SIG_IGN)\n" + SLEEPERS
    with script_run(tmp_path, text) as (process, markers, tag):
        assert wait_for(lambda: len(tagged_processes(tag)) == 3), tagged_processes(tag)

        # a SIGHUP that counted would come first, being the lower number, or end the process with 129
        os.kill(process.pid, signal.SIGHUP)
        os.kill(process.pid, signal.SIGTERM)
        assert_interrupted(tmp_path, process, tag, signal.SIGTERM,
                           "1 running job ended, 2 queued jobs not started")


@pytest.mark.parametrize("target, number", [("process", signal.SIGTSTP), ("group", signal.SIGTSTP),
                                            ("process", signal.SIGTTOU)])
def test_stop_reaches_every_job_and_continue_resumes_them(tmp_path, target, number):
    with script_run(tmp_path, SLEEPERS) as (process, markers, tag):
        assert wait_for(lambda: len(tagged_processes(tag)) == 3), tagged_processes(tag)
        stop_and_continue(process, tag, target, number)

        os.kill(process.pid, signal.SIGTERM)
        output = assert_interrupted(tmp_path, process, tag, signal.SIGTERM,
                                    "1 running job ended, 2 queued jobs not started")
        assert marker_names(markers) == ["started_1"]
        assert "FAILED" not in output


def test_job_started_after_a_continue_runs(tmp_path):
    with script_run(tmp_path, SLEEPERS) as (process, markers, tag):
        assert wait_for(lambda: len(tagged_processes(tag)) == 3), tagged_processes(tag)
        stop_and_continue(process, tag, "process")

        # the first job fails once its sleep is killed, and the second starts
        sleeps = [pid for pid, (name, _) in process_states(tag).items() if name == "sleep"]
        assert len(sleeps) == 1, process_states(tag)
        os.kill(sleeps[0], signal.SIGKILL)
        assert wait_for(lambda: marker_names(markers) == ["started_1", "started_2"]), marker_names(markers)
        assert wait_for(lambda: len(process_states(tag)) == 3 and sleeps[0] not in process_states(tag)), \
            process_states(tag)
        assert all(state != "T" for _, state in process_states(tag).values()), process_states(tag)

        os.kill(process.pid, signal.SIGTERM)
        output = assert_interrupted(tmp_path, process, tag, signal.SIGTERM,
                                    "1 running job ended, 1 queued job not started")
        assert output.count("FAILED") == 1


def test_killed_main_process_leaves_no_process_and_starts_no_queued_job(tmp_path):
    with script_run(tmp_path, SLEEPERS) as (process, markers, tag):
        assert wait_for(lambda: len(tagged_processes(tag)) == 3), tagged_processes(tag)
        os.kill(process.pid, signal.SIGKILL)

        assert wait_for(lambda: process.poll() is not None)
        assert process.returncode == -signal.SIGKILL
        assert wait_for(lambda: not tagged_processes(tag)), tagged_processes(tag)
        assert marker_names(markers) == ["started_1"]


def test_child_whose_parent_already_ended_exits_at_once(tmp_path):
    with script_run(tmp_path, ORPHAN) as (process, markers, tag):
        assert wait_for(lambda: process.poll() is not None)
        assert process.returncode == 0
        assert wait_for(lambda: not tagged_processes(tag)), tagged_processes(tag)
        assert (markers / "orphaned").read_text() == "True"
        assert marker_names(markers) == ["orphaned"]


PARENT_DEATH_SIGNAL = """
import ctypes
import os

number = ctypes.c_int()
ctypes.CDLL(None).prctl(2, ctypes.byref(number), 0, 0, 0)
print(os.getppid(), number.value)
"""


@pytest.mark.parametrize("preexec, expected", [(pool.die_with_parent, signal.SIGKILL), (None, 0)])
def test_die_with_parent_serves_as_preexec_fn(preexec, expected):
    completed = subprocess.run([sys.executable, "-c", PARENT_DEATH_SIGNAL], preexec_fn=preexec,
                               capture_output=True, text=True, check=True)
    assert completed.stdout.split() == [str(os.getpid()), str(int(expected))]


@pytest.mark.parametrize("values", [(7, 3), (3, 7)])
def test_results_come_back_in_job_order_when_jobs_end_in_the_other_order(tmp_path, values):
    def square(job):
        index, value = job

        # the first job ends only after the second has been reported
        if index == 0 and not wait_for(lambda: (tmp_path / "finished_1").exists()):
            raise RuntimeError("the second job was never reported")
        return value * value

    calls = []

    def finished(index, result, error_text):
        calls.append((index, result, error_text))
        (tmp_path / f"finished_{index}").write_text("")

    stream = io.StringIO()
    handlers = [signal.getsignal(number) for number in pool.HANDLED]
    results = pool.run_jobs(square, list(enumerate(values)), 2, label=lambda job: f"job {job[0]}",
                            stream=stream, finished=finished)

    first, second = values
    assert results == [(first * first, None), (second * second, None)]
    assert calls == [(1, second * second, None), (0, first * first, None)]
    lines = stream.getvalue().splitlines()
    assert len(lines) == 2
    assert re.fullmatch(r"\[1/2 +\d+ s\] job 1: done", lines[0])
    assert re.fullmatch(r"\[2/2 +\d+ s\] job 0: done", lines[1])
    assert [signal.getsignal(number) for number in pool.HANDLED] == handlers


@pytest.mark.parametrize("handler", [signal.SIG_DFL, signal.SIG_IGN, lambda number, frame: None])
@pytest.mark.parametrize("fail", [False, True])
def test_stop_and_hangup_handlers_are_left_as_found(handler, fail):
    numbers = (signal.SIGTSTP, signal.SIGHUP)

    def job(value):
        return [signal.getsignal(number) for number in numbers]

    def finished(index, result, error_text):
        if fail:
            raise RuntimeError("no space left")

    def run():
        return pool.run_jobs(job, [1], 1, stream=io.StringIO(), finished=finished)

    previous = [signal.signal(number, handler) for number in numbers]
    try:
        if fail:
            with pytest.raises(RuntimeError, match="no space left"):
                run()
        else:
            # the job stops on SIGTSTP, and it ignores SIGHUP only as nohup would have it
            hangup = signal.SIG_IGN if handler == signal.SIG_IGN else signal.SIG_DFL
            assert run() == [([signal.SIG_DFL, hangup], None)]
        assert [signal.getsignal(number) for number in numbers] == [handler, handler]
    finally:
        for number, earlier in zip(numbers, previous):
            signal.signal(number, signal.SIG_DFL if earlier is None else earlier)


@pytest.mark.parametrize("number", pool.HANDLED)
def test_stop_on_signals_raises_and_restore_puts_back(number):
    earlier = signal.getsignal(number)
    previous = pool.stop_on_signals()
    try:
        with pytest.raises(pool.SignalReceived) as received:
            signal.raise_signal(number)
        assert received.value.number == number
        assert str(received.value) == f"interrupted by {signal.Signals(number).name}"
    finally:
        pool.restore_signals(previous)
    assert signal.getsignal(number) == earlier


def test_stop_on_signals_leaves_an_ignored_hangup_ignored():
    earlier = signal.signal(signal.SIGHUP, signal.SIG_IGN)
    try:
        previous = pool.stop_on_signals()
        assert signal.getsignal(signal.SIGHUP) == signal.SIG_IGN and signal.SIGHUP not in previous
        pool.restore_signals(previous)
    finally:
        signal.signal(signal.SIGHUP, earlier)


def test_failing_job_gives_its_error_and_the_others_succeed():
    def square(value):
        if value == 5:
            raise RuntimeError(f"deck {value} did not converge")
        return value * value

    calls = []
    stream = io.StringIO()
    results = pool.run_jobs(square, [2, 5, 3], 2, label=lambda value: f"job {value}", stream=stream,
                            finished=lambda index, result, error_text: calls.append(index))

    assert results == [(4, None), (None, "deck 5 did not converge"), (9, None)]
    assert sorted(calls) == [0, 1, 2]
    failed = [line for line in stream.getvalue().splitlines() if "FAILED" in line]
    assert len(failed) == 1
    assert re.fullmatch(r"\[\d/3 +\d+ s\] job 5: FAILED deck 5 did not converge", failed[0])


def test_error_without_message_is_named_by_its_class():
    def fail(value):
        raise ValueError()

    assert pool.run_jobs(fail, [1], 1, stream=io.StringIO()) == [(None, "ValueError")]


@pytest.mark.parametrize("ending, text", [
    ("kill", "job process was killed by SIGKILL before it sent a result"),
    ("terminate", "job process was killed by SIGTERM before it sent a result"),
    ("exit", "job process exited with code 3 before it sent a result"),
])
def test_job_process_that_dies_is_reported_as_an_error(ending, text):
    def job(kind):
        if kind == "kill":
            os.kill(os.getpid(), signal.SIGKILL)
        if kind == "terminate":
            os.kill(os.getpid(), signal.SIGTERM)
        if kind == "exit":
            os._exit(3)
        return kind

    results = pool.run_jobs(job, ["first", ending, "last"], 2, stream=io.StringIO())
    assert results == [("first", None), (None, text), ("last", None)]


def test_job_process_reads_nothing_and_may_write_to_a_terminal():
    def job(value):
        return os.readlink("/proc/self/fd/0"), signal.getsignal(signal.SIGTTOU) == signal.SIG_IGN, value

    assert pool.run_jobs(job, [1], 1, stream=io.StringIO()) == [(("/dev/null", True, 1), None)]


def test_large_results_do_not_block_their_jobs():
    size = 16 << 20
    results = pool.run_jobs(lambda fill: fill * size, [b"a", b"b"], 2, stream=io.StringIO())
    assert [(len(result), result[:1], error_text) for result, error_text in results] == \
        [(size, b"a", None), (size, b"b", None)]


def test_exception_from_finished_ends_running_jobs_and_propagates(tmp_path):
    class DiskFull(Exception):
        pass

    tag = str(uuid.uuid4())

    def job(kind):
        (tmp_path / f"started_{kind}").write_text("")
        # without die_with_parent only the kill of the job's group can end sleep
        if kind == "sleep":
            subprocess.run(["sleep", "600"], env=tagged_environment(tag))
            return kind
        if not wait_for(lambda: tagged_processes(tag)):
            raise RuntimeError("sleep never started")
        return kind

    def finished(index, result, error_text):
        raise DiskFull(f"no space left for result {index}")

    handlers = [signal.getsignal(number) for number in pool.HANDLED]
    try:
        with pytest.raises(DiskFull, match="no space left for result 1"):
            pool.run_jobs(job, ["sleep", "quick", "queued"], 2, stream=io.StringIO(), finished=finished)
        assert wait_for(lambda: not tagged_processes(tag)), tagged_processes(tag)
    finally:
        kill_tagged(tag)
    assert marker_names(tmp_path) == ["started_quick", "started_sleep"]
    assert [signal.getsignal(number) for number in pool.HANDLED] == handlers


def test_process_left_behind_by_a_job_is_killed_when_the_job_ends():
    tag = str(uuid.uuid4())

    def job(value):
        subprocess.Popen(["sleep", "600"], env=tagged_environment(tag))
        return value

    try:
        assert pool.run_jobs(job, [4, 9], 2, stream=io.StringIO()) == [(4, None), (9, None)]
        assert wait_for(lambda: not tagged_processes(tag)), tagged_processes(tag)
    finally:
        kill_tagged(tag)


@pytest.mark.parametrize("number, ended, not_started, text", [
    (signal.SIGINT, 2, 5, "interrupted by SIGINT: 2 running jobs ended, 5 queued jobs not started"),
    (signal.SIGTERM, 1, 0, "interrupted by SIGTERM: 1 running job ended, 0 queued jobs not started"),
    (signal.SIGHUP, 1, 2, "interrupted by SIGHUP: 1 running job ended, 2 queued jobs not started"),
])
def test_interrupted_names_the_signal(number, ended, not_started, text):
    error = pool.Interrupted(number, ended, not_started)
    assert isinstance(error, pool.JobError)
    assert str(error) == text
    assert error.signal_number == number
    copy = pickle.loads(pickle.dumps(error))
    assert (str(copy), copy.signal_number) == (text, number)


def test_no_jobs_give_no_results():
    assert pool.run_jobs(str, [], 3) == []


@pytest.mark.parametrize("workers", [0, -1, 1.5, "2", None, True])
def test_bad_worker_count_fails(workers):
    with pytest.raises(pool.JobError, match="workers must be a whole number of at least 1"):
        pool.run_jobs(str, [1, 2], workers)


def test_worker_count():
    with pytest.raises(pool.JobError, match="--jobs must be at least 1"):
        pool.worker_count(0)
    assert pool.worker_count(1) == 1
    assert pool.worker_count(3) == 3
    assert pool.worker_count() == len(os.sched_getaffinity(0))

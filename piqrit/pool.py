import ctypes
import os
import signal
import sys
import threading
import time
import traceback
from dataclasses import dataclass
from multiprocessing.connection import Pipe, wait

HANDLED = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)
STOPS = (signal.SIGTSTP, signal.SIGTTOU)
_TRAPPED = HANDLED + STOPS
PR_SET_PDEATHSIG = 1

_prctl = ctypes.CDLL(None, use_errno=True).prctl
_prctl.restype = ctypes.c_int
_prctl.argtypes = [ctypes.c_int] + [ctypes.c_ulong] * 4
_forked_by = None


class JobError(RuntimeError):
    pass


class Interrupted(JobError):
    def __init__(self, signal_number, ended, not_started):
        super().__init__(signal_number, ended, not_started)
        self.signal_number = signal_number
        self.ended = ended
        self.not_started = not_started

    def __str__(self):
        return (f"interrupted by {signal_name(self.signal_number)}: {count_of(self.ended, 'running job')} ended, "
                f"{count_of(self.not_started, 'queued job')} not started")


class SignalReceived(BaseException):
    """Raised in the main thread by the handler that stop_on_signals installs."""

    def __init__(self, number):
        super().__init__(number)
        self.number = number

    def __str__(self):
        return f"interrupted by {signal_name(self.number)}"


def _raise_received(number, frame):
    raise SignalReceived(number)


def stop_on_signals():
    """Have SIGINT, SIGTERM and SIGHUP raise SignalReceived; returns the handlers replaced, for restore_signals.

    A SIGHUP that is ignored, as under nohup, stays ignored. run_jobs traps the same signals while it runs
    and puts this handler back when it returns.
    """
    previous = {}
    for number in HANDLED:
        handler = signal.getsignal(number)
        if number == signal.SIGHUP and handler == signal.SIG_IGN:
            continue
        previous[number] = handler
        signal.signal(number, _raise_received)
    return previous


def restore_signals(previous):
    # a handler installed from C reads back as None and cannot be put back from Python
    for number, handler in previous.items():
        signal.signal(number, signal.SIG_DFL if handler is None else handler)


def count_of(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def signal_name(number):
    try:
        return signal.Signals(number).name
    except ValueError:
        return f"signal {number}"


def _record_forker():
    global _forked_by
    _forked_by = os.getpid()


# subprocess runs this hook only when preexec_fn is given, which is the case die_with_parent needs
os.register_at_fork(before=_record_forker)


def worker_count(requested=None):
    if requested is not None:
        if requested < 1:
            raise JobError("--jobs must be at least 1")
        return requested
    return len(os.sched_getaffinity(0))


def die_with_parent():
    """Have the kernel send SIGKILL to this process when its parent ends, and exit now if it already has.

    Call it first thing in a freshly forked child, or pass the function itself to subprocess.Popen as
    preexec_fn=die_with_parent. The parent is the pid that forked, recorded by a fork hook, so no closure
    is needed. The kernel fires on the end of the thread that forked, not of the whole process, so start
    the child from a thread that lives as long as the child should.
    """
    if _prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        number = ctypes.get_errno()
        raise OSError(number, f"prctl(PR_SET_PDEATHSIG) failed: {os.strerror(number)}")

    # the parent may have ended between the fork and the prctl, which then never fires
    if _forked_by not in (None, os.getpid()) and os.getppid() != _forked_by:
        os._exit(1)


@dataclass
class _Running:
    index: int
    pid: int
    connection: object
    sentinel: int = -1
    released: bool = False
    listening: bool = True
    reply: object = None


class _Trap:
    """The HANDLED signals recorded, with a wakeup pipe for the wait, and the STOPS passed on to the running
    jobs, while run_jobs runs."""

    def __init__(self, running):
        self.received = []
        self.running = running
        self.previous = {number: signal.getsignal(number) for number in _TRAPPED}

        # nohup leaves SIGHUP ignored, and such a run must outlive its terminal
        if self.previous[signal.SIGHUP] == signal.SIG_IGN:
            del self.previous[signal.SIGHUP]

        self.reader, self.writer = os.pipe2(os.O_NONBLOCK | os.O_CLOEXEC)
        self.wakeup = signal.set_wakeup_fd(self.writer, warn_on_full_buffer=False)
        for number in self.previous:
            signal.signal(number, self.pause if number in STOPS else self.record)

    def record(self, number, frame):
        self.received.append(number)

    def pause(self, number, frame):
        # a job's child may ignore SIGTSTP, so the groups get SIGSTOP; SIGTTOU comes from a progress line
        # written to the terminal from the background under stty tostop, and the write is retried on resume
        stopped = []
        for record in self.running.values():
            try:
                os.killpg(record.pid, signal.SIGSTOP)
                stopped.append(record.pid)
            except ProcessLookupError:
                pass

        # fg and bg continue this process alone, which then continues the jobs
        os.kill(os.getpid(), signal.SIGSTOP)
        for pid in stopped:
            try:
                os.killpg(pid, signal.SIGCONT)
            except ProcessLookupError:
                pass

    def drain(self):
        try:
            while os.read(self.reader, 512):
                pass
        except BlockingIOError:
            pass

    def restore(self):
        # a signal held back until all is put back reaches the handler restored, which may raise
        mask = signal.pthread_sigmask(signal.SIG_BLOCK, _TRAPPED)
        try:
            restore_signals(self.previous)
            signal.set_wakeup_fd(self.wakeup)
            os.close(self.reader)
            os.close(self.writer)
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, mask)


def _job_process(function, job, connection, other_end, mask, trapped):
    code = 1
    try:
        die_with_parent()
        other_end.close()
        os.setpgid(0, 0)
        signal.set_wakeup_fd(-1)
        for number in trapped:
            signal.signal(number, signal.SIG_DFL)
        signal.pthread_sigmask(signal.SIG_SETMASK, mask)

        # a process outside the terminal's foreground group stops when it reads the terminal, or writes
        # to it under stty tostop, so the job reads /dev/null and its writes go through
        signal.signal(signal.SIGTTOU, signal.SIG_IGN)
        empty = os.open(os.devnull, os.O_RDONLY)
        os.dup2(empty, 0)
        os.close(empty)

        # hold until run_jobs lets the job go
        connection.recv()
        try:
            reply = ("ok", function(job))
        except Exception as error:
            reply = ("error", str(error) or type(error).__name__)
        try:
            connection.send(reply)
        except Exception as error:
            connection.send(("error", f"the job's result could not be sent back: {error}"))
        code = 0
    except BaseException:
        traceback.print_exc()
    finally:
        for stream in (sys.stdout, sys.stderr):
            try:
                stream.flush()
            except Exception:
                pass
        os._exit(code)


def _start(function, index, job, running, trap):
    parent_end, child_end = Pipe()
    for stream in (sys.stdout, sys.stderr):
        stream.flush()

    # signals wait until the job process has reset its handlers and leads its group, so a SIGTSTP
    # stops it too, and a signal that arrives meanwhile is seen before the job is let go
    mask = signal.pthread_sigmask(signal.SIG_BLOCK, _TRAPPED)
    try:
        pid = os.fork()
        if pid == 0:
            _job_process(function, job, child_end, parent_end, mask, list(trap.previous))
        record = running[index] = _Running(index, pid, parent_end)
        child_end.close()
        try:
            os.setpgid(pid, pid)
        except (ProcessLookupError, PermissionError):
            pass
        record.sentinel = os.pidfd_open(pid)
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, mask)

    if not trap.received:
        try:
            parent_end.send("go")
            record.released = True
        except OSError:
            pass


def _receive(connection):
    try:
        return connection.recv()
    except (EOFError, ConnectionResetError):
        return None
    except Exception as error:
        return ("error", f"unreadable reply from the job process: {error}")


def _kill_group(pid):
    try:
        os.killpg(pid, signal.SIGKILL)
    except ProcessLookupError:
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def _reap(record):
    _, status = os.waitpid(record.pid, 0)
    record.connection.close()
    if record.sentinel >= 0:
        os.close(record.sentinel)
    return os.waitstatus_to_exitcode(status)


def _end_all(running):
    for record in running.values():
        _kill_group(record.pid)
    for record in running.values():
        _reap(record)
    running.clear()


def _outcome(record):
    if record.reply is None and record.listening and record.connection.poll():
        record.reply = _receive(record.connection)

    # the job's process stays a zombie until reaped, so its group id cannot be reused yet
    _kill_group(record.pid)
    code = _reap(record)

    if record.reply is None:
        if code < 0:
            return None, f"job process was killed by {signal_name(-code)} before it sent a result"
        return None, f"job process exited with code {code} before it sent a result"
    kind, value = record.reply
    return (value, None) if kind == "ok" else (None, value)


def run_jobs(function, jobs, workers, label=str, stream=sys.stderr, finished=None):
    """Run function(job) for every job, each in a forked process of its own, at most workers at a time.

    Returns [(result, error_text)] in job order, error_text None for a job that succeeded. Failures do
    not raise. finished(index, result, error_text), if given, is called in this process as each job ends,
    in the order they end. SIGINT, SIGTERM or SIGHUP stops the queue, kills every running job's process
    group and raises Interrupted, and so does an exception from finished, which then propagates. A SIGHUP
    that was ignored when run_jobs was called, as under nohup, stays ignored.

    SIGTSTP (Ctrl-Z), or SIGTTOU for a progress line written from the background under stty tostop, sends
    SIGSTOP to every running job's process group and then to this process. When this process is continued,
    it continues the groups it stopped and the run goes on. The previous
    handlers are restored when run_jobs returns or raises.

    Each job process leads its own process group, so a terminal's Ctrl-C reaches only this process, and
    it dies with this process, even on SIGKILL. Whatever is left in a job's group when the job ends is
    killed. Call only from the main thread.
    """
    jobs = list(jobs)
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise JobError(f"workers must be a whole number of at least 1, not {workers!r}")
    if threading.current_thread() is not threading.main_thread():
        raise JobError("run_jobs must be called from the main thread, which alone receives signals")
    if not jobs:
        return []

    outcomes = [None] * len(jobs)
    waiting = list(range(len(jobs)))
    running = {}
    done = 0
    started = time.monotonic()
    trap = _Trap(running)
    try:
        try:
            while not trap.received:
                # fill the free workers
                while waiting and len(running) < workers and not trap.received:
                    index = waiting.pop(0)
                    _start(function, index, jobs[index], running, trap)
                if trap.received or not running:
                    break

                # wait for a reply, an exit or a signal
                watched = {trap.reader: None}
                for record in running.values():
                    watched[record.sentinel] = record
                    if record.listening:
                        watched[record.connection.fileno()] = record
                ready = wait(list(watched))
                if trap.reader in ready:
                    trap.drain()

                exited = []
                for handle in ready:
                    record = watched[handle]
                    if record is None:
                        continue
                    if handle == record.sentinel:
                        exited.append(record)
                    elif record.listening:
                        record.reply = _receive(record.connection)
                        record.listening = False

                # report in the order the jobs end
                for record in exited:
                    result, error_text = outcomes[record.index] = _outcome(record)
                    del running[record.index]
                    done += 1
                    elapsed = time.monotonic() - started
                    name = label(jobs[record.index])
                    line = "done" if error_text is None else f"FAILED {error_text}"
                    print(f"[{done}/{len(jobs)} {elapsed:6.0f} s] {name}: {line}", file=stream, flush=True)
                    if finished is not None:
                        finished(record.index, result, error_text)
        except BaseException:
            _end_all(running)
            raise

        # both counts are zero after a normal end
        ended = sum(record.released for record in running.values())
        not_started = len(waiting) + len(running) - ended
        _end_all(running)
    finally:
        trap.restore()

    if trap.received:
        raise Interrupted(trap.received[0], ended, not_started)
    return outcomes

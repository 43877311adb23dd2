import os
import signal
import time
from pathlib import Path

TAG_VARIABLE = "PIQRIT_TEST_TAG"


def tagged_processes(tag, variable=TAG_VARIABLE):
    """Pids of the live processes whose environment holds variable=tag, zombies left out."""
    entry = f"{variable}={tag}".encode()
    found = []
    for folder in Path("/proc").iterdir():
        if not folder.name.isdigit():
            continue

        # a process can end or turn into a zombie while it is read
        try:
            environment = (folder / "environ").read_bytes()
            state = (folder / "stat").read_text().rpartition(")")[2].split()[0]
        except (OSError, IndexError):
            continue
        if state not in ("Z", "X") and entry in environment.split(b"\0"):
            found.append(int(folder.name))
    return sorted(found)


def process_states(tag, variable=TAG_VARIABLE):
    """Name and state letter of every tagged process, from /proc/PID/stat."""
    found = {}
    for pid in tagged_processes(tag, variable):
        try:
            text = Path(f"/proc/{pid}/stat").read_text()
        except OSError:
            continue
        name, _, rest = text.partition("(")[2].rpartition(")")
        found[pid] = (name, rest.split()[0])
    return found


def kill_tagged(tag, variable=TAG_VARIABLE):
    """SIGKILL to every live process that carries the tag, for the cleanup after a failed check."""
    for pid in tagged_processes(tag, variable):
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def wait_for(predicate, tries=200, pause=0.05):
    """Call predicate until it returns a true value or the tries run out, and return its last value."""
    if tries < 1:
        raise ValueError(f"tries must be at least 1, not {tries}")
    for attempt in range(tries):
        value = predicate()
        if value or attempt == tries - 1:
            return value
        time.sleep(pause)

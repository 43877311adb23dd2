import errno
import json
import os
import stat
import subprocess
import sys

import pytest

from piqrit.characterize import output
from piqrit.characterize.output import LOCK, OutputError, OutputLock, open_output, remove_leftovers, write_whole
from piqrit.corners import get_corner
from conftest import ROOT

HOLDER = """
import sys
import time

from piqrit.characterize.output import OutputLock

lock = OutputLock(sys.argv[1], "piqrit characterize --cell holder_cell")
lock.note_run_folder("build/runs/holder")
print("held", flush=True)
time.sleep(600)
"""


def umask_of(mask, action):
    earlier = os.umask(mask)
    try:
        return action()
    finally:
        os.umask(earlier)


def mode_of(path):
    return stat.S_IMODE(path.stat().st_mode)


# one run a folder

def test_second_lock_names_the_holder(tmp_path):
    with OutputLock(tmp_path, "piqrit characterize --cell first_cell") as first:
        first.note_run_folder("build/runs/first")
        with pytest.raises(OutputError) as refused:
            OutputLock(tmp_path, "piqrit characterize --cell second_cell")
    text = str(refused.value)
    assert f"--out {tmp_path} is held by another run, pid {os.getpid()}" in text
    assert "`piqrit characterize --cell first_cell`" in text and "run folder build/runs/first" in text


def test_released_lock_lets_the_next_run_in(tmp_path):
    OutputLock(tmp_path, "first").release()
    with OutputLock(tmp_path, "second") as second:
        assert json.loads((tmp_path / LOCK).read_text())["command"] == "second"
        assert second.descriptor >= 0


def test_lock_of_a_killed_run_is_free(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    holder = subprocess.Popen([sys.executable, "-c", HOLDER, str(tmp_path)], env=environment,
                              stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline() == "held\n"
        with pytest.raises(OutputError, match=f"pid {holder.pid} started .* run folder build/runs/holder"):
            OutputLock(tmp_path, "second")
    finally:
        holder.kill()
        holder.wait()
    OutputLock(tmp_path, "third").release()


def test_unreadable_holder_record_is_said_so(tmp_path, monkeypatch):
    monkeypatch.setattr(output, "HOLDER_READS", 2)
    monkeypatch.setattr(output, "HOLDER_PAUSE", 0.0)
    with OutputLock(tmp_path, "first") as first:
        os.ftruncate(first.descriptor, 0)
        os.pwrite(first.descriptor, b"{garbled", 0)
        with pytest.raises(OutputError, match="whose record in .* cannot be read"):
            OutputLock(tmp_path, "second")


def test_lock_file_that_cannot_be_written_fails_and_frees_the_lock(tmp_path, monkeypatch):
    def full(descriptor, data, offset):
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))

    monkeypatch.setattr(output.os, "pwrite", full)
    with pytest.raises(OutputError, match=f"cannot write the lock file {tmp_path / LOCK}: No space left on device"):
        OutputLock(tmp_path, "first")
    monkeypatch.undo()
    OutputLock(tmp_path, "second").release()


def test_lock_in_a_folder_that_cannot_be_written_fails(tmp_path):
    (tmp_path / LOCK).mkdir()
    with pytest.raises(OutputError, match="cannot open the lock file"):
        OutputLock(tmp_path, "first")


def test_open_output_refuses_a_held_folder_before_making_corner_folders(tmp_path):
    corner = get_corner("sensor_sleep")
    with OutputLock(tmp_path, "first"):
        with pytest.raises(OutputError, match="held by another run"):
            open_output([], [corner], tmp_path, "second")
    assert not (tmp_path / corner.name).exists()


# file modes

@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o077, 0o600), (0o002, 0o664)])
def test_new_file_takes_the_umask(tmp_path, mask, mode):
    path = tmp_path / "cell.lib"
    umask_of(mask, lambda: write_whole("library\n", path))
    assert path.read_text() == "library\n" and mode_of(path) == mode
    assert [item.name for item in tmp_path.iterdir()] == ["cell.lib"]


@pytest.mark.parametrize("earlier, mask", [(0o644, 0o077), (0o600, 0o022), (0o640, 0o002)])
def test_rewritten_file_keeps_its_mode(tmp_path, earlier, mask):
    path = tmp_path / "cell.lib"
    path.write_text("earlier\n")
    path.chmod(earlier)
    umask_of(mask, lambda: write_whole("library\n", path))
    assert path.read_text() == "library\n" and mode_of(path) == earlier


def test_failed_write_leaves_the_earlier_file_and_no_leftover(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text("earlier\n")
    with pytest.raises(TypeError):
        write_whole(None, path)
    assert path.read_text() == "earlier\n"
    assert [item.name for item in tmp_path.iterdir()] == ["cell.lib"]


# leftovers of dead runs

def test_leftovers_are_removed_and_nothing_else(tmp_path):
    corner = tmp_path / "sensor_sleep"
    corner.mkdir()
    leftovers = [corner / ".clock_buffer-k2_8qz0a.tmp", corner / ".storage_6t-abcdefgh.tmp",
                 tmp_path / ".run_summary-0123abcd.tmp", corner / ".piqrit-x1y2z3w4.tmp"]
    kept = [corner / "clock_buffer.lib", corner / ".clock_buffer-short.tmp", corner / "clock_buffer-abcdefgh.tmp",
            corner / ".clock_buffer-ABCDEFGH.tmp", tmp_path / "run_summary.json", tmp_path / LOCK]
    for path in leftovers + kept:
        path.write_text("x")
    (corner / ".folder-abcdefgh.tmp").mkdir()

    removed = remove_leftovers([tmp_path, corner])
    assert sorted(removed) == sorted(leftovers)
    assert all(path.exists() for path in kept) and (corner / ".folder-abcdefgh.tmp").is_dir()


def test_open_output_removes_leftovers_of_the_folders_it_writes(tmp_path):
    written, other = tmp_path / "sensor_sleep", tmp_path / "sensor_burst"
    for folder in (written, other):
        folder.mkdir()
        (folder / ".clock_buffer-k2_8qz0a.tmp").write_text("x")
    lock, removed = open_output([], [get_corner("sensor_sleep")], tmp_path, "first")
    lock.release()
    assert removed == [written / ".clock_buffer-k2_8qz0a.tmp"]
    assert (other / ".clock_buffer-k2_8qz0a.tmp").exists()


def test_git_ignores_leftovers_and_the_lock():
    names = ["liberty/sky130/sensor_sleep/.clock_buffer-k2_8qz0a.tmp", "liberty/sky130/.run_summary-0123abcd.tmp",
             f"liberty/sky130/{LOCK}"]
    result = subprocess.run(["git", "check-ignore", "--no-index", *names], cwd=ROOT, capture_output=True, text=True)
    assert result.stdout.split() == names, result.stderr
    kept = subprocess.run(["git", "check-ignore", "--no-index", "liberty/sky130/sensor_sleep/clock_buffer.lib"],
                          cwd=ROOT, capture_output=True, text=True)
    assert kept.returncode == 1


def test_signal_during_open_output_releases_the_lock(tmp_path, monkeypatch):
    def interrupted(*arguments):
        raise KeyboardInterrupt

    monkeypatch.setattr(output, "remove_leftovers", interrupted)
    with pytest.raises(KeyboardInterrupt):
        open_output([], [get_corner("sensor_sleep")], tmp_path, "first")
    OutputLock(tmp_path, "second").release()

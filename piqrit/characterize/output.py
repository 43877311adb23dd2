import errno
import fcntl
import json
import os
import re
import stat
import tempfile
import time
from datetime import datetime
from pathlib import Path

from piqrit.liberty import library_path

SUMMARY = "run_summary.json"
LOCK = ".piqrit-lock"

# what write_whole leaves beside its target when the run is killed: .NAME-XXXXXXXX.tmp
LEFTOVER = re.compile(r"\..+-[a-z0-9_]{8}\.tmp")

# the holder writes its record just after it takes the lock, so a second run may find it empty at first
HOLDER_READS = 20
HOLDER_PAUSE = 0.05


class OutputError(RuntimeError):
    pass


def current_umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask


def write_whole(text, path):
    """Write beside the target and rename, so a reader never sees half a file.

    The file keeps the mode of the one it replaces, and a new file takes the mode that the umask gives.
    """
    path = Path(path)
    try:
        mode = stat.S_IMODE(path.stat().st_mode)
    except FileNotFoundError:
        mode = 0o666 & ~current_umask()
    handle = tempfile.NamedTemporaryFile("w", dir=path.parent, prefix=f".{path.stem}-", suffix=".tmp",
                                         delete=False)
    try:
        with handle:
            handle.write(text)
        os.chmod(handle.name, mode)
        os.replace(handle.name, path)
    except BaseException:
        Path(handle.name).unlink(missing_ok=True)
        raise


class OutputLock:
    """An advisory lock on an output folder, held by one run at a time.

    The kernel drops a flock when the last descriptor of the lock file closes, so a run that dies, even by
    SIGKILL, frees the folder. The lock file itself stays, holding the record of its last holder.
    """

    def __init__(self, root, command):
        self.path = Path(root) / LOCK
        self.record = {"pid": os.getpid(), "started": datetime.now().isoformat(timespec="seconds"),
                       "command": command, "run_folder": None}
        try:
            self.descriptor = os.open(self.path, os.O_RDWR | os.O_CREAT | os.O_CLOEXEC, 0o666)
        except OSError as error:
            raise OutputError(f"--out {root}: cannot open the lock file {self.path}: {error.strerror}") from None
        try:
            fcntl.flock(self.descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except OSError as error:
            os.close(self.descriptor)
            if error.errno not in (errno.EWOULDBLOCK, errno.EAGAIN):
                raise OutputError(f"--out {root}: cannot lock {self.path}: {error.strerror}") from None
            raise OutputError(f"--out {root} is held by another run, {holder_text(self.path)}; "
                              "wait for it to end or choose another --out") from None
        try:
            self.write()
        except BaseException:
            self.release()
            raise

    def write(self):
        data = (json.dumps(self.record) + "\n").encode()
        try:
            os.ftruncate(self.descriptor, 0)
            os.pwrite(self.descriptor, data, 0)
        except OSError as error:
            raise OutputError(f"cannot write the lock file {self.path}: {error.strerror}") from None

    def note_run_folder(self, folder):
        self.record["run_folder"] = str(folder)
        self.write()

    def release(self):
        if self.descriptor >= 0:
            os.close(self.descriptor)
            self.descriptor = -1

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.release()


def holder_text(path):
    for attempt in range(HOLDER_READS):
        try:
            record = json.loads(Path(path).read_text())
            return (f"pid {record['pid']} started {record['started']} with `{record['command']}`"
                    + (f", run folder {record['run_folder']}" if record["run_folder"] else ""))
        except (OSError, ValueError, KeyError, TypeError):
            if attempt < HOLDER_READS - 1:
                time.sleep(HOLDER_PAUSE)
    return f"whose record in {path} cannot be read"


def prepare_output(cells, corners, out_root):
    """Make every corner folder and prove it writable, so that a bad --out stops the run before it simulates."""
    out_root = Path(out_root)
    for corner in corners:
        folder = out_root / corner.name
        try:
            folder.mkdir(parents=True, exist_ok=True)
        except (FileExistsError, NotADirectoryError):
            raise OutputError(f"--out {out_root}: {folder} or a folder above it is a file, "
                              "not a folder") from None
        except OSError as error:
            raise OutputError(f"--out {out_root}: cannot make {folder}: {error.strerror}") from None
        for cell in cells:
            path = library_path(cell.name, corner.name, out_root)
            if path.exists() and not path.is_file():
                raise OutputError(f"--out {out_root}: {path} exists and is not a file")
        try:
            with tempfile.NamedTemporaryFile(dir=folder, prefix=".piqrit-", suffix=".tmp"):
                pass
        except OSError as error:
            raise OutputError(f"--out {out_root}: cannot write in {folder}: {error.strerror}") from None


def remove_leftovers(folders):
    """Remove the temporary files of dead runs; call only while holding the folders' lock."""
    removed = []
    for folder in folders:
        for path in sorted(Path(folder).iterdir()):
            if LEFTOVER.fullmatch(path.name) and path.is_file() and not path.is_symlink():
                try:
                    path.unlink()
                except FileNotFoundError:
                    continue
                except OSError as error:
                    raise OutputError(f"cannot remove {path}, left by a run that ended early: "
                                      f"{error.strerror}") from None
                removed.append(path)
    return removed


def open_output(cells, corners, out_root, command):
    """Lock --out, make its corner folders and clear what dead runs left there.

    Returns the held lock and the files removed.
    """
    out_root = Path(out_root)
    try:
        out_root.mkdir(parents=True, exist_ok=True)
    except (FileExistsError, NotADirectoryError):
        raise OutputError(f"--out {out_root} or a folder above it is a file, not a folder") from None
    except OSError as error:
        raise OutputError(f"--out {out_root}: cannot make it: {error.strerror}") from None
    lock = OutputLock(out_root, command)
    try:
        prepare_output(cells, corners, out_root)
        removed = remove_leftovers([out_root] + [out_root / corner.name for corner in corners])
    except BaseException:
        lock.release()
        raise
    return lock, removed

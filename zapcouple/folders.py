# ---------------------------------------------------------------------------
# folders.py : output folders held by one run
# ---------------------------------------------------------------------------

import errno
import fcntl
import json
import os
import shutil
import tempfile
import tomllib
from pathlib import Path

RECORD_FILE = "folder.toml"
LOCK_FILE   = ".lock"
RUN_FOLDER  = "run"

FULL         = "full"
QUIET_ONLY   = "quiet-only"
CHECK        = "check"
QUIET_SUFFIX = "_quiet"

RECORD_KEYS = ("kind", "configuration", "grid")

# folders held, by device and inode, with the holding pid, which a forked child does not share
_HELD = {}


class FolderError(Exception):
    pass


def output_folder(base, configuration_name, grid_path, kind=FULL):
    """The folder of one configuration, grid and kind, named from the grid file."""
    name = Path(grid_path).stem + (QUIET_SUFFIX if kind == QUIET_ONLY else "")
    return Path(base) / configuration_name / name


class RunFolder:
    """An output folder that one run holds at a time, with a run folder that starts empty.

    A folder given a grid, configuration or kind records them when it is first taken,
    and a run that differs in any of them is refused rather than allowed to replace
    the results. So is a folder that holds files and no record.
    """

    def __init__(self, path, grid_path=None, configuration=None, kind=None):
        self.path = Path(path)
        self.run = self.path / RUN_FOLDER
        values = {"kind": kind, "configuration": configuration,
                  "grid": grid_key(grid_path) if grid_path else None}
        self.record = {name: value for name, value in values.items() if value is not None}
        self._lock = None
        self._held = None

    def __enter__(self):
        if self.path.exists() and not self.path.is_dir():
            raise FolderError(f"{self.path} is a file, not a folder; give another --out")
        if self.path.is_dir():
            self._check_record()
        self.path.mkdir(parents=True, exist_ok=True)

        # Closing any descriptor of the lock file drops a record lock of this process,
        # so a folder already held here is refused before the file is opened again.
        status = self.path.stat()
        held = (status.st_dev, status.st_ino)
        if _HELD.get(held) == os.getpid():
            raise FolderError(f"{self.path} is in use by another run; wait for it or give another --out")
        lock = open(self.path / LOCK_FILE, "w")
        try:
            fcntl.lockf(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except OSError as error:
            lock.close()
            if error.errno not in (errno.EACCES, errno.EAGAIN):
                raise
            raise FolderError(f"{self.path} is in use by another run; wait for it or give another --out") from None
        self._lock, self._held = lock, held
        _HELD[held] = os.getpid()

        try:
            self._claim()
            if self.run.exists():
                shutil.rmtree(self.run)
            self.run.mkdir()
        except BaseException:
            self.__exit__(None, None, None)
            raise
        return self

    def __exit__(self, *exception):
        if self._lock is not None:
            fcntl.lockf(self._lock, fcntl.LOCK_UN)
            self._lock.close()
            _HELD.pop(self._held, None)
            self._lock, self._held = None, None
        return False

    def _check_record(self):
        """Refuse a folder taken for another run, or one of files and no record; None when it is new."""
        if not self.record:
            return None
        path = self.path / RECORD_FILE
        if not path.is_file():
            found = sorted(entry.name for entry in self.path.iterdir() if entry.name != LOCK_FILE)
            if found:
                shown = ", ".join(found[:3]) + (" ..." if len(found) > 3 else "")
                raise FolderError(f"{self.path} holds files of no zapcouple run ({shown}) and no {RECORD_FILE}; "
                                  f"give a new or empty folder")
            return None
        recorded = read_record(path)
        differing = [name for name in RECORD_KEYS if recorded.get(name) != self.record.get(name)]
        if differing:
            raise FolderError(f"{self.path} holds the results of {describe(recorded, differing)} and this run "
                              f"is of {describe(self.record, differing)}; remove it or give another --out")
        return recorded

    def _claim(self):
        # checked again under the lock, because another run may have taken the folder since
        if self.record and self._check_record() is None:
            write_atomic(self.path / RECORD_FILE, record_text(self.record))


# ---------------------------------------------------------------------------
# Folder record
# ---------------------------------------------------------------------------

def record_text(record):
    return "".join(f"{name} = {json.dumps(record[name])}\n" for name in RECORD_KEYS if name in record)


def read_record(path):
    """Kind, configuration and grid that a folder was taken for."""
    path = Path(path)
    try:
        record = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FolderError(f"{path} does not exist, so {path.parent} is no zapcouple folder") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FolderError(f"{path} is garbled: {error}") from None
    unknown = sorted(set(record) - set(RECORD_KEYS))
    strings = all(isinstance(value, str) and value for value in record.values())
    if unknown or not strings:
        raise FolderError(f"{path} is garbled: it must hold only non-empty strings named "
                          f"{', '.join(RECORD_KEYS)}")
    return record


def describe(record, names=RECORD_KEYS):
    return ", ".join(f"{name} {record.get(name, 'none')}" for name in names)


def grid_key(grid_path):
    # A grid inside the working folder is recorded relative to it, so a copy of the
    # project (signoff runs each fault in one) still owns the folders it copied.
    resolved = Path(grid_path).resolve()
    try:
        return str(resolved.relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(resolved)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def file_mode():
    """Mode of an ordinary new file under the process umask."""
    mask = os.umask(0)
    os.umask(mask)
    return 0o666 & ~mask


def write_atomic(path, text):
    """Write through a temporary file in the same folder, renamed when complete."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w", newline="") as stream:
            # mkstemp makes the file 0600, which would hide results from the rest of the team
            os.fchmod(stream.fileno(), file_mode())
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def check_writable(path):
    """Refuse a file that could not be written, before any run, by writing a probe beside it."""
    path = Path(path)
    if path.is_dir():
        raise FolderError(f"{path} is a folder, not a file")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, probe = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
        os.close(handle)
        os.unlink(probe)
    except OSError as error:
        raise FolderError(f"{path} cannot be written: {error.strerror} ({error.filename or path.parent})") from None
    return path

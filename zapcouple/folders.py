# ---------------------------------------------------------------------------
# folders.py : output folders held by one run
# ---------------------------------------------------------------------------

import errno
import fcntl
import os
import shutil
import tempfile
from pathlib import Path

OWNER_FILE = "grid.txt"
LOCK_FILE = ".lock"
RUN_FOLDER = "run"

# folders held by this process, by device and inode
_HELD = set()


class FolderError(Exception):
    pass


def output_folder(base, configuration_name, grid_path):
    """The folder of one configuration and one grid, named from the grid file."""
    return Path(base) / configuration_name / Path(grid_path).stem


class RunFolder:
    """An output folder that one run holds at a time, with a run folder that starts empty.

    The folder records the grid that owns it, so a run of another grid that happens to share
    the file name is refused rather than allowed to replace that grid's summary.
    """

    def __init__(self, path, grid_path=None):
        self.path = Path(path)
        self.run = self.path / RUN_FOLDER
        self.grid = grid_key(grid_path) if grid_path else None
        self._lock = None
        self._held = None

    def __enter__(self):
        self.path.mkdir(parents=True, exist_ok=True)

        # Closing any descriptor of the lock file drops a record lock of this process,
        # so a folder already held here is refused before the file is opened again.
        status = self.path.stat()
        held = (status.st_dev, status.st_ino)
        if held in _HELD:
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
        _HELD.add(held)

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
            _HELD.discard(self._held)
            self._lock, self._held = None, None
        return False

    def _claim(self):
        if self.grid is None:
            return
        owner = self.path / OWNER_FILE
        if owner.is_file():
            recorded = owner.read_text().strip()
            if recorded != self.grid:
                raise FolderError(f"{self.path} holds the results of grid {recorded}; "
                                  f"remove it or give another --out")
        else:
            write_atomic(owner, self.grid + "\n")


def grid_key(grid_path):
    # A grid inside the working folder is recorded relative to it, so a copy of the
    # project (signoff runs each fault in one) still owns the folders it copied.
    resolved = Path(grid_path).resolve()
    try:
        return str(resolved.relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(resolved)


def write_atomic(path, text):
    """Write through a temporary file in the same folder, renamed when complete."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w", newline="") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path

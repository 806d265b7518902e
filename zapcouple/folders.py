# ---------------------------------------------------------------------------
# folders.py : output folders held by one run
# ---------------------------------------------------------------------------

import fcntl
import os
import shutil
import tempfile
from pathlib import Path

OWNER_FILE = "grid.txt"
LOCK_FILE = ".lock"
RUN_FOLDER = "run"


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

    def __enter__(self):
        self.path.mkdir(parents=True, exist_ok=True)
        self._lock = open(self.path / LOCK_FILE, "w")
        try:
            fcntl.flock(self._lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            self._lock.close()
            self._lock = None
            raise FolderError(f"{self.path} is in use by another run; wait for it or give another --out")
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
            fcntl.flock(self._lock, fcntl.LOCK_UN)
            self._lock.close()
            self._lock = None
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

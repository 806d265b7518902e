# ---------------------------------------------------------------------------
# test_folders.py : run folders, grid ownership and atomic writes
# ---------------------------------------------------------------------------

import multiprocessing
import os
import shutil
import signal
import time
from pathlib import Path

import pytest

from zapcouple.folders import FolderError, RunFolder, output_folder, write_atomic


def grid(tmp_path, folder, name="sample.toml"):
    path = tmp_path / folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("# grid\n")
    return path


def hold(path, grid_path, started, release):
    with RunFolder(path, grid_path):
        started.set()
        release.wait(60)


# ---------------------------------------------------------------------------
# Folder names
# ---------------------------------------------------------------------------

def test_output_folder_named_from_configuration_and_grid(tmp_path):
    assert output_folder(tmp_path, "tt", "tests/cases/ci_sample.toml") == tmp_path / "tt" / "ci_sample"
    assert output_folder(tmp_path, "tt", "a/nand2_1_grid.toml") != output_folder(tmp_path, "tt", "ci_sample.toml")


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def test_run_folder_starts_empty(tmp_path):
    source = grid(tmp_path, "cases")
    out = tmp_path / "out"
    with RunFolder(out, source) as folder:
        (folder.run / "worker-1").mkdir()
        (folder.run / "worker-1" / "old.sp").write_text("* old\n")
        (folder.path / "summary.csv").write_text("kept\n")
    with RunFolder(out, source) as folder:
        assert list(folder.run.iterdir()) == []
        assert (folder.path / "summary.csv").read_text() == "kept\n"


def test_run_folder_refuses_another_grid(tmp_path):
    first, second = grid(tmp_path, "one"), grid(tmp_path, "two")
    out = output_folder(tmp_path / "bench", "tt", first)
    assert out == output_folder(tmp_path / "bench", "tt", second)
    with RunFolder(out, first) as folder:
        (folder.path / "summary.csv").write_text("first\n")
    with pytest.raises(FolderError, match="holds the results of grid"):
        with RunFolder(out, second):
            pass
    assert (out / "summary.csv").read_text() == "first\n"


def test_run_folder_same_grid_again(tmp_path):
    source = grid(tmp_path, "cases")
    for _ in range(2):
        with RunFolder(tmp_path / "out", source) as folder:
            assert folder.run.is_dir()


def test_run_folder_in_a_copy_of_the_project(tmp_path, monkeypatch):
    # a copied project keeps owning its folders, because the grid is recorded relative
    # to the working folder
    project = tmp_path / "project"
    grid(project, "tests/cases")
    monkeypatch.chdir(project)
    with RunFolder(Path("build/check"), "tests/cases/sample.toml"):
        pass
    copy = tmp_path / "copy"
    shutil.copytree(project, copy)
    monkeypatch.chdir(copy)
    with RunFolder(Path("build/check"), "tests/cases/sample.toml") as folder:
        assert folder.run.is_dir()
    assert (copy / "build" / "check" / "grid.txt").read_text() == "tests/cases/sample.toml\n"


def test_run_folder_copy_still_refuses_another_grid(tmp_path, monkeypatch):
    project = tmp_path / "project"
    grid(project, "tests/cases")
    grid(project, "other")
    monkeypatch.chdir(project)
    with RunFolder(Path("build/check"), "tests/cases/sample.toml"):
        pass
    with pytest.raises(FolderError, match="holds the results of grid tests/cases/sample.toml"):
        with RunFolder(Path("build/check"), "other/sample.toml"):
            pass


def test_run_folder_held_by_another_process(tmp_path):
    source = grid(tmp_path, "cases")
    out = tmp_path / "out"
    context = multiprocessing.get_context("fork")
    started, release = context.Event(), context.Event()
    holder = context.Process(target=hold, args=(out, source, started, release))
    holder.start()
    try:
        assert started.wait(60)
        with pytest.raises(FolderError, match="in use by another run"):
            with RunFolder(out, source):
                pass
    finally:
        release.set()
        holder.join(60)
    with RunFolder(out, source) as folder:
        assert folder.run.is_dir()


def test_run_folder_released_after_refusal(tmp_path):
    first, second = grid(tmp_path, "one"), grid(tmp_path, "two")
    out = tmp_path / "out"
    with RunFolder(out, first):
        pass
    with pytest.raises(FolderError):
        with RunFolder(out, second):
            pass
    with RunFolder(out, first) as folder:
        assert folder.run.is_dir()


# ---------------------------------------------------------------------------
# Atomic writes
# ---------------------------------------------------------------------------

def test_write_atomic(tmp_path):
    path = write_atomic(tmp_path / "deep" / "summary.csv", "a,b\n")
    assert path.read_text() == "a,b\n"
    assert sorted(item.name for item in path.parent.iterdir()) == ["summary.csv"]


def test_write_atomic_keeps_old_file_on_failure(tmp_path, monkeypatch):
    path = write_atomic(tmp_path / "summary.csv", "old\n")

    def broken(*arguments):
        raise OSError("disk full")
    monkeypatch.setattr("zapcouple.folders.os.replace", broken)
    with pytest.raises(OSError, match="disk full"):
        write_atomic(path, "new\n")
    assert path.read_text() == "old\n"
    assert [item.name for item in Path(tmp_path).iterdir()] == ["summary.csv"]


# ---------------------------------------------------------------------------
# Locks of killed runs
# ---------------------------------------------------------------------------

def hold_with_child(path, grid_path, started, pids):
    # the forked child keeps the lock file open, as a pool worker does
    with RunFolder(path, grid_path):
        child = os.fork()
        if child == 0:
            signal.pthread_sigmask(signal.SIG_BLOCK, [signal.SIGTERM])
            time.sleep(600)
            os._exit(0)
        pids.put(child)
        started.set()
        time.sleep(600)


def running(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state not in ("Z", "X")


def test_forked_child_does_not_hold_the_lock(tmp_path):
    source = grid(tmp_path, "cases")
    out = tmp_path / "out"
    context = multiprocessing.get_context("fork")
    started, pids = context.Event(), context.Queue()
    holder = context.Process(target=hold_with_child, args=(out, source, started, pids))
    holder.start()
    child = None
    try:
        assert started.wait(60)
        child = pids.get(timeout=60)
        with pytest.raises(FolderError, match="in use by another run"):
            with RunFolder(out, source):
                pass
        holder.kill()
        holder.join()
        assert running(child)
        with RunFolder(out, source) as folder:
            assert folder.run.is_dir()
    finally:
        holder.kill()
        if child is not None:
            os.kill(child, signal.SIGKILL)


def test_run_folder_held_twice_in_one_process(tmp_path):
    # a second hold in the same process is refused, and it does not drop the first
    source = grid(tmp_path, "cases")
    out = tmp_path / "out"
    context = multiprocessing.get_context("fork")
    with RunFolder(out, source):
        with pytest.raises(FolderError, match="in use by another run"):
            with RunFolder(out, source):
                pass
        checker = context.Process(target=refused_elsewhere, args=(out, source))
        checker.start()
        checker.join(60)
        assert checker.exitcode == 0
    with RunFolder(out, source) as folder:
        assert folder.run.is_dir()


def refused_elsewhere(out, source):
    try:
        with RunFolder(out, source):
            os._exit(1)
    except FolderError:
        os._exit(0)

# ---------------------------------------------------------------------------
# test_folders.py : run folders, grid ownership and atomic writes
# ---------------------------------------------------------------------------

import multiprocessing
import os
import shutil
import signal
import stat
import time
from pathlib import Path

import pytest
from test_lifetime import running

from zapcouple.folders import (CHECK, FULL, QUIET_ONLY, FolderError, RunFolder, check_writable, output_folder,
                               read_record, write_atomic)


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


def test_output_folder_of_quiet_only_runs(tmp_path):
    grid_path = "tests/cases/ci_sample.toml"
    assert output_folder(tmp_path, "tt", grid_path, QUIET_ONLY) == tmp_path / "tt" / "ci_sample_quiet"
    assert output_folder(tmp_path, "tt", grid_path, FULL) == output_folder(tmp_path, "tt", grid_path)
    assert output_folder(tmp_path, "tt", grid_path, CHECK) == tmp_path / "tt" / "ci_sample"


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
    assert (copy / "build" / "check" / "folder.toml").read_text() == 'grid = "tests/cases/sample.toml"\n'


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
# Failed runs
# ---------------------------------------------------------------------------

class Failed(Exception):
    pass


def fail_in(out, source, error=None, write=None):
    """Enter a run folder, write a deck in its run folder and fail."""
    with pytest.raises(type(error) if error else Failed):
        with RunFolder(out, source, "tt", FULL) as folder:
            (folder.run / "worker-1").mkdir()
            (folder.run / "worker-1" / "deck.sp").write_text("* deck\n")
            if write:
                write()
            raise error or Failed("stopped")


@pytest.mark.parametrize("error", [None, KeyboardInterrupt()], ids=["failed", "interrupted"])
def test_failed_run_removes_the_folders_it_made(error, tmp_path):
    source = grid(tmp_path, "cases")
    fail_in(tmp_path / "build" / "bench" / "out", source, error)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cases"]


def test_failed_run_keeps_earlier_results(tmp_path):
    source = grid(tmp_path, "cases")
    out = tmp_path / "out"
    with RunFolder(out, source, "tt", FULL):
        pass
    filled(out)
    fail_in(out, source)
    assert sorted(path.name for path in out.iterdir()) == [".lock", "folder.toml", "summary.csv"]
    assert (out / "summary.csv").read_text() == "kept\n"


def test_failed_run_leaves_an_empty_folder_empty(tmp_path):
    source = grid(tmp_path, "cases")
    out = tmp_path / "out"
    out.mkdir()
    fail_in(out, source)
    assert list(out.iterdir()) == []


def test_failed_run_keeps_a_folder_another_wrote_into(tmp_path):
    source = grid(tmp_path, "cases")
    out = tmp_path / "build" / "bench" / "out"
    fail_in(out, source, write=lambda: (tmp_path / "build" / "notes.txt").write_text("mine\n"))
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["notes.txt"]


def test_failed_run_keeps_the_deck_its_error_names(tmp_path):
    source = grid(tmp_path, "cases")
    out = tmp_path / "out"
    deck = out / "run" / "worker-1" / "deck.sp"
    fail_in(out, source, Failed(f"ngspice exited with 1 (deck {deck}, log {deck.with_suffix('.log')})"))
    assert deck.read_text() == "* deck\n"
    assert (out / "folder.toml").is_file()


def test_lock_file_removed_before_it_was_locked(tmp_path, monkeypatch):
    # a run that opened the lock file of a failed run before that run removed it
    source = grid(tmp_path, "cases")
    out = tmp_path / "out"
    out.mkdir()

    def open_then_removed(path, mode):
        stream = open(path, mode)
        Path(path).unlink()
        return stream
    monkeypatch.setattr("zapcouple.folders.open", open_then_removed, raising=False)
    with pytest.raises(FolderError, match="is in use by another run"):
        with RunFolder(out, source, "tt", FULL):
            pass
    assert not (out / "folder.toml").exists()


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
# Folder records
# ---------------------------------------------------------------------------

def filled(out):
    """A folder of earlier results, with a file in its run folder."""
    (out / "run").mkdir(parents=True, exist_ok=True)
    (out / "run" / "kept.sp").write_text("* kept\n")
    (out / "summary.csv").write_text("kept\n")
    return out


def contents(out):
    return {path.relative_to(out): path.read_bytes() for path in sorted(out.rglob("*")) if path.is_file()}


def test_record_written_once(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    source = grid(tmp_path, "cases")
    out = tmp_path / "out"
    with RunFolder(out, source, "tt", FULL):
        pass
    assert (out / "folder.toml").read_text() == 'kind = "full"\nconfiguration = "tt"\ngrid = "cases/sample.toml"\n'
    assert read_record(out / "folder.toml") == {"kind": "full", "configuration": "tt", "grid": "cases/sample.toml"}
    with RunFolder(out, source, "tt", FULL) as folder:
        assert folder.run.is_dir()


@pytest.mark.parametrize("recorded, asked, named", [
    (("tt", FULL), ("tt_hot", FULL), "configuration tt and this run is of configuration tt_hot"),
    (("tt_hot", FULL), ("tt", FULL), "configuration tt_hot and this run is of configuration tt"),
    (("tt", FULL), ("tt", QUIET_ONLY), "kind full and this run is of kind quiet-only"),
    (("tt", QUIET_ONLY), ("tt", FULL), "kind quiet-only and this run is of kind full"),
    (("tt", FULL), ("tt", CHECK), "kind full and this run is of kind check"),
])
def test_record_refuses_another_run(recorded, asked, named, tmp_path):
    source = grid(tmp_path, "cases")
    out = tmp_path / "out"
    with RunFolder(out, source, *recorded):
        pass
    filled(out)
    before = contents(out)
    with pytest.raises(FolderError, match=named):
        with RunFolder(out, source, *asked):
            pass
    assert contents(out) == before


def test_record_refuses_another_grid(tmp_path):
    first, second = grid(tmp_path, "one"), grid(tmp_path, "two")
    out = tmp_path / "out"
    with RunFolder(out, first, "tt", FULL):
        pass
    filled(out)
    before = contents(out)
    with pytest.raises(FolderError, match=f"grid {first} and this run is of grid {second}"):
        with RunFolder(out, second, "tt", FULL):
            pass
    assert contents(out) == before


def test_record_refuses_a_folder_of_other_files(tmp_path):
    out = filled(tmp_path / "mine")
    (out / "notes.txt").write_text("mine\n")
    before = contents(out)
    with pytest.raises(FolderError, match=r"holds files of no zapcouple run \(notes.txt, run, summary.csv\) "
                                          r"and no folder.toml"):
        with RunFolder(out, grid(tmp_path, "cases"), "tt", FULL):
            pass
    # nothing is left behind either, not even the lock file
    assert contents(out) == before
    assert sorted(path.name for path in out.iterdir()) == ["notes.txt", "run", "summary.csv"]


def test_record_refuses_a_folder_of_an_older_bench(tmp_path):
    # folders of the first bench recorded the grid alone in grid.txt
    out = filled(tmp_path / "out")
    (out / "grid.txt").write_text("cases/sample.toml\n")
    with pytest.raises(FolderError, match=r"\(grid.txt, run, summary.csv\) and no folder.toml"):
        with RunFolder(out, grid(tmp_path, "cases"), "tt", FULL):
            pass


def test_record_takes_an_empty_folder(tmp_path):
    out = tmp_path / "empty"
    out.mkdir()
    with RunFolder(out, grid(tmp_path, "cases"), "tt", FULL) as folder:
        assert folder.run.is_dir()
    assert (out / "folder.toml").is_file()


def test_record_refuses_a_file(tmp_path):
    out = tmp_path / "summary.csv"
    out.write_text("kept\n")
    with pytest.raises(FolderError, match="is a file, not a folder"):
        with RunFolder(out, grid(tmp_path, "cases"), "tt", FULL):
            pass
    assert out.read_text() == "kept\n"


@pytest.mark.parametrize("text, cause", [
    ('kind = "full"\nconfiguration = \n', "garbled"),
    ('kind = "full"\nconfiguration = "tt"\ncorner = "tt"\n', "must hold only"),
    ('kind = "full"\nconfiguration = 1\n', "must hold only"),
    ('kind = ""\n', "must hold only"),
    ("\xff\n", "garbled"),
])
def test_record_garbled(text, cause, tmp_path):
    out = filled(tmp_path / "out")
    (out / "folder.toml").write_bytes(text.encode("latin-1"))
    before = contents(out)
    with pytest.raises(FolderError, match=f"folder.toml is {cause}" if cause == "garbled" else cause):
        with RunFolder(out, grid(tmp_path, "cases"), "tt", FULL):
            pass
    assert contents(out) == before


def test_record_missing(tmp_path):
    with pytest.raises(FolderError, match="folder.toml does not exist"):
        read_record(tmp_path / "folder.toml")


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


# ---------------------------------------------------------------------------
# File modes and writable paths
# ---------------------------------------------------------------------------

@pytest.fixture
def umask():
    previous = os.umask(0o022)
    yield
    os.umask(previous)


@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o027, 0o640), (0o077, 0o600)])
def test_write_atomic_mode_under_umask(mask, mode, tmp_path, umask):
    os.umask(mask)
    path = write_atomic(tmp_path / "summary.csv", "a,b\n")
    assert stat.S_IMODE(path.stat().st_mode) == mode
    write_atomic(path, "c,d\n")
    assert stat.S_IMODE(path.stat().st_mode) == mode


def test_record_mode_under_umask(tmp_path, umask):
    with RunFolder(tmp_path / "out", grid(tmp_path, "cases"), "tt", FULL):
        pass
    assert stat.S_IMODE((tmp_path / "out" / "folder.toml").stat().st_mode) == 0o644


def test_check_writable(tmp_path):
    # the folders made for the probe go again, and the report makes them when it is written
    path = check_writable(tmp_path / "reports" / "new" / "report.md")
    assert path == tmp_path / "reports" / "new" / "report.md"
    assert list(tmp_path.iterdir()) == []


def test_check_writable_under_a_file(tmp_path):
    (tmp_path / "taken").write_text("kept\n")
    with pytest.raises(FolderError, match=r"taken/report.md cannot be written: "):
        check_writable(tmp_path / "taken" / "report.md")


def test_check_writable_keeps_a_file_of_another_kind(tmp_path):
    notes = tmp_path / "notes.md"
    notes.write_text("# Notes\n\nkept\n")
    with pytest.raises(FolderError, match="exists and is no zapcouple report"):
        check_writable(notes)
    assert notes.read_text() == "# Notes\n\nkept\n"


@pytest.mark.parametrize("line, replaced", [(3, True), (5, True), (6, False)])
def test_check_writable_replaces_a_report(tmp_path, line, replaced):
    report = tmp_path / "report.md"
    report.write_text("\n" * (line - 1) + "Generated by `zapcouple bench --report report.md`.\n")
    if replaced:
        assert check_writable(report) == report
    else:
        with pytest.raises(FolderError, match="no zapcouple report"):
            check_writable(report)


def test_check_writable_a_folder(tmp_path):
    with pytest.raises(FolderError, match="is a folder, not a file"):
        check_writable(tmp_path)

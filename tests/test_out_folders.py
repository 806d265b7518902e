# ---------------------------------------------------------------------------
# test_out_folders.py : bench output folders and report paths, before any run
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from zapcouple import cli
from zapcouple.folders import FULL, QUIET_ONLY, grid_key, record_text

GRID  = "tests/cases/nand2_1_100um.toml"
OTHER = "tests/cases/ci_sample.toml"


class Reached(Exception):
    pass


class Stops(list):
    """Run folders where the bench was stopped, and what each held then."""
    held = None


@pytest.fixture
def stopped(monkeypatch):
    """Stop a bench run where its first case would be timed, and note its run folder and what
    the output folder held at that point."""
    seen = Stops()

    def stop(setup, cases, ranges=None):
        seen.append(setup.work_dir)
        seen.held = contents(setup.work_dir.parent), sorted(setup.work_dir.iterdir())
        raise Reached("stopped before OpenSTA")
    monkeypatch.setattr("zapcouple.bench.prepare_cases", stop)
    return seen


def bench(tmp_path, tt_liberty, request, *extra, grid=GRID):
    command = ["--build", str(tmp_path / "build"), "bench", "--grid", str(request.config.rootpath / grid),
               "--liberty", str(tt_liberty), *extra]
    try:
        return cli.main(command)
    except Reached:
        return "reached"


def earlier(out, request, kind=FULL, configuration="tt", grid=GRID):
    """A folder of earlier results, recorded for the run given."""
    (out / "run").mkdir(parents=True)
    (out / "run" / "kept.sp").write_text("* kept\n")
    (out / "summary.csv").write_text("kept\n")
    record = {"kind": kind, "configuration": configuration, "grid": grid_key(request.config.rootpath / grid)}
    (out / "folder.toml").write_text(record_text(record))
    return out


def contents(out):
    return {path.relative_to(out): path.read_bytes() for path in sorted(out.rglob("*")) if path.is_file()}


def one_line(capsys):
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1, error
    return error


# ---------------------------------------------------------------------------
# --out refusals
# ---------------------------------------------------------------------------

def test_out_refuses_a_folder_of_other_files(tmp_path, tt_liberty, request, capsys, stopped):
    out = tmp_path / "mine"
    (out / "run").mkdir(parents=True)
    (out / "run" / "notes.txt").write_text("mine\n")
    (out / "summary.csv").write_text("mine\n")
    before = contents(out)
    assert bench(tmp_path, tt_liberty, request, "--out", str(out)) == 1
    assert "holds files of no zapcouple run (run, summary.csv) and no folder.toml" in one_line(capsys)
    assert contents(out) == before
    assert stopped == []


@pytest.mark.parametrize("record, extra, named", [
    ({"configuration": "tt_hot"}, [], "configuration tt_hot and this run is of configuration tt"),
    ({"grid": OTHER}, [], "ci_sample.toml and this run is of grid"),
    ({"kind": QUIET_ONLY}, [], "kind quiet-only and this run is of kind full"),
    ({"kind": FULL}, ["--quiet-only"], "kind full and this run is of kind quiet-only"),
])
def test_out_refuses_another_run(record, extra, named, tmp_path, tt_liberty, request, capsys, stopped):
    out = earlier(tmp_path / "out", request, **record)
    before = contents(out)
    assert bench(tmp_path, tt_liberty, request, "--out", str(out), *extra) == 1
    assert named in one_line(capsys)
    assert contents(out) == before
    assert stopped == []


@pytest.mark.parametrize("kind, extra", [(FULL, []), (QUIET_ONLY, ["--quiet-only"])])
def test_out_takes_its_own_folder(kind, extra, tmp_path, tt_liberty, request, stopped):
    out = earlier(tmp_path / "out", request, kind=kind)
    record = (out / "folder.toml").read_bytes()
    assert bench(tmp_path, tt_liberty, request, "--out", str(out), *extra) == "reached"
    assert stopped == [out / "run"]
    assert stopped.held[1] == []

    # the stopped run removes the run folder and lock file it made, and keeps the earlier results and record
    assert sorted(path.name for path in out.iterdir()) == ["folder.toml", "summary.csv"]
    assert (out / "summary.csv").read_text() == "kept\n"
    assert (out / "folder.toml").read_bytes() == record


def test_out_takes_a_new_folder(tmp_path, tt_liberty, request, stopped):
    out = tmp_path / "new" / "out"
    assert bench(tmp_path, tt_liberty, request, "--out", str(out), "--quiet-only") == "reached"
    assert stopped.held[0][Path("folder.toml")].decode() == record_text(
        {"kind": QUIET_ONLY, "configuration": "tt", "grid": grid_key(request.config.rootpath / GRID)})

    # the stopped run made both folders, and removes them
    assert not (tmp_path / "new").exists()


@pytest.mark.parametrize("extra, folder", [([], "nand2_1_100um"), (["--quiet-only"], "nand2_1_100um_quiet")])
def test_default_folder_of_each_kind(extra, folder, tmp_path, tt_liberty, request, stopped):
    assert bench(tmp_path, tt_liberty, request, *extra) == "reached"
    assert stopped == [tmp_path / "build" / "bench" / "tt" / folder / "run"]


# ---------------------------------------------------------------------------
# Report paths
# ---------------------------------------------------------------------------

def test_report_path_checked_before_any_run(tmp_path, tt_liberty, request, capsys, stopped):
    (tmp_path / "taken").write_text("kept\n")
    report = tmp_path / "taken" / "report.md"
    assert bench(tmp_path, tt_liberty, request, "--report", str(report)) == 1
    assert f"{report} cannot be written" in one_line(capsys)
    assert stopped == []
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("name", ["summary.csv", "folder.toml", "run/report.md"])
def test_report_refused_on_a_file_of_the_folder(name, tmp_path, tt_liberty, request, capsys, stopped):
    out = earlier(tmp_path / "out", request)
    before = contents(out)
    assert bench(tmp_path, tt_liberty, request, "--out", str(out), "--report", str(out / name)) == 1
    # an existing file of the folder is no report, so the earlier check refuses it
    line = one_line(capsys)
    assert "would replace a file of the output folder" in line or "exists and is no zapcouple report" in line
    assert contents(out) == before
    assert stopped == []

# ---------------------------------------------------------------------------
# test_cli.py : refusals, errors and interrupts of the command line
# ---------------------------------------------------------------------------

import argparse
import errno
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from zapcouple import bench, characterise, cli, steps, study
from zapcouple.folders import FULL, RunFolder

CI_SAMPLE = "tests/cases/ci_sample.toml"


def one_line(capsys):
    error = capsys.readouterr().err
    assert "Traceback" not in error
    lines = error.splitlines()
    assert len(lines) == 1, error
    return lines[0]


@pytest.fixture
def no_study(monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("a table run was started before every input was checked")
    monkeypatch.setattr(study, "table_study", refuse)
    monkeypatch.setattr(study, "cost_study", refuse)


@pytest.fixture
def build(tmp_path, tt_liberty):
    """A build folder holding the tt Liberty, as characterise leaves it."""
    folder = tmp_path / "build"
    (folder / "lib" / "tt").mkdir(parents=True)
    shutil.copyfile(tt_liberty, cli.library_path(folder, "tt"))
    return folder


def grid(tmp_path, lengths="[300]"):
    path = tmp_path / "grid.toml"
    path.write_text(f'cells = ["sg13g2_nand2_1"]\nlengths_um = {lengths}\nfractions = [0.5]\n'
                    'slews_ps = [40]\nedges = ["rise"]\n')
    return path


# ---------------------------------------------------------------------------
# Worker count
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, message", [("0", "0 is not a count of processes; give 1 or more"),
                                            ("-1", "-1 is not a count of processes; give 1 or more"),
                                            ("x", "'x' is not a whole number")])
def test_workers_refused(value, message, capsys, no_study):
    assert cli.main(["--workers", value, "steps", "--configs", "tt"]) == 2
    assert one_line(capsys) == f"zapcouple: error: argument --workers: {message} (see zapcouple --help)"


@pytest.mark.parametrize("value", ["1", "3"])
def test_workers_taken(value, four_cores):
    assert cli.parser().parse_args(["--workers", value, "steps"]).workers == int(value)


def test_process_count_edge():
    assert cli.process_count("1") == 1
    with pytest.raises(argparse.ArgumentTypeError):
        cli.process_count("0")


def test_unknown_option_one_line(capsys):
    assert cli.main(["bench", "--nokit"]) == 2
    assert one_line(capsys).startswith("zapcouple: error: unrecognized arguments: --nokit")


@pytest.mark.parametrize("value", ["none", "0"])
def test_granted_cores_garbled(value, monkeypatch, capsys):
    monkeypatch.setenv("OMP_NUM_THREADS", value)
    assert cli.main(["steps"]) == 1
    assert f"OMP_NUM_THREADS='{value}'" in one_line(capsys)


# ---------------------------------------------------------------------------
# Grid files through the command line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lengths", ["[300, 300]", "[300, 300.0]", "[100, 300, 100]"])
def test_bench_repeated_length(lengths, tmp_path, tt_liberty, capsys):
    status = cli.main(["--build", str(tmp_path / "build"), "bench", "--grid", str(grid(tmp_path, lengths)),
                       "--liberty", str(tt_liberty)])
    assert status == 1
    assert "lengths_um repeats " in one_line(capsys)
    assert not (tmp_path / "build").exists()


# ---------------------------------------------------------------------------
# Every input before the first simulation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fault, message", [("missing", "does not exist"), ("garbled", "grid.toml"),
                                            ("repeated", "lengths_um repeats 300, so those cases would run twice")])
@pytest.mark.parametrize("command", [["steps", "--configs", "tt"], ["cost"]])
def test_bad_grid_before_table_runs(command, fault, message, build, tmp_path, capsys, no_study):
    path = grid(tmp_path, "[300, 300]" if fault == "repeated" else "[300]")
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        path.write_text('cells = ["sg13g2_nand2_1"\n')
    status = cli.main(["--build", str(build), *command, "--grid", str(path)])
    assert status == 1
    assert message in one_line(capsys)


@pytest.mark.parametrize("command", [["steps", "--configs", "tt", "--grid", CI_SAMPLE], ["cost", "--grid", CI_SAMPLE]])
def test_missing_liberty_before_table_runs(command, tmp_path, capsys, no_study):
    assert cli.main(["--build", str(tmp_path / "build"), *command]) == 1
    line = one_line(capsys)
    assert "zapcouple_tt.lib does not exist; run zapcouple characterise first" in line


# first table of the built library, as check_numbers names it
FIRST_TABLE = "cell (sg13g2_nand2_1) / pin (Y) / timing (related_pin A) / cell_rise (delay_template)"


def plant_nan(lib, throughout=False):
    """NaN in the last value of the first table (5 ns and 300 fF, which no bench case looks up),
    or in every value of that table."""
    text = lib.read_text()
    start = text.index("values (")
    end = text.index(");", start)
    if throughout:
        table = re.sub(r'"[^"]*"', lambda row: '"' + ", ".join(["nan"] * (row.group().count(",") + 1)) + '"',
                       text[start:end])
        lib.write_text(text[:start] + table + text[end:])
    else:
        closing = text.rindex('"', start, end)
        first = text.rindex(",", start, closing) + 1
        lib.write_text(text[:first] + " nan" + text[closing:])


@pytest.mark.parametrize("throughout", [False, True], ids=["corner", "throughout"])
@pytest.mark.parametrize("command", [["steps", "--configs", "tt", "--grid", CI_SAMPLE], ["cost", "--grid", CI_SAMPLE]])
def test_nan_liberty_before_table_runs(command, throughout, build, capsys, no_study):
    plant_nan(cli.library_path(build, "tt"), throughout)
    assert cli.main(["--build", str(build), *command]) == 1
    assert one_line(capsys).endswith(f": {FIRST_TABLE}: values holds 'nan', which is not a finite number")


@pytest.mark.parametrize("throughout", [False, True], ids=["corner", "throughout"])
@pytest.mark.parametrize("command", [["bench"], ["check"]])
def test_nan_liberty_refused(command, throughout, build, tmp_path, capsys, request):
    lib = cli.library_path(build, "tt")
    plant_nan(lib, throughout)
    status = cli.main(["--build", str(tmp_path / "out"), *command, "--grid", str(request.config.rootpath / CI_SAMPLE),
                       "--liberty", str(lib)])
    assert status == 1
    assert one_line(capsys) == f"zapcouple: error: {lib}: {FIRST_TABLE}: values holds 'nan', which is not a finite number"
    assert not (tmp_path / "out").exists()


@pytest.mark.slow
@pytest.mark.parametrize("command", [["steps", "--configs", "tt"], ["cost"]])
def test_outside_index_before_table_runs(command, build, capsys, no_study, request):
    grid_path = request.config.rootpath / "tests" / "cases" / "just_past_index.toml"
    assert cli.main(["--build", str(build), *command, "--grid", str(grid_path)]) == 1
    line = one_line(capsys)
    assert "outside the characterised indexes, so nothing was simulated" in line
    assert "driver/Y: load 300.1 fF" in line


@pytest.mark.slow
def test_steps_and_cost_run_structure_study_after_checks(build, monkeypatch, capsys):
    # stand-in table runs, so only the structure study of the CI sample simulates
    monkeypatch.setattr(study, "table_study", lambda kit, config, cell, folder, workers=None: study.TableStudy(
        config.name, cell, [0], [steps.deviation("d_0_0", 100.1, 100.0)], [], {"rule": 1.0, "reference": 2.0}, 1))
    def cost_study(kit, config, names, folder, workers=None):
        indexes = {study.BEFORE: characterise.FIRST_INDEX, study.AFTER: characterise.library_index()}
        cells = [study.CellCost(name, 1, {label: index.points for label, index in indexes.items()},
                                {label: float(index.points) for label, index in indexes.items()}) for name in names]
        library = study.IndexCost(indexes, cells, 1.0)
        return study.CostStudy(config.name, study.TableCost(list(names), 4, {"uniform": 4.0, "rule": 1.0}), library)
    monkeypatch.setattr(study, "cost_study", cost_study)
    assert cli.main(["--build", str(build), "--workers", "2", "steps", "--configs", "tt", "--grid", CI_SAMPLE]) == 0
    assert "values outside the bound of 0.2 % or 0.5 ps: 0" in capsys.readouterr().out
    assert cli.main(["--build", str(build), "--workers", "2", "cost", "--grid", CI_SAMPLE]) == 0
    out = capsys.readouterr().out
    assert "quiet structure cases (tt)" in out
    assert "whole library" in out


def test_steps_unknown_cell(capsys, no_study):
    assert cli.main(["steps", "--cell", "nokit_cell", "--configs", "tt"]) == 1
    assert "nokit_cell is not a library cell" in one_line(capsys)


def test_steps_repeated_configuration(capsys, no_study):
    assert cli.main(["steps", "--configs", "tt", "ff", "tt"]) == 1
    assert one_line(capsys) == "zapcouple: error: --configs names tt more than once"


@pytest.mark.parametrize("command", [["steps", "--configs", "tt"], ["cost"], ["bench"]])
def test_report_in_a_file_refused(command, tmp_path, capsys, no_study):
    blocker = tmp_path / "notes"
    blocker.write_text("a file, not a folder\n")
    status = cli.main(["--build", str(tmp_path / "build"), *command, "--report", str(blocker / "report.md")])
    assert status == 1
    assert f"{blocker / 'report.md'} cannot be written" in one_line(capsys)
    assert not (tmp_path / "build").exists()


def test_report_that_is_a_folder(tmp_path, capsys, no_study):
    assert cli.main(["steps", "--configs", "tt", "--report", str(tmp_path)]) == 1
    assert "is a folder" in one_line(capsys)


# ---------------------------------------------------------------------------
# Operating system errors
# ---------------------------------------------------------------------------

def test_permission_error_one_line(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "build" / "characterise" / "tt"

    def refuse(self):
        raise PermissionError(errno.EACCES, "Permission denied", str(folder / ".lock"))
    monkeypatch.setattr(RunFolder, "__enter__", refuse)
    assert cli.main(["--build", str(tmp_path / "build"), "characterise"]) == 1
    assert one_line(capsys) == f"zapcouple: error: {folder / '.lock'}: permission denied"


def test_build_under_a_file(tmp_path, capsys):
    blocker = tmp_path / "build"
    blocker.write_text("a file, not a folder\n")
    assert cli.main(["--build", str(blocker / "inner"), "characterise"]) == 1
    line = one_line(capsys)
    assert line.startswith(f"zapcouple: error: {blocker / 'inner'}")
    assert line.endswith("not a directory")


def test_error_text_keeps_one_line():
    assert cli.error_text(ValueError("first\nsecond")) == "first second"
    assert cli.error_text(KeyError("SIGNOFF_DIR is not set")) == "SIGNOFF_DIR is not set"
    assert cli.error_text(OSError(errno.EXDEV, "Invalid cross-device link", "a", None, "b")) == \
        "a to b: invalid cross-device link"


# ---------------------------------------------------------------------------
# Interrupts
# ---------------------------------------------------------------------------

def test_interrupt_keeps_summary(tmp_path, tt_liberty, monkeypatch, capsys, request):
    out = tmp_path / "out"
    with RunFolder(out, request.config.rootpath / CI_SAMPLE, "tt", FULL):
        pass
    summary = out / "summary.csv"
    summary.write_text("cell,length_um,fraction,slew_ps,edge,figure,value,unit\n")
    before = (summary.read_bytes(), cli.file_state(summary))

    def interrupt(*arguments, **options):
        raise KeyboardInterrupt
    monkeypatch.setattr(bench, "prepare_cases", interrupt)
    status = cli.main(["bench", "--grid", str(request.config.rootpath / CI_SAMPLE), "--liberty", str(tt_liberty),
                       "--out", str(out)])
    assert status == 130
    assert one_line(capsys) == f"zapcouple: interrupted; the summary {summary} is unchanged"
    assert (summary.read_bytes(), cli.file_state(summary)) == before

    # no lock is left behind
    with RunFolder(out, request.config.rootpath / CI_SAMPLE, "tt", FULL):
        pass


def test_interrupt_before_any_result(monkeypatch, capsys, tmp_path):
    def interrupt(*arguments, **options):
        raise KeyboardInterrupt
    monkeypatch.setattr(cli.characterise, "characterise", interrupt)
    assert cli.main(["--build", str(tmp_path), "characterise"]) == 130
    assert one_line(capsys) == "zapcouple: interrupted; no summary, Liberty or report was written"


def test_interrupt_names_what_was_written(tmp_path):
    arguments = argparse.Namespace(products=[])
    kept, written, absent = tmp_path / "summary.csv", tmp_path / "report.md", tmp_path / "other.md"
    kept.write_text("old\n")
    written.write_text("old\n")
    for label, path in (("summary", kept), ("report", written), ("second report", absent)):
        cli.will_write(arguments, label, path)
    (tmp_path / ".report.md.new").write_text("new\n")
    (tmp_path / ".report.md.new").replace(written)
    assert cli.kept_products(arguments) == (f"the summary {kept} is unchanged, "
                                            f"the report {written} was written before the interrupt, "
                                            f"the second report {absent} was not written")


# ---------------------------------------------------------------------------
# Characterisation of a grid's cells
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("grid_cells", [["sg13g2_xor2_1", "sg13g2_a21oi_2"], ["sg13g2_a21oi_2", "sg13g2_xor2_1"]])
def test_characterise_grid_cells(tmp_path, monkeypatch, grid_cells):
    grid = tmp_path / "grid.toml"
    grid.write_text(f"cells = {grid_cells!r}\nlengths_um = [300]\nfractions = [0.5]\nslews_ps = [40]\n"
                    "edges = [\"rise\"]\n".replace("'", '"'))
    taken = []

    def stop(kit, config, names, *arguments, **options):
        taken.append((config.name, tuple(names)))
        raise KeyboardInterrupt
    monkeypatch.setattr(cli.characterise, "characterise", stop)
    assert cli.main(["--build", str(tmp_path / "build"), "characterise", "--config", "ss",
                     "--grid", str(grid)]) == 130
    assert taken == [("ss", ("sg13g2_a21oi_2", "sg13g2_xor2_1", "sg13g2_buf_4", "sg13g2_inv_1"))]


SAMPLE = ("sg13g2_nand2_1", "sg13g2_buf_4", "sg13g2_inv_1")


@pytest.mark.parametrize("grid_cells, sample, said", [
    (None, SAMPLE, ""),
    (["sg13g2_nand2_1"], SAMPLE, ""),
    (["sg13g2_xor2_1"], None, "no sample Liberty written, because sg13g2_nand2_1 is not characterised"),
], ids=["whole", "nand2_1", "xor2_1"])
def test_characterise_sample_cells(tmp_path, monkeypatch, capsys, grid_cells, sample, said):
    options = []
    if grid_cells:
        grid = tmp_path / "grid.toml"
        grid.write_text(f"cells = {grid_cells!r}\nlengths_um = [300]\nfractions = [0.5]\nslews_ps = [40]\n"
                        "edges = [\"rise\"]\n".replace("'", '"'))
        options = ["--grid", str(grid)]
    written = {}

    def tables(kit, config, names, *arguments, **options):
        return [SimpleNamespace(cell=name, reruns=0) for name in names], None

    def write(path, library_name, kit, config, tables, generator):
        written[Path(path).name] = tuple(table.cell for table in tables)
        return path
    monkeypatch.setattr(cli.characterise, "characterise", tables)
    monkeypatch.setattr(cli.liberty, "write_liberty", write)
    assert cli.main(["--build", str(tmp_path / "build"), "characterise", "--config", "ss", *options]) == 0
    assert set(written) == {"zapcouple_ss.lib"} | ({"zapcouple_ss_sample.lib"} if sample else set())
    assert written.get("zapcouple_ss_sample.lib") == sample
    out = capsys.readouterr().out
    assert (said in out) if said else "no sample" not in out


@pytest.mark.parametrize("reruns, said", [
    ({}, "points run again on their measured edge: none\n"),
    ({"sg13g2_mux2_1": 112, "sg13g2_buf_8": 8},
     "points run again on their measured edge: sg13g2_mux2_1 112, sg13g2_buf_8 8\n"),
])
def test_characterise_lists_reruns(tmp_path, monkeypatch, capsys, reruns, said):
    def tables(kit, config, names, *arguments, **options):
        return [SimpleNamespace(cell=name, reruns=reruns.get(name, 0)) for name in names], None
    monkeypatch.setattr(cli.characterise, "characterise", tables)
    monkeypatch.setattr(cli.liberty, "write_liberty", lambda path, *arguments: path)
    assert cli.main(["--build", str(tmp_path / "build"), "characterise", "--config", "ss"]) == 0
    assert said in capsys.readouterr().out


def test_characterise_whole_library_by_default(tmp_path, monkeypatch):
    taken = []

    def stop(kit, config, names, *arguments, **options):
        taken.append(tuple(names))
        raise KeyboardInterrupt
    monkeypatch.setattr(cli.characterise, "characterise", stop)
    assert cli.main(["--build", str(tmp_path / "build"), "characterise", "--config", "ff"]) == 130
    assert taken == [cli.cells.LIBRARY_CELLS]


def test_characterise_configurations_in_order(tmp_path, monkeypatch):
    taken = []

    def record(kit, config, names, *arguments, **options):
        taken.append(config.name)
        raise KeyboardInterrupt
    monkeypatch.setattr(cli.characterise, "characterise", record)
    assert cli.main(["--build", str(tmp_path / "build"), "characterise", "--config", "tt_hot", "sf",
                     "--grid", "tests/cases/corner_sample.toml"]) == 130
    assert taken == ["tt_hot"]


@pytest.mark.parametrize("names, cause", [
    (["ss", "tt_gear"], "configuration 'tt_gear' changes only ngspice's options"),
    (["ss", "nokit"], "configuration 'nokit' is not defined"),
    (["sf", "ss", "sf"], "--config names sf more than once"),
])
def test_characterise_configurations_checked_first(tmp_path, monkeypatch, capsys, names, cause):
    def refuse(*arguments, **options):
        raise AssertionError("simulated before every configuration was checked")
    monkeypatch.setattr(cli.characterise, "characterise", refuse)
    assert cli.main(["--build", str(tmp_path / "build"), "characterise", "--config", *names]) == 1
    line = one_line(capsys)
    assert line.startswith("zapcouple: error:") and cause in line
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("text, cause", [
    (None, "does not exist"),
    ("cells = [\"sg13g2_nokit_1\"]\n", "unknown keys"),
    ("cells = [\n", "grid.toml"),
])
def test_characterise_bad_grid(tmp_path, monkeypatch, capsys, text, cause):
    grid = tmp_path / "grid.toml"
    if text is not None:
        grid.write_text(text)

    def refuse(*arguments, **options):
        raise AssertionError("simulated before the grid was read")
    monkeypatch.setattr(cli.characterise, "characterise", refuse)
    assert cli.main(["--build", str(tmp_path / "build"), "characterise", "--config", "ss",
                     "--grid", str(grid)]) == 1
    line = one_line(capsys)
    assert line.startswith("zapcouple: error:") and cause in line
    assert not (tmp_path / "build" / "lib").exists()


# ---------------------------------------------------------------------------
# Worker bound and options placed after the command
# ---------------------------------------------------------------------------

@pytest.fixture
def four_cores(monkeypatch):
    monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    monkeypatch.setattr(cli.os, "sched_getaffinity", lambda pid: {0, 1, 2, 3})


def test_workers_at_the_cores(four_cores):
    assert cli.parser().parse_args(["--workers", "4", "bench"]).workers == 4


@pytest.mark.parametrize("value", ["5", "200"])
def test_workers_past_the_cores(value, four_cores, capsys, no_study):
    assert cli.main(["--workers", value, "steps", "--configs", "tt"]) == 2
    assert one_line(capsys) == (f"zapcouple: error: argument --workers: {value} is more than the 4 cores this "
                                f"process may run on; give 4 or fewer (see zapcouple --help)")


@pytest.mark.parametrize("words, advice", [
    (["bench", "--workers", "2"], "--workers 2; --workers goes before the command, as in zapcouple --workers 2 bench"),
    (["report", "s.csv", "--workers=2"], "--workers=2; --workers goes before the command, as in zapcouple "
                                         "--workers=2 report"),
    (["check", "--build", "b", "--workers"], "--build b --workers; --build and --workers go before the command, "
                                             "as in zapcouple --build b --workers WORKERS check"),
])
def test_top_option_after_the_command(words, advice, capsys):
    assert cli.main(words) == 2
    assert one_line(capsys) == f"zapcouple: error: unrecognized arguments: {advice} (see zapcouple --help)"


def test_unknown_option_has_no_advice(capsys):
    assert cli.main(["bench", "--nokit", "2"]) == 2
    assert one_line(capsys) == "zapcouple: error: unrecognized arguments: --nokit 2 (see zapcouple --help)"


# ---------------------------------------------------------------------------
# Input files that are folders or not text
# ---------------------------------------------------------------------------

@pytest.fixture
def not_inputs(tmp_path):
    folder = tmp_path / "x.toml"
    folder.mkdir()
    binary = tmp_path / "binary.toml"
    binary.write_bytes(b"cells = [\"\xff\xfe\"]\n")
    return folder, binary


@pytest.mark.parametrize("command", [["bench"], ["characterise"], ["check"], ["run"]])
def test_grid_file_that_is_a_folder_or_binary(command, not_inputs, tmp_path, capsys, no_study):
    folder, binary = not_inputs
    assert cli.main(["--build", str(tmp_path / "build"), *command, "--grid", str(folder)]) == 1
    assert one_line(capsys) == f"zapcouple: error: {folder} is a folder, not a grid file"
    assert cli.main(["--build", str(tmp_path / "build"), *command, "--grid", str(binary)]) == 1
    assert one_line(capsys) == f"zapcouple: error: grid file {binary} is not UTF-8 text: byte 10 cannot be decoded"
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("command", [["report"], ["baseline"], ["drift", "--config", "ss", "--summary"]])
def test_summary_that_is_a_folder(command, not_inputs, capsys):
    folder, _ = not_inputs
    assert cli.main([*command, str(folder)]) == 1
    assert one_line(capsys) == f"zapcouple: error: {folder} is a folder, not a summary"


def test_liberty_and_baseline_that_are_folders(not_inputs, capsys, request):
    folder, binary = not_inputs
    grid_path = str(request.config.rootpath / CI_SAMPLE)
    assert cli.main(["bench", "--grid", grid_path, "--liberty", str(folder)]) == 1
    assert one_line(capsys) == f"zapcouple: error: {folder} is a folder, not a Liberty file"
    assert cli.main(["bench", "--grid", grid_path, "--baseline", str(folder)]) == 1
    assert one_line(capsys) == f"zapcouple: error: {folder} is a folder, not a baseline"
    assert cli.main(["bench", "--grid", grid_path, "--baseline", str(binary)]) == 1
    assert one_line(capsys) == f"zapcouple: error: baseline {binary} is not UTF-8 text: byte 10 cannot be decoded"


# ---------------------------------------------------------------------------
# Output folder of zapcouple run, before the characterisation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("default", [False, True], ids=["out", "default"])
@pytest.mark.parametrize("record, cause", [
    (None, "holds files of no zapcouple run (notes.txt) and no folder.toml; give a new or empty folder"),
    ('kind = "full"\nconfiguration = "tt_hot"\ngrid = "grid.toml"\n', "holds the results of configuration tt_hot "
     "and this run is of configuration tt; remove it or give another --out"),
])
def test_run_refuses_the_folder_before_characterising(record, cause, default, tmp_path, monkeypatch, capsys):
    def refuse(*arguments, **options):
        raise AssertionError("characterised before the output folder was checked")
    monkeypatch.setattr(cli.characterise, "characterise", refuse)
    monkeypatch.chdir(tmp_path)
    path = grid(tmp_path)
    out = tmp_path / "build" / "bench" / "tt" / "grid" if default else tmp_path / "mine"
    out.mkdir(parents=True)
    (out / "notes.txt").write_text("mine\n")
    if record:
        (out / "folder.toml").write_text(record)
    before = sorted(out.iterdir())
    status = cli.main(["--build", "build", "run", "--grid", str(path)] + ([] if default else ["--out", str(out)]))
    assert status == 1
    assert one_line(capsys) == f"zapcouple: error: {out.relative_to(tmp_path) if default else out} {cause}"
    assert sorted(out.iterdir()) == before
    assert not (tmp_path / "build" / "characterise").exists()


# ---------------------------------------------------------------------------
# What a failed or refused run leaves
# ---------------------------------------------------------------------------

def test_failed_characterisation_leaves_no_folder(tmp_path, monkeypatch, capsys):
    def fail(kit, config, names, work_dir, **options):
        (work_dir / "worker-1").mkdir()
        (work_dir / "worker-1" / "probe.sp").write_text("* probe\n")
        raise characterise.TimingError("the drive probe window is too short")
    monkeypatch.setattr(cli.characterise, "characterise", fail)
    assert cli.main(["--build", str(tmp_path / "build"), "characterise"]) == 1
    assert one_line(capsys) == "zapcouple: error: the drive probe window is too short"
    assert not (tmp_path / "build").exists()


def test_failed_characterisation_keeps_earlier_files(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "build" / "characterise" / "tt"
    (folder / "run" / "worker-1").mkdir(parents=True)
    (folder / "run" / "worker-1" / "old.sp").write_text("* old\n")
    (folder / ".lock").write_text("")
    (folder / "notes.txt").write_text("mine\n")

    def fail(*arguments, **options):
        raise characterise.TimingError("the drive probe window is too short")
    monkeypatch.setattr(cli.characterise, "characterise", fail)
    assert cli.main(["--build", str(tmp_path / "build"), "characterise"]) == 1
    one_line(capsys)
    # the old run folder was emptied when the run started, as every run does
    assert sorted(path.name for path in folder.iterdir()) == [".lock", "notes.txt"]


def test_refused_bench_leaves_no_report_folder(tmp_path, capsys, request):
    report = tmp_path / "reports" / "new" / "report.md"
    status = cli.main(["--build", str(tmp_path / "build"), "bench", "--grid", str(request.config.rootpath / CI_SAMPLE),
                       "--liberty", str(tmp_path / "nokit.lib"), "--report", str(report)])
    assert status == 1
    assert "nokit.lib does not exist" in one_line(capsys)
    assert sorted(tmp_path.iterdir()) == []

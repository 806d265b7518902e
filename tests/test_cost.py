# ---------------------------------------------------------------------------
# test_cost.py : core-seconds of the step rule and of each index
# ---------------------------------------------------------------------------

import math

import pytest

from zapcouple import characterise, cli, configs, study
from zapcouple.cells import arcs, cell_spec
from zapcouple.characterise import ArcRun, Index

BEFORE  = Index((10.0, 100.0, 1000.0), (1.0, 10.0, 100.0))
AFTER   = Index((10.0, 30.0, 100.0, 1000.0), (1.0, 10.0, 100.0))
INDEXES = {study.BEFORE: BEFORE, study.AFTER: AFTER}

INV  = arcs(cell_spec("sg13g2_inv_1"))
NAND = arcs(cell_spec("sg13g2_nand2_1"))

# deck core-seconds of each arc at each index, and of its probe
DECKS = {
    study.BEFORE: {INV[0].tag: 8.1, NAND[0].tag: 20.0, NAND[1].tag: 32.0},
    study.AFTER:  {INV[0].tag: 17.1, NAND[0].tag: 40.0, NAND[1].tag: 54.0},
}
PROBES = {INV[0].tag: 0.9, NAND[0].tag: 1.0, NAND[1].tag: 1.0}


def arc_runs(label, index=None, order=1, changed=None):
    index = index or INDEXES[label]
    runs = [ArcRun(arc, None, {}, DECKS[label][arc.tag], index.points) for arc in INV + NAND]
    for position, value in (changed or {}).items():
        runs[position].core_seconds = value
    return runs[::order]


def all_runs(order=1):
    return {label: arc_runs(label, order=order) for label in INDEXES}


def one_line(error):
    text = str(error.value)
    assert "\n" not in text
    return text


# ---------------------------------------------------------------------------
# Per-cell arithmetic
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_cell_costs(order):
    names = ["sg13g2_inv_1", "sg13g2_nand2_1"][::order]
    library = study.cell_costs(names, INDEXES, all_runs(order), PROBES)
    found = {cell.cell: cell for cell in library.cells}
    assert [cell.cell for cell in library.cells] == names

    inverter, nand = found["sg13g2_inv_1"], found["sg13g2_nand2_1"]
    assert (inverter.arcs, nand.arcs) == (1, 2)
    assert inverter.table_points == nand.table_points == {study.BEFORE: 9, study.AFTER: 12}
    assert (inverter.points(study.BEFORE), inverter.points(study.AFTER)) == (9, 12)
    assert (nand.points(study.BEFORE), nand.points(study.AFTER)) == (18, 24)
    assert inverter.seconds == pytest.approx({study.BEFORE: 9.0, study.AFTER: 18.0})
    assert nand.seconds == pytest.approx({study.BEFORE: 54.0, study.AFTER: 96.0})
    assert inverter.per_point(study.BEFORE) == pytest.approx(1.0)
    assert inverter.per_point(study.AFTER) == pytest.approx(1.5)
    assert nand.per_point(study.BEFORE) == pytest.approx(3.0)
    assert nand.per_point(study.AFTER) == pytest.approx(4.0)

    # the library mean weighs each cell by its points
    assert library.arcs == 3
    assert (library.points(study.BEFORE), library.points(study.AFTER)) == (27, 36)
    assert library.seconds(study.BEFORE) == pytest.approx(63.0)
    assert library.seconds(study.AFTER) == pytest.approx(114.0)
    assert library.per_point(study.BEFORE) == pytest.approx(63.0 / 27)
    assert library.per_point(study.AFTER) == pytest.approx(114.0 / 36)
    assert library.probe_seconds == pytest.approx(2.9)


def test_step_cost():
    library = study.cell_costs(["sg13g2_inv_1", "sg13g2_nand2_1"], INDEXES, all_runs(), PROBES)
    uniform = [ArcRun(arc, None, {}, seconds, 9) for arc, seconds in zip(INV + NAND, (27.0, 80.0, 82.0))]
    step = study.step_cost(library, uniform)
    assert step.points == 27
    assert step.per_point("uniform") == pytest.approx(7.0)
    assert step.per_point("rule") == pytest.approx(63.0 / 27)
    assert step.ratio == pytest.approx(3.0)


def test_step_cost_uniform_point_count_differs():
    library = study.cell_costs(["sg13g2_inv_1", "sg13g2_nand2_1"], INDEXES, all_runs(), PROBES)
    uniform = [ArcRun(arc, None, {}, 10.0, 9 if arc is not INV[0] else 8) for arc in INV + NAND]
    with pytest.raises(study.CostError) as error:
        study.step_cost(library, uniform)
    assert one_line(error) == (f"{INV[0].tag} ran 8 points with the uniform timing at the first index, "
                               "which has 9 (3 slews by 3 loads)")


def test_step_cost_missing_uniform_arc():
    library = study.cell_costs(["sg13g2_inv_1", "sg13g2_nand2_1"], INDEXES, all_runs(), PROBES)
    uniform = [ArcRun(arc, None, {}, 10.0, 9) for arc in INV + NAND[:1]]
    with pytest.raises(study.CostError) as error:
        study.step_cost(library, uniform)
    assert one_line(error) == f"the uniform and rule runs differ in {NAND[1].tag}"


# ---------------------------------------------------------------------------
# Refused runs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("points", [11, 13])
def test_point_count_differs_from_index(points):
    runs = all_runs()
    runs[study.AFTER][1].points = points
    with pytest.raises(study.CostError) as error:
        study.cell_costs(["sg13g2_inv_1", "sg13g2_nand2_1"], INDEXES, runs, PROBES)
    assert one_line(error) == (f"{NAND[0].tag} ran {points} points at the library index, which has 12 "
                               "(4 slews by 3 loads)")


def test_cell_with_no_runs():
    runs = {label: [run for run in arc_runs(label) if run.arc.cell != "sg13g2_nand2_1"] for label in INDEXES}
    with pytest.raises(study.CostError) as error:
        study.cell_costs(["sg13g2_inv_1", "sg13g2_nand2_1"], INDEXES, runs, PROBES)
    assert one_line(error) == "sg13g2_nand2_1 has no run at the first index"


def test_index_with_no_runs():
    with pytest.raises(study.CostError, match="sg13g2_inv_1 has no run at the library index"):
        study.cell_costs(["sg13g2_inv_1"], INDEXES, {study.BEFORE: arc_runs(study.BEFORE)}, PROBES)


def test_cell_missing_one_timing_group():
    runs = all_runs()
    runs[study.AFTER] = runs[study.AFTER][:-1]
    with pytest.raises(study.CostError) as error:
        study.cell_costs(["sg13g2_inv_1", "sg13g2_nand2_1"], INDEXES, runs, PROBES)
    assert one_line(error) == f"sg13g2_nand2_1 has no run of {NAND[1].tag} at the library index"


@pytest.mark.parametrize("seconds", [0.0, -1.0, math.nan, math.inf, None])
@pytest.mark.parametrize("label", [study.BEFORE, study.AFTER])
def test_core_seconds_not_positive(seconds, label):
    runs = all_runs()
    runs[label] = arc_runs(label, changed={2: seconds})
    with pytest.raises(study.CostError) as error:
        study.cell_costs(["sg13g2_inv_1", "sg13g2_nand2_1"], INDEXES, runs, PROBES)
    assert one_line(error) == (f"{NAND[1].tag} at {study.INDEX_NAMES[label]} took {seconds!r} core-seconds, "
                               "which is not a positive number")


@pytest.mark.parametrize("seconds", [0.0, -0.5, math.nan])
def test_probe_seconds_not_positive(seconds):
    with pytest.raises(study.CostError, match=f"the drive probe of {INV[0].tag} took"):
        study.cell_costs(["sg13g2_inv_1"], INDEXES, {label: arc_runs(label)[:1] for label in INDEXES},
                         {**PROBES, INV[0].tag: seconds})


def test_probe_missing():
    probes = {tag: value for tag, value in PROBES.items() if tag != NAND[0].tag}
    with pytest.raises(study.CostError) as error:
        study.cell_costs(["sg13g2_nand2_1"], INDEXES, {label: arc_runs(label)[1:] for label in INDEXES}, probes)
    assert one_line(error) == f"{NAND[0].tag} has no drive probe time"


def test_run_twice():
    runs = all_runs()
    runs[study.BEFORE].append(runs[study.BEFORE][0])
    with pytest.raises(study.CostError, match=f"{INV[0].tag} ran twice at the first index"):
        study.cell_costs(["sg13g2_inv_1", "sg13g2_nand2_1"], INDEXES, runs, PROBES)


def test_run_of_a_cell_not_costed():
    with pytest.raises(study.CostError) as error:
        study.cell_costs(["sg13g2_inv_1"], INDEXES, all_runs(), PROBES)
    assert one_line(error) == f"runs of {NAND[0].tag}, {NAND[1].tag} are of no cell costed here"


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

class FakeStructures:
    cases = [object()] * 4

    def per_case(self, label):
        return {study.SINGLE_LABEL: 1.6, "rule": 0.4}[label]


def costs(configuration="tt"):
    library = study.cell_costs(["sg13g2_inv_1", "sg13g2_nand2_1"], INDEXES, all_runs(), PROBES)
    uniform = [ArcRun(arc, None, {}, seconds, 9) for arc, seconds in zip(INV + NAND, (27.0, 80.0, 82.0))]
    return study.CostStudy(configuration, study.step_cost(library, uniform), library)


def test_cost_report_holds_every_cell():
    text = study.cost_report("zapcouple cost --config ss", costs("ss"), FakeStructures(), 3, "tt")
    assert text.startswith("# Simulation cost of the characterisation\n\nGenerated by `zapcouple cost --config ss`")
    assert "| Characterisation points (sg13g2_inv_1, sg13g2_nand2_1, ss) | 27 | 7.000 | 2.333 | 3.00 times |" in text
    assert "| Quiet structure cases (tt) | 4 | 1.600 | 0.400 | 4.00 times |" in text
    assert "The structure cases run at tt" in text
    assert "first index (3 slews by 3 loads)" in text
    assert "library index (4 slews by 3 loads, after)" in text
    assert "counted in the figures of both indexes" in text
    assert "| sg13g2_inv_1 | 1 | 9 | 12 | 9 | 12 | 1.000 | 1.500 | 9.0 | 18.0 |" in text
    assert "| sg13g2_nand2_1 | 2 | 9 | 12 | 18 | 24 | 3.000 | 4.000 | 54.0 | 96.0 |" in text
    assert "| whole library | 3 | 9 | 12 | 27 | 36 | 2.333 | 3.167 | 63.0 | 114.0 |" in text


def test_cost_report_at_tt_has_no_structure_note():
    text = study.cost_report("zapcouple cost", costs(), FakeStructures(), 3, "tt")
    assert "| Characterisation points (sg13g2_inv_1, sg13g2_nand2_1, tt) |" in text
    assert "The structure cases run at" not in text


def test_index_table_lines():
    lines = study.index_table(costs().library)
    assert lines[3].split() == ["sg13g2_inv_1", "1", "9", "12", "9", "12", "1.000", "1.500", "9.0", "18.0"]
    assert lines[-1].split() == ["whole", "library", "3", "9", "12", "27", "36", "2.333", "3.167", "63.0", "114.0"]


# ---------------------------------------------------------------------------
# Command line, with stand-in runs
# ---------------------------------------------------------------------------

@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    """Stand-in probes and decks of every library arc at 1 core-second a point, and a stand-in
    structure study; records the work folders."""
    folders = []

    def probe_arcs(inputs, arcs, work_dir, **options):
        folders.append(work_dir)
        return {arc.tag: None for arc in arcs}, {arc.tag: 0.5 for arc in arcs}

    def run_arcs(inputs, arcs, work_dir, mode, index=None, **options):
        folders.append(work_dir / mode)
        return [ArcRun(arc, None, {}, float(index.points) * (3 if mode == "uniform" else 1), index.points)
                for arc in arcs]

    def structure_study(arguments, kit, workers, inputs, folder_name):
        folders.append(cli.study_folder(arguments, folder_name))
        return FakeStructures()

    monkeypatch.setattr(characterise, "probe_arcs", probe_arcs)
    monkeypatch.setattr(characterise, "run_arcs", run_arcs)
    monkeypatch.setattr(cli, "study_cases", lambda arguments, kit, name: (configs.configuration("tt"), [], None))
    monkeypatch.setattr(cli, "structure_study", structure_study)
    return folders


def test_cost_command_per_configuration(stand_in, tmp_path, capsys):
    report = tmp_path / "cost.md"
    status = cli.main(["--build", str(tmp_path / "build"), "--workers", "2", "cost", "--config", "ss",
                       "--report", str(report)])
    assert status == 0
    run = tmp_path / "build" / "cost" / "ss" / "characterise" / "run"
    assert stand_in == [run / "probe", run / "before" / "uniform", run / "before" / "rule", run / "after" / "rule",
                        tmp_path / "build" / "cost" / "ss" / "nand2_1_grid"]
    out = capsys.readouterr().out
    for name in ("sg13g2_nand2_1", "sg13g2_buf_4", "sg13g2_inv_1", "whole library"):
        assert any(line.startswith(name) for line in out.splitlines()), name
    text = report.read_text()
    assert text.splitlines()[2].startswith(f"Generated by `zapcouple --build {tmp_path / 'build'} --workers 2 "
                                           f"cost --config ss --report {report}`")
    for name in ("sg13g2_nand2_1", "sg13g2_buf_4", "sg13g2_inv_1", "whole library"):
        assert f"| {name} |" in text


def test_cost_command_point_count_differs(stand_in, monkeypatch, tmp_path, capsys):
    def short_run(inputs, arcs, work_dir, mode, index=None, **options):
        return [ArcRun(arc, None, {}, 1.0, index.points - 1) for arc in arcs]
    monkeypatch.setattr(characterise, "run_arcs", short_run)
    assert cli.main(["--build", str(tmp_path / "build"), "cost"]) == 1
    assert capsys.readouterr().err == ("zapcouple: error: sg13g2_nand2_1__A__B1 ran 80 points at the first index, "
                                       "which has 81 (9 slews by 9 loads)\n")


def test_cost_unknown_configuration(capsys, tmp_path, monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("simulated before the configuration was checked")
    monkeypatch.setattr(study, "cost_study", refuse)
    assert cli.main(["--build", str(tmp_path / "build"), "cost", "--config", "nokit"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "configuration 'nokit' is not defined" in error
    assert not (tmp_path / "build").exists()

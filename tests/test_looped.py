# ---------------------------------------------------------------------------
# test_looped.py : step rule, looped quiet decks and the step study
# ---------------------------------------------------------------------------

import re

import pytest

from zapcouple import bench, checks, configs, structure
from zapcouple.bench import BenchError, CaseResult
from zapcouple.runner import DeckResult, NgspiceError, check_deck, parse_measures
from zapcouple.sta import PathPoint
from zapcouple.steps import REFERENCE_STEP_PS
from zapcouple.structure import (
    DECK_MEASURES,
    STEP_CEILING_PS,
    STEP_FLOOR_PS,
    STEPS_PER_TRANSITION,
    Case,
    DeckRun,
    deck_text,
    step_ps,
    write_deck,
)

CELL = "sg13g2_nand2_1"
ENDS = "tests/cases/nand2_1_ends.toml"


def points(pin_slew, out_slew):
    return [PathPoint("receiver/A", CELL, 250.0, pin_slew, None),
            PathPoint("vout", "", 385.0, out_slew, None)]


def case(length=300.0, fraction=0.5, slew=40.0, edge="rise"):
    return Case(CELL, length, fraction, slew, edge)


# ---------------------------------------------------------------------------
# Step rule
# ---------------------------------------------------------------------------

def test_rule_constants():
    assert (STEPS_PER_TRANSITION, STEP_FLOOR_PS, STEP_CEILING_PS) == (8.0, 1.0, 6.0)


def test_rule_by_hand():
    # output slew 36 ps is the fastest of 200, 300 and 36 ps: 36 / 8 = 4.5 ps
    assert step_ps(case(slew=200.0), points(300.0, 36.0)) == pytest.approx(4.5)


def test_rule_input_fastest():
    # 40 / 8 = 5 ps
    assert step_ps(case(slew=40.0), points(299.0, 102.8)) == pytest.approx(5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_rule_pin_fastest(order):
    pin, out = points(20.0, 30.0)[::order]
    assert step_ps(case(slew=200.0), [pin, out]) == pytest.approx(2.5)


@pytest.mark.parametrize("fastest, expected", [(7.9, STEP_FLOOR_PS), (8.1, 8.1 / 8),
                                               (47.9, 47.9 / 8), (48.1, STEP_CEILING_PS)])
def test_rule_floor_and_ceiling(fastest, expected):
    assert step_ps(case(slew=200.0), points(300.0, fastest)) == pytest.approx(expected)


def test_tt_step_factor():
    tt_step = configs.CONFIGURATIONS["tt_step"]
    assert tt_step.step_factor == 5.0
    assert configs.CONFIGURATIONS["tt"].step_factor == 1.0
    assert step_ps(case(slew=200.0), points(300.0, 36.0), tt_step.step_factor) == pytest.approx(22.5)


def test_tt_step_factor_past_ceiling():
    # the factor applies after the ceiling
    assert step_ps(case(slew=200.0), points(300.0, 100.0), 5.0) == pytest.approx(5 * STEP_CEILING_PS)


@pytest.mark.parametrize("pin, out, factor", [(float("nan"), 50.0, 1.0), (0.0, 50.0, 1.0),
                                              (-20.0, 50.0, 1.0), (300.0, 50.0, 0.0),
                                              (300.0, 50.0, float("inf"))])
def test_rule_refuses(pin, out, factor):
    with pytest.raises(ValueError):
        step_ps(case(), points(pin, out), factor)


def test_rule_without_points():
    with pytest.raises(ValueError):
        step_ps(case(), [])


@pytest.fixture
def fake_sta(monkeypatch):
    def paths(folder, liberty, verilog, spef, sdc):
        return {("vin", "rise"): points(300.0, 36.0), ("vin", "fall"): points(300.0, 36.0)}
    monkeypatch.setattr(bench, "quiet_paths", paths)
    monkeypatch.setattr(bench, "check_indexes", lambda found, ranges: [])


@pytest.mark.parametrize("name, step", [("tt", 4.5), ("tt_step", 22.5)])
def test_prepare_takes_configuration_factor(kit, tmp_path, fake_sta, name, step):
    setup = bench.standalone_setup(kit, configs.CONFIGURATIONS[name], tmp_path / "nokit.lib", tmp_path)
    prepared = bench.prepare_cases(setup, [case(slew=200.0)], ranges={CELL: None})
    assert prepared[0].step_ps == pytest.approx(step)


# ---------------------------------------------------------------------------
# Looped decks
# ---------------------------------------------------------------------------

@pytest.fixture
def setup(kit, tmp_path):
    return bench.standalone_setup(kit, configs.configuration("tt"), tmp_path / "nokit.lib", tmp_path)


LOOP = [
    DeckRun(4, case(300.0, 0.5, 40.0, "rise"), 5.0, 3166.67),
    DeckRun(7, case(100.0, 1.0, 200.0, "fall"), 6.0, 3433.33),
    DeckRun(9, case(600.0, 0.5, 40.0, "fall"), 2.5, 3955.0),
]


def render(setup, runs):
    return deck_text(setup.kit, runs, setup.wire, setup.thresholds, "* models", "* options",
                     "cells.spice", setup.vdd)


def control_blocks(text):
    """Case index -> (alterparam values, tran line, measure lines) of a deck's control block."""
    control = text.split(".control\n", 1)[1].split(".endc\n", 1)[0]
    found = {}
    for index, body in re.findall(r"^\* case (\d+): \S+\n(.*?)(?=^\* case |\Z)", control, re.MULTILINE | re.DOTALL):
        lines = [line for line in body.splitlines() if line]
        alter = dict(line.split()[1].split("=", 1) for line in lines if line.startswith("alterparam "))
        trans = [line for line in lines if line.startswith("tran ")]
        assert len(trans) == 1
        found[int(index)] = (alter, trans[0], [line for line in lines if line.startswith("meas ")])
    return found


def test_looped_names(setup):
    text, names = render(setup, LOOP)
    assert names == [f"{name}_{run.index}" for run in LOOP for name in DECK_MEASURES]
    assert len(set(names)) == len(names)
    blocks = control_blocks(text)
    assert sorted(blocks) == [4, 7, 9]
    for run in LOOP:
        measured = [line.split()[2] for line in blocks[run.index][2]]
        assert measured == [f"{name}_{run.index}" for name in DECK_MEASURES]
    check_deck(bench.Deck("looped", text, names))


def test_looped_against_single(setup, tmp_path):
    text, _ = render(setup, LOOP)
    looped = tmp_path / "looped.sp"
    looped.write_text(text)
    blocks = control_blocks(text)
    values = checks.read_deck_parameters(looped)

    for number, run in enumerate(LOOP):
        single = tmp_path / f"quiet_{run.index}.sp"
        single_text, single_names = write_deck(
            setup.kit, run.case, setup.wire, setup.thresholds, single, "* models", "* options", "cells.spice",
            setup.vdd, step_ps=run.step_ps, stop_ps=run.stop_ps, index=run.index)
        wanted = checks.read_deck_parameters(single)
        alter, tran, lines = blocks[run.index]

        # a later case restates every value, the first takes them from the .param lines
        if number == 0:
            assert alter == {}
            assert text.split("\n", 1)[1].split(".control")[0] == single_text.split("\n", 1)[1].split(".control")[0]
        else:
            assert set(alter) == set(structure.deck_parameters(run.case, setup.wire, setup.thresholds, setup.vdd))
            values.update(alter)
        assert values == wanted
        single_alter, single_tran, single_lines = control_blocks(single_text)[run.index]
        assert single_alter == {}
        assert tran == single_tran == f"tran {run.step_ps:g}p {run.stop_ps:g}p"
        assert lines == single_lines
        assert single_names == [f"{name}_{run.index}" for name in DECK_MEASURES]


def test_parameters_of_a_case(setup):
    item = case(100.0, 1.0, 200.0, "fall")
    values = structure.deck_parameters(item, setup.wire, setup.thresholds, setup.vdd)
    net = structure.network(item, setup.wire)
    assert values["rseg"] == f"{net.resistance:.6g}"
    assert [values[f"cc{k}"] for k in range(structure.SEGMENTS + 1)] == [f"{value:.6g}f" for value in net.coupling]
    assert (values["vfrom"], values["vto"]) == (f"{setup.vdd:g}", "0")
    assert values["tend"] == f"{structure.START_PS + 200.0 / setup.thresholds.ramp_share:.6g}p"


def test_zero_coupling_written(setup):
    # fraction 0.5 leaves the end nodes uncoupled, and their capacitors stay in at zero
    text, _ = render(setup, LOOP[:1])
    assert "cc0 victim_0 aggr_0 {cc0}" in text.splitlines()
    assert re.search(r"^\.param cc0=0f cc1=0f ", text, re.MULTILINE)


def test_deck_of_two_cells(setup):
    other = DeckRun(1, Case("sg13g2_inv_1", 100.0, 0.5, 40.0, "rise"), 5.0, 3166.67)
    with pytest.raises(ValueError, match="one cell"):
        render(setup, [LOOP[0], other])


def test_deck_repeated_index(setup):
    with pytest.raises(ValueError, match="repeat"):
        render(setup, [LOOP[0], DeckRun(4, LOOP[1].case, 5.0, 3433.33)])


@pytest.mark.parametrize("step", [0.0, -1.0, float("nan")])
def test_deck_bad_step(setup, step):
    with pytest.raises(ValueError, match="step"):
        render(setup, [DeckRun(0, LOOP[0].case, step, 3166.67)])


# ---------------------------------------------------------------------------
# Groups of cases
# ---------------------------------------------------------------------------

def prepared(cases, stop_ps=3200.0, step=5.0):
    return [CaseResult(item, {}, {}, [], None, stop_ps + 100.0 * number, step) for number, item in enumerate(cases)]


GRID = [case(length, fraction, slew, edge) for length in (100.0, 300.0, 600.0) for fraction in (0.5, 1.0)
        for slew in (40.0, 200.0) for edge in ("rise", "fall")]


@pytest.mark.parametrize("count, decks", [(1, 1), (4, 4), (24, 24), (30, 24)])
def test_groups_count(count, decks):
    groups = bench.deck_groups(prepared(GRID), count)
    assert len(groups) == decks
    assert sorted(index for group in groups for index in group) == list(range(len(GRID)))
    assert all(group == sorted(group) for group in groups)


def test_groups_balanced():
    groups = bench.deck_groups(prepared(GRID), 4)
    assert sorted(len(group) for group in groups) == [6, 6, 6, 6]


def test_groups_by_cell():
    results = prepared(GRID[:3] + [Case("sg13g2_inv_1", 100.0, 0.5, 40.0, "rise")])
    groups = bench.deck_groups(results, 4)
    assert sorted(groups) == [[0], [1], [2], [3]]
    groups = bench.deck_groups(results, 1)
    assert sorted(groups) == [[0, 1, 2], [3]]


def test_groups_refuse_no_deck():
    with pytest.raises(ValueError):
        bench.deck_groups(prepared(GRID), 0)


# ---------------------------------------------------------------------------
# Results back to their cases
# ---------------------------------------------------------------------------

def fake_values(item):
    # values that name their case
    return {"quiet_delay": item.length_um * 1e-12, "quiet_slew": item.slew_ps * 1e-12,
            "quiet_path": item.fraction * 1e-9, "quiet_half": item.slew_ps * 0.5e-12, "settle_far": 0.0 if item.edge == "rise" else 1.2,
            "settle_out": 1.2 if item.edge == "rise" else 0.0}


def fake_log(plans):
    lines = []
    for runs in plans.values():
        for run in runs:
            for name, value in fake_values(run.case).items():
                lines.append(f"{name}_{run.index:<14} =  {value:.6e}")
    return "\n".join(lines) + "\n"


def simulate(setup, results, count, log=None):
    decks, plans = bench.quiet_decks(setup, results, bench.deck_groups(results, count), "quiet")
    text = log(plans) if log else fake_log(plans)
    simulated = {deck.name: DeckResult(deck.name, parse_measures(text, deck.measures), None, None, 0.0, 0.0)
                 for deck in decks}
    return decks, plans, bench.case_measures(plans, simulated)


CASES = [case(100.0, 0.5, 40.0, "rise"), case(300.0, 1.0, 200.0, "fall"), case(600.0, 0.5, 40.0, "fall"),
         case(600.0, 1.0, 200.0, "rise"), case(300.0, 0.5, 40.0, "rise")]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("count", [1, 2])
def test_results_to_cases(setup, order, count):
    results = prepared(CASES[::order])
    decks, plans, found = simulate(setup, results, count)
    assert len(decks) == count
    assert sorted(found) == list(range(len(CASES)))
    for index, result in enumerate(results):
        assert found[index] == fake_values(result.case)


def test_results_reversed_same_figures(setup):
    _, _, forward = simulate(setup, prepared(CASES), 2)
    _, _, backward = simulate(setup, prepared(CASES[::-1]), 2)
    last = len(CASES) - 1
    assert all(forward[index] == backward[last - index] for index in range(len(CASES)))


def test_missing_measure_fails(setup):
    def log(plans):
        return "\n".join(line for line in fake_log(plans).splitlines() if not line.startswith("quiet_slew_3 "))
    with pytest.raises(NgspiceError, match="quiet_slew_3"):
        simulate(setup, prepared(CASES), 2, log)


@pytest.mark.parametrize("value", ["1.2.3e-10", "nan", "failed"])
def test_garbled_measure_fails(setup, value):
    def log(plans):
        return re.sub(r"^(quiet_path_2\s+=\s+)\S+", rf"\g<1>{value}", fake_log(plans), flags=re.MULTILINE)
    with pytest.raises(NgspiceError, match="quiet_path_2"):
        simulate(setup, prepared(CASES), 2, log)


def test_failed_measure_fails(setup):
    def log(plans):
        return fake_log(plans) + "Error: measure  quiet_delay_4  trig(TARG) : out of interval\n"
    with pytest.raises(NgspiceError, match="quiet_delay_4 failed"):
        simulate(setup, prepared(CASES), 2, log)


@pytest.mark.parametrize("order", [1, -1])
def test_quiet_seconds_summed(setup, monkeypatch, order):
    # stubbed decks of known core-seconds, unequal and in both orders
    seconds = [(1.25, 0.5), (3.0, 0.25), (0.5, 0.0)][::order]

    def run_decks(decks, work_dir, kit, **options):
        text = fake_log({"all": [run for deck in decks for run in plans[deck.name]]})
        return {deck.name: DeckResult(deck.name, parse_measures(text, deck.measures), None, None, 9.0, *spent)
                for deck, spent in zip(decks, seconds)}

    results = prepared(CASES)
    _, plans = bench.quiet_decks(setup, results, bench.deck_groups(results, 3), "quiet")
    monkeypatch.setattr(bench, "run_decks", run_decks)
    run = bench.run_quiet(setup, results, "quiet", workers=3, progress=False)
    assert run.processes == 3
    assert run.core_seconds == pytest.approx(5.5)
    assert sorted(run.measures) == list(range(len(CASES)))


def test_case_without_measure_fails():
    run = DeckRun(3, CASES[0], 5.0, 3166.67)
    measures = {f"{name}_3": 1e-10 for name in DECK_MEASURES if name != "settle_out"}
    result = DeckResult("quiet_x", measures, None, None, 0.0, 0.0)
    with pytest.raises(BenchError, match="settle_out_3"):
        bench.case_measures({"quiet_x": [run]}, {"quiet_x": result})


def test_deck_without_result_fails():
    run = DeckRun(3, CASES[0], 5.0, 3166.67)
    with pytest.raises(BenchError, match="quiet_x"):
        bench.case_measures({"quiet_x": [run]}, {})


@pytest.mark.slow
def test_failed_measure_names_cases(setup):
    # the window of case 0 ends 5 ps after its ramp, before the far end crosses
    short = CaseResult(case(100.0), {}, {}, [], None,
                       structure.START_PS + 40.0 / setup.thresholds.ramp_share + 5.0, 5.0)
    good = CaseResult(case(300.0), {}, {}, [], None, 3166.67, 5.0)
    with pytest.raises(BenchError, match=r"that deck holds cases 0 \(sg13g2_nand2_1_L100_f0p5_s40_rise\), "
                                         r"1 \(sg13g2_nand2_1_L300_f0p5_s40_rise\)"):
        bench.run_quiet(setup, [short, good], "quiet", workers=1, progress=False)


# ---------------------------------------------------------------------------
# Rule against the reference
# ---------------------------------------------------------------------------

@pytest.mark.slow
def test_rule_agrees_with_reference(kit, tt_liberty, tmp_path, request):
    # shortest and longest wires of the grid, both edges, both slews
    cases = structure.load_grid(request.config.rootpath / ENDS)
    grid = structure.load_grid(request.config.rootpath / "tests" / "cases" / "nand2_1_grid.toml")
    assert {item.length_um for item in cases} == {min(item.length_um for item in grid),
                                                  max(item.length_um for item in grid)}
    assert {item.edge for item in cases} == {"rise", "fall"}

    setup = bench.standalone_setup(kit, configs.configuration("tt"), tt_liberty, tmp_path / "run")
    study = bench.structure_study(setup, cases, workers=2, progress=False)
    assert study.processes == {"rule": 2, "reference": 2}
    assert [entry.case for entry in study.cases] == cases
    assert {entry.step_ps for entry in study.cases} == {5.0, STEP_CEILING_PS}
    assert REFERENCE_STEP_PS == 0.5

    missed = [f"{entry.case.name} {deviation.line()}" for entry in study.cases
              for deviation in entry.deviations if not deviation.agrees]
    assert not missed, "\n".join(missed)
    for entry in study.cases:
        assert [deviation.name for deviation in entry.deviations] == sorted(bench.FIGURES)
        quiet = (tmp_path / "run" / "cases" / entry.case.name / "quiet.sp").read_text()
        assert re.search(rf"^tran {entry.step_ps:g}p ", quiet, re.MULTILINE)

# ---------------------------------------------------------------------------
# test_characterise.py : index grids, deck measures and table collection
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from zapcouple import characterise, cells, configs
from zapcouple.characterise import (
    collect,
    dut_nodes,
    geometric,
    load_index_ff,
    output_edges,
    point_measures,
    slew_index_ps,
)
from conftest import HEADER_THRESHOLDS
from zapcouple.kit import parse_thresholds
from zapcouple.runner import DeckResult

VDD = 1.2
TIMING = characterise.Timing(50e-12, 1e-9, 2e-12, 2e-9)


def arc_of(cell, pin="A", **side):
    for arc in cells.arcs(cells.cell_spec(cell)):
        if arc.pin == pin and arc.side_dict == side:
            return arc
    raise LookupError(f"{cell} has no arc from {pin} with {side}")


def strictly_increasing(values):
    return all(a < b for a, b in zip(values, values[1:]))


# ---------------------------------------------------------------------------
# Index grids
# ---------------------------------------------------------------------------

def test_geometric():
    points = geometric(10.0, 5000.0, 9)
    assert len(points) == 9
    assert points[0] == 10.0 and points[-1] == 5000.0
    ratios = [b / a for a, b in zip(points, points[1:])]
    assert ratios == pytest.approx([ratios[0]] * 8, rel=1e-4)


@pytest.mark.parametrize("index, low, high, count", [
    (slew_index_ps, 10.0, 5000.0, 19),
    (load_index_ff, 0.5,  300.0,  15),
], ids=["slew", "load"])
def test_index(index, low, high, count):
    points = index()
    assert len(points) == count
    assert points[0] == low and points[-1] == high
    assert strictly_increasing(points)
    assert set(geometric(low, high, 9)) <= set(points)


def test_split_by_hand():
    # 10 to 1000 in two intervals, the second cut in three: 100 * 10 ** (1/3) and ** (2/3)
    assert characterise.split((10.0, 100.0, 1000.0), (1, 3)) == (10.0, 100.0, 215.4435, 464.1589, 1000.0)
    assert characterise.split((10.0, 100.0, 1000.0), (2, 1)) == (10.0, 31.6228, 100.0, 1000.0)


@pytest.mark.parametrize("parts", [(1,), (1, 1, 1), (0, 1), (1, 1.5), (-1, 2)])
def test_split_refuses_parts(parts):
    with pytest.raises(characterise.TableIndexError, match="2 intervals need as many whole part counts"):
        characterise.split((10.0, 100.0, 1000.0), parts)


def test_library_index_from_parts():
    index = characterise.library_index()
    assert len(index.slews_ps) == 1 + sum(characterise.SLEW_PARTS)
    assert len(index.loads_ff) == 1 + sum(characterise.LOAD_PARTS)
    assert 2978.8994 in index.slews_ps and 3859.3389 in index.slews_ps
    assert 201.1346 in index.loads_ff


# ---------------------------------------------------------------------------
# Deck measures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell, edges", [
    ("sg13g2_inv_1", ("fall", "rise")),
    ("sg13g2_buf_4", ("rise", "fall")),
])
def test_output_edges(cell, edges):
    assert output_edges(arc_of(cell)) == edges


@pytest.mark.parametrize("cell, first, second", [
    ("sg13g2_inv_1", ["df_2_3", "sf_2_3"], ["dr_2_3", "sr_2_3"]),
    ("sg13g2_buf_4", ["dr_2_3", "sr_2_3"], ["df_2_3", "sf_2_3"]),
])
def test_point_measure_names(cell, first, second):
    thresholds = parse_thresholds(HEADER_THRESHOLDS)
    first, second = first + ["e1_2_3", "x1_2_3"], second + ["e2_2_3", "x2_2_3"]
    runs, found = point_measures(arc_of(cell), 2, 3, VDD, thresholds, TIMING)
    assert found == first + second
    assert [[measure.split()[0] for measure in lines] for lines in runs] == [first, second]

    runs, charged = point_measures(arc_of(cell), 2, 3, VDD, thresholds, TIMING, charge=True)
    assert charged == first + ["qrise"] + second + ["qfall"]
    assert [lines[-1].split()[0] for lines in runs] == ["qrise", "qfall"]


def test_point_measure_levels():
    thresholds = parse_thresholds(HEADER_THRESHOLDS)
    runs, _ = point_measures(arc_of("sg13g2_inv_1"), 0, 0, VDD, thresholds, TIMING, charge=True)
    by_name = {measure.split()[0]: measure for lines in runs for measure in lines}
    assert by_name["df_0_0"] == "df_0_0 trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=last"
    assert by_name["sf_0_0"] == "sf_0_0 trig v(out) val=0.96 fall=last targ v(out) val=0.24 fall=last"
    assert by_name["dr_0_0"] == "dr_0_0 trig v(in) val=0.6 fall=1 targ v(out) val=0.6 rise=last"
    assert by_name["sr_0_0"] == "sr_0_0 trig v(out) val=0.24 rise=last targ v(out) val=0.96 rise=last"

    # each run ends at its own stop; the input edge of both lies at the start
    assert by_name["e1_0_0"] == "e1_0_0 find v(out) at=9.98e-10"
    assert by_name["e2_0_0"] == "e2_0_0 find v(out) at=1.998e-09"
    assert by_name["x1_0_0"] == "x1_0_0 when v(out)=0.24 fall=last"
    assert by_name["x2_0_0"] == "x2_0_0 when v(out)=0.96 rise=last"
    assert by_name["qrise"] == "qrise integ i(vin) from=5e-11 to=9.98e-10"
    assert by_name["qfall"] == "qfall integ i(vin) from=5e-11 to=1.998e-09"


def test_point_measure_input_threshold():
    thresholds = parse_thresholds(dict(HEADER_THRESHOLDS, input_threshold_pct_rise="40",
                                       input_threshold_pct_fall="40"))
    runs, _ = point_measures(arc_of("sg13g2_inv_1"), 0, 0, VDD, thresholds, TIMING)
    assert runs[0][0].startswith("df_0_0 trig v(in) val=0.48 rise=1 ")
    assert runs[1][0].startswith("dr_0_0 trig v(in) val=0.48 fall=1 ")


def test_dut_nodes_nand2(kit):
    assert dut_nodes(kit, arc_of("sg13g2_nand2_1", "A", B=1)) == "out in side_b vdd vss"


def test_dut_nodes_unknown_port(kit):
    arc = cells.Arc("sg13g2_nand2_1", "A", "Y", (), "negative_unate", 1)
    with pytest.raises(ValueError, match="port B"):
        dut_nodes(kit, arc)


# ---------------------------------------------------------------------------
# Table collection
# ---------------------------------------------------------------------------

def fake_results(arc, qrise=-2.4e-15, qfall=3.6e-15):
    """Measures of every point of one arc, as run_arcs merges them."""
    rows, columns = len(slew_index_ps()), len(load_index_ff())
    measures = {}
    for row in range(rows):
        for column in range(columns):
            for tag, offset in (("r", 0), ("f", 50)):
                measures[f"d{tag}_{row}_{column}"] = (10 + offset + row * 10 + column) * 1e-12
                measures[f"s{tag}_{row}_{column}"] = (20 + offset + row * 10 + column) * 1e-12
    measures.update(qrise=qrise, qfall=qfall)
    return measures


def set_measure(results, arc, name, value):
    results[name] = value


def test_collect_good():
    arc = arc_of("sg13g2_inv_1")
    tables, capacitance = collect(arc, fake_results(arc), VDD)
    assert tables.delay["rise"][0][0]      == pytest.approx(0.010)
    assert tables.delay["fall"][8][8]      == pytest.approx(0.148)
    assert tables.transition["rise"][1][2] == pytest.approx(0.032)
    assert capacitance                     == pytest.approx((0.002, 0.003))


@pytest.mark.parametrize("name, value", [
    ("sr_0_0", 0.0),
    ("sr_0_8", 0.0),
    ("sf_4_0", -1e-12),
    ("sf_4_8", -1e-12),
])
def test_collect_transition_not_positive(name, value):
    arc = arc_of("sg13g2_inv_1")
    results = fake_results(arc)
    set_measure(results, arc, name, value)
    with pytest.raises(ValueError, match="transition is not positive"):
        collect(arc, results, VDD)


def test_collect_small_transition():
    arc = arc_of("sg13g2_inv_1")
    results = fake_results(arc)
    set_measure(results, arc, "sr_0_0", 1e-18)
    collect(arc, results, VDD)


@pytest.mark.parametrize("qrise, qfall", [
    (2.4e-15,  3.6e-15),
    (0.0,      3.6e-15),
    (-2.4e-15, -3.6e-15),
    (-2.4e-15, 0.0),
    (2.4e-15,  -3.6e-15),
])
def test_collect_charge_sign(qrise, qfall):
    arc = arc_of("sg13g2_inv_1")
    with pytest.raises(ValueError, match="wrong sign"):
        collect(arc, fake_results(arc, qrise, qfall), VDD)


@pytest.mark.parametrize("name", ["qrise", "qfall"])
def test_collect_no_charge(name):
    arc = arc_of("sg13g2_inv_1")
    results = fake_results(arc)
    del results[name]
    with pytest.raises(ValueError, match="no input charge"):
        collect(arc, results, VDD)


@pytest.mark.parametrize("name", ["df_3_5", "sr_8_8", "dr_0_0"])
def test_collect_missing_measure(name):
    arc = arc_of("sg13g2_inv_1")
    results = fake_results(arc)
    del results[name]
    with pytest.raises(KeyError, match=name):
        collect(arc, results, VDD)


# ---------------------------------------------------------------------------
# Point timing
# ---------------------------------------------------------------------------

THRESHOLDS = parse_thresholds(HEADER_THRESHOLDS)
RATIO = math.log(4.0)


def drive(fall=(5.0, 3.0), rise=(7.0, 4.0), delay_fall=(13.0, 2.2), delay_rise=(14.5, 2.8)):
    line = characterise.Line
    return characterise.Drive({"fall": line(*fall), "rise": line(*rise)},
                              {"fall": line(*delay_fall), "rise": line(*delay_rise)})


@pytest.mark.parametrize("slew_s, step_s", [
    (0.599e-9, 1e-12),
    (0.6e-9,   1e-12),
    (0.601e-9, 0.601e-9 / 0.6 / 1000),
    (5e-9,     5e-9 / 0.6 / 1000),
])
def test_uniform_step_floor(slew_s, step_s):
    assert characterise.uniform_timing(slew_s, 1e-15, 0.6).step == pytest.approx(step_s, rel=1e-9)


def test_uniform_window_by_hand():
    timing = characterise.uniform_timing(5e-9, 300e-15, 0.6)
    half = 5e-9 / 0.6 + 300e-12 + 40e-12 * 300 + 5e-9 / 0.6
    assert timing.start == pytest.approx(50e-12)
    assert timing.stops == pytest.approx((50e-12 + half, 50e-12 + half))


def test_time_constant_ratio():
    assert characterise.time_constant_ratio(THRESHOLDS) == pytest.approx(RATIO)


def test_rule_timing_by_hand():
    # sg13g2_inv_1 order of output edges: fall first, then rise
    timing = characterise.rule_timing(100e-12, 50e-15, THRESHOLDS, drive(), ("fall", "rise"))
    fall, rise = 5.0 + 3.0 * 50, 7.0 + 4.0 * 50
    assert timing.step == pytest.approx((0.1 * 100 + fall) * 1e-12 / 40)
    first = (100 / 0.6 + 13.0 + 2.2 * 50 + 7 * (0.1 * 100 + fall) / RATIO) * 1e-12
    second = (100 / 0.6 + 14.5 + 2.8 * 50 + 7 * (0.1 * 100 + rise) / RATIO) * 1e-12
    assert timing.start == pytest.approx(50e-12)
    assert timing.first_stop == pytest.approx(50e-12 + first)
    assert timing.second_stop == pytest.approx(50e-12 + second)


@pytest.mark.parametrize("order", [1, -1])
def test_rule_step_from_faster_edge(order):
    slow, fast = (20.0, 8.0), (5.0, 1.0)
    lines = dict(zip(("fall", "rise"), (slow, fast)[::order]))
    timing = characterise.rule_timing(10e-12, 100e-15, THRESHOLDS, drive(**lines), ("fall", "rise"))
    assert timing.step == pytest.approx((1.0 + 5.0 + 100.0) * 1e-12 / 40)


def test_rule_step_factor():
    base = characterise.rule_timing(100e-12, 50e-15, THRESHOLDS, drive(), ("rise", "fall"))
    coarse = characterise.rule_timing(100e-12, 50e-15, THRESHOLDS, drive(), ("rise", "fall"), factor=5.0)
    assert coarse.step == pytest.approx(5 * base.step)
    assert (coarse.start, coarse.stops) == (base.start, base.stops)


def test_tt_step_configuration_factor():
    factors = {name: config.step_factor for name, config in configs.CONFIGURATIONS.items()}
    assert factors.pop("tt_step") == 5.0
    assert set(factors.values()) == {1.0}


@pytest.mark.parametrize("intercept, counted", [(-0.01, 0.0), (0.0, 0.0), (0.01, 0.01)])
def test_rule_delay_floor(intercept, counted):
    lines = drive(delay_fall=(intercept, 0.0))
    timing = characterise.rule_timing(10e-12, 1e-15, THRESHOLDS, lines, ("fall", "rise"))
    first = (10 / 0.6 + counted + 7 * (1.0 + 5.0 + 3.0) / RATIO) * 1e-12
    assert timing.first_stop - timing.start == pytest.approx(first, rel=1e-12)


def test_reference_timing():
    timing = characterise.reference_timing(100e-12, 50e-15, THRESHOLDS, drive(), ("fall", "rise"))
    first = (100 / 0.6 + 13.0 + 2.2 * 50 + 10 * (10.0 + 5.0 + 3.0 * 50) / RATIO) * 1e-12
    assert timing.step == 0.5e-12
    assert timing.first_stop == pytest.approx(50e-12 + first)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_line_either_order(order):
    points = [(20.0, 90.0), (60.0, 250.0)][::order]
    line = characterise.fit_line(*points)
    assert line.slope_ps_per_ff == pytest.approx(4.0)
    assert line.intercept_ps == pytest.approx(10.0)
    assert line.at(300.0) == pytest.approx(1210.0)


@pytest.mark.parametrize("load, value", [(20.0, 90.0), (60.0, 250.0), (35.0, 90.0 + 4.0 * 15.0),
                                         (5.0, 90.0 - 4.0 * 15.0)])
def test_fit_line_on_and_between_probe_loads(load, value):
    assert characterise.fit_line((20.0, 90.0), (60.0, 250.0)).at(load) == pytest.approx(value)


def test_fit_line_same_load():
    with pytest.raises(characterise.TimingError, match="two different loads"):
        characterise.fit_line((20.0, 90.0), (20.0, 91.0))


def probe_measures(arc, slopes=(4.0, 3.0)):
    measures = {}
    for edge, slope in zip(("rise", "fall"), slopes):
        for column, load in enumerate(characterise.PROBE_LOADS_FF):
            measures[f"s{edge[0]}_p_{column}"] = (10.0 + slope * load) * 1e-12
            measures[f"d{edge[0]}_p_{column}"] = (15.0 + slope / 2 * load) * 1e-12
    return measures


def test_drive_from_probe():
    arc = arc_of("sg13g2_inv_1")
    found = characterise.drive_from_probe(arc, probe_measures(arc))
    assert found.transition["rise"].slope_ps_per_ff == pytest.approx(4.0)
    assert found.transition["fall"].slope_ps_per_ff == pytest.approx(3.0)
    assert found.delay["fall"].intercept_ps == pytest.approx(15.0)


@pytest.mark.parametrize("slope, grows", [(-0.001, False), (0.0, False), (0.001, True)])
def test_drive_must_grow_with_load(slope, grows):
    arc = arc_of("sg13g2_inv_1")
    measures = probe_measures(arc, (4.0, slope))
    if grows:
        characterise.drive_from_probe(arc, measures)
    else:
        with pytest.raises(characterise.TimingError, match="fall transition does not grow"):
            characterise.drive_from_probe(arc, measures)


def test_drive_missing_probe_measure():
    arc = arc_of("sg13g2_inv_1")
    measures = probe_measures(arc)
    del measures["dr_p_1"]
    with pytest.raises(characterise.TimingError, match="dr_p_1"):
        characterise.drive_from_probe(arc, measures)


# ---------------------------------------------------------------------------
# Settle check
# ---------------------------------------------------------------------------

def settled(arc, first=0.0, second=VDD, transitions=(100e-12, 120e-12), crossings=(0.4e-9, 1.4e-9)):
    # sg13g2_inv_1: output falls in the first half and rises in the second
    return {"e1_0_0": first, "e2_0_0": second, "x1_0_0": crossings[0], "x2_0_0": crossings[1],
            "sf_0_0": transitions[0], "sr_0_0": transitions[1]}


@pytest.mark.parametrize("first, second, passed", [
    (0.0119,  VDD,           True),
    (0.0121,  VDD,           False),
    (-0.0121, VDD,           False),
    (0.0,     VDD - 0.0119,  True),
    (0.0,     VDD - 0.0121,  False),
    (0.0,     VDD + 0.0121,  False),
])
def test_settle_share(first, second, passed):
    arc = arc_of("sg13g2_inv_1")
    faults = characterise.settle_faults(arc, settled(arc, first, second), 0, 0, VDD)
    assert (not faults) == passed


@pytest.mark.parametrize("name", ["e1_0_0", "e2_0_0", "x1_0_0", "sr_0_0"])
def test_settle_missing_measure(name):
    arc = arc_of("sg13g2_inv_1")
    measures = settled(arc)
    del measures[name]
    with pytest.raises(characterise.TimingError, match=name):
        characterise.settle_faults(arc, measures, 0, 0, VDD)


@pytest.mark.parametrize("margin, passed", [(1e-15, True), (-1e-15, False)])
@pytest.mark.parametrize("half", [1, 2])
def test_reference_time_constants(margin, passed, half):
    arc = arc_of("sg13g2_inv_1")
    measures = settled(arc)
    transition = measures["sf_0_0"] if half == 1 else measures["sr_0_0"]
    needed = 7 * transition / RATIO
    ends = {1: measures["x1_0_0"] + needed + margin, 2: measures["x2_0_0"] + needed + margin}
    other = {1: 1e-6, 2: 1e-6}
    other[half] = ends[half]
    timing = characterise.Timing(50e-12, other[1], 1e-12, other[2])
    faults = characterise.settle_faults(arc, measures, 0, 0, VDD, timing, RATIO)
    assert (not faults) == passed


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("edge, before", [("rise", 0.0), ("fall", VDD)])
def test_ramp_source_collinear(edge, before):
    ramp = 100e-12
    values = [float(value) for value in characterise.ramp_source(VDD, ramp, 50e-12, edge, 4).split()]
    pairs = list(zip(values[::2], values[1::2]))
    assert pairs[:2] == [(0.0, before), (50e-12, before)]
    assert len(pairs) == 2 + 4
    assert all(a[0] < b[0] for a, b in zip(pairs, pairs[1:]))
    for time, level in pairs[1:]:
        share = (time - 50e-12) / ramp
        assert level == pytest.approx(before + (VDD - 2 * before) * share, abs=1e-6)
    assert pairs[-1] == (pytest.approx(150e-12), pytest.approx(VDD - before))


def test_merged_refuses_a_name_twice():
    results = {name: DeckResult(name, {"df_0_0": 1.0}, Path(name), Path(name), 1.0, 1.0)
               for name in ("one", "two")}
    with pytest.raises(characterise.TimingError, match="df_0_0 comes from two decks"):
        characterise.merged(results, ["one", "two"])


@pytest.mark.parametrize("mode", ["fine", "", "Rule"])
def test_unknown_timing(kit, mode, tmp_path):
    configuration = configs.configuration("tt")
    inputs = characterise.Inputs.of(kit, configuration)
    with pytest.raises(characterise.TimingError, match="is not one of"):
        characterise.run_arcs(inputs, [arc_of("sg13g2_inv_1")], tmp_path, mode)


def test_arc_deck_loops_with_alter(kit):
    configuration = configs.configuration("tt")
    inputs = characterise.Inputs.of(kit, configuration)
    arc = arc_of("sg13g2_nand2_1", "A", B=1)
    timing = lambda slew_s, load_f: characterise.rule_timing(slew_s, load_f, inputs.thresholds, drive(),
                                                              characterise.output_edges(arc))
    deck = characterise.arc_deck(inputs, arc, timing, rows=[2, 0])
    trans = re.findall(r"^tran (\S+) (\S+)$", deck.text, re.MULTILINE)
    assert len(trans) == 2 * 2 * len(load_index_ff())
    assert "reset" not in deck.text and "alterparam" not in deck.text and " uic" not in deck.text
    loads = re.findall(r"^alter cload = (\S+)$", deck.text, re.MULTILINE)
    assert [float(load) for load in loads] == pytest.approx([load * 1e-15 for load in load_index_ff()] * 2,
                                                            rel=1e-5)
    first = timing(slew_index_ps()[0] * 1e-12, load_index_ff()[0] * 1e-15)
    assert [float(value) for value in trans[0]] == pytest.approx([first.step, first.first_stop], rel=1e-11)
    assert [float(value) for value in trans[1]] == pytest.approx([first.step, first.second_stop], rel=1e-11)
    assert deck.measures[:8] == ["df_0_0", "sf_0_0", "e1_0_0", "x1_0_0", "dr_0_0", "sr_0_0", "e2_0_0", "x2_0_0"]
    assert "qrise" not in deck.measures

    # every point runs its rising input from 0 V and its falling input from the supply, each
    # as a transient of its own that starts from the operating point
    sources = re.findall(r"^alter @vin\[pwl\] = \[ (\S+) (\S+) ", deck.text, re.MULTILINE)
    assert [level for _, level in sources] == ["0", "1.2"] * 2 * len(load_index_ff())
    assert re.findall(r"^vin in 0 pwl\((\S+) (\S+) ", deck.text, re.MULTILINE) == [("0", "0")]
    blocks = deck.text.split("alter @vin[pwl]")[1:]
    assert all(block.count("\ntran ") == 1 and block.count("destroy all") == 1 for block in blocks)


@pytest.mark.parametrize("intercept, refused", [(-2.0 - 1e-9, True), (-2.0, True), (-2.0 + 1e-6, False)])
def test_rule_refuses_transition_not_positive(intercept, refused):
    # 4 ps/fF at 0.5 fF adds 2 ps to the intercept
    lines = drive(fall=(intercept, 4.0))
    if refused:
        with pytest.raises(characterise.TimingError, match="fall transition"):
            characterise.rule_timing(10e-12, 0.5e-15, THRESHOLDS, lines, ("fall", "rise"))
    else:
        characterise.rule_timing(10e-12, 0.5e-15, THRESHOLDS, lines, ("fall", "rise"))


# ---------------------------------------------------------------------------
# Rerun on the measured edge
# ---------------------------------------------------------------------------

SPOT = characterise.Spot(3, 4, 5000.0, 0.5)


def fixed_step(step_s):
    return lambda slew_s, load_f: characterise.Timing(50e-12, 9e-9, step_s, 9.5e-9)


def edges(rise_ps, fall_ps, row=3, column=4):
    return {f"sr_{row}_{column}": rise_ps * 1e-12, f"sf_{row}_{column}": fall_ps * 1e-12}


# 10 ps steps: an edge of 99.9 ps spans 9.99 of them
@pytest.mark.parametrize("edge_ps, rerun", [(99.9, True), (100.0, False), (100.1, False), (20.0, True)])
def test_rerun_limit(edge_ps, rerun):
    arc = arc_of("sg13g2_inv_1")
    found = characterise.rerun_steps(arc, edges(edge_ps, 400.0), [SPOT], fixed_step(10e-12))
    if rerun:
        assert found == [(SPOT, pytest.approx(edge_ps * 1e-12 / 20))]
    else:
        assert found == []


@pytest.mark.parametrize("rise_ps, fall_ps", [(50.0, 200.0), (200.0, 50.0)])
def test_rerun_from_faster_edge(rise_ps, fall_ps):
    arc = arc_of("sg13g2_inv_1")
    found = characterise.rerun_steps(arc, edges(rise_ps, fall_ps), [SPOT], fixed_step(10e-12))
    assert found == [(SPOT, pytest.approx(50e-12 / 20))]


# the rule at factor 5 steps at 50 ps where it would step at 10 ps
@pytest.mark.parametrize("edge_ps, rerun", [(99.0, True), (100.0, False)])
def test_rerun_step_factor(edge_ps, rerun):
    arc = arc_of("sg13g2_inv_1")
    found = characterise.rerun_steps(arc, edges(edge_ps, 400.0), [SPOT], fixed_step(50e-12), factor=5.0)
    assert found == ([(SPOT, pytest.approx(5.0 * edge_ps * 1e-12 / 20))] if rerun else [])


def test_rerun_measure_missing():
    arc = arc_of("sg13g2_inv_1")
    measures = edges(50.0, 60.0)
    del measures["sf_3_4"]
    with pytest.raises(characterise.TimingError, match="point 3,4: transition sf_3_4 is missing"):
        characterise.rerun_steps(arc, measures, [SPOT], fixed_step(10e-12))


@pytest.mark.parametrize("value", [0.0, -5e-11, math.nan, math.inf, "5e-11", None])
def test_rerun_measure_garbled(value):
    arc = arc_of("sg13g2_inv_1")
    measures = edges(50.0, 60.0)
    measures["sr_3_4"] = value
    with pytest.raises(characterise.TimingError, match="are not all positive times"):
        characterise.rerun_steps(arc, measures, [SPOT], fixed_step(10e-12))


def test_rerun_deck_steps(kit):
    inputs = characterise.Inputs.of(kit, configs.configuration("tt"))
    arc = arc_of("sg13g2_inv_1")
    timing = lambda slew_s, load_f: characterise.rule_timing(slew_s, load_f, inputs.thresholds, drive(),
                                                              characterise.output_edges(arc))
    other = characterise.Spot(5, 6, 2000.0, 1.0)
    deck = characterise.rerun_deck(inputs, arc, timing, [(SPOT, 0.7e-12), (other, 1.3e-12)], "rerun_inv",
                                   charge_at=(5, 6))
    trans = re.findall(r"^tran (\S+) (\S+)$", deck.text, re.MULTILINE)
    first, second = timing(5000e-12, 0.5e-15), timing(2000e-12, 1e-15)
    expected = [(0.7e-12, first.first_stop), (0.7e-12, first.second_stop),
                (1.3e-12, second.first_stop), (1.3e-12, second.second_stop)]
    assert [float(value) for pair in trans for value in pair] == \
        pytest.approx([value for pair in expected for value in pair], rel=1e-6)
    assert "sr_3_4" in deck.measures and "sf_5_6" in deck.measures
    assert "qrise" in deck.measures and deck.measures.index("qrise") > deck.measures.index("sf_5_6")


def rerun_results(again):
    def run_decks(decks, work_dir, kit, **options):
        return {deck.name: DeckResult(deck.name, dict(again), Path(deck.name), Path(deck.name), 9.0, 2.0, 0.5)
                for deck in decks}
    return run_decks


def rule_inputs(kit):
    inputs = characterise.Inputs.of(kit, configs.configuration("tt"))
    arc = arc_of("sg13g2_inv_1")
    return inputs, arc, {arc.tag: drive()}


def test_rerun_replaces_measures(kit, monkeypatch, tmp_path):
    inputs, arc, drives = rule_inputs(kit)
    step = characterise.rule_timing(5000e-12, 0.5e-15, inputs.thresholds, drive(), output_edges(arc)).step
    coarse = edges(2 * step * 1e12, 3 * step * 1e12)
    fine = edges(2 * step * 1e12 * 0.9, 3 * step * 1e12)
    monkeypatch.setattr(characterise, "run_decks", rerun_results(fine))
    measures = {arc.tag: dict(coarse)}
    reruns, seconds = characterise.rerun_points(inputs, [arc], tmp_path, drives, [SPOT], measures, None,
                                                None, 1, False)
    assert reruns == {arc.tag: [(SPOT, pytest.approx(2 * step / 20))]}
    assert measures[arc.tag] == fine
    assert seconds == {arc.tag: 2.5}


# the rerun at a twentieth of the first edge measures an edge twice as short
@pytest.mark.parametrize("share, refused", [(0.51, False), (0.49, True)])
def test_rerun_edge_still_coarse(kit, monkeypatch, tmp_path, share, refused):
    inputs, arc, drives = rule_inputs(kit)
    step = characterise.rule_timing(5000e-12, 0.5e-15, inputs.thresholds, drive(), output_edges(arc)).step
    coarse = edges(2 * step * 1e12, 3 * step * 1e12)
    monkeypatch.setattr(characterise, "run_decks", rerun_results(edges(2 * step * 1e12 * share, 3 * step * 1e12)))
    measures = {arc.tag: dict(coarse)}
    arguments = (inputs, [arc], tmp_path, drives, [SPOT], measures, None, None, 1, False)
    if refused:
        with pytest.raises(characterise.TimingError, match="point 3,4: the rerun edge .* fewer than 10"):
            characterise.rerun_points(*arguments)
        assert measures[arc.tag] == coarse
    else:
        characterise.rerun_points(*arguments)


def test_no_rerun_runs_nothing(kit, monkeypatch, tmp_path):
    inputs, arc, drives = rule_inputs(kit)
    monkeypatch.setattr(characterise, "run_decks", lambda *arguments, **options: pytest.fail("a deck ran"))
    measures = {arc.tag: edges(1000.0, 1200.0)}
    assert characterise.rerun_points(inputs, [arc], tmp_path, drives, [SPOT], measures, None, None, 1,
                                     False) == ({}, {arc.tag: 0.0})

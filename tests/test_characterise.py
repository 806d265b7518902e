# ---------------------------------------------------------------------------
# test_characterise.py : index grids, deck measures and table collection
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from zapcouple import characterise, cells, configs
from zapcouple.characterise import (
    collect,
    dut_nodes,
    geometric,
    load_index_ff,
    max_step,
    output_edges,
    point_measures,
    slew_index_ps,
)
from conftest import HEADER_THRESHOLDS
from zapcouple.kit import parse_thresholds
from zapcouple.runner import Deck, DeckResult, run_decks

VDD = 1.2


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


@pytest.mark.parametrize("index, low, high", [
    (slew_index_ps, 10.0, 5000.0),
    (load_index_ff, 0.5,  300.0),
], ids=["slew", "load"])
def test_index(index, low, high):
    points = index()
    assert len(points) == 9
    assert points[0] == low and points[-1] == high
    assert strictly_increasing(points)


@pytest.mark.parametrize("slew_s, step_s", [
    (0.599e-9, 1e-12),
    (0.6e-9,   1e-12),
    (0.601e-9, 0.601e-9 / 0.6 / 1000),
    (5e-9,     5e-9 / 0.6 / 1000),
])
def test_max_step_floor(slew_s, step_s):
    assert max_step(slew_s, 0.6) == pytest.approx(step_s, rel=1e-9)


# ---------------------------------------------------------------------------
# Deck measures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell, edges", [
    ("sg13g2_inv_1", ("fall", "rise")),
    ("sg13g2_buf_4", ("rise", "fall")),
])
def test_output_edges(cell, edges):
    assert output_edges(arc_of(cell)) == edges


@pytest.mark.parametrize("cell, names", [
    ("sg13g2_inv_1", ["df_2_3", "sf_2_3", "dr_2_3", "sr_2_3"]),
    ("sg13g2_buf_4", ["dr_2_3", "sr_2_3", "df_2_3", "sf_2_3"]),
])
def test_point_measure_names(cell, names):
    thresholds = parse_thresholds(HEADER_THRESHOLDS)
    measures, found = point_measures(arc_of(cell), 2, 3, VDD, thresholds)
    assert found == names
    assert [measure.split()[0] for measure in measures] == names

    _, charged = point_measures(arc_of(cell), 2, 3, VDD, thresholds, (1e-9, 2e-9, 3e-9))
    assert charged == names + ["qrise", "qfall"]


def test_point_measure_levels():
    thresholds = parse_thresholds(HEADER_THRESHOLDS)
    measures, _ = point_measures(arc_of("sg13g2_inv_1"), 0, 0, VDD, thresholds)
    by_name = {measure.split()[0]: measure for measure in measures}
    assert by_name["df_0_0"] == "df_0_0 trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=last"
    assert by_name["sf_0_0"] == "sf_0_0 trig v(out) val=0.96 fall=last targ v(out) val=0.24 fall=last"
    assert by_name["sr_0_0"] == "sr_0_0 trig v(out) val=0.24 rise=last targ v(out) val=0.96 rise=last"


def test_point_measure_input_threshold():
    thresholds = parse_thresholds(dict(HEADER_THRESHOLDS, input_threshold_pct_rise="40",
                                       input_threshold_pct_fall="40"))
    measures, _ = point_measures(arc_of("sg13g2_inv_1"), 0, 0, VDD, thresholds)
    assert measures[0].startswith("df_0_0 trig v(in) val=0.48 rise=1 ")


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
    rows, columns = len(slew_index_ps()), len(load_index_ff())
    results = {}
    for row in range(rows):
        measures = {}
        for column in range(columns):
            for tag, offset in (("r", 0), ("f", 50)):
                measures[f"d{tag}_{row}_{column}"] = (10 + offset + row * 10 + column) * 1e-12
                measures[f"s{tag}_{row}_{column}"] = (20 + offset + row * 10 + column) * 1e-12
        if row == rows // 2:
            measures.update(qrise=qrise, qfall=qfall)
        name = f"char_{arc.tag}_s{row}"
        results[name] = DeckResult(name, measures, Path(f"{name}.sp"), Path(f"{name}.log"), 1.0, 1.0)
    return results


def set_measure(results, arc, name, value):
    row = int(name.split("_")[1])
    results[f"char_{arc.tag}_s{row}"].measures[name] = value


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


def test_collect_no_charge():
    arc = arc_of("sg13g2_inv_1")
    results = fake_results(arc)
    for result in results.values():
        result.measures.pop("qrise", None)
        result.measures.pop("qfall", None)
    with pytest.raises(ValueError, match="no input charge"):
        collect(arc, results, VDD)


def test_collect_missing_measure():
    arc = arc_of("sg13g2_inv_1")
    results = fake_results(arc)
    del results[f"char_{arc.tag}_s3"].measures["df_3_5"]
    with pytest.raises(KeyError, match="df_3_5"):
        collect(arc, results, VDD)


def test_collect_missing_deck():
    arc = arc_of("sg13g2_inv_1")
    results = fake_results(arc)
    del results[f"char_{arc.tag}_s8"]
    with pytest.raises(KeyError, match="s8"):
        collect(arc, results, VDD)


# ---------------------------------------------------------------------------
# Maximum time step
# ---------------------------------------------------------------------------

def tran_step(deck):
    steps = re.findall(r"^tran (\S+) \S+$", deck.text, re.MULTILINE)
    assert len(steps) == 1
    return float(steps[0])


@pytest.mark.slow
def test_max_step_halved(kit, tmp_path, monkeypatch):
    # Cut the grid to the slowest slew and smallest load, where the step is largest.
    monkeypatch.setattr(characterise, "slew_index_ps", lambda: [characterise.SLEW_RANGE_PS[1]])
    monkeypatch.setattr(characterise, "load_index_ff", lambda: [characterise.LOAD_RANGE_FF[0]])
    configuration = configs.configuration("tt")
    arc = arc_of("sg13g2_inv_1")
    arguments = (kit, arc, configuration, kit.thresholds(configuration.shipped_lib),
                 configuration.model_lines(kit), str(kit.cell_netlist), configuration.vdd)

    [given] = characterise.arc_decks(*arguments)
    assert tran_step(given) == pytest.approx(max_step(5e-9, 0.6), rel=1e-3)
    monkeypatch.setattr(characterise, "STEPS_PER_RAMP", 2 * characterise.STEPS_PER_RAMP)
    [halved] = characterise.arc_decks(*arguments)
    assert tran_step(halved) == pytest.approx(tran_step(given) / 2, rel=1e-3)
    halved = Deck(f"{halved.name}_halved", halved.text, halved.measures)

    results = run_decks([given, halved], tmp_path, kit, workers=2, progress=False)
    coarse, _ = collect(arc, {given.name: results[given.name]}, configuration.vdd)
    fine, _ = collect(arc, {given.name: results[halved.name]}, configuration.vdd)

    # tolerance in ns
    for table in ("delay", "transition"):
        for edge in ("rise", "fall"):
            a = getattr(coarse, table)[edge][0][0]
            b = getattr(fine, table)[edge][0][0]
            assert abs(b - a) <= max(0.005 * abs(b), 0.2e-3), f"{table} {edge}: {a} ns against {b} ns"

# ---------------------------------------------------------------------------
# test_hand.py : hand-written crosstalk deck and its cross-checks
# ---------------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path

import pytest

from zapcouple import bench, configs, hand, liberty, structure
from zapcouple.checks import CheckError
from zapcouple.configs import ConfigurationError
from zapcouple.hand import (
    MARKERS,
    HandError,
    compare_delta,
    compare_glitch_peak,
    compare_glitch_width,
    drive_slope,
    fill_markers,
    hand_figures,
    miller_check,
    miller_estimate,
    miller_ratio,
    run_hand_deck,
)
from zapcouple.liberty import LibertyError, read_indexes, read_pin_capacitance, read_table
from zapcouple.runner import Deck, NgspiceError, check_deck

CELL      = "sg13g2_nand2_1"
CASE      = structure.Case(CELL, 300.0, 0.5, 40.0, "rise")
HAND_DECK = Path(__file__).parent / "cases" / "nand2_1_L300_f0p5_s40_rise_hand.sp"
STEP_PS   = 5.0


@pytest.fixture
def setup(kit, tt_liberty, tmp_path):
    return bench.standalone_setup(kit, configs.configuration("tt"), tt_liberty, tmp_path / "work")


def copy_deck(tmp_path, old=None, new=None, count=1):
    text = HAND_DECK.read_text()
    if old is not None:
        assert text.count(old) == count, old
        text = text.replace(old, new)
    path = tmp_path / "hand.sp"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def test_deck_markers_filled():
    text = fill_markers(HAND_DECK.read_text(), STEP_PS, -50.0, 130.0)
    assert "set hand_step = 5p" in text
    assert ".param shift_same=-50p shift_opposite=130p" in text
    assert not re.search(r"%\w+%", text)
    check_deck(Deck("hand", text))


def test_deck_names_no_path():
    lines = [line.split() for line in HAND_DECK.read_text().splitlines()
             if line.lower().startswith((".lib", ".include"))]
    assert [fields[0].lower() for fields in lines] == [".lib", ".include"]
    assert not [fields for fields in lines if "/" in " ".join(fields) or "$" in " ".join(fields)]


def hand_elements(prefix):
    """Name -> (nodes, value in ohm or fF) of the deck's elements starting with prefix."""
    found = {}
    for line in HAND_DECK.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and re.fullmatch(rf"{prefix}\d+[nf]?", fields[0]):
            value = fields[3]
            found[fields[0]] = ((fields[1], fields[2]),
                                float(value[:-1]) if value.endswith("f") else float(value))
    return found


def node_totals(elements):
    totals = {}
    for (first, second), value in elements.values():
        node = first if second == "0" else (first, second)
        totals[node] = totals.get(node, 0.0) + value
    return totals


def test_deck_wire_totals(kit):
    wire = kit.wire_values()
    for net in ("vic", "agg"):
        assert len(hand_elements(f"r{net}")) == structure.SEGMENTS
        assert sum(value for _, value in hand_elements(f"r{net}").values()) == pytest.approx(
            wire.resistance_ohm_per_um * CASE.length_um, rel=1e-6)
        assert sum(value for _, value in hand_elements(f"c{net}").values()) == pytest.approx(
            wire.ground_ff_per_um * CASE.length_um, rel=1e-6)
    assert sum(value for _, value in hand_elements("cx").values()) == pytest.approx(
        wire.coupling_ff_per_um * CASE.length_um * CASE.fraction, rel=1e-6)


def test_deck_node_values(kit):
    # against the network of the generator, node by node
    network = structure.network(CASE, kit.wire_values())
    for net, column in (("vic", network.victim_ground), ("agg", network.aggressor_ground)):
        totals = node_totals(hand_elements(f"c{net}"))
        assert [totals[f"{net}{k}"] for k in range(structure.SEGMENTS + 1)] == pytest.approx(column, rel=1e-6)
    coupling = node_totals(hand_elements("cx"))
    assert [coupling.get((f"vic{k}", f"agg{k}"), 0.0)
            for k in range(structure.SEGMENTS + 1)] == pytest.approx(network.coupling, rel=1e-6)


@pytest.mark.parametrize("marker", MARKERS)
def test_marker_removed(setup, tmp_path, marker):
    deck = copy_deck(tmp_path, f"%{marker}%", "0")
    with pytest.raises(HandError, match=f"{marker}% 0 times"):
        run_hand_deck(setup, deck, STEP_PS, 0.0, 0.0, tmp_path / "run")


@pytest.mark.parametrize("marker", MARKERS)
def test_marker_repeated(setup, tmp_path, marker):
    deck = copy_deck(tmp_path, ".control\n", f"* %{marker}%\n.control\n")
    with pytest.raises(HandError, match=f"{marker}% 2 times"):
        run_hand_deck(setup, deck, STEP_PS, 0.0, 0.0, tmp_path / "run")


def test_marker_unknown():
    with pytest.raises(HandError, match="unknown markers STOP_PS"):
        fill_markers(HAND_DECK.read_text() + "* %STOP_PS%\n", STEP_PS, 0.0, 0.0)


@pytest.mark.parametrize("step, same, opposite", [(0.0, 0.0, 0.0), (-5.0, 0.0, 0.0), (math.nan, 0.0, 0.0),
                                                  (STEP_PS, math.inf, 0.0), (STEP_PS, 0.0, None)])
def test_marker_values_refused(step, same, opposite):
    with pytest.raises(HandError):
        fill_markers(HAND_DECK.read_text(), step, same, opposite)


def test_deck_missing(setup, tmp_path):
    with pytest.raises(HandError, match="does not exist"):
        run_hand_deck(setup, tmp_path / "hand.sp", STEP_PS, 0.0, 0.0, tmp_path / "run")


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["ss", "tt_hot", "tt_gear"])
def test_other_configuration_refused(kit, tt_liberty, tmp_path, name):
    setup = bench.standalone_setup(kit, configs.configuration(name), tt_liberty, tmp_path)
    with pytest.raises(ConfigurationError, match=f"tt only, not for configuration '{name}'"):
        run_hand_deck(setup, HAND_DECK, STEP_PS, 0.0, 0.0, tmp_path / "run")


def test_other_supply_refused(setup, tmp_path):
    setup.vdd = 1.1
    with pytest.raises(ConfigurationError, match="1.2 V, not 1.1 V"):
        run_hand_deck(setup, HAND_DECK, STEP_PS, 0.0, 0.0, tmp_path / "run")


def test_other_thresholds_refused(setup, tmp_path):
    setup.thresholds = dataclasses.replace(setup.thresholds, delay_fall=0.4)
    with pytest.raises(ConfigurationError, match="thresholds"):
        run_hand_deck(setup, HAND_DECK, STEP_PS, 0.0, 0.0, tmp_path / "run")


# ---------------------------------------------------------------------------
# Figures from measures
# ---------------------------------------------------------------------------

# Measures (SI) in the shape of a run at alignment 0
MEASURED = {
    "quiet_delay": 244.0e-12, "quiet_path": 384.7e-12,
    "same_align": 0.0, "same_delay": 123.8e-12, "same_path": 251.5e-12,
    "opposite_align": 0.0, "opposite_delay": 378.8e-12, "opposite_path": 519.5e-12,
    "low_max": 0.2273, "low_min": -0.0071, "low_width": 180.7e-12,
    "low_out_max": 1.2073, "low_out_min": 1.1973,
    "high_max": 1.2096, "high_min": 0.9581, "high_width": 144.1e-12,
    "high_out_max": 0.0039, "high_out_min": -0.0103,
}
for run, far, out in hand.RUNS:
    MEASURED[f"{run}_far"], MEASURED[f"{run}_out"] = far, out


def measured(**changes):
    values = dict(MEASURED)
    values.update(changes)
    return values


def test_figures():
    figures = hand_figures(MEASURED, 0.0, 0.0)
    assert figures["delta_same"] == pytest.approx(-120.2)
    assert figures["delta_opposite"] == pytest.approx(134.8)
    assert figures["path_opposite"] == pytest.approx(519.5)
    assert figures["glitch_peak_low"] == pytest.approx(227.3)
    assert figures["glitch_peak_high"] == pytest.approx(241.9)
    assert figures["glitch_width_high"] == pytest.approx(144.1)


@pytest.mark.parametrize("top, bottom, excursion", [(1.2073, 1.1973, 2.7), (1.2027, 1.1927, 7.3)])
def test_glitch_out_low_toward_other_rail(top, bottom, excursion):
    # vout held high: only the dip counts, whichever side is larger
    figures = hand_figures(measured(low_out_max=top, low_out_min=bottom), 0.0, 0.0)
    assert figures["glitch_out_low"] == pytest.approx(excursion)


@pytest.mark.parametrize("top, bottom, excursion", [(0.0039, -0.0103, 3.9), (0.0103, -0.0039, 10.3)])
def test_glitch_out_high_toward_other_rail(top, bottom, excursion):
    figures = hand_figures(measured(high_out_max=top, high_out_min=bottom), 0.0, 0.0)
    assert figures["glitch_out_high"] == pytest.approx(excursion)


@pytest.mark.parametrize("name, value, passed", [
    ("quiet_far", 0.0119, True), ("quiet_far", 0.0121, False), ("same_far", -0.0121, False),
    ("low_out", 1.2 - 0.0119, True), ("opposite_out", 1.2 - 0.0121, False),
    ("high_far", 1.2 - 0.0119, True), ("high_far", 1.2 - 0.0121, False), ("high_far", 1.2121, False),
    ("high_out", -0.0119, True), ("high_out", 0.0121, False),
])
def test_settle_bound(name, value, passed):
    values = measured(**{name: value})
    if passed:
        hand_figures(values, 0.0, 0.0)
    else:
        with pytest.raises(HandError, match=f"{name.split('_')[0]} run: .* more than 12 mV"):
            hand_figures(values, 0.0, 0.0)


@pytest.mark.parametrize("found, passed", [(-49.95e-12, True), (-50.05e-12, True),
                                           (-49.8e-12, False), (-50.2e-12, False)])
def test_alignment_as_run(found, passed):
    values = measured(same_align=found, opposite_align=130e-12)
    if passed:
        hand_figures(values, -50.0, 130.0)
    else:
        with pytest.raises(HandError, match="same run: aggressor input"):
            hand_figures(values, -50.0, 130.0)


@pytest.mark.parametrize("changes, side", [({"low_min": -0.25}, "low"), ({"high_max": 1.45}, "high")])
def test_glitch_against_aggressor(changes, side):
    with pytest.raises(HandError, match=f"held {side}: the receiver pin moves"):
        hand_figures(measured(**changes), 0.0, 0.0)


def test_figures_measure_missing():
    values = measured()
    del values["high_width"]
    with pytest.raises(HandError, match="high_width"):
        hand_figures(values, 0.0, 0.0)


# ---------------------------------------------------------------------------
# Hand deck in ngspice
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def at_zero(kit, tt_liberty, tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    setup = bench.standalone_setup(kit, configs.configuration("tt"), tt_liberty, folder / "work")
    return run_hand_deck(setup, HAND_DECK, STEP_PS, 0.0, 0.0, folder / "run")


@pytest.mark.slow
def test_hand_deck_runs(at_zero):
    assert set(at_zero) == {
        "quiet_delay", "quiet_path", "delta_same", "delta_opposite", "path_same", "path_opposite",
        "glitch_peak_low", "glitch_peak_high", "glitch_width_low", "glitch_width_high",
        "glitch_out_low", "glitch_out_high"}
    assert all(math.isfinite(value) for value in at_zero.values())
    assert at_zero["quiet_path"] > at_zero["quiet_delay"] > 0
    assert at_zero["delta_same"] < 0 < at_zero["delta_opposite"]
    assert at_zero["glitch_peak_low"] > 0 and at_zero["glitch_peak_high"] > 0
    assert at_zero["glitch_width_low"] > 0 and at_zero["glitch_width_high"] > 0


@pytest.mark.slow
def test_hand_deck_miller(at_zero, kit, tt_liberty, tmp_path):
    spef = structure.write_spef(CASE, kit.wire_values(), tmp_path / "structure.spef")
    estimate = miller_estimate(tt_liberty, CASE, spef)
    for direction in ("same", "opposite"):
        outcome = miller_check(f"miller_{direction}", at_zero[f"delta_{direction}"], estimate[direction])
        assert outcome.passed, outcome.detail


@pytest.mark.slow
def test_measure_without_crossing(setup, tmp_path):
    old = "targ v(vic10) val=0.6 fall=last\nmeas tran quiet_path"
    deck = copy_deck(tmp_path, old, old.replace("val=0.6", "val=1.5"))
    with pytest.raises(NgspiceError, match="measure quiet_delay failed"):
        run_hand_deck(setup, deck, STEP_PS, 0.0, 0.0, tmp_path / "run")


@pytest.mark.slow
def test_window_too_short(setup, tmp_path):
    # the far end is 30 mV off its rail at 1100 ps in the quiet run
    deck = copy_deck(tmp_path, "set hand_stop = 4000p", "set hand_stop = 1100p")
    with pytest.raises(HandError, match="quiet run: far end ends at .* more than 12 mV from 0 V"):
        run_hand_deck(setup, deck, STEP_PS, 0.0, 0.0, tmp_path / "run")


# ---------------------------------------------------------------------------
# Comparisons
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("compare, hand_value, bench_value, passed", [
    # 5 % of 120 ps is 6 ps
    (compare_delta, -120.0, -125.9, True), (compare_delta, -120.0, -126.1, False),
    (compare_delta, -120.0, -114.1, True), (compare_delta, -120.0, -113.9, False),
    # 2 ps above 5 % of 10 ps, and signs kept
    (compare_delta, 10.0, 11.9, True), (compare_delta, 10.0, 12.1, False),
    (compare_delta, 10.0, 8.1, True), (compare_delta, 10.0, 7.9, False),
    (compare_delta, 1.0, -0.9, True), (compare_delta, 1.0, -1.1, False),
    # 5 % of 227 mV is 11.35 mV
    (compare_glitch_peak, 227.0, 238.3, True), (compare_glitch_peak, 227.0, 238.4, False),
    (compare_glitch_peak, 227.0, 215.7, True), (compare_glitch_peak, 227.0, 215.6, False),
    # 10 mV above 5 % of 100 mV
    (compare_glitch_peak, 100.0, 109.9, True), (compare_glitch_peak, 100.0, 110.1, False),
    (compare_glitch_peak, 100.0, 90.1, True), (compare_glitch_peak, 100.0, 89.9, False),
    # 5 % of 180 ps is 9 ps
    (compare_glitch_width, 180.0, 188.9, True), (compare_glitch_width, 180.0, 189.1, False),
    (compare_glitch_width, 180.0, 171.1, True), (compare_glitch_width, 180.0, 170.9, False),
    # 2 ps above 5 % of 20 ps
    (compare_glitch_width, 20.0, 21.9, True), (compare_glitch_width, 20.0, 22.1, False),
    (compare_glitch_width, 20.0, 18.1, True), (compare_glitch_width, 20.0, 17.9, False),
])
def test_compare_bounds(compare, hand_value, bench_value, passed):
    outcome = compare("figure", bench_value, hand_value)
    assert outcome.passed is passed, outcome.detail
    assert f"bench {bench_value:+.2f}" in outcome.detail and f"hand deck {hand_value:+.2f}" in outcome.detail


@pytest.mark.parametrize("compare", [compare_delta, compare_glitch_peak, compare_glitch_width])
@pytest.mark.parametrize("bench_value, hand_value", [(math.nan, 1.0), (1.0, math.inf), (None, 1.0)])
def test_compare_not_finite(compare, bench_value, hand_value):
    assert not compare("figure", bench_value, hand_value).passed


# ---------------------------------------------------------------------------
# Miller estimate
# ---------------------------------------------------------------------------

# An estimate of 70 ps gives a band of 84 to 210 ps, one of -70 ps a band of -210 to -84 ps.
@pytest.mark.parametrize("measured_ps, estimate_ps, passed", [
    (84.1, 70.0, True), (83.9, 70.0, False), (209.9, 70.0, True), (210.1, 70.0, False),
    (-84.1, -70.0, True), (-83.9, -70.0, False), (-209.9, -70.0, True), (-210.1, -70.0, False),
    (-140.0, 70.0, False), (140.0, -70.0, False), (0.0, 70.0, False),
    (10.0, 0.0, False), (math.nan, 70.0, False), (10.0, None, False), (10.0, math.inf, False),
])
def test_miller_check(measured_ps, estimate_ps, passed):
    outcome = miller_check("miller", measured_ps, estimate_ps)
    assert outcome.passed is passed, outcome.detail


def test_miller_band_constants():
    assert (hand.MILLER_RATIO_LOW, hand.MILLER_RATIO_HIGH) == (0.6, 1.5)


@pytest.mark.parametrize("measured_ps, estimate_ps, ratio", [(-137.3, -60.0, 1.144167), (141.5, 60.0, 1.179167),
                                                             (141.5, -60.0, -1.179167)])
def test_miller_ratio_by_hand(measured_ps, estimate_ps, ratio):
    assert miller_ratio(measured_ps, estimate_ps) == pytest.approx(ratio, rel=1e-6)


@pytest.mark.parametrize("measured_ps, estimate_ps", [(10.0, 0.0), (math.nan, 60.0), (10.0, -math.inf),
                                                      ("10", 60.0)])
def test_miller_ratio_refused(measured_ps, estimate_ps):
    with pytest.raises(HandError, match="no ratio"):
        miller_ratio(measured_ps, estimate_ps)


def test_miller_check_states_ratio():
    assert "ratio 1.144 (delta over twice the estimate within 0.6 to 1.5)" in miller_check("m", -137.3, -60.0).detail


def test_miller_estimate(kit, tt_liberty, tmp_path):
    wire = kit.wire_values()
    spef = structure.write_spef(CASE, wire, tmp_path / "structure.spef")
    estimate = miller_estimate(tt_liberty, CASE, spef)
    assert estimate["same"] == -estimate["opposite"]

    # slope between the load points around the driver's load, at 40 ps by straight lines
    coupling = wire.coupling_ff_per_um * CASE.length_um * CASE.fraction
    load = wire.ground_ff_per_um * CASE.length_um + coupling + read_pin_capacitance(tt_liberty)[CELL]["A"][1] * 1000
    slews, loads, values = read_table(tt_liberty, CELL, "Y", "A", "cell_fall")
    row = max(k for k in range(len(slews)) if slews[k] <= CASE.slew_ps)
    column = max(k for k in range(len(loads)) if loads[k] <= load)
    assert slews[row] < CASE.slew_ps < slews[row + 1] and loads[column] < load < loads[column + 1]
    share = (CASE.slew_ps - slews[row]) / (slews[row + 1] - slews[row])
    delays = [values[row][k] * (1 - share) + values[row + 1][k] * share for k in (column, column + 1)]
    slope = (delays[1] - delays[0]) / (loads[column + 1] - loads[column])
    # the SPEF states its capacitors to six decimals of a fF
    assert estimate["opposite"] == pytest.approx(slope * coupling, rel=1e-5)
    assert estimate["opposite"] > 0


def test_miller_estimate_no_victim(kit, tt_liberty, tmp_path):
    spef = structure.write_spef(CASE, kit.wire_values(), tmp_path / "structure.spef")
    spef.write_text(spef.read_text().replace("*D_NET victim", "*D_NET nokit"))
    with pytest.raises(CheckError, match="no net victim"):
        miller_estimate(tt_liberty, CASE, spef)


def test_miller_estimate_no_spef(tt_liberty, tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        miller_estimate(tt_liberty, CASE, tmp_path / "structure.spef")


# ---------------------------------------------------------------------------
# Liberty tables
# ---------------------------------------------------------------------------

def test_read_table_characterised(tt_liberty):
    slews, loads, values = read_table(tt_liberty, CELL, "Y", "A", "cell_fall")
    assert (slews[0], slews[-1], loads[0], loads[-1]) == pytest.approx(read_indexes(tt_liberty)[CELL])
    assert len(values) == len(slews) and all(len(row) == len(loads) for row in values)
    assert all(later > earlier > 0 for row in values for earlier, later in zip(row, row[1:]))
    assert values != read_table(tt_liberty, CELL, "Y", "A", "cell_rise")[2]


SMALL = """\
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (nand) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.002;
      fall_capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_fall (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.002, 0.004");
          values ( \\
            "0.010, 0.020, 0.030", \\
            "0.020, 0.040, 0.070" \\
          );
        }
      }
      timing () {
        related_pin : "B";
        cell_fall (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.002, 0.004");
          values ("1, 1, 1", "1, 1, 1");
        }
      }
    }
  }
}
"""


def small(tmp_path, old=None, new=None):
    text = SMALL
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "small.lib"
    path.write_text(text)
    return path


def test_read_table_small(tmp_path):
    slews, loads, values = read_table(small(tmp_path), "nand", "Y", "A", "cell_fall")
    assert slews == pytest.approx([10.0, 30.0])
    assert loads == pytest.approx([1.0, 2.0, 4.0])
    assert values == [pytest.approx([10.0, 20.0, 30.0]), pytest.approx([20.0, 40.0, 70.0])]


def test_read_table_units(tmp_path):
    path = small(tmp_path, '"1ns"', '"1ps"')
    path.write_text(path.read_text().replace("(1,pf)", "(1,ff)"))
    slews, loads, values = read_table(path, "nand", "Y", "A", "cell_fall")
    assert slews == pytest.approx([0.01, 0.03])
    assert loads == pytest.approx([0.001, 0.002, 0.004])
    assert values[1] == pytest.approx([0.020, 0.040, 0.070])


@pytest.mark.parametrize("old, new, message", [
    ('"0.020, 0.040, 0.070"', '"0.020, 0.0x40, 0.070"', "unreadable number '0.0x40'"),
    ('"0.020, 0.040, 0.070"', '"0.020, 0.040, nan"', "unreadable number 'nan'"),
    ('"0.020, 0.040, 0.070"', '"0.020, 0.040"', "do not fill"),
    ('"0.020, 0.040, 0.070" \\', '"0.020, 0.040, 0.070", "1, 2, 3" \\', "do not fill"),
    ('"0.010, 0.020, 0.030", \\', '"0.010, 0.020, 0.030", x \\', "small.lib:23:33: Liberty does not parse"),
    ('"0.010, 0.020, 0.030", \\', '"0.010, 0.020, 0.030", x, \\', "unreadable values"),
    ('index_1 ("0.01, 0.03")', 'index_1 ("0.01, 0.03x")', "unreadable number '0.03x'"),
    ('index_2 ("0.001, 0.002, 0.004")', 'index_2 ("0.001, 0.004, 0.002")', "index_2 does not rise"),
    ('index_1 ("0.01, 0.03");', "", "index_1 0 times"),
    ('  time_unit : "1ns";\n', "", "time_unit is missing"),
    ('  capacitive_load_unit (1,pf);\n', "", "capacitive_load_unit is missing"),
    ('"1ns"', '"1fs"', "unreadable time_unit"),
    ("(1,pf)", "(x,pf)", "unreadable capacitive_load_unit"),
    ("variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance", "axes"),
    ("lu_table_template (delay)", "lu_table_template (other)", "template delay is missing"),
    ("cell (nand)", "cell (nokit)", "cell nand is stated 0 times"),
    ("pin (Y)", "pin (Z)", "pin nand/Y is stated 0 times"),
    ('related_pin : "A"', 'related_pin : "C"', "cell_fall 0 times"),
    ('related_pin : "B"', 'related_pin : "A"', "cell_fall 2 times"),
    ("cell_fall (delay) {\n          index_1", "cell_rise (delay) {\n          index_1", "cell_fall 0 times"),
])
def test_read_table_garbled(tmp_path, old, new, message):
    with pytest.raises(LibertyError, match=re.escape(message)):
        read_table(small(tmp_path, old, new), "nand", "Y", "A", "cell_fall")


# Two timing groups from A, told apart by their when, as the written library states
# a multi-state arc such as sg13g2_xor2_1 from A.
WHEN_GROUPS = """      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_fall (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.002, 0.004");
          values ("0.011, 0.021, 0.031", "0.021, 0.041, 0.071");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_fall (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.002, 0.004");
          values ("0.012, 0.022, 0.032", "0.022, 0.042, 0.072");
        }
      }
"""
FIRST_GROUP  = WHEN_GROUPS[:WHEN_GROUPS.index("      timing () {", 10)]
SECOND_GROUP = WHEN_GROUPS[len(FIRST_GROUP):]
PLAIN_A      = '      timing () {\n        related_pin : "A";\n        cell_fall'


def with_when_groups(tmp_path, groups):
    """The small library with its one group from A replaced by the given groups."""
    start = SMALL.index(PLAIN_A)
    end = SMALL.index("      timing () {", start + 10)
    path = tmp_path / "when.lib"
    path.write_text(SMALL[:start] + groups + SMALL[end:])
    return path


@pytest.mark.parametrize("groups", [WHEN_GROUPS, SECOND_GROUP + FIRST_GROUP], ids=["in_order", "swapped"])
def test_read_table_when(tmp_path, groups):
    path = with_when_groups(tmp_path, groups)
    assert read_table(path, "nand", "Y", "A", "cell_fall", "!B")[2][1] == pytest.approx([21.0, 41.0, 71.0])
    assert read_table(path, "nand", "Y", "A", "cell_fall", "B")[2][1] == pytest.approx([22.0, 42.0, 72.0])
    assert read_table(path, "nand", "Y", "A", "cell_fall", " ! B ")[2][0][0] == pytest.approx(11.0)


@pytest.mark.parametrize("when, message", [(None, "cell_fall 0 times"),
                                           ("!A", "when !A states cell_fall 0 times"),
                                           ("B&!C", "when B&!C states cell_fall 0 times")])
def test_read_table_when_missing(tmp_path, when, message):
    with pytest.raises(LibertyError, match=re.escape(message)):
        read_table(with_when_groups(tmp_path, WHEN_GROUPS), "nand", "Y", "A", "cell_fall", when)


def test_read_table_when_unquoted(tmp_path):
    groups = WHEN_GROUPS.replace('when : "B";', "when : B;")
    path = with_when_groups(tmp_path, groups)
    assert read_table(path, "nand", "Y", "A", "cell_fall", "B")[2][1] == pytest.approx([22.0, 42.0, 72.0])
    with pytest.raises(LibertyError, match="cell_fall 0 times"):
        read_table(path, "nand", "Y", "A", "cell_fall")


def test_read_table_when_stated_twice(tmp_path):
    groups = WHEN_GROUPS.replace('when : "B";', 'when : "B";\n        when : "!B";')
    with pytest.raises(LibertyError, match="states when 2 times"):
        read_table(with_when_groups(tmp_path, groups), "nand", "Y", "A", "cell_fall", "B")


def test_read_table_one_state_has_no_when(tmp_path):
    # the group of an arc of one state is found only without a when
    with pytest.raises(LibertyError, match="cell_fall 0 times"):
        read_table(small(tmp_path), "nand", "Y", "A", "cell_fall", "B")


def test_read_table_unclosed(tmp_path):
    path = small(tmp_path)
    path.write_text(SMALL.rsplit("      timing ()", 1)[0] + "      timing () {\n")
    with pytest.raises(LibertyError, match="ends inside an unclosed group"):
        read_table(path, "nand", "Y", "A", "cell_fall")


def test_read_table_missing(tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        read_table(tmp_path / "nokit.lib", "nand", "Y", "A", "cell_fall")


# delays at 20 ps: 15, 30 and 50 ps at 1, 2 and 4 fF
@pytest.mark.parametrize("slew, load, slope", [(20.0, 3.0, 10.0), (20.0, 2.0, 15.0), (20.0, 1.5, 15.0),
                                               (10.0, 3.0, 5.0), (30.0, 4.0, 15.0)])
def test_drive_slope(tmp_path, slew, load, slope):
    assert drive_slope(small(tmp_path), "nand", "Y", "A", "cell_fall", slew, load) == pytest.approx(slope)


@pytest.mark.parametrize("slew, load", [(20.0, 4.1), (20.0, 0.9), (9.0, 2.0), (31.0, 2.0), (math.nan, 2.0)])
def test_drive_slope_outside(tmp_path, slew, load):
    with pytest.raises(HandError, match="outside the index"):
        drive_slope(small(tmp_path), "nand", "Y", "A", "cell_fall", slew, load)


# ---------------------------------------------------------------------------
# Drive slope on a table whose corners all differ
# ---------------------------------------------------------------------------

SLOPE_TABLE = Path(__file__).parent / "cases" / "slope_table.lib"

# cell_fall of SLOPE_TABLE in ps, a row a slew (10, 40, 100 ps), a column a load (1, 3, 8, 20 fF)
FALL = [[12.0, 19.0, 33.0, 61.0],
        [20.0, 29.0, 47.0, 85.0],
        [31.0, 43.0, 68.0, 118.0]]


def slope_of(slew, load, table="cell_fall"):
    return drive_slope(SLOPE_TABLE, "slope", "Y", "A", table, slew, load)


def test_slope_table_as_written():
    slews, loads, values = read_table(SLOPE_TABLE, "slope", "Y", "A", "cell_fall")
    assert slews == pytest.approx([10.0, 40.0, 100.0]) and loads == pytest.approx([1.0, 3.0, 8.0, 20.0])
    assert values == [pytest.approx(row) for row in FALL]


# A load on a grid point takes the interval below it (the first interval at the first
# point), and a slew on a grid point takes its own row at a share of 0 or 1.
@pytest.mark.parametrize("slew, load, slope", [
    # off the grid in both axes: slew share 1/3 of 10 to 40 ps, loads 3 and 8 fF
    (20.0, 5.0, ((33 + (47 - 33) / 3) - (19 + (29 - 19) / 3)) / (8 - 3)),
    # first interval of both axes, share 1/2
    (25.0, 2.0, ((19 + (29 - 19) / 2) - (12 + (20 - 12) / 2)) / (3 - 1)),
    # last interval of both axes: slew share 1/2 of 40 to 100 ps, loads 8 and 20 fF
    (70.0, 14.0, ((85 + (118 - 85) / 2) - (47 + (68 - 47) / 2)) / (20 - 8)),
    # last slew interval, share 5/6, middle load interval
    (90.0, 4.0, ((47 + (68 - 47) * 5 / 6) - (29 + (43 - 29) * 5 / 6)) / (8 - 3)),
    # first slew interval, last load interval
    (13.0, 19.0, ((61 + (85 - 61) / 10) - (33 + (47 - 33) / 10)) / (20 - 8)),
    # on the middle slew point, off the load grid: the 40 ps row
    (40.0, 5.0, (47 - 29) / (8 - 3)),
    # on a load point, off the slew grid: the interval below 8 fF
    (20.0, 8.0, ((33 + (47 - 33) / 3) - (19 + (29 - 19) / 3)) / (8 - 3)),
    (20.0, 3.0, ((19 + (29 - 19) / 3) - (12 + (20 - 12) / 3)) / (3 - 1)),
    # on grid points of both axes
    (40.0, 8.0, (47 - 29) / (8 - 3)),
    (10.0, 1.0, (19 - 12) / (3 - 1)),
    (100.0, 20.0, (118 - 68) / (20 - 8)),
    (100.0, 1.0, (43 - 31) / (3 - 1)),
    (10.0, 20.0, (61 - 33) / (20 - 8)),
])
def test_drive_slope_by_hand(slew, load, slope):
    assert slope_of(slew, load) == pytest.approx(slope, rel=1e-12)


def test_drive_slope_reads_its_own_table():
    # cell_rise of the same arc, at the point of the first row above
    assert slope_of(20.0, 5.0, "cell_rise") == pytest.approx(((52 + (64 - 52) / 3) - (27 + (36 - 27) / 3)) / 5)


@pytest.mark.parametrize("slew, load, cause", [
    (9.99, 5.0, "input slew (ps) 9.99 is outside the index 10 to 100"),
    (100.01, 5.0, "input slew (ps) 100.01 is outside the index 10 to 100"),
    (20.0, 0.99, "load (fF) 0.99 is outside the index 1 to 20"),
    (20.0, 20.01, "load (fF) 20.01 is outside the index 1 to 20"),
    (math.nan, 5.0, "input slew (ps) nan is outside the index"),
    (20.0, math.inf, "load (fF) inf is outside the index"),
    (None, 5.0, "input slew (ps) None is outside the index"),
    # the load index read as a slew index, and the other way round
    (3.0, 40.0, "input slew (ps) 3.0 is outside the index 10 to 100"),
])
def test_drive_slope_outside_by_one_line(slew, load, cause):
    with pytest.raises(HandError) as error:
        slope_of(slew, load)
    assert str(error.value).startswith(cause)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("value, interval", [(10.0, 0), (25.0, 0), (40.0, 0), (40.01, 1), (99.9, 1), (100.0, 1)])
def test_bracket(value, interval):
    assert liberty.bracket([10.0, 40.0, 100.0], value, "slew") == interval


def test_drive_slope_single_row(tmp_path):
    path = tmp_path / "single.lib"
    text = SLOPE_TABLE.read_text()
    text = text.replace('index_1 ("0.01, 0.04, 0.1");', 'index_1 ("0.01");')
    text = re.sub(r'values \( \\\n\s*("[^"]*"), \\\n\s*"[^"]*", \\\n\s*"[^"]*" \\', r"values ( \\\n \1 \\", text)
    path.write_text(text)
    with pytest.raises(HandError, match="too few points for a slope"):
        drive_slope(path, "slope", "Y", "A", "cell_fall", 10.0, 5.0)

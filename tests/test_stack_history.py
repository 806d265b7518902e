# ---------------------------------------------------------------------------
# test_stack_history.py : input-fall tables against runs from the operating point
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from zapcouple import cells, liberty
from zapcouple.characterise import Inputs, library_index
from zapcouple.configs import configuration
from zapcouple.hand import MARKER, substitute_markers
from zapcouple.kit import Thresholds
from zapcouple.midpoints import interpolate
from zapcouple.runner import Deck, check_deck, run_deck
from zapcouple.structure import finite_number

CASES = Path(__file__).parent / "cases"
DECK  = CASES / "stack_history_hand.sp"

LIMIT_PCT    = 5.0
LIMIT_PS     = 2.0
STEP_PS      = 0.1
EDGE_PS      = 50.0
SETTLE_PS    = 1000.0
SETTLE_SHARE = 0.01

MEASURES = ("history_delay", "history_slew", "history_supply", "history_end")

# output edge of an input fall
EDGES = {"negative_unate": "rise", "positive_unate": "fall"}

# groups whose input-fall tables the fault put past the allowance
GROUPS = {
    "nor3_2_A":   ("sg13g2_nor3_2",  "A",  (("B", 0), ("C", 0))),
    "nor3_2_B":   ("sg13g2_nor3_2",  "B",  (("A", 0), ("C", 0))),
    "a21oi_2_A1": ("sg13g2_a21oi_2", "A1", (("A2", 1), ("B1", 0))),
    "a21oi_2_A2": ("sg13g2_a21oi_2", "A2", (("A1", 1), ("B1", 0))),
    "xor2_1_A":   ("sg13g2_xor2_1",  "A",  (("B", 1),)),
    "xor2_1_B":   ("sg13g2_xor2_1",  "B",  (("A", 1),)),
    "mux2_1_A0":  ("sg13g2_mux2_1",  "A0", (("A1", 0), ("S", 0))),
    "mux2_1_A1":  ("sg13g2_mux2_1",  "A1", (("A0", 0), ("S", 1))),
    "mux2_1_S":   ("sg13g2_mux2_1",  "S",  (("A0", 1), ("A1", 0))),
}

# Index positions (slew, load) of each point. A half position is the arithmetic middle
# of its interval, where the bilinear reading of the table strays furthest.
POINTS = (
    ("nor3_2_A",   0,    0),
    ("nor3_2_A",   0.5,  0.5),
    ("nor3_2_A",   10.5, 0),
    ("nor3_2_B",   0,    0),
    ("nor3_2_B",   9,    0),
    ("a21oi_2_A1", 8.5,  0),
    ("a21oi_2_A1", 9,    0),
    ("a21oi_2_A2", 0,    0),
    ("a21oi_2_A2", 9,    0),
    ("xor2_1_A",   0,    0),
    ("xor2_1_A",   9,    0),
    ("xor2_1_B",   0,    0),
    ("xor2_1_B",   0.5,  0.5),
    ("xor2_1_B",   9,    0),
    ("mux2_1_A0",  14.5, 0),
    ("mux2_1_A1",  14.5, 0),
    ("mux2_1_S",   18,   0),
    ("mux2_1_S",   18,   0.5),
)


class HistoryError(Exception):
    pass


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def allowance_ps(spice_ps):
    return max(LIMIT_PCT / 100.0 * abs(spice_ps), LIMIT_PS)


def measure_ps(measures, name):
    if name not in measures:
        raise HistoryError(f"measure {name} is missing from the run")
    value = measures[name]
    if not finite_number(value):
        raise HistoryError(f"measure {name} is {value!r}, not a finite time")
    return value * 1e12


def agreement(table, table_ps, spice_ps):
    """Whether the table lies within 5 % or 2 ps of the run, whichever is larger, and a line giving both."""
    if not (finite_number(table_ps) and finite_number(spice_ps)):
        raise HistoryError(f"{table}: table {table_ps!r} ps, operating point {spice_ps!r} ps, "
                           f"not both finite numbers")
    error = table_ps - spice_ps
    allowance = allowance_ps(spice_ps)
    share = f" ({100.0 * error / spice_ps:+.2f} %)" if spice_ps else ""
    return abs(error) <= allowance, (f"{table:<15} table {table_ps:8.3f} ps  operating point {spice_ps:8.3f} ps  "
                                     f"error {error:+7.3f} ps{share}  allowance {allowance:.3f} ps")


def settled(edge, supply, end):
    """Whether the output ends within the settle share of the supply from the rail of its edge."""
    return abs(end - rail_v(edge, supply)) <= SETTLE_SHARE * supply


# ---------------------------------------------------------------------------
# Output edge
# ---------------------------------------------------------------------------

def output_edge(arc):
    if arc.sense not in EDGES:
        raise HistoryError(f"{arc.tag} is {arc.sense}; an input fall sets no single output edge")
    return EDGES[arc.sense]


def edge_tables(edge):
    """Liberty table and deck measure of each compared figure: delay, then transition."""
    return ((f"cell_{edge}", "history_delay"), (f"{edge}_transition", "history_slew"))


def edge_levels(thresholds, edge):
    """Delay threshold, then the two slew thresholds in the order the edge crosses them."""
    if edge == "rise":
        return thresholds.delay_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise
    return thresholds.delay_fall, thresholds.slew_upper_fall, thresholds.slew_lower_fall


def rail_v(edge, supply):
    return supply if edge == "rise" else 0.0


# ---------------------------------------------------------------------------
# Table and deck
# ---------------------------------------------------------------------------

def group_arc(cell, pin, side):
    found = [arc for arc in cells.arcs(cells.cell_spec(cell)) if arc.pin == pin and arc.side_dict == dict(side)]
    if len(found) != 1:
        raise HistoryError(f"{cell} has {len(found)} timing groups of {pin} at {dict(side)}")
    return found[0]


def read_group(path, arc, table):
    """Slew index (ps), load index (fF) and values (ps) of one table of the arc's timing group."""
    when = arc.when if arc.states > 1 else None
    return liberty.read_table(path, arc.cell, arc.output, arc.pin, table, when)


def index_value(index, position):
    """The index point at a whole position, or the arithmetic middle of its interval at a half one."""
    if not (position * 2 == int(position * 2) and 0 <= position <= len(index) - 1):
        raise HistoryError(f"position {position!r} is neither a point nor a middle of an index "
                           f"of {len(index)} points")
    return (index[math.floor(position)] + index[math.ceil(position)]) / 2


def point_id(group, slew_position, load_position):
    index = library_index()
    slew_ps = index_value(index.slews_ps, slew_position)
    load_ff = index_value(index.loads_ff, load_position)
    return f"{group}-{slew_ps:.5g}ps-{load_ff:.5g}fF"


def deck_values(kit, inputs, arc, slew_ps, load_ff):
    nodes = {arc.pin: "in", arc.output: "out", "VDD": "vdd", "VSS": "0"}
    nodes.update({pin: f"side_{pin.lower()}" for pin, _ in arc.side})
    ports = kit.subckt_ports(arc.cell)
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise HistoryError(f"{arc.cell}: ports {', '.join(unknown)} have no node in the deck")
    sides = "\n".join(f"vside_{pin.lower()} side_{pin.lower()} 0 {'{vdd}' if level else 0}"
                      for pin, level in arc.side)

    thresholds = inputs.thresholds
    edge = output_edge(arc)
    delay, first, second = edge_levels(thresholds, edge)
    ramp_ps = slew_ps / thresholds.ramp_share
    return {
        "MODELS":       inputs.model_lines,
        "OPTIONS":      inputs.configuration.option_line(),
        "NETLIST":      inputs.netlist,
        "SIDES":        sides,
        "DUT":          f"xdut {' '.join(nodes[port] for port in ports)} {arc.cell}",
        "EDGE_PS":      f"{EDGE_PS:g}",
        "RAMP_PS":      f"{ramp_ps:.9g}",
        "LOAD_FF":      f"{load_ff:.9g}",
        "STEP_PS":      f"{STEP_PS:g}",
        "STOP_PS":      f"{EDGE_PS + ramp_ps + SETTLE_PS:.9g}",
        "OUTPUT_EDGE":  edge,
        "INPUT_FALL":   f"{thresholds.input_fall:g}",
        "DELAY_OUTPUT": f"{delay:g}",
        "SLEW_FIRST":   f"{first:g}",
        "SLEW_SECOND":  f"{second:g}",
    }


def history_deck(kit, arc, slew_ps, load_ff, label):
    inputs = Inputs.of(kit, configuration("tt"))
    text = substitute_markers(DECK.read_text(), deck_values(kit, inputs, arc, slew_ps, load_ff))
    return Deck(f"history_{arc.tag}_{label}", text, list(MEASURES))


# ---------------------------------------------------------------------------
# Comparison tests
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("table_ps, spice_ps, passed", [
    (104.9, 100.0, True), (105.1, 100.0, False), (95.1, 100.0, True), (94.9, 100.0, False),
    (21.9, 20.0, True), (22.1, 20.0, False), (18.1, 20.0, True), (17.9, 20.0, False),
])
def test_limit_edges(table_ps, spice_ps, passed):
    assert agreement("cell_rise", table_ps, spice_ps)[0] is passed


# The 5 % share is the larger above 40 ps and the 2 ps floor below it.
@pytest.mark.parametrize("table_ps, spice_ps, allowance", [(103.0, 100.0, 5.0), (21.5, 20.0, 2.0)])
def test_larger_limit_taken(table_ps, spice_ps, allowance):
    assert allowance_ps(spice_ps) == pytest.approx(allowance)
    assert agreement("cell_rise", table_ps, spice_ps)[0]


@pytest.mark.parametrize("table_ps, spice_ps", [(math.nan, 50.0), (50.0, math.inf), (None, 50.0), (50.0, None)])
def test_not_finite_fails(table_ps, spice_ps):
    with pytest.raises(HistoryError, match="not both finite numbers"):
        agreement("cell_rise", table_ps, spice_ps)


def test_measure_missing():
    with pytest.raises(HistoryError, match="measure history_delay is missing from the run"):
        measure_ps({"history_slew": 40e-12}, "history_delay")


@pytest.mark.parametrize("value", [math.nan, -math.inf, "5e-11", True])
def test_measure_not_finite(value):
    with pytest.raises(HistoryError, match="not a finite time"):
        measure_ps({"history_delay": value}, "history_delay")


# 12 mV is 1 % of the 1.2 V supply
@pytest.mark.parametrize("edge, end, passed", [
    ("rise", 1.19, True), ("rise", 1.187, False), ("rise", 0.0, False),
    ("fall", 0.01, True), ("fall", 0.013, False), ("fall", 1.2, False),
])
def test_settle_rail(edge, end, passed):
    assert settled(edge, 1.2, end) is passed


# ---------------------------------------------------------------------------
# Output edge tests
# ---------------------------------------------------------------------------

# every threshold differs, so a swapped field shows
THRESHOLDS = Thresholds(input_rise=0.4, input_fall=0.6,
                        delay_rise=0.45, delay_fall=0.55,
                        slew_lower_rise=0.1, slew_lower_fall=0.3,
                        slew_upper_rise=0.9, slew_upper_fall=0.7,
                        slew_derate=1.0)


@pytest.mark.parametrize("group, edge, tables, rail", [
    ("nor3_2_A",  "rise", ("cell_rise", "rise_transition"), 1.2),
    ("xor2_1_B",  "rise", ("cell_rise", "rise_transition"), 1.2),
    ("mux2_1_S",  "rise", ("cell_rise", "rise_transition"), 1.2),
    ("mux2_1_A0", "fall", ("cell_fall", "fall_transition"), 0.0),
    ("mux2_1_A1", "fall", ("cell_fall", "fall_transition"), 0.0),
])
def test_edge_of_group(group, edge, tables, rail):
    arc = group_arc(*GROUPS[group])
    assert output_edge(arc) == edge
    assert tuple(table for table, _ in edge_tables(edge)) == tables
    assert rail_v(edge, 1.2) == rail


# A rise crosses the lower slew threshold first and a fall the upper one.
@pytest.mark.parametrize("edge, levels", [("rise", (0.45, 0.1, 0.9)), ("fall", (0.55, 0.7, 0.3))])
def test_slew_threshold_order(edge, levels):
    assert edge_levels(THRESHOLDS, edge) == levels


@pytest.mark.parametrize("sense, edge", [("negative_unate", "rise"), ("positive_unate", "fall")])
def test_edge_of_sense(sense, edge):
    assert output_edge(cells.Arc("slope", "A", "Y", (), sense, 1)) == edge


def test_other_sense_refused():
    with pytest.raises(HistoryError, match="non_unate; an input fall sets no single output edge"):
        output_edge(cells.Arc("slope", "A", "Y", (), "non_unate", 1))


# The side state picks the group, so xor2_1 B rises at A = 1 and falls at A = 0.
def test_same_pin_both_senses():
    assert output_edge(group_arc("sg13g2_xor2_1", "B", (("A", 1),))) == "rise"
    assert output_edge(group_arc("sg13g2_xor2_1", "B", (("A", 0),))) == "fall"


def test_side_order_ignored():
    forward = group_arc("sg13g2_mux2_1", "A1", (("A0", 0), ("S", 1)))
    backward = group_arc("sg13g2_mux2_1", "A1", (("S", 1), ("A0", 0)))
    assert forward == backward
    assert forward.when == "!A0&S"


# ---------------------------------------------------------------------------
# Table and deck tests
# ---------------------------------------------------------------------------

def test_group_read():
    arc = cells.Arc("slope", "A", "Y", (), "negative_unate", 1)
    slews, loads, values = read_group(CASES / "slope_table.lib", arc, "cell_rise")
    assert interpolate(slews, loads, values, 10.0, 1.0) == pytest.approx(15.0)


def test_group_not_found():
    arc = cells.Arc("slope", "A", "Y", (("B", 1),), "negative_unate", 2)
    with pytest.raises(liberty.LibertyError, match="slope/Y from A when B states cell_rise 0 times"):
        read_group(CASES / "slope_table.lib", arc, "cell_rise")


@pytest.mark.parametrize("position, value", [(0, 10.0), (2, 40.0), (0.5, 15.0), (1.5, 30.0)])
def test_index_value(position, value):
    assert index_value([10.0, 20.0, 40.0], position) == pytest.approx(value)


@pytest.mark.parametrize("position", [-0.5, 2.5, 0.25])
def test_index_value_refused(position):
    with pytest.raises(HistoryError, match="neither a point nor a middle"):
        index_value([10.0, 20.0, 40.0], position)


def test_point_id():
    assert point_id("nor3_2_A", 10.5, 0) == "nor3_2_A-407.99ps-0.5fF"
    assert point_id("mux2_1_S", 18, 0.5) == "mux2_1_S-5000ps-0.80615fF"


def test_deck_filled(kit):
    arc = group_arc(*GROUPS["nor3_2_A"])
    deck = history_deck(kit, arc, 10.0, 0.5, "grid")
    check_deck(deck)
    assert not MARKER.search(deck.text)
    assert "xdut out in side_b side_c vdd 0 sg13g2_nor3_2\n" in deck.text
    assert "vside_b side_b 0 0\nvside_c side_c 0 0\n" in deck.text
    assert ".param edge=50p ramp=16.6666667p\n" in deck.text
    assert "tran 0.1p 1066.66667p\n" in deck.text
    assert "set edge = rise\n" in deck.text


def test_deck_filled_for_fall(kit):
    arc = group_arc(*GROUPS["mux2_1_A0"])
    deck = history_deck(kit, arc, 10.0, 0.5, "grid")
    check_deck(deck)
    assert not MARKER.search(deck.text)
    assert "set edge = fall\n" in deck.text
    assert "vside_a1 side_a1 0 0\nvside_s side_s 0 0\n" in deck.text
    assert "let level_first    = 0.8 * history_supply\n" in deck.text
    assert "let level_second   = 0.2 * history_supply\n" in deck.text


# ---------------------------------------------------------------------------
# Tables against the operating point
# ---------------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("group, slew_position, load_position",
                         [pytest.param(*point, id=point_id(*point)) for point in POINTS])
def test_table_from_operating_point(kit, tt_liberty, tmp_path, group, slew_position, load_position):
    arc = group_arc(*GROUPS[group])
    edge = output_edge(arc)
    tables = {table: read_group(tt_liberty, arc, table) for table, _ in edge_tables(edge)}
    slews, loads, _ = tables[f"cell_{edge}"]
    slew_ps, load_ff = index_value(slews, slew_position), index_value(loads, load_position)
    label = f"{slew_position:g}_{load_position:g}".replace(".", "p")
    result = run_deck(history_deck(kit, arc, slew_ps, load_ff, label), tmp_path, kit)

    # settle
    supply, end = (result.measures[name] for name in ("history_supply", "history_end"))
    assert settled(edge, supply, end), \
        f"the output ends at {end:.4g} V, not within {SETTLE_SHARE:.0%} of the {edge} rail " \
        f"{rail_v(edge, supply):g} V (log {result.log})"

    outcomes = [agreement(table, interpolate(*tables[table], slew_ps, load_ff), measure_ps(result.measures, name))
                for table, name in edge_tables(edge)]
    print(f"\n{arc.tag} at {slew_ps:.5g} ps, {load_ff:.5g} fF")
    for _, line in outcomes:
        print(f"  {line}")
    misses = [line for passed, line in outcomes if not passed]
    assert not misses, f"{arc.tag} at {slew_ps:.5g} ps, {load_ff:.5g} fF: " + "; ".join(misses)

# ---------------------------------------------------------------------------
# test_stack_history.py : input-fall tables against runs from the operating point
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from zapcouple import cells, liberty
from zapcouple.characterise import Inputs
from zapcouple.configs import configuration
from zapcouple.hand import MARKER, substitute_markers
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

# Liberty table and deck measure of each compared figure
TABLES   = (("cell_rise", "history_delay"), ("rise_transition", "history_slew"))
MEASURES = ("history_delay", "history_slew", "history_supply", "history_end")

# stacked groups whose input-fall tables were found optimistic
GROUPS = {
    "nor3_2": ("sg13g2_nor3_2", "A", (("B", 0), ("C", 0))),
    "xor2_1": ("sg13g2_xor2_1", "B", (("A", 1),)),
}
PLACES = ("grid", "middle")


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


# ---------------------------------------------------------------------------
# Table and deck
# ---------------------------------------------------------------------------

def group_arc(cell, pin, side):
    found = [arc for arc in cells.arcs(cells.cell_spec(cell)) if arc.pin == pin and arc.side_dict == dict(side)]
    if len(found) != 1:
        raise HistoryError(f"{cell} has {len(found)} timing groups of {pin} at {dict(side)}")
    if found[0].sense != "negative_unate":
        raise HistoryError(f"{found[0].tag} is {found[0].sense}; the deck holds the input high before "
                           f"its fall, so it times an output rise of a negative-unate group alone")
    return found[0]


def read_group(path, arc, table):
    """Slew index (ps), load index (fF) and values (ps) of one table of the arc's timing group."""
    when = arc.when if arc.states > 1 else None
    return liberty.read_table(path, arc.cell, arc.output, arc.pin, table, when)


def table_point(slews, loads, place):
    """The first index point, or the arithmetic middle of the first slew and load intervals."""
    if place == "grid":
        return slews[0], loads[0]
    return (slews[0] + slews[1]) / 2, (loads[0] + loads[1]) / 2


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
    ramp_ps = slew_ps / thresholds.ramp_share
    return {
        "MODELS":     inputs.model_lines,
        "OPTIONS":    inputs.configuration.option_line(),
        "NETLIST":    inputs.netlist,
        "SIDES":      sides,
        "DUT":        f"xdut {' '.join(nodes[port] for port in ports)} {arc.cell}",
        "EDGE_PS":    f"{EDGE_PS:g}",
        "RAMP_PS":    f"{ramp_ps:.9g}",
        "LOAD_FF":    f"{load_ff:.9g}",
        "STEP_PS":    f"{STEP_PS:g}",
        "STOP_PS":    f"{EDGE_PS + ramp_ps + SETTLE_PS:.9g}",
        "INPUT_FALL": f"{thresholds.input_fall:g}",
        "DELAY_RISE": f"{thresholds.delay_rise:g}",
        "SLEW_LOWER": f"{thresholds.slew_lower_rise:g}",
        "SLEW_UPPER": f"{thresholds.slew_upper_rise:g}",
    }


def history_deck(kit, arc, slew_ps, load_ff, place):
    inputs = Inputs.of(kit, configuration("tt"))
    text = substitute_markers(DECK.read_text(), deck_values(kit, inputs, arc, slew_ps, load_ff))
    return Deck(f"history_{arc.tag}_{place}", text, list(MEASURES))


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


def test_group_read():
    arc = cells.Arc("slope", "A", "Y", (), "negative_unate", 1)
    slews, loads, values = read_group(CASES / "slope_table.lib", arc, "cell_rise")
    assert interpolate(slews, loads, values, 10.0, 1.0) == pytest.approx(15.0)


def test_group_not_found():
    arc = cells.Arc("slope", "A", "Y", (("B", 1),), "negative_unate", 2)
    with pytest.raises(liberty.LibertyError, match="slope/Y from A when B states cell_rise 0 times"):
        read_group(CASES / "slope_table.lib", arc, "cell_rise")


def test_positive_group_refused():
    with pytest.raises(HistoryError, match="positive_unate"):
        group_arc("sg13g2_xor2_1", "B", (("A", 0),))


def test_deck_filled(kit):
    arc = group_arc(*GROUPS["nor3_2"])
    deck = history_deck(kit, arc, 10.0, 0.5, "grid")
    check_deck(deck)
    assert not MARKER.search(deck.text)
    assert "xdut out in side_b side_c vdd 0 sg13g2_nor3_2\n" in deck.text
    assert "vside_b side_b 0 0\nvside_c side_c 0 0\n" in deck.text
    assert ".param edge=50p ramp=16.6666667p\n" in deck.text
    assert "tran 0.1p 1066.66667p\n" in deck.text


# ---------------------------------------------------------------------------
# Tables against the operating point
# ---------------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("place", PLACES)
@pytest.mark.parametrize("group", GROUPS.values(), ids=GROUPS.keys())
def test_table_from_operating_point(kit, tt_liberty, tmp_path, group, place):
    arc = group_arc(*group)
    tables = {table: read_group(tt_liberty, arc, table) for table, _ in TABLES}
    slew_ps, load_ff = table_point(*tables["cell_rise"][:2], place)
    result = run_deck(history_deck(kit, arc, slew_ps, load_ff, place), tmp_path, kit)

    # settle
    supply, end = (result.measures[name] for name in ("history_supply", "history_end"))
    assert abs(end - supply) <= SETTLE_SHARE * supply, \
        f"the output ends at {end:.4g} V, not within {SETTLE_SHARE:.0%} of {supply:g} V (log {result.log})"

    outcomes = [agreement(table, interpolate(*tables[table], slew_ps, load_ff), measure_ps(result.measures, name))
                for table, name in TABLES]
    print(f"\n{arc.tag} at {slew_ps:.4g} ps, {load_ff:.4g} fF")
    for _, line in outcomes:
        print(f"  {line}")
    misses = [line for passed, line in outcomes if not passed]
    assert not misses, f"{arc.tag} at {slew_ps:.4g} ps, {load_ff:.4g} fF: " + "; ".join(misses)

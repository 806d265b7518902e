# ---------------------------------------------------------------------------
# hand.py : hand-written crosstalk deck and its cross-checks
# ---------------------------------------------------------------------------

import re
from pathlib import Path

from . import cells, liberty
from .configs import ConfigurationError
from .runner import Deck, run_decks
from .spef import read_spef
from .structure import finite_number
from .verdicts import CheckError, Outcome, within

# The hand deck states its supply and thresholds as literals, so it holds for tt only.
CONFIGURATION = "tt"
VDD           = 1.2
THRESHOLDS    = {"input_rise": 0.5, "input_fall": 0.5, "delay_rise": 0.5, "delay_fall": 0.5,
                 "slew_lower_rise": 0.2, "slew_lower_fall": 0.2,
                 "slew_upper_rise": 0.8, "slew_upper_fall": 0.8, "slew_derate": 1.0}

SETTLE_LIMIT_MV    = 12.0
ALIGN_TOLERANCE_PS = 0.1


class HandError(Exception):
    pass


# ---------------------------------------------------------------------------
# Deck markers
# ---------------------------------------------------------------------------

MARKERS = ("STEP_PS", "ALIGN_SAME_PS", "ALIGN_OPPOSITE_PS")
MARKER  = re.compile(r"%(\w+)%")


def fill_markers(text, step_ps, align_same_ps, align_opposite_ps):
    """The deck with each marker replaced by its value in ps; every marker must stand once."""
    values = dict(zip(MARKERS, (step_ps, align_same_ps, align_opposite_ps)))
    for name, value in values.items():
        if not finite_number(value):
            raise HandError(f"{name} = {value!r} is not a finite number")
    if step_ps <= 0:
        raise HandError(f"step of {step_ps!r} ps is not positive")
    return substitute_markers(text, {name: f"{value:.6g}" for name, value in values.items()})


def substitute_markers(text, values):
    """The deck with each marker %NAME% replaced by its text; every named marker must stand once,
    and the deck may hold no other."""
    found = MARKER.findall(text)
    unknown = sorted(set(found) - set(values))
    if unknown:
        raise HandError(f"the deck holds unknown markers {', '.join(unknown)}")
    for name in values:
        if found.count(name) != 1:
            raise HandError(f"the deck states marker %{name}% {found.count(name)} times, not once")
    return MARKER.sub(lambda match: str(values[match.group(1)]), text)


# ---------------------------------------------------------------------------
# Deck measures
# ---------------------------------------------------------------------------

# run, far-end rail and v_out rail at the end of the run (V)
RUNS = (
    ("quiet",    0.0, VDD),
    ("same",     0.0, VDD),
    ("opposite", 0.0, VDD),
    ("low",      0.0, VDD),
    ("high",     VDD, 0.0),
)

MEASURES = (
    "quiet_delay", "quiet_path",
    "same_align", "same_delay", "same_path",
    "opposite_align", "opposite_delay", "opposite_path",
    "low_max", "low_min", "low_width", "low_out_max", "low_out_min",
    "high_max", "high_min", "high_width", "high_out_max", "high_out_min",
) + tuple(f"{run}_{end}" for run, _, _ in RUNS for end in ("far", "out"))


def settle_faults(measures):
    faults = []
    for run, far_rail, out_rail in RUNS:
        for end, node, rail in (("far", "far end", far_rail), ("out", "v_out", out_rail)):
            value = measures[f"{run}_{end}"]
            if not abs(value - rail) * 1000 <= SETTLE_LIMIT_MV:
                faults.append(f"{run} run: {node} ends at {value:.4g} V, more than "
                              f"{SETTLE_LIMIT_MV:g} mV from {rail:g} V")
    return faults


def hand_figures(measures, align_same_ps, align_opposite_ps):
    """Figures in ps and mV from the deck's measures (SI); an unsettled or misaligned run fails."""
    missing = [name for name in MEASURES if name not in measures]
    if missing:
        raise HandError(f"measures missing: {', '.join(missing)}")
    faults = settle_faults(measures)

    # alignment as the deck ran it
    for run, wanted in (("same", align_same_ps), ("opposite", align_opposite_ps)):
        found = measures[f"{run}_align"] * 1e12
        if not abs(found - wanted) <= ALIGN_TOLERANCE_PS:
            faults.append(f"{run} run: aggressor input 50 % is {found:.3f} ps after the victim's, "
                          f"not {wanted:g} ps")

    # The half-level widths are measured on the side that the aggressor pushes to,
    # so the excursion on that side must be the larger one.
    low_peak, low_back = measures["low_max"], -measures["low_min"]
    high_peak, high_back = VDD - measures["high_min"], measures["high_max"] - VDD
    for name, peak, back in (("low", low_peak, low_back), ("high", high_peak, high_back)):
        if not peak > back:
            faults.append(f"held {name}: the receiver pin moves {back * 1000:.1f} mV against the "
                          f"aggressor and {peak * 1000:.1f} mV with it")
    if faults:
        raise HandError("; ".join(faults))

    def ps(name):
        return measures[name] * 1e12

    # The output glitch is the excursion toward the other rail, the one that the
    # receiver passes on. The overshoot beyond its own rail, through the receiver's
    # gate to drain capacitance, can be larger (7.3 mV held low) and is not counted.

    return {
        "quiet_delay":       ps("quiet_delay"),
        "quiet_path":        ps("quiet_path"),
        "delta_same":        ps("same_delay") - ps("quiet_delay"),
        "delta_opposite":    ps("opposite_delay") - ps("quiet_delay"),
        "path_same":         ps("same_path"),
        "path_opposite":     ps("opposite_path"),
        "glitch_peak_low":   low_peak * 1000,
        "glitch_peak_high":  high_peak * 1000,
        "glitch_width_low":  ps("low_width"),
        "glitch_width_high": ps("high_width"),
        "glitch_out_low":    (VDD - measures["low_out_min"]) * 1000,
        "glitch_out_high":   measures["high_out_max"] * 1000,
    }


# ---------------------------------------------------------------------------
# Hand deck run
# ---------------------------------------------------------------------------

def refuse_configuration(setup):
    name = setup.configuration.name
    if name != CONFIGURATION:
        raise ConfigurationError(f"the hand deck is written for {CONFIGURATION} only, "
                                 f"not for configuration '{name}'")
    if setup.vdd != VDD:
        raise ConfigurationError(f"the hand deck is written for {VDD:g} V, not {setup.vdd:g} V")
    thresholds = {key: getattr(setup.thresholds, key) for key in THRESHOLDS}
    if thresholds != THRESHOLDS:
        raise ConfigurationError(f"the hand deck measures at thresholds {THRESHOLDS}, "
                                 f"not at {thresholds}")


def run_hand_deck(setup, deck_path, step_ps, align_same_ps, align_opposite_ps, folder):
    """Figures of the hand deck (ps, mV) at a maximum step and a pair of alignments, in one ngspice run."""
    refuse_configuration(setup)
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise HandError(f"hand deck {deck_path} does not exist")
    text = fill_markers(deck_path.read_text(), step_ps, align_same_ps, align_opposite_ps)
    deck = Deck(f"hand_{deck_path.stem}", text, list(MEASURES))
    result = run_decks([deck], folder, setup.kit, workers=1, progress=False)[deck.name]
    try:
        return hand_figures(result.measures, align_same_ps, align_opposite_ps)
    except HandError as error:
        raise HandError(f"{error} (deck {result.deck}, log {result.log})") from None


# ---------------------------------------------------------------------------
# Bench against hand deck
# ---------------------------------------------------------------------------

# figure kind: percent, absolute, unit
# The output glitch is a few mV, so 10 mV would pass twice its value; it is held
# to 0.5 mV instead.
LIMITS = {
    "delta":        (5.0,  2.0, "ps"),
    "path":         (5.0,  2.0, "ps"),
    "glitch_peak":  (5.0, 10.0, "mV"),
    "glitch_width": (5.0,  2.0, "ps"),
    "glitch_out":   (5.0,  0.5, "mV"),
}


def compare(name, kind, bench, hand):
    """Bench value within the limit of its kind around the hand value, signs kept."""
    percent, absolute, unit = LIMITS[kind]
    limit = f"limit {percent:g} % or {absolute:g} {unit}"
    if not (finite_number(bench) and finite_number(hand)):
        return Outcome(name, False, f"bench {bench!r} {unit}, hand deck {hand!r} {unit}: "
                                    f"not both finite numbers ({limit})")
    passed = within(bench, hand, percent, absolute)
    return Outcome(name, passed, f"bench {bench:+.2f} {unit}, hand deck {hand:+.2f} {unit}, "
                                 f"difference {bench - hand:+.2f} {unit} ({limit})")


def compare_delta(name, bench_ps, hand_ps):
    return compare(name, "delta", bench_ps, hand_ps)


def compare_glitch_peak(name, bench_mv, hand_mv):
    return compare(name, "glitch_peak", bench_mv, hand_mv)


def compare_glitch_width(name, bench_ps, hand_ps):
    return compare(name, "glitch_width", bench_ps, hand_ps)


# ---------------------------------------------------------------------------
# Miller estimate
# ---------------------------------------------------------------------------

# A fast aggressor moves a full Cc times Vdd, so a delta lies near twice the
# single estimate. Over the 24 sg13g2_nand2_1 grid cases the ratio ran from 0.82
# to 1.32, and the band catches half and double the delta of the CI rise case.
MILLER_RATIO_LOW  = 0.6
MILLER_RATIO_HIGH = 1.5


def drive_slope(liberty_path, cell, pin, related_pin, table_name, slew_ps, load_ff, when=None):
    """d(delay)/d(load) in ps/fF between the load points around load_ff, interpolated in slew."""
    slews, loads, values = liberty.read_table(liberty_path, cell, pin, related_pin, table_name, when)
    if len(slews) < 2 or len(loads) < 2:
        raise HandError(f"{table_name} of {cell}/{pin} has too few points for a slope")
    try:
        liberty.bracket(slews, slew_ps, "input slew (ps)")
        column = liberty.bracket(loads, load_ff, "load (fF)")
        near, far = (liberty.interpolate(slews, loads, values, slew_ps, loads[number])
                     for number in (column, column + 1))
    except liberty.OutsideIndex as error:
        raise HandError(str(error)) from None
    return (far - near) / (loads[column + 1] - loads[column])


def miller_estimate(liberty_path, case, spef_path):
    """Signed delay change (ps) of a fully switching aggressor: driver slope times coupling."""
    nets = read_spef(spef_path)
    if "victim" not in nets:
        raise CheckError(f"SPEF {spef_path} has no net victim")
    victim = nets["victim"]
    bench = case.bench

    pins = liberty.read_pin_capacitance(liberty_path)
    if bench.path_pin not in pins.get(case.cell, {}):
        raise liberty.LibertyError(f"{liberty_path}: no input pin {case.cell}/{bench.path_pin}")
    rise, fall = pins[case.cell][bench.path_pin]
    _, cap_ff = liberty.read_units(liberty_path)
    pin_ff = (rise if case.pin_edge == "rise" else fall) * cap_ff

    load = victim["ground"] + victim["coupling"] + pin_ff
    slope = drive_slope(liberty_path, case.cell, bench.output, bench.path_pin, f"cell_{case.pin_edge}",
                        case.slew_ps, load, cells.cell_spec(case.cell).bench_when)
    shift = slope * victim["coupling"]
    return {"same": -shift, "opposite": shift}


def miller_ratio(measured_ps, estimate_ps):
    """Measured delta over twice the signed Miller estimate."""
    if not (finite_number(measured_ps) and finite_number(estimate_ps)) or estimate_ps == 0:
        raise HandError(f"measured {measured_ps!r} ps, estimate {estimate_ps!r} ps: no ratio to take")
    return measured_ps / (2.0 * estimate_ps)


def miller_check(name, measured_ps, estimate_ps):
    """The measured delta over twice the estimate lies within the band, so its sign agrees."""
    rule = f"delta over twice the estimate within {MILLER_RATIO_LOW:g} to {MILLER_RATIO_HIGH:g}"
    try:
        ratio = miller_ratio(measured_ps, estimate_ps)
    except HandError as error:
        return Outcome(name, False, f"{error} ({rule})")
    passed = MILLER_RATIO_LOW <= ratio <= MILLER_RATIO_HIGH
    return Outcome(name, passed, f"measured {measured_ps:+.2f} ps, Miller estimate {estimate_ps:+.2f} ps, "
                                 f"ratio {ratio:.3f} ({rule})")

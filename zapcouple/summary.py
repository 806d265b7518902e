# ---------------------------------------------------------------------------
# summary.py : bench summaries read back, and the crosstalk report
# ---------------------------------------------------------------------------

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from .annotate import RECEIVER_SWEEPS, receiver_gap
from .bench import (GATED_TIMING, NO_NUMBER, QUIET_PATH_LIMIT_PCT, RECEIVER_KINDS, SUMMARY_HEADER, TIMINGS,
                    crosstalk_unit, may_lack_number, receiver_names, summary_figures)
from .folders import FULL, QUIET_ONLY, RECORD_FILE, FolderError, input_text, read_record
from .structure import Case

EDGES  = ("rise", "fall")
PATHS  = ("max", "min")
SWEEPS = {"same": "min", "opposite": "max"}     # sweep -> path it is held against

# A difference is written to four decimals, as are the two values it is taken from.
ROUNDING_PS = 0.0002

# figures the report reads, other than the crosstalk figures of crosstalk_unit
OWN_UNITS = {"quiet_path_error": "%", "window_edge": "count", "runs": "count", "outside_index": "lookups"}


class SummaryError(Exception):
    pass


@dataclass
class CaseRows:
    case: Case
    figures: dict           # figure -> (value, unit)
    source: str

    def value(self, name):
        if name not in self.figures:
            raise SummaryError(f"{self.source}: {self.case.name} has no {name} row")
        value, unit = self.figures[name]
        if unit != expected_unit(name):
            raise SummaryError(f"{self.source}: {self.case.name} gives {name} in '{unit}', "
                               f"not in '{expected_unit(name)}'")
        if value is None:
            return None
        if unit == "count":
            if not value.is_integer() or value < 0:
                raise SummaryError(f"{self.source}: {self.case.name} gives {name} = {value:g}, not a count")
            return int(value)
        return value


def expected_unit(name):
    if name in OWN_UNITS:
        return OWN_UNITS[name]
    if name.endswith("_error"):
        return "%"
    return crosstalk_unit(name)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_summary(path):
    """Cases of a summary in file order, each with every figure row it holds."""
    path = Path(path)
    lines = input_text(path, "summary", SummaryError).splitlines()
    return parse_summary(lines, f"summary {path}", str(path))


def parse_summary(lines, where, source, first_line=1):
    """Cases of the CSV lines of a summary, whose header stands on line first_line of its file."""
    try:
        rows = list(csv.reader(lines))
    except csv.Error as error:
        raise SummaryError(f"{where} is garbled: {error}") from None
    if not rows or rows[0] != SUMMARY_HEADER:
        raise SummaryError(f"{where} is garbled: line {first_line} is not {','.join(SUMMARY_HEADER)}")

    cases = {}
    for number, row in enumerate(rows[1:], first_line + 1):
        at = f"{where} line {number}"
        if len(row) != len(SUMMARY_HEADER):
            raise SummaryError(f"{at} is garbled: {len(row)} fields where {len(SUMMARY_HEADER)} were expected")
        cell, length, fraction, slew, edge, name, value, unit = row
        if not cell or not name or not unit or edge not in EDGES:
            raise SummaryError(f"{at} is garbled: an empty field or an edge other than rise or fall")
        numbers = [number_of(text, at) for text in (length, fraction, slew)]
        if value == NO_NUMBER and may_lack_number(name):
            numbers.append(None)
        else:
            numbers.append(number_of(value, at))
        key = (cell, length, fraction, slew, edge)
        if key not in cases:
            cases[key] = CaseRows(Case(cell, *numbers[:3], edge), {}, source)
        if name in cases[key].figures:
            raise SummaryError(f"{at} is garbled: {name} of {cases[key].case.name} is given twice")
        cases[key].figures[name] = (numbers[3], unit)
    if not cases:
        raise SummaryError(f"{where} holds no case")
    return list(cases.values())


def number_of(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SummaryError(f"{where} is garbled: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SummaryError(f"{where} is garbled: '{text}' is not finite")
    return value


def read_bench(path):
    """Folder record and cases of the summary of a full bench run."""
    path = Path(path)
    cases = read_summary(path)
    record_path = path.parent / RECORD_FILE
    if not record_path.is_file():
        raise SummaryError(f"summary {path} has no {RECORD_FILE} beside it, so its configuration "
                           f"and grid are unknown")
    try:
        record = read_record(record_path)
    except FolderError as error:
        raise SummaryError(str(error)) from None
    missing = [name for name in ("kind", "configuration", "grid") if name not in record]
    if missing:
        raise SummaryError(f"{record_path} records no {' or '.join(missing)}")
    if record["kind"] == QUIET_ONLY:
        raise SummaryError(f"summary {path} is of a quiet-only run, which has no crosstalk figures")
    if record["kind"] != FULL:
        raise SummaryError(f"summary {path} is of a {record['kind']} run, not of a full bench run")
    unsimulated = [entry.case.name for entry in cases if "quiet_path" not in entry.figures]
    if unsimulated:
        raise SummaryError(f"summary {path} holds cases that were not simulated ({', '.join(unsimulated)})")
    check_figures(cases, record["kind"])
    return record, cases


def check_figures(cases, kind):
    """Every case carries each figure that a run of its kind writes; other rows are let through."""
    expected = summary_figures(kind)
    for entry in cases:
        missing = [name for name in expected if name not in entry.figures]
        if not missing:
            continue
        others = len(missing) - 1
        shown = ", ".join(missing[1:4]) + (" ..." if others > 3 else "")
        rest = f", nor those of {others} other figure{'s' if others > 1 else ''} of a {kind} run ({shown})"
        raise SummaryError(f"{entry.source}: {entry.case.name} has no {missing[0]} row" + (rest if others else ""))
    return cases


# ---------------------------------------------------------------------------
# Crosstalk report
# ---------------------------------------------------------------------------

def worst(cases, name):
    """Case with the largest magnitude of one figure; a tie goes to the earlier case."""
    if not cases:
        raise SummaryError("no case to pick a worst from")
    chosen = max(cases, key=lambda entry: abs(entry.value(name)))
    return chosen, abs(chosen.value(name))


def figure_rows(cases):
    out = ["The figures of each case are given below.", "",
           "| Case | delta_same | delta_opposite | path_same | path_opposite | glitch_peak low, high | "
           "glitch_width low, high | glitch_out low, high | crossings | runs |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for entry in cases:
        value = entry.value
        out.append(f"| {entry.case.name} | {value('delta_same'):.2f} | {value('delta_opposite'):.2f} | "
                   f"{value('path_same'):.1f} | {value('path_opposite'):.1f} | "
                   f"{value('glitch_peak_low'):.1f}, {value('glitch_peak_high'):.1f} | "
                   f"{value('glitch_width_low'):.1f}, {value('glitch_width_high'):.1f} | "
                   f"{value('glitch_out_low'):.2f}, {value('glitch_out_high'):.2f} | "
                   f"{value('crossings')} | {value('runs')} |")
    return out


def alignment_rows(cases):
    out = ["The alignments of the pin and path extremes of each sweep, in ps, and the errors of the two "
           "timings made at them, in %, are given below. The annotated timing takes the pin delta and slew "
           "at the pin extreme, and the path-aligned timing takes them at the path extreme. An annotated "
           "error well past the path-aligned one, with the two extremes apart, shows that the receiver "
           "filtered the bump that set the pin extreme.",
           "", "| Case | Sweep | Pin extreme | Path extreme | annotated | path_aligned |", "|---|---|---|---|---|---|"]
    for entry in cases:
        for sweep, kind in SWEEPS.items():
            out.append(f"| {entry.case.name} | {sweep}, {kind} path | "
                       f"{entry.value(f'delta_{sweep}_alignment'):+.1f} | "
                       f"{entry.value(f'path_{sweep}_alignment'):+.1f} | "
                       f"{entry.value(f'{GATED_TIMING}_{kind}_error'):+.2f} | "
                       f"{entry.value(f'path_aligned_{kind}_error'):+.2f} |")
    return out


EXTREMES = ("delta_same", "path_same", "delta_opposite", "path_opposite")


def noise_rows(cases):
    out = ["The threshold crossings at the receiver pin and output (pin/out) in the run of each extreme, the "
           "victim arrivals at the receiver pin with the aggressor input held low and high, in ps, and each "
           "delta over twice the Miller estimate are given below. The held runs and the ratios are study "
           "figures that gate nothing.", "",
           "| Case | delta_same | path_same | delta_opposite | path_opposite | propagated noise | "
           "held low, high | held offset | Miller ratio same, opposite |",
           "|---|---|---|---|---|---|---|---|---|"]
    for entry in cases:
        value = entry.value
        crossings = [f"{value(f'{name}_pin_crossings')}/{value(f'{name}_out_crossings')}" for name in EXTREMES]
        out.append(f"| {entry.case.name} | " + " | ".join(crossings) + f" | {value('propagated_noise')} | "
                   f"{value('held_low_delay'):.2f}, {value('held_high_delay'):.2f} | {value('held_offset'):+.2f} | "
                   f"{value('miller_ratio_same'):.3f}, {value('miller_ratio_opposite'):.3f} |")
    return out


def error_rows(cases):
    out = ["The path errors of each case, in %, are given below.", "",
           "| Case | quiet | " + " | ".join(f"{label} {kind}" for label in TIMINGS for kind in PATHS) + " |",
           "|---|---|" + "---|" * (len(TIMINGS) * len(PATHS))]
    for entry in cases:
        errors = [f"{entry.value(f'{label}_{kind}_error'):+.2f}" for label in TIMINGS for kind in PATHS]
        out.append(f"| {entry.case.name} | {entry.value('quiet_path_error'):+.2f} | " + " | ".join(errors) + " |")
    return out


def receiver_delay(entry, kind):
    """OpenSTA, ngspice, difference (ps) and the reason for no difference, of one kind.

    The difference must be the two values' where the run has a receiver delay to compare
    (annotate.receiver_gap), and none where it has not."""
    names = receiver_names(kind)
    sta, spice, difference = (entry.value(name) for name in names)
    crossings = 1 if kind == "quiet" else entry.value(f"delta_{RECEIVER_SWEEPS[kind]}_out_crossings")
    gap = receiver_gap(spice, crossings)
    if gap and difference is not None:
        raise SummaryError(f"{entry.source}: {entry.case.name} gives {names[2]} = {difference:.4f}, where the "
                           f"ngspice run has no receiver delay ({gap})")
    if not gap and difference is None:
        raise SummaryError(f"{entry.source}: {entry.case.name} gives {names[2]} as {NO_NUMBER}, where "
                           f"{names[0]} less {names[1]} is {sta - spice:.4f}")
    if not gap and not abs(difference - (sta - spice)) <= ROUNDING_PS:
        raise SummaryError(f"{entry.source}: {entry.case.name} gives {names[2]} = {difference:.4f}, "
                           f"not {names[0]} less {names[1]} ({sta - spice:.4f})")
    return sta, spice, difference, gap


def receiver_rows(cases):
    out = ["The receiver delay, OpenSTA against ngspice, is given below for each case in ps, from the "
           "receiver pin to vout. The quiet row compares the quiet timing with the quiet run. The max and min "
           "rows compare the annotated timing with the ngspice run of the delta_opposite and delta_same "
           "extremes, whose pin deltas and slews were annotated. The difference is OpenSTA less ngspice. "
           "A run in which vout crossed more than once (a propagated noise event), or crossed before the "
           "last crossing of a pin bump that the receiver filtered, has no receiver delay to compare. Its "
           "row gives none, the summary gives no number, and the row is left out of the worst. These are "
           "study figures that gate nothing.", "",
           "| Case | Path | ngspice run | OpenSTA | ngspice | Difference |", "|---|---|---|---|---|---|"]
    runs = {"quiet": "quiet"} | {kind: f"delta_{direction}" for kind, direction in RECEIVER_SWEEPS.items()}
    for entry in cases:
        for kind in RECEIVER_KINDS:
            sta, spice, difference, gap = receiver_delay(entry, kind)
            shown = f"none, {gap}" if gap else f"{difference:+.2f}"
            out.append(f"| {entry.case.name} | {kind} | {runs[kind]} | {sta:.2f} | {spice:.2f} | {shown} |")

    out += ["", "The largest difference of each path over the cases that have one is given below.", "",
            "| Path | Worst difference | Case | Rows left out |", "|---|---|---|---|"]
    for kind in RECEIVER_KINDS:
        compared = [entry for entry in cases if not receiver_delay(entry, kind)[3]]
        left = len(cases) - len(compared)
        if not compared:
            out.append(f"| {kind} | none compared | | {left} |")
            continue
        chosen, _ = worst(compared, receiver_names(kind)[2])
        out.append(f"| {kind} | {receiver_delay(chosen, kind)[2]:+.2f} ps | {chosen.case.name} | {left} |")
    return out


def worst_rows(cases):
    out = ["The worst of each row over every case is given below.", "",
           "| Row | Worst error | Case |", "|---|---|---|"]
    chosen, error = worst(cases, "quiet_path_error")
    out.append(f"| quiet path | {error:.2f} % | {chosen.case.name} |")
    for label in TIMINGS:
        for kind in PATHS:
            chosen, error = worst(cases, f"{label}_{kind}_error")
            out.append(f"| {label} {kind} path | {error:.2f} % | {chosen.case.name} |")
    return out


def crosstalk_report(line, record, cases):
    """Markdown report of the crosstalk figures and path errors of a full bench summary."""
    if not cases:
        raise SummaryError("no case to report")
    out = [f"# Crosstalk bench: {Path(record['grid']).name} at {record['configuration']}", "",
           f"Generated by `{line}`. Deltas, paths and widths are in ps, glitch peaks and output glitches in mV. "
           "Errors are the STA path against path_opposite (max) and path_same (min). Only the annotated "
           "errors are held to the 10 % limit of the specification, and only on the CI sample.", ""]
    out += figure_rows(cases) + [""]
    out += alignment_rows(cases) + [""]
    out += noise_rows(cases) + [""]
    out += error_rows(cases) + [""]
    out += worst_rows(cases)

    past = [f"{entry.case.name} ({kind} {entry.value(f'{GATED_TIMING}_{kind}_error'):+.2f} %)"
            for entry in cases for kind in PATHS
            if abs(entry.value(f"{GATED_TIMING}_{kind}_error")) > QUIET_PATH_LIMIT_PCT]
    out += ["", f"Annotated paths past the {QUIET_PATH_LIMIT_PCT:g} % limit: {'; '.join(past) if past else 'none'}."]
    noisy = sum(1 for entry in cases if entry.value("crossings") > 1)
    edged = sum(1 for entry in cases if entry.value("window_edge") > 0)
    propagated = [entry.case.name for entry in cases if entry.value("propagated_noise") > 0]
    out += ["", f"Cases with a noise event (more than one crossing at the receiver pin in some run): {noisy} of "
            f"{len(cases)}. Cases with a propagated noise event (more than one crossing at the receiver output "
            f"at an extreme): {len(propagated)}{': ' + ', '.join(propagated) if propagated else ''}. Cases with "
            f"a worst point on the window edge: {edged}.", ""]
    out += receiver_rows(cases) + [""]
    return "\n".join(out)


def report_of(summary_path, line):
    record, cases = read_bench(summary_path)
    return crosstalk_report(line, record, cases)
